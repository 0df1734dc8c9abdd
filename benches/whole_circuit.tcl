# deck writing and ngspice runs for the whole-circuit benches

namespace eval whole {
    variable root [pwd]
    variable period 2e-6
    variable frame 8e-6
    # first rising clock edge; rst_n is released mid-slot, and the sequencer's release follows at
    # the second fall of the late tap, so frame 1 is the first read and frame 2 the first strobed one
    variable clock_start 1e-6
    variable reset_release 7.3e-6
    # frame k reads from first_read + k frames; frame 0 falls inside the reset
    variable first_read 5e-6
    # light changes at the start of the reset slot, 4 us after a read starts, with 20 ns edges
    variable light_change 4e-6
    variable edge 20e-9
    # longest step of the whole-circuit decks; their options are in benches/integration.inc
    variable step 5n
}

proc whole::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

proc whole::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc whole::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc whole::read_start {index} {
    variable first_read
    variable frame
    return [expr {$first_read + $index * $frame}]
}

# the run folder gets the kit's OSDI models, one thread, and the compiled sequencer
proc whole::prepare {} {
    variable root
    set dir [env SIGNOFF_DIR]
    set pdk [env PDK_ROOT]/ihp-sg13g2/libs.tech/ngspice/osdi
    set init "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        if {![file exists $pdk/$model.osdi]} { error "missing $pdk/$model.osdi" }
        append init "osdi $pdk/$model.osdi\n"
    }
    write_file $dir/.spiceinit $init
    set logic $root/build/rtl/sequencer.vvp
    if {![file exists $logic]} { error "missing $logic, run make rtl first" }
    file copy -force $logic $dir/sequencer.vvp
    return $dir
}

# a project file with its $ROOT includes written in place
proc whole::inline {path} {
    variable root
    set text ""
    foreach line [split [read_file $path] "\n"] {
        if {[regexp {^\.include \$ROOT/(\S+)$} $line -> file]} {
            append text [inline $root/$file] "\n"
        } else {
            append text [string map [list {$ROOT} $root] $line] "\n"
        }
    }
    return $text
}

# the whole circuit down to the listed cells, which signoff supplies
proc whole::netlist {} {
    variable root
    return [inline $root/cells/top/event_generator.spice]
}

# piecewise-linear photocurrent: level k shines from the reset slot after read k to the one after read
# k + 1, so it is on through the exposure, store and read of frame k + 1 and changes only between frames
proc whole::photocurrent {levels} {
    variable light_change
    variable edge
    if {[llength $levels] == 0} { error "no photocurrent levels" }
    set points [format "0 %.6e" [lindex $levels 0]]
    for {set index 1} {$index < [llength $levels]} {incr index} {
        set change [expr {[read_start $index] + $light_change}]
        append points [format " %.9e %.6e %.9e %.6e" \
            $change [lindex $levels [expr {$index - 1}]] [expr {$change + $edge}] [lindex $levels $index]]
    }
    return $points
}

# test pin high around the read slot of the listed frames
proc whole::test_wave {frames supply} {
    set points "0 0"
    foreach index [lsort -integer $frames] {
        set start [expr {[read_start $index] - 0.5e-6}]
        set end [expr {[read_start $index] + 2.5e-6}]
        append points [format " %.9e 0 %.9e %s %.9e %s %.9e 0" \
            $start [expr {$start + 2e-9}] $supply $end $supply [expr {$end + 2e-9}]]
    }
    return $points
}

