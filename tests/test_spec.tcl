#!/usr/bin/env tclsh
# The spec checker itself (lib/spec.tcl), on figures the test writes (no simulation):
# it must pass a table whose binding rows are met or listed, and FAIL on each of
#   a binding row that misses and is not listed; a figure that is not a number;
#   a listed row that now passes; a listed id that is no row; a listed stretch row;
#   any listed row once a release (git tag v*) exists.
# A stretch row that misses gates nothing.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib spec.tcl]
source [file join $root lib sim.tcl]
# like every test here: no kit, no pass (the table is the kit's figures' judge)
sim::need_kit
set cases [file join $root tests cases]
set pass 0; set fail 0

# figures that meet every ring5 row (G1-G7); the core rows R1-R6 are not measured
set good {
    G1 {tt 1982 ss 1251 pex-ss 948.9}
    G2 {tt/max 3.4 tt/nom 1.8}
    G3 {tt 25.5 pex-ff 38.2}
    G4 {mc/max 0.70 mc/nom 0.85}
    G5 {tt 0.005}
    G6 {drc(full) 0 klayout 0}
    G7 {netgen 0}
}
# judge quietly: the report's table goes to the null device
set spec::out [open /dev/null w]
proc judge {measured {unmetfile {}} {released 0}} {
    return [spec::report $measured $unmetfile $released]
}
proc expect {name fails pattern} {
    if {$pattern eq ""} {
        set ok [expr {[llength $fails] == 0}]
    } else {
        set ok [expr {[llength [lsearch -all -regexp $fails $pattern]] > 0}]
    }
    if {$ok} { puts "PASS $name"; incr ::pass } else { puts "FAIL $name: got [list $fails]"; incr ::fail }
}

expect "met or listed rows pass" [judge $good] ""
expect "G1 below its limit, not listed -> fails" \
    [judge [dict replace $good G1 {tt 1982 ss 700}]] {^G1 misses .*ss: 700 MISS}
expect "G6 DRC count 1 -> fails" \
    [judge [dict replace $good G6 {drc(full) 1 klayout 0}]] {^G6 misses}
expect "a figure that is not a number (failed run) -> fails" \
    [judge [dict replace $good G5 {tt failed}]] {^G5 misses .*tt: failed}
expect "a ring5 row not measured at all -> fails" \
    [judge [dict remove $good G7]] {^G7 misses \(not measured\)}
expect "a listed row that now passes -> fails" \
    [judge $good [file join $cases unmet_lists_met_row.txt]] {^G1 meets its limit but is still on the unmet list}
expect "the list names no row of the table -> fails" \
    [judge $good [file join $cases unmet_unknown_row.txt]] {names X9, which is not a row}
expect "the list names a stretch row -> fails" \
    [judge $good [file join $cases unmet_stretch_row.txt]] {names S1, a stretch row}
expect "after a release, a listed row -> fails" \
    [judge $good {} 1] {release tag v\* exists while the unmet list holds rows}
expect "a stretch row that misses gates nothing" \
    [judge [dict set good S1 {tt 9.9}]] ""
# the real list: every binding row it names is a binding row of the table
set bad {}
dict for {id why} [spec::unmet] {
    if {![dict exists $spec::rows $id] || [spec::field $id kind] ne "binding" || [string trim $why] eq ""} { lappend bad $id }
}
expect "spec/unmet.txt names binding rows only, each with a reason" [lmap b $bad {list "bad entry $b"}] ""

puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
