# parameters of the real-number model from the block runs, and its agreement with the transistors

namespace eval model {
    # D of the gain deck's periods at each setting, volts
    variable gain_step 0.06
    variable settings {ten five two}
}

# "level k shifted amplifier" records of the gain deck: the rest level at ten, then -30 mV and +30 mV at
# each setting in turn
proc model::levels {log} {
    variable settings
    set records [whole::records $log level 2]
    set count [expr {1 + 2 * [llength $settings]}]
    if {[dict size $records] != $count} { error "[dict size $records] of $count levels in the gain log" }
    set result [dict create]
    for {set k 0} {$k < $count} {incr k} {
        if {![dict exists $records $k]} { error "level $k missing from the gain log" }
        set shifted [lindex [dict get $records $k] 0]
        if {$shifted <= 0} { error "level $k was not measured" }
        dict set result $k $shifted
    }
    return $result
}

# rise of the shifted level from D = -30 to +30 mV over the step; the path does not invert, so a
# falling level is a fault
proc model::slope {low high {step ""}} {
    variable gain_step
    if {$step eq ""} { set step $gain_step }
    foreach value [list $low $high $step] {
        if {![string is double -strict $value]} { error "not a number: $value" }
    }
    if {$step <= 0} { error "step $step is not positive" }
    set gain [expr {($high - $low) / $step}]
    if {$gain <= 0} { error "the shifted level falls with D ([format %.4f $low] V to [format %.4f $high] V)" }
    return $gain
}

# gain of each setting from the levels of the gain deck
proc model::gains {levels} {
    variable settings
    set result [dict create]
    set index 1
    foreach setting $settings {
        dict set result $setting [slope [dict get $levels $index] [dict get $levels [expr {$index + 1}]]]
        incr index 2
    }
    return $result
}

# thresholds 0.4 V either side of the rest level, as the events bench places them
proc model::thresholds {rest} {
    if {![string is double -strict $rest] || $rest <= 0.4} { error "rest level $rest is not a shifted level" }
    return [list [expr {$rest + 0.4}] [expr {$rest - 0.4}]]
}

# the worse of the two trip-point differences, model against transistors, all in mV
proc model::trip_error {model_high model_low transistor_high transistor_low} {
    foreach value [list $model_high $model_low $transistor_high $transistor_low] {
        if {![string is double -strict $value]} { error "not a number: $value" }
    }
    if {$model_high <= 0 || $transistor_high <= 0} { error "an Evt_high trip point is not positive" }
    if {$model_low >= 0 || $transistor_low >= 0} { error "an Evt_low trip point is not negative" }
    return [judge::worst [list [expr {abs($model_high - $transistor_high)}] [expr {abs($model_low - $transistor_low)}]]]
}