# one deck of the whole circuit; measurements are ngspice control lines. With a threshold offset, the
# thresholds are placed that far either side of the shifted level at the strobe of the rest frame and the run
# resumes; the comparators have decided the rest frame by then, and the next strobe is a frame later.
# With steering control lines (whole::steer), photo is the first photocurrent in nA, which the run then
# sets frame by frame.
proc whole::deck {title frames photo test_frames test_level vth_high vth_low measures {gain 0} {offset ""} {rest_frame 2} {steer ""}} {
    variable root
    variable clock_start
    variable reset_release
    set vdd [env SIGNOFF_VDD]
    set logic [env SIGNOFF_VDD_LOGIC]
    set stop [expr {[read_start $frames] + 0.2e-6}]
    set gain0 [expr {($gain & 1) ? $logic : 0}]
    set gain1 [expr {($gain & 2) ? $logic : 0}]
    set text "$title\n"
    append text ".include [env SIGNOFF_HEADER]\n"
    append text ".include [env SIGNOFF_NETLIST]\n"
    append text [netlist]
    append text "
xdut clk rst_n gain0 gain1 test frame_start exposure0 exposure1 exposure2 exposure3 exposure4 exposure5
+ tp_pre tp_cur vth_h vth_l ibias vref vrst iph evt_high evt_low vdda vddd 0 event_generator

* logic supply first, then the analog one; at a dc start the photodiode and the latches float
vdda vdda 0 pwl(0 0 0.5u 0 2.5u $vdd)
vddd vddd 0 pwl(0 0 0.2u $logic)

* clock with 2 ns edges, reset held over two periods
vclk clk_source 0 pulse(0 $logic $clock_start 2n 2n 998n 2u)
rclk clk_source clk 200
vrst rst_source 0 pwl(0 0 $reset_release 0 [expr {$reset_release + 2e-9}] $logic)
rrst rst_source rst_n 1k
vgain0 gain0_source 0 $gain0
rgain0 gain0_source gain0 1k
vgain1 gain1_source 0 $gain1
rgain1 gain1_source gain1 1k
vtest test_source 0 pwl([test_wave $test_frames $logic])
rtest test_source test 1k

* frames back to back at the shortest exposure
rframe_start vddd frame_start 1k
rexposure0 0 exposure0 1k
rexposure1 0 exposure1 1k
rexposure2 0 exposure2 1k
rexposure3 0 exposure3 1k
rexposure4 0 exposure4 1k
rexposure5 0 exposure5 1k

* analog inputs ramp with vdda, so no junction is forward biased during power-up

* test pins through 10 kohm and 2 pF
vtp tp_source 0 pwl(0 0 0.5u 0 2.5u $test_level)
rtp_cur tp_source tp_cur 10k
ctp_cur tp_cur 0 2p
rtp_pre tp_source tp_pre 10k
ctp_pre tp_pre 0 2p

* references through 1 kohm, bias current with 10 Mohm across
vref_source vref_drive 0 pwl(0 0 0.5u 0 2.5u 1.1)
rvref vref_drive vref 1k
vrst_source vrst_drive 0 pwl(0 0 0.5u 0 2.5u 2.9)
rvrst vrst_drive vrst 1k
vth_h_source vth_h_drive 0 pwl(0 0 0.5u 0 2.5u $vth_high)
rvth_h vth_h_drive vth_h 1k
vth_l_source vth_l_drive 0 pwl(0 0 0.5u 0 2.5u $vth_low)
rvth_l vth_l_drive vth_l 1k
ibias_source vdda ibias 5u
ribias vdda ibias 10meg

* photocurrent sunk from the photodiode cathode
[photo_source $photo $steer]

* output loads
xload_high evt_high 0 cparasitic c=20f
xload_low evt_low 0 cparasitic c=20f

[inline $root/benches/integration.inc]
.save v(xdut.col_a) v(xdut.col_b) v(xdut.store_a) v(xdut.store_b) v(evt_high) v(evt_low) v(xdut.xcore.shifted)
+ v(xdut.xcore.amplifier_out)

.control
[control $stop $offset $rest_frame $steer]
$measures
.endc
.end
"
    return $text
}

# steered light is one level in nA, which the run alters between frames
proc whole::photo_source {photo steer} {
    if {$steer eq ""} { return "iphoto iph 0 pwl($photo)" }
    if {![string is double -strict $photo] || $photo < 0} { error "first photocurrent '$photo' is not a level in nA" }
    return [format "vlevel level 0 dc %.6g\nbphoto iph 0 i = 1e-9 * v(level)" $photo]
}

