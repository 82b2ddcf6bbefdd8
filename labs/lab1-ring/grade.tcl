#!/usr/bin/env tclsh
# Lab 1 grader: a single starved ring and equation (1).
# Usage: tclsh labs/lab1-ring/grade.tcl <netlist.spice> ?rundir?
# The hand-in must define   .subckt stage in out vbn vbp vdd vss
#                      and  .subckt ring5 p0 p1 p2 p3 p4 vbn vbp vdd vss  (five stages, a ring)
# built from sky130_fd_pr__nfet_01v8 / pfet_01v8 only. The reader (lib/netlist.tcl) checks it and
# writes a checked copy; the ring5 benches (cells/ring5/bench) run on that copy at the schematic
# conditions of spec/spec.tcl; rows G1-G4 are scored, points split over their conditions.
# Exit 0 full marks, 1 below, 2 refused (one-line reason, score 0). Output: the run folder
# (default build/grade/lab1): results.json (Gradescope), report.md, plots.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root lib grade.tcl]
source [file join $root cells ring5 bench ring5.tcl]

source [file join $here config.tcl]

if {[catch {grade::main $argv $config} err]} {
    grade::refuse "internal error: [lindex [split $err \n] 0]"
}
