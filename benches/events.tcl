#!/usr/bin/env tclsh
# whole circuit at gain ten: 64-pixel event pattern on transistors

source [file join [file dirname [info script]] whole_circuit.tcl]
source [file join [file dirname [info script]] judge.tcl]

set judged 64
if {[lindex $argv 0] eq "--judged"} { set judged [lindex $argv 1] }
if {$judged % 4 != 0 || $judged < 4} { error "--judged takes a multiple of four" }

# pattern aims, volts at the column lines, 2 mV inside the bounds of each class. Under steady light a
# frame lands up to 1.8 mV from its aim at fast, against 0.4 mV with light in the integrate slot only.
set large 0.062
set small 0.018
set large_bound $judge::large_bound
set threshold_offset 0.4
# thresholds until each leg has its own rest level at frame 2
set nominal_rest 1.88
set top_margin 0.02
set seed 20261221

# calibration: photocurrent staircase, about 5 mV at the column for each nA, down past the lowest
# level of the down leg
set transfer_steps 19
set transfer_max 400e-9

proc shuffle {items seed} {
    set state $seed
    for {set i [expr {[llength $items] - 1}]} {$i > 0} {incr i -1} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        set j [expr {$state % ($i + 1)}]
        set swap [lindex $items $i]
        lset items $i [lindex $items $j]
        lset items $j $swap
    }
    return $items
}

