#!/usr/bin/env tclsh
# With no kit, every entry point must say "nokit" and fail - never pass silently.
set root [file dirname [file dirname [file normalize [info script]]]]
set empty [file join $root build tests nokit-pdk]
file mkdir $empty
set pass 0; set fail 0
foreach {name cmd} [list \
        datasheet   [list tclsh [file join $root lib datasheet.tcl] [file join $root build tests nokit-run]] \
        lab1-grader [list tclsh [file join $root labs lab1-ring grade.tcl] [file join $root cells ring5 ring5.spice] [file join $root build tests nokit-grade]] \
        test-runner [list tclsh [file join $root tests run.tcl] --only none] \
        spec        [list tclsh [file join $root tests test_spec.tcl]] \
        edgecount   [list tclsh [file join $root tests test_edgecount.tcl]] \
        layout      [list tclsh [file join $root tests test_layout_faults.tcl]]] {
    set rc 0
    if {[catch {exec env PDK_ROOT=$empty {*}$cmd 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] end]
    }
    if {$rc != 0 && [string match "*nokit*" $out]} {
        puts "PASS $name: says nokit and exits $rc"; incr pass
    } else {
        puts "FAIL $name: rc=$rc, output: [string range $out 0 300]"; incr fail
    }
}
puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
