#!/usr/bin/env tclsh
# plain decks run in turn for one bench, with the project's includes inlined; a run that
# stops or reports an error fails the bench (whole::run_all); the figures the decks echo
# are passed on

source [file join [file dirname [info script]] whole_circuit.tcl]

if {[llength $argv] == 0} { error "usage: run_deck.tcl DECK ..." }
set dir [whole::prepare]
set cpu 0.0
foreach deck $argv {
    set body [whole::inline $whole::root/benches/$deck.sp]
    set title [string range $body 0 [string first "\n" $body]]
    set text $title
    append text ".include [whole::env SIGNOFF_HEADER]\n"
    append text ".include [whole::env SIGNOFF_NETLIST]\n"
    append text [string range $body [string length $title] end]
    lassign [whole::run $deck $text] log seconds
    set cpu [expr {$cpu + $seconds}]
    foreach line [split $log "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            puts "$name = $value"
        }
    }
}
puts "cpu_s = [format %.1f $cpu]"