# piecewise-linear lookup on sorted x
proc interpolate {xs ys x} {
    set n [llength $xs]
    if {$x <= [lindex $xs 0]} { set i 0 } elseif {$x >= [lindex $xs end]} { set i [expr {$n - 2}] } else {
        for {set i 0} {$i < $n - 2} {incr i} {
            if {$x < [lindex $xs [expr {$i + 1}]]} { break }
        }
    }
    set x0 [lindex $xs $i]; set x1 [lindex $xs [expr {$i + 1}]]
    set y0 [lindex $ys $i]; set y1 [lindex $ys [expr {$i + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

proc logic_high {value} {
    return [expr {$value > [whole::env SIGNOFF_VDD_LOGIC] / 2.0}]
}

set dir [whole::prepare]
set cpu 0.0

# transfer curve of the pixel and column alone: priming frames, then a photocurrent staircase
set levels {}
for {set j 0} {$j < $transfer_steps} {incr j} {
    lappend levels [expr {$transfer_max * $j / ($transfer_steps - 1)}]
}
set photo [concat [lindex $levels 0] [lindex $levels 0] $levels]
set frames [expr {[llength $photo] + 1}]
set measures ""
for {set k 1} {$k < $frames} {incr k} {
    append measures [whole::column_measures $k ""] "echo \"frame $k \$&cur_$k \$&pre_$k\"\n"
}
set text [whole::pixel_deck "events transfer curve" $frames [whole::photocurrent $photo] $measures]
lassign [whole::run calibration $text] calibration_log seconds
set cpu [expr {$cpu + $seconds}]
set calibration [whole::records $calibration_log frame 2]

# transfer curve: frame k reads photo(k-1) as its current level
set currents {}; set cur_levels {}
for {set j 0} {$j < $transfer_steps} {incr j} {
    set k [expr {$j + 3}]
    if {![dict exists $calibration $k]} { continue }
    lappend currents [lindex $levels $j]
    lappend cur_levels [lindex [dict get $calibration $k] 0]
}

# the usable part falls monotonically; its inverse maps a level to a current
set usable 1
for {set j 1} {$j < [llength $cur_levels]} {incr j} {
    if {[lindex $cur_levels $j] >= [lindex $cur_levels [expr {$j - 1}]] - 0.005} { break }
    incr usable
}
set currents [lrange $currents 0 [expr {$usable - 1}]]
set cur_levels [lrange $cur_levels 0 [expr {$usable - 1}]]
if {$usable < 4} { error "transfer curve has only $usable usable points" }
set cur_rising [lreverse $cur_levels]
set current_rising [lreverse $currents]

# pattern: an up leg and a down leg, each shuffled, 16 frames of each class per leg at 64 frames
set quarter [expr {$judged / 4}]
set up {}; set down {}
for {set i 0} {$i < $quarter} {incr i} {
    lappend up $large $small
    lappend down [expr {-$large}] [expr {-$small}]
}
set legs [dict create up [shuffle $up $seed] down [shuffle $down [expr {$seed + 1}]]]

# the up leg starts low enough to end just below the dark level, the down leg starts there
set top [expr {[lindex $cur_levels 0] - $top_margin}]
set rising_nanoamps {}
foreach current $current_rising { lappend rising_nanoamps [expr {$current * 1e9}] }
set rise 0.0
foreach step [dict get $legs up] { set rise [expr {$rise + $step}] }

# both legs side by side: frame 1 primes bank a unstrobed, frame 2 gives the rest level through the test
# pins while bank b takes the level of frame 1, frame 3 repeats it once more, and the judged frames
# follow. From the read of frame 3 on, the run steers each next frame's photocurrent from the levels it
# has just read. Steering waits for frame 3, so the first carry it uses is not that of bank a's step from
# its power-up level.
set first_judged 4
set frames [expr {$judged / 2 + $first_judged}]
set measures ""
for {set k 1} {$k < $frames} {incr k} { append measures [whole::frame_measures $k] }
set texts {}
foreach leg {up down} start [list [expr {$top - $rise}] $top] {
    set first_nanoamps [expr {[interpolate $cur_rising $current_rising $start] * 1e9}]
    set steer [whole::steer $first_nanoamps [dict get $legs $leg] $cur_rising $rising_nanoamps $first_judged $frames]
    lappend texts [whole::deck "events $leg leg" $frames $first_nanoamps {2} 2.0 \
        [expr {$nominal_rest + $threshold_offset}] [expr {$nominal_rest - $threshold_offset}] $measures 0 \
        $threshold_offset 2 $steer]
}
lassign [whole::run_all {up down} $texts] leg_log(up) seconds_up leg_log(down) seconds_down
set cpu [expr {$cpu + $seconds_up + $seconds_down}]

# judge each frame
set errors 0
set stimulus 0
set smallest_large 1.0
set largest_small 0.0
set base_min 10.0
set base_max -10.0
set table [format "%-6s %-6s %-8s %-10s %-10s %-6s %-6s %s\n" leg frame aim_mv d_mv current_v high low verdict]
foreach leg {up down} {
    set pattern [whole::records $leg_log($leg) frame 5]
    set steps [dict get $legs $leg]
    for {set k $first_judged} {$k < $frames} {incr k} {
        if {![dict exists $pattern $k]} { error "frame $k of the $leg leg missing from the log" }
        lassign [dict get $pattern $k] cur pre shifted high low
        set aim [lindex $steps [expr {$k - $first_judged}]]
        set difference [expr {$cur - $pre}]
        set high [logic_high $high]
        set low [logic_high $low]
        set base_min [expr {min($base_min, $cur)}]
        set base_max [expr {max($base_max, $cur)}]
        if {abs($aim) > $large_bound} {
            set smallest_large [expr {min($smallest_large, abs($difference))}]
        } else {
            set largest_small [expr {max($largest_small, abs($difference))}]
        }
        set verdict [judge::frame $aim $difference $high $low]
        if {$verdict eq "stimulus"} { incr stimulus }
        if {$verdict ne "right"} { incr errors }
        append table [format "%-6s %-6d %-8.1f %-10.2f %-10.4f %-6d %-6d %s\n" \
            $leg $k [expr {$aim * 1e3}] [expr {$difference * 1e3}] $cur $high $low $verdict]
    }
    set thresholds [whole::records $leg_log($leg) thresholds 3]
    if {![dict exists $thresholds 2]} { error "no rest level in the $leg leg's log" }
    set rest_leg($leg) [lindex [dict get $thresholds 2] 0]
}
whole::write_file $dir/frames.txt $table
puts stderr $table

if {$stimulus > 0} {
    puts stderr "$stimulus frames missed their class; see $dir/frames.txt"
    exit 1
}
set rest [expr {($rest_leg(up) + $rest_leg(down)) / 2}]
set rest_shift [expr {abs($rest_leg(up) - $rest_leg(down))}]
puts "errors = $errors"
puts "rest_v = [format %.4f $rest]"
puts "rest_shift_mv = [format %.3f [expr {$rest_shift * 1e3}]]"
puts "span_v = [format %.4f [expr {$base_max - $base_min}]]"
puts "smallest_large_mv = [format %.2f [expr {$smallest_large * 1e3}]]"
puts "largest_small_mv = [format %.2f [expr {$largest_small * 1e3}]]"
puts "cpu_s = [format %.1f $cpu]"
