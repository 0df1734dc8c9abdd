#!/usr/bin/env tclsh
# whole circuit at gain ten: a still scene under steady light, lit and dark, must set no event

source [file join [file dirname [info script]] whole_circuit.tcl]
source [file join [file dirname [info script]] judge.tcl]

# steady photocurrents in amperes, on from power-up and never switched
set scenes [dict create lit 50e-9 dark 0]
set threshold_offset 0.4
set nominal_rest 1.88

# frame 1 is read unstrobed, frame 2 gives the rest level through the test pins, frames 3 to 5 are judged
set rest_frame 2
set judged {3 4 5}
set frames 6

set dir [whole::prepare]
set measures ""
for {set k 1} {$k < $frames} {incr k} { append measures [whole::frame_measures $k] }
set names {}
set texts {}
dict for {scene current} $scenes {
    lappend names $scene
    lappend texts [whole::deck "still scene, $scene" $frames "0 $current" [list $rest_frame] 2.0 \
        [expr {$nominal_rest + $threshold_offset}] [expr {$nominal_rest - $threshold_offset}] $measures 0 \
        $threshold_offset $rest_frame]
}
set results [whole::run_all $names $texts]

set cpu 0.0
set events 0
set half [expr {[whole::env SIGNOFF_VDD_LOGIC] / 2.0}]
foreach name $names {log seconds} $results {
    set cpu [expr {$cpu + $seconds}]
    set pattern [whole::records $log frame 5]
    lassign [judge::still $pattern $judged $half] count largest
    incr events $count
    puts "${name}_events = $count"
    puts "${name}_d_mv = [format %.2f [expr {$largest * 1e3}]]"
}
puts "events = $events"
puts "cpu_s = [format %.1f $cpu]"
