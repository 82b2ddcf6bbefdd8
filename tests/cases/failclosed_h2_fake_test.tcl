# tests/cases/failclosed_h2_fake_test.tcl - a fake test for tests/test_failclosed.tcl, which runs
# it through tests/run.tcl's verdict (runtests::run_one): `tclsh failclosed_h2_fake_test.tcl MODE`
# prints MODE's lines and exits with MODE's code. It checks nothing itself; each mode is the
# output of a test that did (or did not) check something.
#   mode        lines printed                                        exit  run.tcl's verdict
set modes {
    passes      {{PASS a check} {1 passed, 0 failed}}                      0  pass
    datasheet   {{block ring5} {SPEC CHECK PASSED (binding rows met)}}    0  pass
    silent      {}                                                     0  fail
    nocheck     {{nothing is checked here} {0 passed, 0 failed}}          0  fail
    lookalike   {PASS {PASSED everything} {  PASS indented} {passed: all} FAILURE {# PASS a comment}} 0 fail
    failline    {{PASS a check} {FAIL b: a planted failure} {1 passed, 0 failed}} 0 fail
    countfail   {{PASS a check} {1 passed, 1 failed}}                      0  fail
    specfailed  {{block ring5} {SPEC CHECK FAILED:} {  G1 misses at tt}}   0  fail
    exit1       {{PASS a check} {1 passed, 0 failed}}                      1  fail
    crash       {{PASS a check}}                                           crash fail
}
set mode [lindex $argv 0]
set i [lsearch -exact [lmap {m l c v} $modes {set m}] $mode]
if {$i < 0} { puts "failclosed_h2_fake_test: no mode '$mode'"; exit 2 }
lassign [lrange $modes [expr {$i * 4}] [expr {$i * 4 + 3}]] m lines code verdict
foreach l $lines { puts $l }
if {$code eq "crash"} { error "a planted Tcl error after the first check" }
exit $code
