# Lab 1 grader configuration (read by grade.tcl; tests read it too, so the handout's points and
# the grader's cannot drift apart). Limits are not here: they are spec/spec.tcl's rows; the parse
# check runs at spec/'s condition tt (its section, VDD and temperature read from the table).
if {[info procs ::spec::condition_of] eq ""} {
    source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib spec.tcl]
}
set _parse [spec::condition_of tt]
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
    parse [string map [list @SECTION@ [dict get $_parse section] @VDD@ [dict get $_parse vdd] @TEMP@ [dict get $_parse temp]] \
{* lab1 parse check: ngspice reads the checked copy (one ring5, one stage, an op) at spec/'s tt
.lib @KIT@/libs.tech/combined/sky130.lib.spice @SECTION@
.include dut.spice
.temp @TEMP@
X1 p0 p1 p2 p3 p4 vdd 0 vdd 0 ring5
X2 p0 q vdd 0 vdd 0 stage
Vdd vdd 0 @VDD@
.control
set num_threads=1
op
echo RESULT parsed 1
.endc
.end}]]
unset _parse