proc whole::control {stop offset rest_frame {steer ""}} {
    variable step
    if {$offset eq ""} {
        if {$steer ne ""} { error "steering needs the rest frame's thresholds" }
        return "tran $step $stop"
    }
    if {$steer eq ""} { set steer resume }
    set strobe [expr {[read_start $rest_frame] + 1.995e-6}]
    return [format {stop when time ge %.9e
tran %s %.9e
let rest = -99
meas tran rest find v(xdut.xcore.shifted) at=%.9e
if rest lt 0
  echo "Error: no rest level at the strobe of frame %d"
end
let threshold_high = rest + %s
let threshold_low = rest - %s
alter @vth_h_source[pwl] = [ 0 0 0.5u 0 2.5u $&threshold_high ]
alter @vth_l_source[pwl] = [ 0 0 0.5u 0 2.5u $&threshold_low ]
echo "thresholds %d $&rest $&threshold_high $&threshold_low"
delete all
%s} [expr {$strobe + 0.105e-6}] $step $stop $strobe $rest_frame $offset $offset $rest_frame $steer]
}

# control lines that set each frame's photocurrent from the frame read before it, so that the next
# difference lands on its aim. The target is the level just read plus the carry, the step between a
# bank read as the current frame and read again as the previous one a frame later, and the
# calibration's inverse (levels rising, currents in nA, a parabola through three neighbouring points)
# is corrected by its error at the level just read. The carry is predicted from the last one and a
# slope against the difference taken from the last two frames whose differences are 20 mV apart. aims
# holds the differences of frames first to frames - 1, in volts; the run stops after the read of each
# frame from first - 1 on and resumes to the end.
proc whole::steer {start aims levels currents first frames} {
    variable frame
    if {[llength $levels] < 3 || [llength $levels] != [llength $currents]} {
        error "steering needs a calibration of at least three levels with one current each"
    }
    foreach value [concat $levels $currents $aims $start] {
        if {![string is double -strict $value]} { error "steering value '$value' is not a number" }
    }
    for {set i 1} {$i < [llength $levels]} {incr i} {
        if {[lindex $levels $i] <= [lindex $levels [expr {$i - 1}]]} { error "calibration levels do not rise" }
    }
    if {[llength $aims] != $frames - $first} { error "[llength $aims] aims for frames $first to [expr {$frames - 1}]" }
    if {$first < 3} { error "steering needs two frames read before it starts" }

    # values in parentheses, because compose reads "a -b" as a difference
    set text "compose calibration_level values ([join $levels ") ("])\n"
    append text "compose calibration_current values ([join $currents ") ("])\n"
    append text "compose aims values ([join $aims ") ("])\n"
    append text [format "let level_now = %.9g\nlet count = length(calibration_level)\nlet carry_slope = 0\n" $start]
    append text [format "let k = %d\nwhile k lt %d\n" [expr {$first - 1}] [expr {$frames - 1}]]
    append text [format "  let read = %.9e + k * %.9e\n" [read_start 0] $frame]
    append text {  let stop_at = read + 2.1u
  delete all
  stop when time ge $&stop_at
  resume
}
    # current and previous lines of this frame and the two before it
    foreach back {0 1 2} {
        append text [line_read [format "read - %d * %.9e" $back $frame] xdut. cur_$back pre_$back \
            "$back frames before frame \$&k" "  "]
    }
    append text {  let carry = pre_0 - cur_1
  let carry_before = pre_1 - cur_2
  let difference = cur_0 - pre_0
  let difference_before = cur_1 - pre_1
  let difference_earlier = cur_2 - pre_2
}
    append text [format "  if k ge %d\n" $first]
    append text {    if abs(difference_before - difference_earlier) ge 0.02
      let carry_slope = (carry - carry_before) / (difference_before - difference_earlier)
    end
  end
}
    append text [format "  let target = cur_0 + carry + carry_slope * (difference - difference_before) + aims\[k + 1 - %d\]\n" $first]
    foreach {point result} {target inverse_target cur_0 inverse_now} {
        append text [format {  let point = %s
  let segment = 0
  let index = 1
  while index lt count - 1
    if point gt calibration_level[index]
      let segment = index
    end
    let index = index + 1
  end
  let base = segment
  if base gt count - 3
    let base = count - 3
  end
  let level_a = calibration_level[base]
  let level_b = calibration_level[base + 1]
  let level_c = calibration_level[base + 2]
  let %s = calibration_current[base] * (point - level_b) * (point - level_c) / ((level_a - level_b) * (level_a - level_c))
  let %s = %s + calibration_current[base + 1] * (point - level_a) * (point - level_c) / ((level_b - level_a) * (level_b - level_c))
  let %s = %s + calibration_current[base + 2] * (point - level_a) * (point - level_b) / ((level_c - level_a) * (level_c - level_b))
} $point $result $result $result $result $result]
    }
    append text {  let level_next = inverse_target + (level_now - inverse_now)
  if level_next lt 0
    let level_next = 0
  end
  alter vlevel dc = $&level_next
  echo "photo $&k $&level_next"
  let level_now = level_next
  let k = k + 1
end
delete all
resume}
    return $text
}

