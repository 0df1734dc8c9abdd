#!/usr/bin/env tclsh
# parameters of the real-number model from block runs at the corner, the transistor trip points of
# the core, and the model's trip points in Icarus with those parameters

source [file join [file dirname [info script]] whole_circuit.tcl]
source [file join [file dirname [info script]] judge.tcl]
source [file join [file dirname [info script]] noise_estimate.tcl]
source [file join [file dirname [info script]] model_measure.tcl]

# a deck of benches/ with the project's includes inlined and the given parameters ahead of its body
proc simulate {name {parameters ""}} {
    set body [whole::inline $whole::root/benches/$name.sp]
    set title [string range $body 0 [string first "\n" $body]]
    set text $title
    append text ".include [whole::env SIGNOFF_HEADER]\n"
    append text ".include [whole::env SIGNOFF_NETLIST]\n"
    foreach {key value} $parameters {
        append text ".param $key=[format %.6f $value]\n"
    }
    append text [string range $body [string length $title] end]
    return [noise::run $name $text]
}

set dir [whole::prepare]

# gains and rest level from the block run through the level shifters
set levels [model::levels [simulate model_gain]]
set rest [dict get $levels 0]
set gains [model::gains $levels]
foreach setting {ten five two} { set gain($setting) [dict get $gains $setting] }

# thresholds fixed before the transistor runs
lassign [model::thresholds $rest] vth_high vth_low

# transistor trip points at gain ten; the core's rest level is printed, not used
set log [simulate model_trip [list vth_high $vth_high vth_low $vth_low]]
set rest_trip [judge::figure $log rest_v]
set trip_high [judge::figure $log trip_high_mv]
set trip_low [judge::figure $log trip_low_mv]
set trip_step [judge::figure $log trip_step_mv]

# comparator offsets with the shifted level at each threshold and no mismatch, and the slower
# decision at 1 mV overdrive
set log [simulate model_comparators [list vth_high $vth_high vth_low $vth_low]]
set offset_high [judge::figure $log offset_high_mv]
set offset_low [judge::figure $log offset_low_mv]
set decision [judge::figure $log decision_ns]

# noise at the column lines, as the noise bench computes it
set ratio [noise::capacitance_ratio]
set samples [noise::samples $ratio]
set latch [noise::decision_noise]
set decision_noise [dict get $latch sigma]
foreach setting {ten five two} {
    lassign [noise::phase2 $setting] level path output
    set noise($setting) [judge::input_noise [dict get $samples $setting] $output $path $decision_noise]
}

# model trip points in Icarus, noise off
set defines {}
foreach {key value} [list GAIN_TEN $gain(ten) GAIN_FIVE $gain(five) GAIN_TWO $gain(two) REST_V $rest \
        OFFSET_HIGH_V [expr {$offset_high * 1e-3}] OFFSET_LOW_V [expr {$offset_low * 1e-3}] \
        DECISION_NS $decision VTH_HIGH_V $vth_high VTH_LOW_V $vth_low] {
    lappend defines -Pmodel_trip.$key=[format %.9g $value]
}
set model $whole::root/model/event_generator.sv
if {![file exists $model]} { error "missing $model" }
exec iverilog -g2012 -o $dir/model_trip.vvp {*}$defines $whole::root/benches/model_trip.sv $model
set log [exec vvp -n $dir/model_trip.vvp]
set errors [judge::figure $log model_errors]
if {$errors != 0} { error "the model trip search failed: $log" }
set model_high [judge::figure $log model_high_mv]
set model_low [judge::figure $log model_low_mv]

puts "gain_ten = [format %.4f $gain(ten)]"
puts "gain_five = [format %.4f $gain(five)]"
puts "gain_two = [format %.4f $gain(two)]"
puts "rest_v = [format %.5f $rest]"
puts "rest_trip_v = [format %.5f $rest_trip]"
puts "rest_difference_mv = [format %.3f [expr {($rest_trip - $rest) * 1e3}]]"
puts "noise_ten_uv = [format %.1f [expr {$noise(ten) * 1e6}]]"
puts "noise_five_uv = [format %.1f [expr {$noise(five) * 1e6}]]"
puts "noise_two_uv = [format %.1f [expr {$noise(two) * 1e6}]]"
puts "decision_comparator_uv = [format %.1f [expr {$decision_noise * 1e6}]]"
puts "decision_error_uv = [format %.1f [expr {[dict get $latch error] * 1e6}]]"
puts "offset_high_mv = [format %.3f $offset_high]"
puts "offset_low_mv = [format %.3f $offset_low]"
puts "decision_ns = [format %.2f $decision]"
puts "vth_high_v = [format %.5f $vth_high]"
puts "vth_low_v = [format %.5f $vth_low]"
puts "trip_high_mv = [format %.3f $trip_high]"
puts "trip_low_mv = [format %.3f $trip_low]"
puts "trip_step_mv = [format %.3f $trip_step]"
puts "model_high_mv = [format %.3f $model_high]"
puts "model_low_mv = [format %.3f $model_low]"
puts "trip_error_mv = [format %.3f [model::trip_error $model_high $model_low $trip_high $trip_low]]"
puts "cpu_s = [format %.1f $noise::seconds]"
