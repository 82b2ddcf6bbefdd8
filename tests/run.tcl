#!/usr/bin/env tclsh
# The test command (README, .ci/run): every test in order; the last line counts them.
#   tclsh tests/run.tcl ?--only name,name?
# Tests: nokit, spec (the checker on written figures), milestone (the brief's limits as written,
# docs/milestone-1.md), refs (docs/references is make refs' copy; no citation by file name or number), reader (student netlists, hostile cases), crosscheck (second methods on
# known waveforms), core_math (the core's phase readers on known crossings), core2 (core v2: bench-only
# lines in its decks, the alternating-index start states, its phase map, the unmet list's v2 misses,
# its Monte Carlo report), plot (SVG charts),
# conditions (decks and documents against spec/), paths (tool runs in an odd folder), datasheet
# (every block's benches, spec table + unmet list), edgecount, layout faults (every block with a
# case), layout_block (the block contract's errors, a second block end to end, the PNG writer),
# core_faults (netlist faults of the core; its layout fault a extracted, at pex-tt), grader (lab 1 end to end). Each prints its own PASS/FAIL lines; a test passes when it exits 0.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sim.tcl]
sim::need_kit
set tests [list \
    nokit      [list tclsh [file join $root tests test_nokit.tcl]] \
    spec       [list tclsh [file join $root tests test_spec.tcl]] \
    milestone  [list tclsh [file join $root tests test_milestone.tcl]] \
    refs       [list tclsh [file join $root tests test_refs.tcl]] \
    reader     [list tclsh [file join $root tests test_reader.tcl]] \
    crosscheck [list tclsh [file join $root tests test_crosscheck.tcl]] \
    core_math  [list tclsh [file join $root tests test_core_math.tcl]] \
    core2      [list tclsh [file join $root tests test_core2.tcl]] \
    plot       [list tclsh [file join $root tests test_plot.tcl]] \
    conditions [list tclsh [file join $root tests test_conditions.tcl]] \
    paths      [list tclsh [file join $root tests test_paths.tcl]] \
    datasheet  [list tclsh [file join $root lib datasheet.tcl]] \
    edgecount  [list tclsh [file join $root tests test_edgecount.tcl]] \
    layout     [list tclsh [file join $root tests test_layout_faults.tcl]] \
    layout_block [list tclsh [file join $root tests test_layout_block.tcl]] \
    core_faults [list tclsh [file join $root tests test_core_faults.tcl]] \
    grader     [list tclsh [file join $root tests test_grader.tcl]]]
set only {}
if {[lindex $argv 0] eq "--only"} { set only [split [lindex $argv 1] ,] }
set pass 0; set fail 0; set failed {}
set t0 [clock milliseconds]
foreach {name cmd} $tests {
    if {[llength $only] && $name ni $only} continue
    puts "\n######## $name: [join [lrange $cmd 1 end]]"
    set t [clock milliseconds]
    set chan [open |[concat $cmd [list 2>@1]] r]
    while {[gets $chan line] >= 0} { puts $line; flush stdout }
    set ok [expr {![catch {close $chan}]}]
    set dt [expr {([clock milliseconds]-$t)/1000.0}]
    if {$ok} { incr pass; puts "######## $name: PASS ([format %.0f $dt] s)" } \
    else     { incr fail; lappend failed $name; puts "######## $name: FAIL ([format %.0f $dt] s)" }
}
puts "\ntests: [format %.1f [expr {([clock milliseconds]-$t0)/60000.0}]] min[expr {[llength $failed] ? ", failed: [join $failed {, }]" : ""}]"
puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