# CPU seconds of the children this process has waited for, from /proc
proc whole::child_cpu {} {
    variable ticks
    if {![info exists ticks]} { set ticks [exec getconf CLK_TCK] }
    set stat [read_file /proc/self/stat]
    set fields [string range $stat [expr {[string last ")" $stat] + 2}] end]
    return [expr {double([lindex $fields 13] + [lindex $fields 14]) / $ticks}]
}

# ngspice in the run folder, the decks side by side; the logs are returned for the caller to parse, with
# the CPU seconds of each deck (each close reaps its own run). Any failure ends the bench, a stop with
# "timestep too small" among them.
proc whole::run_all {names texts} {
    set dir [env SIGNOFF_DIR]
    set here [pwd]
    cd $dir
    set pipes {}
    foreach name $names text $texts {
        write_file $dir/$name.sp $text
        lappend pipes [open "|ngspice -b $name.sp >& $name.log" w]
    }
    foreach name $names pipe $pipes {
        set before [child_cpu]
        set status($name) [catch {close $pipe} message($name)]
        set seconds($name) [expr {[child_cpu] - $before}]
    }
    cd $here
    set result {}
    foreach name $names {
        if {$status($name)} { error "ngspice failed on $name.sp: [string range $message($name) 0 200]" }
        set log [read_file $dir/$name.log]
        # a stop of a bench's own search interrupts the run and resumes it; an aborted run is a failure
        foreach pattern {{failed!} {Error:} {Timestep too small} {no such vector} {simulation(s) aborted}
                         {mismatched XSPICE/co-simulator}} {
            if {[string first $pattern $log] >= 0} {
                error "ngspice reported '$pattern' in $dir/$name.log"
            }
        }
        lappend result $log $seconds($name)
    }
    return $result
}

proc whole::run {name text} {
    return [run_all [list $name] [list $text]]
}

# lines "tag index value value ..." from a log
proc whole::records {log tag count} {
    set result [dict create]
    foreach line [split $log "\n"] {
        if {[lindex $line 0] ne $tag} { continue }
        set values [lrange $line 1 end]
        if {[llength $values] != $count + 1} {
            error "garbled line in the log: $line"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "garbled value in the log: $line"
            }
        }
        dict set result [lindex $values 0] [lrange $values 1 end]
    }
    return $result
}

