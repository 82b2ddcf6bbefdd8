#!/usr/bin/env tclsh
# lib/datasheet.tcl - measure every block that exists, print the datasheet and the spec table
# with the unmet list, and judge it.   Usage: tclsh lib/datasheet.tcl ?rundir? ?--only b1,b2?
# Each block's part lives in its folder, cells/<block>/bench/datasheet.tcl, which registers
# itself with `datasheet::block <name> <proc>`; <proc> runs into <rundir>/<block> and returns
# {measured {id {key value}} fails {cross-check failures}}. A new block needs a folder, not an
# edit here. Each figure is measured twice (ngspice meas; XSPICE counter or Tcl on waveforms).
# Exit 1 when the spec table fails (a miss not on the unmet list, a listed row that passes) or a
# cross-check fails. With --only, rows of the other blocks are printed but not judged.
set here [file dirname [file normalize [info script]]]
source [file join $here sim.tcl]
sim::need_kit
source [file join $here spec.tcl]

namespace eval datasheet { variable blocks {} }
proc datasheet::block {name cmd} { variable blocks; dict set blocks $name $cmd }

set root $sim::root
set only {}
set args $argv
if {[set i [lsearch $args --only]] >= 0} {
    set only [split [lindex $args [expr {$i + 1}]] ,]
    set args [lreplace $args $i [expr {$i + 1}]]
}
set run [file normalize [expr {[llength $args] ? [lindex $args 0] : [file join $root build datasheet]}]]
foreach f [lsort [glob -nocomplain [file join $root cells * bench datasheet.tcl]]] { source $f }
foreach b $only {
    if {![dict exists $datasheet::blocks $b]} { puts "datasheet: no block '$b' (blocks: [dict keys $datasheet::blocks])"; exit 1 }
}
file delete -force $run
file mkdir $run
set measured {}
set fails {}
# ring5 first (its sign-off is the longest single step), then the others in name order
set order [lsort [dict keys $datasheet::blocks]]
if {"ring5" in $order} { set order [concat ring5 [lsearch -all -inline -not $order ring5]] }
foreach b $order {
    if {[llength $only] && $b ni $only} continue
    puts "\n######## block $b"
    set t0 [clock milliseconds]
    set r [[dict get $datasheet::blocks $b] [file join $run $b]]
    puts "######## block $b: [format %.1f [expr {([clock milliseconds] - $t0) / 60000.0}]] min"
    set measured [dict merge $measured [dict get $r measured]]
    lappend fails {*}[dict get $r fails]
}
puts ""
set f [open [file join $run measured.tcl] w]; puts $f $measured; close $f
# the table judged; a checker that cannot run (git cannot tell whether a release exists) fails
if {[catch {spec::report $measured} rep]} {
    set rep [list "spec table not judged: [lindex [split $rep \n] 0]"]
} elseif {[llength $only]} {
    set rep [lmap m $rep {expr {[dict exists $spec::rows [lindex $m 0]] && [spec::field [lindex $m 0] block] ni $only ? [continue] : $m}}]
}
set fails [concat $rep $fails]
if {[llength $fails]} {
    puts "\nSPEC CHECK FAILED:"
    foreach m $fails { puts "  $m" }
    exit 1
}
puts "\nSPEC CHECK PASSED (binding rows met or on the unmet list)"
