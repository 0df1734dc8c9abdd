# input-referred noise from .noise in each phase plus sampled kT/C; the runs shared by the noise and
# model benches

# Each phase is held with static switch gates, the way the level shifters hold them between edges, and
# simulated in a run of its own: the operating point of all of them together does not converge.
# ngspice has no periodic noise analysis, so every figure here is an estimate.

namespace eval noise {
    variable boltzmann 1.380649e-23
    # input capacitance and each feedback plate's capacitance in half units
    variable input_units 20.0
    variable plate_units {plate1 2 plate2 2 plate3 6}
    # order of the controls: en_cur en_pre en_tcur en_tpre, phi1, phi2, g2_out g2_ref g3_out g3_ref, each but phi1 with its
    # complement (the amplifier makes phi1's own)
    variable phase1 "high 0 0 high 0 high 0 high high 0 high 0 high high 0 0 high high 0"
    variable phase2 [dict create \
        ten "0 high high 0 0 high 0 high 0 high 0 0 high high 0 0 high high 0" \
        five "0 high high 0 0 high 0 high 0 high 0 high 0 0 high 0 high high 0" \
        two "0 high high 0 0 high 0 high 0 high 0 high 0 0 high high 0 0 high"]
    # seconds of the ngspice runs so far
    variable seconds 0.0
    # latch nodes held for the decision noise
    variable latch_nodes {gp gn tail dp dn xp xn clock}
    # s-curve settings; at 100 ns the sampling capacitors still carried a third of the decision
    # before, at 200 ns nothing (design notes)
    variable scurve_period 200e-9
    variable noise_step 50e-12
    variable scurve_levels {-2 -1.5 -1 -0.5 0.5 1 1.5 2}
    variable scurve_repeats 14
    variable scurve_seed 20261222
    # level unit as a share of the density estimate, from the long s-curve at fast
    variable placement 0.6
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

# pixel, column and core in one phase; the photodiode and both hold nodes are held by noiseless sources,
# and a series source at the core's previous-frame input measures the path gain
proc noise::core_body {controls} {
    return "
xpixel iph col_cur col_pre 0 high 0 high 0 high 0 high high 0 vbn vdda vdda 0 pixel
xcolumn col_cur col_pre vbn ib_column vdda 0 column
vphoto iph 0 2.4
vhold_a xpixel.hold_a 0 1.4
vhold_b xpixel.hold_b 0 1.4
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

# phi1 sample frozen on C_in, referred to the column line. All three plates sit on vref in phi1 at
# any gain and enter the frozen charge on x, the unselected ones too, so the sample does not depend
# on the gain (design notes).
proc noise::samples {total_ratio} {
    variable phase1
    set measures "noise v(xcore.amplifier_in,reference) vnoise_ref dec 20 1k 20g\necho \"sample = \$&onoise_total\"\n"
    set log [run noise_phase1 [deck "phi1 noise" "[core_body $phase1]\n[sample_source $total_ratio]" $measures]]
    set sample [judge::figure $log sample]
    if {$sample <= 0} { error "phi1 sample $sample is not positive" }
    return [dict create ten $sample five $sample two $sample]
}

# x scaled by C_total/C_in less each plate by its share of C_in; behavioural sources here stopped the
# operating point from converging
proc noise::sample_source {total_ratio} {
    variable plate_units
    variable input_units
    if {![string is double -strict $total_ratio] || $total_ratio <= 1} { error "C_total/C_in of $total_ratio" }
    set controls "xcore.xamplifier.xloop.x 0"
    set coefficients "0 $total_ratio"
    foreach {plate units} $plate_units {
        append controls " xcore.xamplifier.xloop.$plate 0"
        append coefficients " [expr {-$units / $input_units}]"
    }
    return "esample reference 0 poly([expr {1 + [llength $plate_units] / 2}]) $controls $coefficients\n"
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

# Decision noise of the latch, the one method of the noise and model benches. The noise current into
# the drains of the input pair follows the latch's bias through a whole decision, because the nodes
# stay balanced for several nanoseconds after the drains have fallen (design notes).

# comparators behind the shift follower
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

# strobe pair and reset
proc noise::strobe_sources {first period} {
    set vdd [whole::env SIGNOFF_VDD]
    set width [expr {$period / 2 - 2e-9}]
    return "
vstrobe strobe_source 0 pulse(0 $vdd $first 2n 2n $width $period)
rstrobe strobe_source strobe 2k
vstrobe_n strobe_n_source 0 pulse($vdd 0 $first 2n 2n $width $period)
rstrobe_n strobe_n_source strobe_n 2k
vrst rst_source 0 pwl(0 0 0.3u 0 0.302u [whole::env SIGNOFF_VDD_LOGIC])
rrst rst_source rst_n 2k
"
}

# Trip point by bisection, then latch biases through a decision there. The first decision after the
# operating point sees its input about 0.2 mV off, so each run judges the second of two. The bisection
# only centres the s-curve and runs at a 10 ns step.
proc noise::decision_bias {} {
    variable scurve_period
    variable latch_nodes
    set vdd [whole::env SIGNOFF_VDD]
    set period $scurve_period
    set judged [expr {1e-6 + $period}]
    set read [expr {$judged + 0.45 * $period}]
    set stop [expr {$judged + 0.5 * $period}]
    set measures "
save v(q) v(sig) v(vddd) [join [lmap node $latch_nodes { format "v(xhigh.%s)" $node }] " "]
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
  tran 10n $stop
  let decided = 0
  meas tran decided find v(q) at=$read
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
tran 1n $stop
let t_start = -1
let t_middle = -1
let t_end = -1
let t_on = -1
let t_split = -1
meas tran t_start when v(xhigh.dp)=[expr {$vdd - 0.05}] fall=1 from=$judged
meas tran t_middle when v(xhigh.dp)=[expr {$vdd - 0.35}] fall=1 from=$judged
meas tran t_end when v(xhigh.dp)=[expr {$vdd - 0.7}] fall=1 from=$judged
meas tran t_on when v(xhigh.clock)=[expr {$vdd / 2}] rise=1 from=$judged
let split = abs(v(xhigh.xp) - v(xhigh.xn))
meas tran t_split when split=0.5 rise=1 from=$judged
if t_start lt 0 | t_middle lt 0 | t_end lt 0 | t_on lt 0 | t_split lt 0
  echo \"Error: the decision at the trip point was not timed\"
end
let integration_ns = (t_end - t_start)*1e9
let window_start_ns = (t_on - $judged)*1e9 - 1
let window_end_ns = (t_split - $judged)*1e9 + 2
echo \"integration_ns = \$&integration_ns\"
echo \"window_start_ns = \$&window_start_ns\"
echo \"window_end_ns = \$&window_end_ns\"
echo \"threshold_v = \$threshold\"
"
    foreach node $latch_nodes {
        append measures "let bias_$node = -99\nmeas tran bias_$node find v(xhigh.$node) at=\$&t_middle\n"
        append measures "echo \"bias_$node = \$&bias_$node\"\n"
    }
    # snapshots every 0.5 ns of the window
    append measures "
let k = 0
let count = floor((window_end_ns - window_start_ns)/0.5) + 1
echo \"snapshots = \$&count\"
while k < count
  let at = $judged + (window_start_ns + 0.5*k)*1n
  let after_ns = window_start_ns + 0.5*k
"
    set values ""
    foreach node $latch_nodes {
        append measures "  let s_$node = -99\n  meas tran s_$node find v(xhigh.$node) at=\$&at\n"
        append values " \$&s_$node"
    }
    append measures "  echo \"snapshot \$&k \$&after_ns$values\"\n  let k = k + 1\nend\n"
    set sources "vth th_source 0 dc 2.05\n[strobe_sources 1e-6 $period]"
    set log [run decision_bias [comparator_deck "comparator bias through a decision" $sources $measures]]
    return [bias_read $log $period]
}

# bias run figures
proc noise::bias_read {log period} {
    variable latch_nodes
    set trip_mv [judge::figure $log trip_mv]
    if {abs($trip_mv) > 7.9} { error "the comparator trip point lies at the edge of its search window" }
    set integration [expr {[judge::figure $log integration_ns] * 1e-9}]
    if {$integration <= 0 || $integration > 20e-9} { error "integration time [expr {$integration * 1e9}] ns out of range" }
    set start [expr {[judge::figure $log window_start_ns] * 1e-9}]
    set end [expr {[judge::figure $log window_end_ns] * 1e-9}]
    if {$start < 0 || $end <= $start + 1e-9 || $end > 0.4 * $period} {
        error "S-curve window [expr {$start * 1e9}] to [expr {$end * 1e9}] ns out of range"
    }
    set result [dict create integration $integration threshold [judge::figure $log threshold_v] \
        window_start $start window_end $end]
    foreach node $latch_nodes {
        set value [judge::figure $log bias_$node]
        if {$value < -1} { error "no bias of $node halfway through the integration" }
        dict set result bias_$node $value
    }
    set records [whole::records $log snapshot [expr {1 + [llength $latch_nodes]}]]
    set count [judge::figure $log snapshots]
    if {$count < 2 || $count != int($count)} { error "$count latch snapshots" }
    set count [expr {int($count)}]
    if {[dict size $records] != $count} { error "[dict size $records] of $count latch snapshots read" }
    set snapshots {}
    for {set k 0} {$k < $count} {incr k} {
        if {![dict exists $records $k]} { error "latch snapshot $k missing" }
        set values [dict get $records $k]
        foreach value [lrange $values 1 end] {
            if {$value < -1} { error "latch snapshot $k was not measured" }
        }
        lset values 0 [expr {[lindex $values 0] * 1e-9}]
        lappend snapshots $values
    }
    dict set result snapshots $snapshots
    return $result
}

# drain current noise of the input pair with the latch nodes held, mid-integration and at each snapshot
proc noise::decision_density {decision} {
    variable latch_nodes
    set vdd [whole::env SIGNOFF_VDD]
    set held ""
    foreach node $latch_nodes {
        if {$node eq "tail"} { continue }
        set ac [expr {$node eq "gp" ? " ac 1" : ""}]
        append held "vhold_$node xhigh.$node 0 dc [dict get $decision bias_$node]$ac\n"
    }
    append held "
vhold_q xhigh.q_n 0 dc [whole::env SIGNOFF_VDD_LOGIC]
vhold_held xhigh.held 0 dc 0
hdifference difference 0 poly(2) vhold_dp vhold_dn 0 1 -1
vth th_source 0 dc [dict get $decision threshold]
vstrobe strobe 0 dc $vdd
vstrobe_n strobe_n 0 dc 0
vrst rst_n 0 dc [whole::env SIGNOFF_VDD_LOGIC]
"
    # the k-th noise analysis leaves its spectrum in plot noisek
    set measures "
op
noise v(difference) vhold_gp lin 1 1g 1g
setplot noise1
let current_density = mean(onoise_spectrum)
let input_density = mean(inoise_spectrum)
echo \"current_density = \$&current_density\"
echo \"input_density = \$&input_density\"
"
    set plot 1
    foreach snapshot [dict get $decision snapshots] {
        foreach node $latch_nodes value [lrange $snapshot 1 end] {
            if {$node eq "tail"} { continue }
            append measures "alter vhold_$node dc = $value\n"
        }
        incr plot
        append measures "op\nnoise v(difference) vhold_gp lin 1 1g 1g\nsetplot noise$plot\n"
        append measures "let density = mean(onoise_spectrum)\necho \"density [expr {$plot - 2}] \$&density\"\n"
    }
    # low comparator out and output latch held, since a latch has no unique operating point
    set log [run decision_density [comparator_deck "comparator noise through a decision" $held $measures 0]]
    set current_density [judge::figure $log current_density]
    set input_density [judge::figure $log input_density]
    if {$current_density <= 0 || $input_density <= 0} { error "comparator noise density is not positive" }
    set records [whole::records $log density 1]
    set densities {}
    for {set k 0} {$k < [llength [dict get $decision snapshots]]} {incr k} {
        if {![dict exists $records $k]} { error "noise density of snapshot $k missing" }
        set density [dict get $records $k]
        if {$density <= 0} { error "noise density of snapshot $k is not positive" }
        lappend densities $density
    }
    return [list $current_density $input_density $densities]
}

# density estimate over a noise bandwidth of 1/(2 T), used to place the s-curve levels
proc noise::decision_estimate {density integration} {
    foreach value [list $density $integration] {
        if {![string is double -strict $value] || $value <= 0} { error "not a positive number: $value" }
    }
    return [expr {$density / sqrt(2.0 * $integration)}]
}

# density between snapshots, zero outside them
proc noise::density_at {times densities after} {
    if {[llength $times] != [llength $densities] || [llength $times] < 2} { error "snapshot lists of unequal or short length" }
    foreach value [concat $times $densities [list $after]] {
        if {![string is double -strict $value]} { error "not a number: $value" }
    }
    for {set k 1} {$k < [llength $times]} {incr k} {
        if {[lindex $times $k] <= [lindex $times [expr {$k - 1}]]} { error "snapshot times do not rise" }
    }
    if {$after < [lindex $times 0] || $after > [lindex $times end]} { return 0.0 }
    for {set k 1} {$k < [llength $times]} {incr k} {
        set t1 [lindex $times $k]
        if {$after <= $t1} {
            set t0 [lindex $times [expr {$k - 1}]]
            set d0 [lindex $densities [expr {$k - 1}]]
            set d1 [lindex $densities $k]
            return [expr {$d0 + ($d1 - $d0) * ($after - $t0) / ($t1 - $t0)}]
        }
    }
}

# s-curve run, offsets taken in turn, half the noise power into each drain
proc noise::scurve_counts {name decision densities offsets repeats seed} {
    variable scurve_period
    variable noise_step
    foreach value [list $repeats $seed] {
        if {![string is integer -strict $value] || $value < 1} { error "not a positive integer: $value" }
    }
    set period $scurve_period
    set threshold [dict get $decision threshold]
    set times [lmap snapshot [dict get $decision snapshots] { lindex $snapshot 0 }]
    set first 1e-6
    set count [llength $offsets]
    set decisions [expr {$count * $repeats}]
    # sample sigma through the window
    set start [lindex $times 0]
    set samples {}
    for {set i 0} {$start + $i * $noise_step <= [lindex $times end] + 1e-15} {incr i} {
        set density [density_at $times $densities [expr {min($start + $i * $noise_step, [lindex $times end])}]]
        lappend samples [expr {$density / sqrt(2.0) / sqrt(2.0 * $noise_step)}]
    }
    expr {srand($seed)}
    set threshold_points [format "0 %.9f" [expr {$threshold - [lindex $offsets 0]}]]
    set noise_points(p) "0 0"
    set noise_points(n) "0 0"
    for {set k 0} {$k < $decisions} {incr k} {
        set strobe [expr {$first + $k * $period}]
        set offset [lindex $offsets [expr {$k % $count}]]
        append threshold_points [format " %.6e %s %.6e %.9f" [expr {$strobe - 52e-9}] [lindex $threshold_points end] \
            [expr {$strobe - 50e-9}] [expr {$threshold - $offset}]]
        foreach side {p n} {
            set from [expr {$strobe + $start}]
            append noise_points($side) [format " %.6e 0" [expr {$from - $noise_step}]]
            set i 0
            foreach sigma $samples {
                append noise_points($side) [format " %.6e %.4e" [expr {$from + $i * $noise_step}] [expr {$sigma * [gaussian]}]]
                incr i
            }
            append noise_points($side) [format " %.6e 0" [expr {$from + $i * $noise_step}]]
        }
    }
    set stop [expr {$first + $decisions * $period}]
    set sources "
vth th_source 0 pwl([wrap $threshold_points])
[strobe_sources $first $period]
inoise_p xhigh.dp xhigh.tail pwl([wrap $noise_points(p)])
inoise_n xhigh.dn xhigh.tail pwl([wrap $noise_points(n)])
"
    set measures "save v(q) v(vddd)\ntran 1n $stop\n"
    for {set k 0} {$k < $decisions} {incr k} {
        set at [expr {$first + ($k + 0.45) * $period}]
        append measures "let decided = -1\nmeas tran decided find v(q) at=$at\necho \"decision $k \$&decided\"\n"
    }
    set log [run $name [comparator_deck "comparator S-curve with seeded noise" $sources $measures]]
    return [scurve_read $log $count $repeats [whole::env SIGNOFF_VDD_LOGIC]]
}

# flagged counts per offset and the outcome sequence of an s-curve log
proc noise::scurve_read {log count repeats logic} {
    foreach value [list $count $repeats] {
        if {![string is integer -strict $value] || $value < 1} { error "not a positive integer: $value" }
    }
    if {![string is double -strict $logic] || $logic <= 0} { error "logic supply $logic is not positive" }
    set outcomes [whole::records $log decision 1]
    set decisions [expr {$count * $repeats}]
    if {[dict size $outcomes] != $decisions} { error "[dict size $outcomes] of $decisions decisions read" }
    set flagged [lrepeat $count 0]
    set sequence {}
    for {set k 0} {$k < $decisions} {incr k} {
        if {![dict exists $outcomes $k]} { error "decision $k missing" }
        set value [dict get $outcomes $k]
        if {$value < -0.1 * $logic || $value > 1.1 * $logic} { error "decision $k was not read: $value" }
        set index [expr {$k % $count}]
        set high [expr {$value > $logic / 2.0}]
        if {$high} { lset flagged $index [expr {[lindex $flagged $index] + 1}] }
        lappend sequence $high
    }
    return [list $flagged $sequence]
}

# standard error of sigma from the fit's fisher information
proc noise::scurve_error {offsets counts sigma centre} {
    if {[llength $offsets] != [llength $counts] || [llength $offsets] < 2} { error "S-curve lists of unequal or short length" }
    if {![string is double -strict $sigma] || $sigma <= 0} { error "sigma $sigma is not positive" }
    set a 0.0; set b 0.0; set c 0.0
    foreach offset $offsets count $counts {
        set z [expr {($offset - $centre) / $sigma}]
        set p [judge::normal_cdf $z]
        set p [expr {min(max($p, 1e-12), 1.0 - 1e-12)}]
        set weight [expr {$count * exp(-$z * $z) / (2.0 * 3.141592653589793) / ($p * (1.0 - $p))}]
        set a [expr {$a + $weight}]
        set b [expr {$b + $weight * $z}]
        set c [expr {$c + $weight * $z * $z}]
    }
    set determinant [expr {$a * $c - $b * $b}]
    if {$determinant <= 0} { error "the S-curve levels carry no information on sigma" }
    return [expr {$sigma * sqrt($a / $determinant)}]
}

# decision noise at the comparator input
proc noise::decision_noise {} {
    variable scurve_levels
    variable scurve_repeats
    variable scurve_seed
    variable placement
    set decision [decision_bias]
    lassign [decision_density $decision] current_density input_density densities
    set estimate [decision_estimate $input_density [dict get $decision integration]]
    set scale [expr {$placement * $estimate}]
    set offsets [lmap level $scurve_levels { expr {$level * $scale} }]
    lassign [scurve_counts decision_scurve $decision $densities $offsets $scurve_repeats $scurve_seed] flagged
    set counts [lrepeat [llength $offsets] $scurve_repeats]
    lassign [judge::scurve $offsets $flagged $counts] sigma centre
    return [dict create sigma $sigma error [scurve_error $offsets $counts $sigma $centre] centre $centre \
        estimate $estimate integration [dict get $decision integration] \
        window_start [dict get $decision window_start] window_end [dict get $decision window_end]]
}

# seeded normal draw
proc noise::gaussian {} {
    set u [expr {max(rand(), 1e-12)}]
    return [expr {sqrt(-2.0 * log($u)) * cos(6.283185307179586 * rand())}]
}

# pwl list on continuation lines
proc noise::wrap {points} {
    set lines {}
    set tokens [split [string trim $points] " "]
    for {set i 0} {$i < [llength $tokens]} {incr i 16} {
        lappend lines [join [lrange $tokens $i [expr {$i + 15}]] " "]
    }
    return [join $lines "\n+ "]
}