# control lines that read the frame whose read slot starts at the time expression read: the bank
# whose store pulsed in the 0.9 us before it took the frame, its line as phi1 opens is the current
# level and the other line at the strobe the previous one. Errors echo "Error:", which fails the run.
proc whole::line_read {read prefix cur pre what {indent ""}} {
    set half [expr {[env SIGNOFF_VDD] / 2.0}]
    set text "let at_read = $read\nlet at_from = at_read - 0.9u\nlet at_cur = at_read + 1.003u\nlet at_pre = at_read + 1.999u\n"
    foreach name {taken_a taken_b a_cur b_cur a_pre b_pre} { append text "let $name = -99\n" }
    append text "meas tran taken_a max v(${prefix}store_a) from=\$&at_from to=\$&at_read\n"
    append text "meas tran taken_b max v(${prefix}store_b) from=\$&at_from to=\$&at_read\n"
    foreach {name line at} {a_cur a at_cur b_cur b at_cur a_pre a at_pre b_pre b at_pre} {
        append text "meas tran $name find v(${prefix}col_$line) at=\$&$at\n"
    }
    append text "let bank_a = taken_a gt $half\nlet bank_b = taken_b gt $half\n"
    append text "if bank_a + bank_b ne 1 or a_cur lt 0 or b_cur lt 0 or a_pre lt 0 or b_pre lt 0\n"
    append text "  echo \"Error: no bank or no line level read $what\"\nend\n"
    append text "let $cur = bank_a * a_cur + bank_b * b_cur\nlet $pre = bank_a * b_pre + bank_b * a_pre\n"
    set result ""
    foreach line [split [string trimright $text "\n"] "\n"] { append result "$indent$line\n" }
    return $result
}

# measure lines for frame index: the current line as phi1 opens, the previous line at the strobe
proc whole::column_measures {index prefix} {
    return [line_read [format %.9e [read_start $index]] $prefix cur_$index pre_$index "for frame $index"]
}

proc whole::frame_measures {index} {
    set read [read_start $index]
    set lines [column_measures $index xdut.]
    append lines [format "meas tran shifted_%d find v(xdut.xcore.shifted) at=%.9e\n" $index [expr {$read + 1.995e-6}]]
    append lines [format "meas tran high_%d find v(evt_high) at=%.9e\n" $index [expr {$read + 4e-6}]]
    append lines [format "meas tran low_%d find v(evt_low) at=%.9e\n" $index [expr {$read + 4e-6}]]
    append lines "echo \"frame $index \$&cur_$index \$&pre_$index \$&shifted_$index \$&high_$index \$&low_$index\"\n"
    return $lines
}

# a control at vdda over the listed windows and its complement, 2 ns edges through 2 kohm
proc whole::control_pair {name windows stop} {
    set vdd [env SIGNOFF_VDD]
    set high "0 0"
    set low "0 $vdd"
    set last 0.0
    foreach window $windows {
        lassign $window start end
        if {$start >= $stop} { break }
        if {$start <= $last} { error "control $name: windows overlap or start at zero" }
        set rise [expr {$start + 2e-9}]
        set fall [expr {$end + 2e-9}]
        append high [format " %.9e 0 %.9e %s %.9e %s %.9e 0" $start $rise $vdd $end $vdd $fall]
        append low [format " %.9e %s %.9e 0 %.9e 0 %.9e %s" $start $vdd $rise $end $fall $vdd]
        set last $fall
    }
    set text "v$name ${name}_drive 0 pwl($high)\nv${name}_n ${name}_n_drive 0 pwl($low)\n"
    append text "r$name ${name}_drive $name 2k\nr${name}_n ${name}_n_drive ${name}_n 2k\n"
    return $text
}

# photodiode reset windows for taps 40 and 80 ns after clk. Within rst_n the reset closes once a
# period until the sequencer's release, at the second fall of the late tap after rst_n rises, and
# then from the middle of every read slot to the middle of the reset slot after it.
proc whole::reset_windows {frames release_at} {
    variable period
    variable clock_start
    set early 40e-9
    set late 80e-9
    if {![string is double -strict $release_at]} { error "reset release '$release_at' is not a time" }
    set release [expr {$clock_start + 0.5 * $period + $late}]
    while {$release <= $release_at} { set release [expr {$release + $period}] }
    set release [expr {$release + $period}]
    set windows {}
    for {set edge $clock_start} {$edge < $release} {set edge [expr {$edge + $period}]} {
        lappend windows [list [expr {$edge + $late}] [expr {$edge + 0.5 * $period + $early}]]
    }
    for {set k 1} {$k < $frames} {incr k} {
        set read [read_start $k]
        lappend windows [list [expr {$read + 0.5 * $period + $early}] [expr {$read + 2.5 * $period + $early}]]
    }
    return $windows
}

