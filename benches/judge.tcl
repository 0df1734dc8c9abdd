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

# input-referred total of the phi1 sample, the phi2 noise and the latch's decision noise through the path gain
proc judge::input_noise {sample output path {decision 0.0}} {
    if {$path <= 0} { error "path gain $path is not positive" }
    return [expr {sqrt($sample**2 + ($output / $path)**2 + ($decision / $path)**2)}]
}

# standard normal distribution, from the complementary error function (Numerical Recipes erfcc)
proc judge::normal_cdf {x} {
    set z [expr {abs($x) / sqrt(2.0)}]
    set t [expr {1.0 / (1.0 + 0.5 * $z)}]
    set tail [expr {$t * exp(-$z * $z - 1.26551223 + $t * (1.00002368 + $t * (0.37409196 + $t * (0.09678418
        + $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398 + $t * (1.48851587
        + $t * (-0.82215223 + $t * 0.17087277)))))))))}]
    return [expr {$x >= 0 ? 1.0 - 0.5 * $tail : 0.5 * $tail}]
}

# sigma and centre of a rising S-curve of decisions: offsets in volts, the decisions flagged at each and
# their count, fitted by maximum likelihood on a grid that is refined three times
proc judge::scurve {offsets flagged counts} {
    set n [llength $offsets]
    if {$n < 3 || [llength $flagged] != $n || [llength $counts] != $n} { error "S-curve lists of unequal or short length" }
    foreach value [concat $offsets $flagged $counts] {
        if {![string is double -strict $value]} { error "not a number in the S-curve: $value" }
    }
    set inner 0
    foreach hits $flagged count $counts {
        if {$count <= 0 || $hits < 0 || $hits > $count} { error "S-curve count $hits of $count" }
        if {$hits > 0 && $hits < $count} { incr inner }
    }
    if {$inner < 2} { error "fewer than two S-curve levels lie between never and always flagged" }
    set low [tcl::mathfunc::min {*}$offsets]
    set high [tcl::mathfunc::max {*}$offsets]
    set span [expr {$high - $low}]
    if {$span <= 0} { error "S-curve offsets span nothing" }

    # a falling curve means swapped inputs
    set rank_sum 0.0
    foreach offset $offsets hits $flagged count $counts {
        set rank_sum [expr {$rank_sum + ($offset - ($low + $high) / 2.0) * ($hits / double($count) - 0.5)}]
    }
    if {$rank_sum <= 0} { error "the S-curve falls with the offset" }

    set centre [expr {($low + $high) / 2.0}]
    set sigma [expr {$span / 4.0}]
    set centre_step [expr {$span / 4.0}]
    set sigma_low [expr {$span / 1000.0}]
    set sigma_high [expr {$span * 2.0}]
    foreach round {0 1 2 3} {
        set best ""
        for {set i -10} {$i <= 10} {incr i} {
            set mu [expr {$centre + $i * $centre_step / 10.0}]
            for {set j 0} {$j <= 40} {incr j} {
                set s [expr {$sigma_low * pow($sigma_high / $sigma_low, $j / 40.0)}]
                set likelihood 0.0
                foreach offset $offsets hits $flagged count $counts {
                    set p [normal_cdf [expr {($offset - $mu) / $s}]]
                    set p [expr {min(max($p, 1e-12), 1.0 - 1e-12)}]
                    set likelihood [expr {$likelihood + $hits * log($p) + ($count - $hits) * log(1.0 - $p)}]
                }
                if {$best eq "" || $likelihood > $best} {
                    set best $likelihood
                    set found [list $mu $s $j]
                }
            }
        }
        lassign $found centre sigma index
        if {$round == 0 && ($index == 0 || $index == 40)} { error "S-curve sigma at the edge of its search range" }
        set centre_step [expr {$centre_step / 5.0}]
        set ratio [expr {pow($sigma_high / $sigma_low, 2.0 / 40.0)}]
        set sigma_low [expr {$sigma / $ratio}]
        set sigma_high [expr {$sigma * $ratio}]
    }
    return [list $sigma $centre]
}

# events set over the judged frames of a still scene, and the D of largest size among them; frame
# records hold the current and previous levels, the shifted level and both event outputs
proc judge::still {pattern frames half} {
    if {[llength $frames] == 0} { error "no frames to judge" }
    set count 0
    set largest 0.0
    foreach k $frames {
        if {![dict exists $pattern $k]} { error "frame $k missing from the log" }
        lassign [dict get $pattern $k] cur pre shifted high low
        incr count [expr {($high > $half) + ($low > $half)}]
        set difference [expr {$cur - $pre}]
        if {abs($difference) > abs($largest)} { set largest $difference }
    }
    return [list $count $largest]
}
