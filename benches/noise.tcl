#!/usr/bin/env tclsh
# input-referred noise estimate from .noise in each phase plus sampled kT/C and the latch's decision
# noise, at the three gains

source [file join [file dirname [info script]] whole_circuit.tcl]
source [file join [file dirname [info script]] judge.tcl]
source [file join [file dirname [info script]] noise_estimate.tcl]

set boltzmann $noise::boltzmann
# the integration starts at 1 kHz, above the corner of the input's dc path
set kelvin [expr {273.15 + [whole::env SIGNOFF_TEMP]}]

set dir [whole::prepare]

set total_ratio [noise::capacitance_ratio]
set samples [noise::samples $total_ratio]
foreach gain {ten five two} {
    set sample($gain) [dict get $samples $gain]
    lassign [noise::phase2 $gain] rest($gain) path($gain) output($gain)
}

# decision noise of the latch at the comparator input, by the one method the model bench uses as well
set decision [noise::decision_noise]
set decision_noise [dict get $decision sigma]

# calculated, not bound: photodiode reset, hold capacitor (about 520 fF and 270 fF) through the follower gain
set follower 0.83
set reset_noise [expr {$follower * sqrt($boltzmann * $kelvin / 520e-15)}]
set hold_noise [expr {$follower * sqrt($boltzmann * $kelvin / 270e-15)}]
# shot noise of 200 nA, mid-range, over the shortest exposure of 3.0 us
set shot_noise [expr {$follower * sqrt(1.602177e-19 * 200e-9 * 3.0e-6) / 520e-15}]

set worst 0.0
foreach gain {ten five two} {
    set total [judge::input_noise $sample($gain) $output($gain) $path($gain) $decision_noise]
    set total_uv($gain) [expr {$total * 1e6}]
    set worst [expr {max($worst, $total_uv($gain))}]
}

puts "input_uv = [format %.1f $worst]"
foreach gain {ten five two} {
    puts "${gain}_uv = [format %.1f $total_uv($gain)]"
    puts "${gain}_sample_uv = [format %.1f [expr {$sample($gain) * 1e6}]]"
    puts "${gain}_phase2_uv = [format %.1f [expr {$output($gain) / $path($gain) * 1e6}]]"
    puts "${gain}_decision_uv = [format %.1f [expr {$decision_noise / $path($gain) * 1e6}]]"
    puts "${gain}_path = [format %.3f $path($gain)]"
    puts "${gain}_rest_v = [format %.4f $rest($gain)]"
}
puts "decision_comparator_uv = [format %.1f [expr {$decision_noise * 1e6}]]"
puts "decision_error_uv = [format %.1f [expr {[dict get $decision error] * 1e6}]]"
puts "decision_centre_uv = [format %.1f [expr {[dict get $decision centre] * 1e6}]]"
puts "decision_estimate_uv = [format %.1f [expr {[dict get $decision estimate] * 1e6}]]"
puts "decision_integration_ns = [format %.2f [expr {[dict get $decision integration] * 1e9}]]"
puts "decision_window_ns = [format %.2f [expr {([dict get $decision window_end] - [dict get $decision window_start]) * 1e9}]]"
puts "ratio_x = [format %.3f $total_ratio]"
puts "reset_calculated_uv = [format %.1f [expr {$reset_noise * 1e6}]]"
puts "hold_calculated_uv = [format %.1f [expr {$hold_noise * 1e6}]]"
puts "shot_calculated_uv = [format %.1f [expr {$shot_noise * 1e6}]]"
puts "cpu_s = [format %.1f $noise::seconds]"
