#!/usr/bin/env tclsh
# input-referred noise estimate from .noise in each phase plus sampled kT/C, at the three gains

source [file join [file dirname [info script]] whole_circuit.tcl]
source [file join [file dirname [info script]] judge.tcl]

# Each phase is held with static switch gates, the way the level shifters hold them between edges, and
# simulated in a run of its own: the operating point of all of them together does not converge.
# ngspice has no periodic noise analysis, so every figure here is an estimate.

set boltzmann 1.380649e-23
# the integration starts at 1 kHz, above the corner of the input's dc path
set kelvin [expr {273.15 + [whole::env SIGNOFF_TEMP]}]

# feedback and input capacitance in half units, and the share of parasitics at the inverter input
set input_units 20.0
set feedback_units {ten {2} five {2 2} two {2 2 6}}
set total_ratio 1.59

proc deck {title body measures} {
    set text "$title\n"
    append text ".include [whole::env SIGNOFF_HEADER]\n"
    append text ".include [whole::env SIGNOFF_NETLIST]\n"
    append text [whole::netlist]
    append text "
vdda vdda 0 [whole::env SIGNOFF_VDD]
vddd vddd 0 [whole::env SIGNOFF_VDD_LOGIC]
vhigh high 0 [whole::env SIGNOFF_VDD]
xbias ibias ib_column ib_buffer ib_amplifier ib_shift vdda 0 bias
ibias_source vdda ibias 5u
vnoise_ref noise_ref 0 dc 0 ac 1
rnoise_ref noise_ref 0 1k noisy=0
$body
.option method=gear reltol=1e-4
.control
op
$measures
.endc
.end
"
    return $text
}

# pixel, column and core in one phase; the photodiode and hold node are held by noiseless sources,
# and a series source at the core's previous-frame input measures the path gain
proc core_body {controls} {
    return "
xpixel iph col_cur col_pre 0 high 0 high 0 high high 0 vbn vdda 0 pixel
xcolumn col_cur col_pre vbn ib_column vdda 0 column
vphoto iph 0 2.4
vhold xpixel.hold 0 1.4
vac_pre core_pre col_pre dc 0 ac 1
xcore col_cur core_pre tp tp vref vth vth $controls
+ 0 high rst_n q_high q_low ib_buffer ib_amplifier ib_shift vdda vddd 0 core
* dc path of the floating amplifier input: a short for the operating point, open above a few Hz
linput xcore.xamplifier.xloop.x xcore.amplifier_out 1e9
vtp tp 0 1.9
vref vref 0 1.1
vth vth 0 2.05
vrst rst_n 0 [whole::env SIGNOFF_VDD_LOGIC]
"
}

set dir [whole::prepare]

# order of the controls: en_cur en_pre en_tcur en_tpre, phi1 phi2, g2_out g2_ref g3_out g3_ref, each with its complement
set phase1 "high 0 0 high 0 high 0 high high 0 0 high 0 high high 0 0 high high 0"
set phase2(ten) "0 high high 0 0 high 0 high 0 high high 0 0 high high 0 0 high high 0"
set phase2(five) "0 high high 0 0 high 0 high 0 high high 0 high 0 0 high 0 high high 0"
set phase2(two) "0 high high 0 0 high 0 high 0 high high 0 high 0 0 high high 0 0 high"

set cpu 0.0

# phi1: the sample frozen on C_in when phi1 opens, referred to the column line; it is the plate noise
# less the inverter input scaled by C_total/C_in, plus each selected feedback plate by its share of C_in
set plates {plate1 plate2 plate3}
set sample_lines ""
foreach {gain units} $feedback_units {
    set controls "xcore.xamplifier.xloop.x 0"
    set coefficients "0 $total_ratio"
    set index 0
    foreach unit $units {
        append controls " xcore.xamplifier.xloop.[lindex $plates $index] 0"
        append coefficients " [expr {-$unit / $input_units}]"
        incr index
    }
    # linear sources; behavioural ones here stopped the operating point from converging
    append sample_lines "esample_$gain reference_$gain 0 poly([expr {$index + 1}]) $controls $coefficients\n"
}
set measures ""
foreach gain {ten five two} {
    append measures "noise v(xcore.amplifier_in,reference_$gain) vnoise_ref dec 20 1k 20g\necho \"sample_$gain = \$&onoise_total\"\n"
}
lassign [whole::run noise_phase1 [deck "phi1 noise" "[core_body $phase1]\n$sample_lines" $measures]] log seconds
set cpu [expr {$cpu + $seconds}]
foreach gain {ten five two} { set sample($gain) [judge::figure $log sample_$gain] }

# phi2: the difference across each comparator's two sampling capacitors, which is what the latch
# decides at the strobe, referred through the gain of the path; it holds the sampling switches' kT/C
foreach gain {ten five two} {
    set measures "
let rest = v(xcore.amplifier_out)
echo \"rest = \$&rest\"
ac lin 1 100k 100k
let path = abs(v(xcore.xcompare_high.gp, xcore.xcompare_high.gn))
echo \"path = \$&path\"
noise v(xcore.xcompare_high.gp, xcore.xcompare_high.gn) vnoise_ref dec 20 1k 20g
echo \"high = \$&onoise_total\"
noise v(xcore.xcompare_low.gp, xcore.xcompare_low.gn) vnoise_ref dec 20 1k 20g
echo \"low = \$&onoise_total\"
"
    set body [core_body $phase2($gain)]
    lassign [whole::run noise_$gain [deck "phi2 noise at $gain" $body $measures]] log seconds
    set cpu [expr {$cpu + $seconds}]
    set rest($gain) [judge::figure $log rest]
    set path($gain) [judge::figure $log path]
    set output($gain) [judge::worst [list [judge::figure $log high] [judge::figure $log low]]]
}

# the latch's own noise at the decision is not simulated
# calculated, not bound: photodiode reset, hold capacitor (about 520 fF and 270 fF) through the follower gain
set follower 0.83
set reset_noise [expr {$follower * sqrt($boltzmann * $kelvin / 520e-15)}]
set hold_noise [expr {$follower * sqrt($boltzmann * $kelvin / 270e-15)}]
# shot noise of 200 nA, mid-range, integrated for 1.9 us
set shot_noise [expr {$follower * sqrt(1.602177e-19 * 200e-9 * 1.9e-6) / 520e-15}]

set worst 0.0
foreach gain {ten five two} {
    set total [judge::input_noise $sample($gain) $output($gain) $path($gain)]
    set total_uv($gain) [expr {$total * 1e6}]
    set worst [expr {max($worst, $total_uv($gain))}]
}

puts "input_uv = [format %.1f $worst]"
foreach gain {ten five two} {
    puts "${gain}_uv = [format %.1f $total_uv($gain)]"
    puts "${gain}_sample_uv = [format %.1f [expr {$sample($gain) * 1e6}]]"
    puts "${gain}_phase2_uv = [format %.1f [expr {$output($gain) / $path($gain) * 1e6}]]"
    puts "${gain}_path = [format %.3f $path($gain)]"
    puts "${gain}_rest_v = [format %.4f $rest($gain)]"
}
puts "reset_calculated_uv = [format %.1f [expr {$reset_noise * 1e6}]]"
puts "hold_calculated_uv = [format %.1f [expr {$hold_noise * 1e6}]]"
puts "shot_calculated_uv = [format %.1f [expr {$shot_noise * 1e6}]]"
puts "cpu_s = [format %.1f $cpu]"
