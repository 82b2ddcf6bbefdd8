#!/usr/bin/env tclsh
# test_edgecount.tcl - XSPICE/Icarus edge counter vs ngspice meas on ring5 at spec/'s condition
# tt (its section, VDD and temperature read from spec/spec.tcl; tests/test_conditions.tcl holds
# this script's runs against the table).
# Run from anywhere: tclsh tests/test_edgecount.tcl
# Output under build/edgecount/test/.  Last line: "N passed, M failed"; exit 1 on failure.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib edgecount.tcl]
sim::need_kit

set npass 0; set nfail 0
proc ok {cond name {detail ""}} {
    global npass nfail
    if {[uplevel 1 [list expr $cond]]} { incr npass; puts "PASS $name" } else { incr nfail; puts "FAIL $name $detail" }
}

set netlist [file join $root cells ring5 ring5.spice]
set cond [spec::condition_of tt]
set at [list [dict get $cond section] [dict get $cond vdd] [dict get $cond temp]]
set bdir [file join $root build edgecount test]
file delete -force $bdir

# 1. the real run
if {[catch {edgecount::run $netlist {*}$at [file join $bdir tt]} r]} {
    ok 0 "run tt" $r
    puts "$npass passed, $nfail failed"
    exit 1
}
puts [format "f_meas %.6e Hz  f_digital %.6e Hz  err %+.4f %%  edges %d  (analog crossings in window %d, first index %d)  run %.1f s" \
          [dict get $r f_meas] [dict get $r f_digital] [dict get $r err_pct] [dict get $r edges] \
          [dict get $r analog_edges] [dict get $r first_index] [dict get $r runtime_s]]
ok 1 "run tt"
ok {abs([dict get $r err_pct]) <= [spec::field G5 limit]} "f_digital within G5's [spec::field G5 limit] % of f_meas" "err [dict get $r err_pct] %"
ok {[dict get $r edges] >= 20} "counter counted >= 20 edges" "edges [dict get $r edges]"
ok {[dict get $r analog_edges] == [dict get $r edges]} "count equals p0 rising crossings in window" \
    "counter [dict get $r edges], waveform [dict get $r analog_edges]"
set chk [edgecount::check $r]
ok {[llength $chk] == 0} "edgecount::check accepts the real result" [join $chk "; "]

# 2. the checker must reject doctored results
set w [dict replace $r edges [expr {[dict get $r edges] + 1}]]          ;# off-by-one count
set chk [edgecount::check $w]
ok {[llength $chk] > 0} "check rejects an off-by-one count" 
set w [dict replace $r t_first [expr {[dict get $r t_first] + 1.0 / [dict get $r f_meas]}]] ;# window one edge late
set chk [edgecount::check $w]
ok {[llength $chk] > 0} "check rejects a window one edge late"
set w [dict replace $r analog_edges [expr {[dict get $r analog_edges] - 1}]]
ok {[llength [edgecount::check $w]] > 0} "check rejects a count/crossing mismatch"
# a frequency pair just past G5's limit apart is rejected, one just inside it accepted
set lim [spec::field G5 limit]
set fd [dict get $r f_digital]
set w [dict replace $r f_meas [expr {$fd / (1 + $lim * 1.001 / 100)}]]
ok {[llength [edgecount::check $w]] > 0} "check rejects f_meas [expr {$lim * 1.001}] % off the counter (G5 limit $lim %)"
set w [dict replace $r f_meas [expr {$fd / (1 + $lim * 0.999 / 100)}]]
set c2 [edgecount::check $w]
ok {![llength [lsearch -all -inline -glob $c2 f_digital*]]} "check accepts f_meas [expr {$lim * 0.999}] % off the counter" $c2

# 3. error paths: one-line messages, no traceback
set rc [catch {edgecount::run $netlist {*}$at [file join $bdir short] 4 40 5n} msg]
ok {$rc == 1 && [string match "edgecount:*" $msg] && [llength [split $msg \n]] == 1} \
    "window not reached in 5 ns -> one-line error" $msg
puts "  ($msg)"
set rc [catch {edgecount::run [file join $bdir nonexistent.spice] {*}$at [file join $bdir bad]} msg]
ok {$rc == 1 && [string match "edgecount:*" $msg] && [llength [split $msg \n]] == 1} \
    "missing netlist -> one-line error" $msg

puts "$npass passed, $nfail failed"
exit [expr {$nfail > 0}]
