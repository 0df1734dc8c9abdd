#!/usr/bin/env tclsh
# phase margins of the buffer and of the amplifier loop, each from its own deck

source [file join [file dirname [info script]] whole_circuit.tcl]

set dir [whole::prepare]
set root $whole::root
set cpu 0.0
foreach deck {stability_buffer stability_amplifier} {
    set lines [split [whole::read_file $root/benches/$deck.sp] "\n"]
    set text "[lindex $lines 0]\n"
    append text ".include [whole::env SIGNOFF_HEADER]\n"
    append text ".include [whole::env SIGNOFF_NETLIST]\n"
    append text [string map [list {$ROOT} $root] [join [lrange $lines 1 end] "\n"]]
    lassign [whole::run $deck $text] log seconds
    set cpu [expr {$cpu + $seconds}]
    foreach line [split $log "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            puts "$name = $value"
        }
    }
}
puts "cpu_s = [format %.1f $cpu]"
