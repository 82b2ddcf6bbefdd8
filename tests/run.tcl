#!/usr/bin/env tclsh
# The test command (README, .ci/run): every test in order; the last line counts them.
#   tclsh tests/run.tcl ?--only name,name?
# Tests: nokit, spec (the checker on written figures), milestone (the brief's limits as written,
# docs/milestone-1.md), refs (docs/references is make refs' copy; no citation by file name or number), reader (student netlists, hostile cases), crosscheck (second methods on
# known waveforms), core_math (the core's phase readers on known crossings), core2 (core v2: bench-only
# lines in its decks, the alternating-index start states, its phase map, the unmet list's v2 misses,
# its Monte Carlo report), plot (SVG charts), failclosed (this runner's verdict on fake tests; plots
# that cannot be drawn; ring5's and the core's missing or garbled sign-off and waveform files),
# order (every worst / least / greatest value on unequal inputs in both orders, and deliberate-bug
# copies that swap min and max or drop a sign), provenance (every table of figures in the ring5 and
# core READMEs and docs/milestone-1.md names its run: commit, date, command),
# spacing (every statement of the phase spacing in the documents names the falling edge while the
# Monte Carlo report's rising figures miss R2/R3, and a datasheet's gives those figures),
# conditions (decks and documents against spec/), paths (tool runs in an odd folder), datasheet
# (every block's benches, spec table + unmet list; the Monte Carlo reports' commands run again),
# mcreport (the committed Monte Carlo reports against runs of their commands; issue 21's doctored
# report and single edits must fail), edgecount, layout faults (every block with a
# case), layout_block (the block contract's errors, a second block end to end, the PNG writer, the
# extracted resistances of test block rwire against the kit's sheet resistances, every block's
# R+C netlist against the resistors Magic wrote),
# failclosed_layout (the sign-off's tools crashed, exiting non-zero or off PATH; netgen's and
# KLayout's reports missing or garbled; extracted-netlist lines it does not understand),
# core_faults (netlist faults of the core; its layout fault a extracted, at pex-tt; issue 22's weak-coupler
# copy, which must fail R5 at tt naming a wrong-mode start state), grader (lab 1 end to end).
# Each prints its own check lines. A check line is a line that starts with "PASS " or "FAIL "
# followed by the check's name (tests/testlib.tcl's result and every test's own check/ok/result
# print these), or the datasheet's verdict line "SPEC CHECK PASSED" / "SPEC CHECK FAILED"
# (lib/datasheet.tcl). A test passes only when it exits 0, prints at least one check line, no FAIL
# line, no "SPEC CHECK FAILED" and no count line "N passed, M failed" with M > 0
# (runtests::verdict): a test that checks nothing, or prints a failure and exits 0, fails.
# Sourced (tests/test_failclosed.tcl), it defines runtests::verdict, runtests::run_one and
# runtests::main and runs nothing.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sim.tcl]
sim::need_kit
namespace eval runtests {
    variable echo stdout   ;# where tests' output and the verdicts are printed
}

# A test's verdict from its exit code and its whole output: "" when it passes, else one line.
proc runtests::verdict {rc output} {
    set checks 0; set fails {}; set counted ""
    foreach line [split $output \n] {
        set line [string trimright $line \r]
        if {[regexp {^(PASS|FAIL) +\S} $line -> w] || [regexp {^SPEC CHECK (PASSED|FAILED)} $line -> w]} {
            incr checks
            if {$w in {FAIL FAILED}} { lappend fails $line }
        } elseif {[regexp {^([0-9]+) passed, ([0-9]+) failed$} $line -> np nf] && $nf > 0} {
            set counted $line
        }
    }
    set why {}
    if {$rc != 0} { lappend why "exit $rc" }
    if {!$checks} { lappend why "no check line (PASS/FAIL name, SPEC CHECK PASSED/FAILED) in its output" }
    if {[llength $fails]} {
        set first [lindex $fails 0]
        if {[string length $first] > 120} { set first "[string range $first 0 116]..." }
        lappend why "[llength $fails] failing check line(s), first: $first"
    }
    if {$counted ne "" && ![llength $fails]} { lappend why "its count line says '$counted'" }
    return [join $why "; "]
}

# Run one test command, its output copied to runtests::echo line by line; returns the verdict.
proc runtests::run_one {cmd} {
    variable echo
    set chan [open |[concat $cmd [list 2>@1]] r]
    set output ""
    while {[gets $chan line] >= 0} { puts $echo $line; flush $echo; append output $line \n }
    set rc 0
    if {[catch {close $chan} err opts]} {
        set rc [lindex [dict get $opts -errorcode] end]
        if {![string is integer -strict $rc] || $rc == 0} { set rc 1 }
    }
    return [verdict $rc $output]
}

# Run the tests {name cmd ...} (only those named in only, when it is not empty; a name of only
# that is no test fails); prints each test's output and verdict, then the summary. Returns
# {pass n fail n failed {names}}.
proc runtests::main {tests only} {
    variable echo
    set pass 0; set fail 0; set failed {}
    set t0 [clock milliseconds]
    # a name in only that is no test: failed, not skipped (a typo would otherwise run nothing)
    foreach name $only {
        if {![dict exists $tests $name]} {
            incr fail; lappend failed $name
            puts $echo "######## $name: FAIL: no test named '$name' (tests: [join [dict keys $tests] {, }])"
        }
    }
    foreach {name cmd} $tests {
        if {[llength $only] && $name ni $only} continue
        puts $echo "\n######## $name: [join [lrange $cmd 1 end]]"
        set t [clock milliseconds]
        set why [run_one $cmd]
        set dt [expr {([clock milliseconds]-$t)/1000.0}]
        if {$why eq ""} { incr pass; puts $echo "######## $name: PASS ([format %.0f $dt] s)" } \
        else            { incr fail; lappend failed $name; puts $echo "######## $name: FAIL ([format %.0f $dt] s): $why" }
    }
    puts $echo "\ntests: [format %.1f [expr {([clock milliseconds]-$t0)/60000.0}]] min[expr {[llength $failed] ? ", failed: [join $failed {, }]" : ""}]"
    puts $echo "$pass passed, $fail failed"
    return [dict create pass $pass fail $fail failed $failed]
}

# sourced: the procedures only
if {[file normalize [info script]] ne [file normalize $argv0]} return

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
    failclosed [list tclsh [file join $root tests test_failclosed.tcl]] \
    order      [list tclsh [file join $root tests test_order.tcl]] \
    provenance [list tclsh [file join $root tests test_provenance.tcl]] \
    spacing    [list tclsh [file join $root tests test_spacing.tcl]] \
    conditions [list tclsh [file join $root tests test_conditions.tcl]] \
    paths      [list tclsh [file join $root tests test_paths.tcl]] \
    datasheet  [list tclsh [file join $root lib datasheet.tcl]] \
    mcreport   [list tclsh [file join $root tests test_mcreport.tcl]] \
    edgecount  [list tclsh [file join $root tests test_edgecount.tcl]] \
    layout     [list tclsh [file join $root tests test_layout_faults.tcl]] \
    layout_block [list tclsh [file join $root tests test_layout_block.tcl]] \
    failclosed_layout [list tclsh [file join $root tests test_failclosed_layout.tcl]] \
    core_faults [list tclsh [file join $root tests test_core_faults.tcl]] \
    grader     [list tclsh [file join $root tests test_grader.tcl]]]
set only {}
if {[lindex $argv 0] eq "--only"} { set only [split [lindex $argv 1] ,] }
set r [runtests::main $tests $only]
exit [expr {[dict get $r fail] ? 1 : 0}]