# pixel and column alone, with the pixel switches and the mux driven at the sequencer's times for
# taps 40 and 80 ns after clk, for the transfer curve that aims the photocurrents
proc whole::pixel_deck {title frames photo measures} {
    variable period
    variable clock_start
    variable reset_release
    set vdd [env SIGNOFF_VDD]
    set stop [expr {[read_start $frames] + 0.2e-6}]
    set early 40e-9
    set late 80e-9

    # row select stays closed from power-up through the decision of frame 1, the first frame read.
    # Frame k is taken on bank a when k is odd: its store and comp close with row select in the second
    # half of the integrate slot before the read and open 40 and 80 ns into the read slot.
    set reset [reset_windows $frames $reset_release]
    set store(a) {}; set store(b) {}; set comp {}
    set sel [list [list 1e-9 [expr {[read_start 1] + 1.5 * $period + $late}]]]
    for {set k 1} {$k < $frames} {incr k} {
        set read [read_start $k]
        set bank [expr {$k % 2 ? "a" : "b"}]
        lappend store($bank) [list [expr {$read - 0.5 * $period + $late}] [expr {$read + $early}]]
        lappend comp [list [expr {$read - 0.5 * $period + $late}] [expr {$read + $late}]]
        if {$k > 1} {
            lappend sel [list [expr {$read - 0.5 * $period + $late}] [expr {$read + 1.5 * $period + $late}]]
        }
    }

    # mux: the bank's line while both taps are high, the other line while both are low; the bank
    # turns as each reset slot after a read starts
    set line(a) {}; set line(b) {}
    for {set edge $clock_start} {$edge < $stop} {set edge [expr {$edge + $period}]} {
        set turns 0
        for {set k 1} {$k < $frames} {incr k} {
            if {[read_start $k] + 2 * $period <= $edge + 1e-9} { incr turns }
        }
        set bank [expr {$turns % 2 ? "b" : "a"}]
        set other [expr {$turns % 2 ? "a" : "b"}]
        lappend line($bank) [list [expr {$edge + $late}] [expr {$edge + 0.5 * $period + $early}]]
        lappend line($other) [list [expr {$edge + 0.5 * $period + $late}] [expr {$edge + $period + $early}]]
    }

    set text "$title\n"
    append text ".include [env SIGNOFF_HEADER]\n"
    append text ".include [env SIGNOFF_NETLIST]\n"
    append text "
xpixel iph col_a col_b reset reset_n store_a store_a_n store_b store_b_n comp comp_n sel sel_n vbn vrst vdda 0 pixel
xcolumn col_a col_b vbn ib_column vdda 0 column
xbias ibias ib_column ib_buffer ib_amplifier ib_shift vdda 0 bias
xmux col_a col_b tp_cur tp_pre buffer_in en_a en_a_n en_b en_b_n en_test en_test_n en_test en_test_n vdda 0 mux

* the buffer input pair as 100 fF, and 100 kohm on the other bias outputs
xbuffer_in buffer_in 0 cparasitic c=100f
rbuffer_bias ib_buffer 0 100k
ramplifier_bias ib_amplifier 0 100k
rshift_bias ib_shift 0 100k

vdda vdda 0 pwl(0 0 0.5u 0 2.5u $vdd)
vrst_source vrst_drive 0 pwl(0 0 0.5u 0 2.5u 2.9)
rvrst vrst_drive vrst 1k
ibias_source vdda ibias 5u
ribias vdda ibias 10meg
vtp tp_source 0 pwl(0 0 0.5u 0 2.5u 2.0)
rtp_cur tp_source tp_cur 10k
rtp_pre tp_source tp_pre 10k
ren_test 0 en_test 2k
ren_test_n vdda en_test_n 2k

[control_pair reset $reset $stop][control_pair store_a $store(a) $stop][control_pair store_b $store(b) $stop][control_pair comp $comp $stop]
[control_pair sel $sel $stop][control_pair en_a $line(a) $stop][control_pair en_b $line(b) $stop]
iphoto iph 0 pwl($photo)

.option method=gear reltol=1e-4
.save v(col_a) v(col_b) v(store_a) v(store_b)

.control
tran 10n $stop
$measures
.endc
.end
"
    return $text
}
