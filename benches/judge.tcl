# figures taken from ngspice logs and the verdicts of the events pattern

namespace eval judge {
    variable large_bound 0.060
    variable small_bound 0.020
}

# a line "name = value" echoed by a deck
proc judge::figure {log name} {
    foreach line [split $log "\n"] {
        if {[regexp "^$name = (\\S*)" $line -> value]} {
            if {![string is double -strict $value]} { error "garbled figure $name in the log: $line" }
            return $value
        }
    }
    error "no figure $name in the log"
}

proc judge::worst {values} {
    if {[llength $values] == 0} { error "no values to pick a worst from" }
    foreach value $values {
        if {![string is double -strict $value]} { error "not a number: $value" }
    }
    return [tcl::mathfunc::max {*}$values]
}

# a frame aimed at a large difference must flag its own side only, a small one neither; a frame whose
# measured difference left its class is a fault of the stimulus, not of the circuit
proc judge::frame {aim difference high low} {
    variable large_bound
    variable small_bound
    if {abs($aim) > $large_bound} {
        set in_class [expr {abs($difference) >= $large_bound && $difference * $aim > 0}]
        set right [expr {$aim > 0 ? ($high && !$low) : ($low && !$high)}]
    } else {
        set in_class [expr {abs($difference) <= $small_bound}]
        set right [expr {!$high && !$low}]
    }
    if {!$in_class} { return stimulus }
    return [expr {$right ? "right" : "wrong"}]
}

# input-referred total of the phi1 sample and the phi2 noise through the path gain
proc judge::input_noise {sample output path} {
    if {$path <= 0} { error "path gain $path is not positive" }
    return [expr {hypot($sample, $output / $path)}]
}
