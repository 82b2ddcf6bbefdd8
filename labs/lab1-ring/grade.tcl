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

set config [dict create \
    lab lab1 \
    title "Lab 1 - a single starved ring and equation (1)" \
    require {subckts {stage {in out vbn vbp vdd vss} ring5 {p0 p1 p2 p3 p4 vbn vbp vdd vss}}
             ring {{ring5 stage}}} \
    points {G1 25 G2 25 G3 25 G4 25} \
    netlist schematic \
    decks bench::ring5_decks \
    rows bench::ring5_rows \
    guards {G5 G8 G9} \
    plots {bench/tt/ring_nominal.svg bench/tt/ring_max.svg} \
    parse {* lab1 parse check: ngspice reads the checked copy (one ring5, one stage, an op)
.lib @KIT@/libs.tech/combined/sky130.lib.spice tt
.include dut.spice
X1 p0 p1 p2 p3 p4 vdd 0 vdd 0 ring5
X2 p0 q vdd 0 vdd 0 stage
Vdd vdd 0 1.8
.control
set num_threads=1
op
echo RESULT parsed 1
.endc
.end}]

if {[catch {grade::main $argv $config} err]} {
    grade::refuse "internal error: [lindex [split $err \n] 0]"
}
