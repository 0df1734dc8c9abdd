# input-referred noise from .noise in each phase plus sampled kT/C; the runs shared by the noise and
# model benches

# Each phase is held with static switch gates, the way the level shifters hold them between edges, and
# simulated in a run of its own: the operating point of all of them together does not converge.
# ngspice has no periodic noise analysis, so every figure here is an estimate.

namespace eval noise {
    variable boltzmann 1.380649e-23
    # feedback and input capacitance in half units
    variable input_units 20.0
    variable feedback_units {ten {2} five {2 2} two {2 2 6}}
    # order of the controls: en_cur en_pre en_tcur en_tpre, phi1, phi2, g2_out g2_ref g3_out g3_ref, each but phi1 with its
    # complement (the amplifier makes phi1's own)
    variable phase1 "high 0 0 high 0 high 0 high high 0 high 0 high high 0 0 high high 0"
    variable phase2 [dict create \
        ten "0 high high 0 0 high 0 high 0 high 0 0 high high 0 0 high high 0" \
        five "0 high high 0 0 high 0 high 0 high 0 high 0 0 high 0 high high 0" \
        two "0 high high 0 0 high 0 high 0 high 0 high 0 0 high high 0 0 high"]
    # seconds of the ngspice runs so far
    variable seconds 0.0
}

proc noise::run {name text} {
    variable seconds
    lassign [whole::run $name $text] log time
    set seconds [expr {$seconds + $time}]
    return $log
}

