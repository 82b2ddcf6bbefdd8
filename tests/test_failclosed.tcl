#!/usr/bin/env tclsh
# tests/test_failclosed.tcl - checks that cannot run fail (issue 16), without simulating:
#   1. tests/run.tcl's verdict (runtests::run_one, runtests::main) on the fake test
#      tests/cases/failclosed_h2_fake_test.tcl: a test that prints a check line and exits 0
#      passes (PASS lines, the datasheet's SPEC CHECK PASSED); one that prints no check line, only
#      look-alikes, a FAIL line, a count "1 passed, 1 failed" or SPEC CHECK FAILED and exits 0
#      fails, as do exit 1 and a Tcl error; a name of --only that is no test fails.
# Output under build/test_failclosed/. PASS/FAIL lines and "N passed, M failed"; exit 1 on a failure.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $root tests run.tcl]
set run [file join $root build test_failclosed]
file delete -force $run
file mkdir $run
# one line, at most 200 characters (for details)
proc oneline {s} {
    set s [string map {\r\n " | " \n " | " \r " | "} [string trim $s]]
    if {[string length $s] > 200} { set s "[string range $s 0 196]..." }
    return $s
}

# ==== 1. tests/run.tcl's verdict on fake tests ==================================================
# the fake tests' output goes to the null device: its FAIL lines are not this test's
set runtests::echo [open /dev/null w]
set fake [file join $root tests cases failclosed_h2_fake_test.tcl]
set tclsh [info nameofexecutable]
set expect {
    passes     pass {}
    datasheet  pass {}
    silent     fail {no check line}
    nocheck    fail {no check line}
    lookalike  fail {no check line}
    failline   fail {1 failing check line(s), first: FAIL b: a planted failure}
    countfail  fail {count line says '1 passed, 1 failed'}
    specfailed fail {1 failing check line(s), first: SPEC CHECK FAILED:}
    exit1      fail {exit 1}
    crash      fail {exit 1}
}
foreach {mode want reason} $expect {
    set why [runtests::run_one [list $tclsh $fake $mode]]
    if {$want eq "pass"} {
        result "run.tcl: fake test '$mode' (a check line, exit 0) passes" [expr {$why eq ""}] $why
    } else {
        result "run.tcl: fake test '$mode' fails: $reason" \
            [expr {$why ne "" && [string first $reason $why] >= 0 && [llength [split $why \n]] == 1}] "verdict: '$why'"
    }
}
# the verdict alone, on the edges of a check line and of the count line
foreach {rc out want} {
    0 "PASS x\n"                        ""
    0 "PASS\n"                          "no check line"
    0 "PASS x\n0 passed, 0 failed\n"    ""
    0 "PASS x\n1 passed, 1 failed\n"    "count line"
    0 "PASS x\r\nFAIL y\r\n"            "failing check line"
    2 "PASS x\n"                        "exit 2"
} {
    set why [runtests::verdict $rc $out]
    result "run.tcl verdict: rc $rc, output [oneline $out] -> [expr {$want eq "" ? "pass" : $want}]" \
        [expr {$want eq "" ? $why eq "" : [string first $want $why] >= 0}] "verdict: '$why'"
}
# the loop: counts and names the failed, a name of --only that is no test fails
set list [list ok [list $tclsh $fake passes] empty [list $tclsh $fake nocheck] failed [list $tclsh $fake failline]]
set r [runtests::main $list {}]
result "run.tcl main: 1 passed, 2 failed (empty, failed)" \
    [expr {[dict get $r pass] == 1 && [dict get $r fail] == 2 && [dict get $r failed] eq {empty failed}}] $r
set r [runtests::main $list {ok nosuch}]
result "run.tcl main --only ok,nosuch: nosuch fails, ok passes" \
    [expr {[dict get $r pass] == 1 && [dict get $r fail] == 1 && [dict get $r failed] eq {nosuch}}] $r
# run.tcl itself: --only with no test of that name exits 1 (runs nothing)
set rc [catch {exec $tclsh [file join $root tests run.tcl] --only nosuch 2>@1} out]
result "tests/run.tcl --only nosuch exits 1, '0 passed, 1 failed'" \
    [expr {$rc && [regexp -line {^0 passed, 1 failed$} $out] && [lindex $::errorCode 0] eq "CHILDSTATUS" && [lindex $::errorCode 2] == 1}] [oneline $out]
close $runtests::echo

finish