proc noise::deck {title body measures} {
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
proc noise::core_body {controls} {
    return "
xpixel iph col_cur col_pre 0 high 0 high 0 high high 0 vbn vdda vdda 0 pixel
xcolumn col_cur col_pre vbn ib_column vdda 0 column
vphoto iph 0 2.4
vhold xpixel.hold 0 1.4
vac_pre core_pre col_pre dc 0 ac 1
xcore col_cur core_pre tp tp vref vth vth $controls
+ 0 high rst_n q_high q_low ib_buffer ib_amplifier ib_shift vdda vddd 0 core
* dc path of the floating amplifier input: a transconductance pulls x to the output plus the shift,
* and its controls pass a low-pass near 1e-10 Hz, so it injects nothing in the noise band. An
* inductor to the output left the operating point of the extracted amplifier failing at fast
* (design notes). The shift moves the output to the rest level that vref sets in the chain.
etarget target 0 xcore.amplifier_out 0 1
vrest_shift target_shifted target dc 0
rtarget target_shifted target_slow 1 noisy=0
ctarget target_slow 0 1e9
ecopy x_copy 0 xcore.xamplifier.xloop.x 0 1
rcopy x_copy x_slow 1 noisy=0
ccopy x_slow 0 1e9
gforce 0 xcore.xamplifier.xloop.x target_slow x_slow 1e-6
vtp tp 0 1.9
vref vref 0 1.1
vth vth 0 2.05
vrst rst_n 0 [whole::env SIGNOFF_VDD_LOGIC]
"
}

# capacitance at the inverter input against C_in, from the simulated amplifier with every feedback plate
# switched to the output and held at ac ground: the current of the source at x gives C_x, that of the
# input source C_in
proc noise::capacitance_ratio {} {
set vdd [whole::env SIGNOFF_VDD]
set text "capacitance at x
.include [whole::env SIGNOFF_HEADER]
.include [whole::env SIGNOFF_NETLIST]
vdda vdda 0 $vdd
iib vdda ib 2u
vin in 0 dc 1.5
vx xamplifier.x 0 dc 0.9 ac 1
vdrive drive 0 dc 0.9
vout out 0 dc 0.9
vref vref 0 dc 1.1
vhigh high 0 $vdd
xamplifier in out drive vref 0 high high 0 high 0 0 high high 0 0 high ib vdda 0 amplifier_loop
.option method=gear reltol=1e-4
.control
op
ac lin 1 1meg 1meg
let c_x = abs(i(vx)) / (2 * pi * 1meg)
let c_in = abs(i(vin)) / (2 * pi * 1meg)
echo \"c_x = \$&c_x\"
echo \"c_in = \$&c_in\"
.endc
.end
"
    set log [run capacitance $text]
    set capacitance_x [judge::figure $log c_x]
    set capacitance_in [judge::figure $log c_in]
    if {$capacitance_in < 100e-15 || $capacitance_x < $capacitance_in} {
        error "capacitance at x [expr {$capacitance_x * 1e15}] fF against C_in [expr {$capacitance_in * 1e15}] fF"
    }
    return [expr {$capacitance_x / $capacitance_in}]
}

# phi1: the sample frozen on C_in when phi1 opens, referred to the column line; it is the plate noise
# less the inverter input scaled by C_total/C_in, plus each selected feedback plate by its share of C_in
proc noise::samples {total_ratio} {
    variable feedback_units
    variable input_units
    variable phase1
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
    set log [run noise_phase1 [deck "phi1 noise" "[core_body $phase1]\n$sample_lines" $measures]]
    set result [dict create]
    foreach gain {ten five two} { dict set result $gain [judge::figure $log sample_$gain] }
    return $result
}

# phi2: the difference across each comparator's two sampling capacitors, which is what the latch
# decides at the strobe, referred through the gain of the path; it holds the sampling switches' kT/C.
# Returns the rest level, the path gain and the worse comparator's noise.
proc noise::phase2 {gain} {
    variable phase2
    set measures "
let shift = v(xcore.amplifier_out) - 1.1
set shift = \"\$&shift\"
alter vrest_shift dc = \$shift
op
let shift = \$shift + v(xcore.amplifier_out) - 1.1
alter vrest_shift dc = \$&shift
op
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
    set body [core_body [dict get $phase2 $gain]]
    set log [run noise_$gain [deck "phi2 noise at $gain" $body $measures]]
    set rest [judge::figure $log rest]
    # the dc path of x admits a second solution with the output railed
    if {abs($rest - 1.1) > 0.01} { error "rest level [format %.4f $rest] V at gain $gain, not 1.1 V" }
    set path [judge::figure $log path]
    set output [judge::worst [list [judge::figure $log high] [judge::figure $log low]]]
    return [list $rest $path $output]
}

# decision noise of the latch: the high comparator behind the shift follower at the rest level, its
# input pair's bias taken halfway through the integration of a decision at the trip point, when the
# drains of the pair have fallen by half a threshold
proc noise::comparator_deck {title sources measures {load 1}} {
    set vdd [whole::env SIGNOFF_VDD]
    set text "$title\n"
    append text ".include [whole::env SIGNOFF_HEADER]\n"
    append text ".include [whole::env SIGNOFF_NETLIST]\n"
    append text "
vdda vdda 0 $vdd
vddd vddd 0 [whole::env SIGNOFF_VDD_LOGIC]
iib vdda ib 2u
rib vdda ib 10meg
vamp amp_source 0 1.1
ramp amp_source amp 1k
xfollow amp sig ib vdda 0 shift_follower
rth th_source th 1k
vlow low_source 0 1.5
rlow low_source low 1k
xhigh sig th strobe strobe_n rst_n q vdda vddd 0 comparator
xcq q 0 cparasitic c=10f
[expr {$load ? "xlow low sig strobe strobe_n rst_n q_low vdda vddd 0 comparator\nxcql q_low 0 cparasitic c=10f" : ""}]
$sources
.option method=gear reltol=1e-4
.control
$measures
.endc
.end
"
    return $text
}

# trip point by bisection, one decision a run, then a decision at the trip point; returns a dict of
# the threshold there, the integration time and the bias of each latch node halfway through it
proc noise::decision_bias {} {
set vdd [whole::env SIGNOFF_VDD]
set strobe_sources "
vth th_source 0 dc 2.05
vstrobe strobe_source 0 pulse(0 $vdd 1u 2n 2n 998n 2u)
rstrobe strobe_source strobe 2k
vstrobe_n strobe_n_source 0 pulse($vdd 0 1u 2n 2n 998n 2u)
rstrobe_n strobe_n_source strobe_n 2k
vrst rst_source 0 pwl(0 0 0.3u 0 0.302u [whole::env SIGNOFF_VDD_LOGIC])
rrst rst_source rst_n 2k
"
set measures "
save v(q) v(sig) v(vddd) v(xhigh.clock) v(xhigh.dp) v(xhigh.dn) v(xhigh.gp) v(xhigh.gn) v(xhigh.tail) v(xhigh.xp) v(xhigh.xn)
let low_mv = -8
let high_mv = 8
let middle_mv = 0
let step = 0
op
set level = \"\$&v(sig)\"
while const.step < 12
  let const.middle_mv = (const.low_mv + const.high_mv)/2
  let threshold = \$level - const.middle_mv*1m
  alter vth dc = \$&threshold
  tran 10n 1.05u
  let decided = 0
  meas tran decided find v(q) at=1.04u
  if decided > v(vddd)\[0\]/2
    let const.high_mv = const.middle_mv
  else
    let const.low_mv = const.middle_mv
  end
  let const.step = const.step + 1
end
let trip_mv = (const.low_mv + const.high_mv)/2
echo \"trip_mv = \$&trip_mv\"
let threshold = \$level - trip_mv*1m
set threshold = \"\$&threshold\"
alter vth dc = \$threshold
tran 1n 1.02u
let t_start = 0
let t_middle = 0
let t_end = 0
meas tran t_start when v(xhigh.dp)=[expr {$vdd - 0.05}] fall=1 from=1u
meas tran t_middle when v(xhigh.dp)=[expr {$vdd - 0.35}] fall=1 from=1u
meas tran t_end when v(xhigh.dp)=[expr {$vdd - 0.7}] fall=1 from=1u
let integration_ns = (t_end - t_start)*1e9
echo \"integration_ns = \$&integration_ns\"
echo \"threshold_v = \$threshold\"
"
    foreach node {gp gn tail dp dn xp xn clock} {
        append measures "let bias_$node = -99\nmeas tran bias_$node find v(xhigh.$node) at=\$&t_middle\necho \"bias_$node = \$&bias_$node\"\n"
    }
    set log [run decision_bias [comparator_deck "comparator bias in the integration" $strobe_sources $measures]]
    set trip_mv [judge::figure $log trip_mv]
    if {abs($trip_mv) > 7.9} { error "the comparator trip point lies at the edge of its search window" }
    set integration [expr {[judge::figure $log integration_ns] * 1e-9}]
    if {$integration <= 0 || $integration > 20e-9} { error "integration time [expr {$integration * 1e9}] ns out of range" }
    set result [dict create integration $integration threshold [judge::figure $log threshold_v]]
    foreach node {gp gn tail dp dn xp xn clock} {
        set value [judge::figure $log bias_$node]
        if {$value < -1} { error "no bias of $node halfway through the integration" }
        dict set result bias_$node $value
    }
    return $result
}

# current noise into the drains of the input pair with every latch node held at that bias; the
# difference of the two drain currents is read through current-controlled sources. Returns the
# density of that current and the input-referred density.
proc noise::decision_density {decision} {
    set vdd [whole::env SIGNOFF_VDD]
    set held ""
    foreach node {gp gn dp dn xp xn clock} {
        append held "vhold_$node xhigh.$node 0 dc [dict get $decision bias_$node]\n"
    }
    set gate [dict get $decision bias_gp]
    set held [string map [list "vhold_gp xhigh.gp 0 dc $gate" "vhold_gp xhigh.gp 0 dc $gate ac 1"] $held]
    append held "
vhold_q xhigh.q_n 0 dc [whole::env SIGNOFF_VDD_LOGIC]
vhold_held xhigh.held 0 dc 0
hdifference difference 0 poly(2) vhold_dp vhold_dn 0 1 -1
vth th_source 0 dc [dict get $decision threshold]
vstrobe strobe 0 dc $vdd
vstrobe_n strobe_n 0 dc 0
vrst rst_n 0 dc [whole::env SIGNOFF_VDD_LOGIC]
"
    set measures "
op
noise v(difference) vhold_gp lin 1 1g 1g
setplot noise1
let current_density = mean(onoise_spectrum)
let input_density = mean(inoise_spectrum)
echo \"current_density = \$&current_density\"
echo \"input_density = \$&input_density\"
"
    # the low comparator and the output latch are left out or held, since a latch has no unique operating point
    set log [run decision_density [comparator_deck "comparator noise in the integration" $held $measures 0]]
    set current_density [judge::figure $log current_density]
    set input_density [judge::figure $log input_density]
    if {$current_density <= 0 || $input_density <= 0} { error "comparator noise density is not positive" }
    return [list $current_density $input_density]
}

# latch decision noise from the input-referred density of the pair halfway through the integration;
# an integrator over T has a noise bandwidth of 1/(2 T)
proc noise::decision_estimate {density integration} {
    foreach value [list $density $integration] {
        if {![string is double -strict $value] || $value <= 0} { error "not a positive number: $value" }
    }
    return [expr {$density / sqrt(2.0 * $integration)}]
}
