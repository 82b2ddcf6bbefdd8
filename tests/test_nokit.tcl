#!/usr/bin/env tclsh
# With no kit, every entry point must fail at once: exit non-zero with one line that says
# "nokit" (a grader may close with its score line "SCORE 0 / 100"), before it simulates or
# writes anything - never pass silently.
# Entry points: lib/datasheet.tcl, lib/signoff.tcl (a block, and an unknown block: the kit is
# checked before the block), labs/lab1-ring/grade.tcl, cells/core/bench/mc.tcl, tests/run.tcl,
# every tests/test_*.tcl (found by glob, so a new test is covered: each calls sim::need_kit
# first) and the make targets sim, core, core2, mc, mc-core2, signoff, grade, test.
# Ways: PDK=nokit (PDK_ROOT as given), PDK_ROOT=<an empty folder>, PDK_ROOT unset.
# Each runs from a copy of the repository in build/tests/nokit/repo, with HOME, TMPDIR and the
# working folder in build/tests/nokit too, and nothing under build/tests/nokit may change
# (so nothing was written, there or anywhere the entry point could reach through its own
# folders).  Controls first show that each check can fail.
#   tclsh tests/test_nokit.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sim.tcl]
# like every test: no kit, no pass (and no recursion when this test is itself run without one)
sim::need_kit

set base [file join $root build tests nokit]
file delete -force $base
file mkdir $base
set repo  [file join $base repo]
set empty [file join $base pdk-empty]
set home  [file join $base home]
set tmp   [file join $base tmp]
set work  [file join $base work]
foreach d [list $repo $empty $home $tmp $work] { file mkdir $d }
# the sources as they are now (committed or not), without build/ and .git
foreach f [glob -nocomplain -directory $root * .*] {
    if {[file tail $f] in {. .. build .git}} continue
    file copy $f $repo
}
cd $work

set pass 0; set fail 0
proc check {name cond detail} {
    if {[uplevel 1 [list expr $cond]]} { puts "PASS $name$detail"; incr ::pass } else { puts "FAIL $name$detail"; incr ::fail }
}

# every file and folder under build/tests/nokit: [snapshot $base] (tests/snapshot.tcl)
source [file join [file dirname [file normalize [info script]]] snapshot.tcl]
# what changed between two snapshots
proc changes {a b} {
    set ch {}
    dict for {f v} $b {
        if {![dict exists $a $f]} { lappend ch "new [string range $f [string length $::base]+1 end]" } \
        elseif {[dict get $a $f] ne $v} { lappend ch "changed [string range $f [string length $::base]+1 end]" }
    }
    dict for {f v} $a { if {![dict exists $b $f]} { lappend ch "removed [string range $f [string length $::base]+1 end]" } }
    return $ch
}

# run a command with the environment changes envargs (env's options and NAME=VALUE words);
# returns {rc output}
proc run {envargs cmd} {
    set rc 0
    if {[catch {exec env {*}$envargs HOME=$::home TMPDIR=$::tmp {*}$cmd < /dev/null 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] end]
        if {![string is integer -strict $rc] || $rc == 0} { set rc 99 }
        # Tcl's exec adds this line of its own on a non-zero exit
        regsub {\n?child process exited abnormally$} $out "" out
    }
    return [list $rc $out]
}

# the verdict on one run: a list of problems (empty = as it must be)
proc judge {rc out ismake changed} {
    set lines [split [string trim $out] \n]
    # make's own lines ("make: *** [Makefile:..] Error 1") are not the entry point's
    if {$ismake} { set lines [lsearch -all -inline -not -regexp $lines {^make(\[\d+\])?: }] }
    # a grader closes with its score line: allowed after the nokit line when it is 0
    if {[llength $lines] == 2 && [lindex $lines 1] eq "SCORE 0 / 100"} { set lines [lrange $lines 0 0] }
    set problems {}
    if {$rc == 0} { lappend problems "exit 0" }
    if {![string match *nokit* [lindex $lines 0]]} { lappend problems "first line does not say nokit" }
    if {[llength $lines] != 1} { lappend problems "[llength $lines] lines, not one" }
    if {[llength $changed]} { lappend problems "wrote: [join [lrange $changed 0 4] {, }]" }
    return $problems
}

# ---- controls: each check of judge can fail, and the snapshot sees a written file
check "control: exit 0 is refused" {[llength [judge 0 "nokit: x" 0 {}]] > 0} ""
check "control: an error without nokit is refused" {[llength [judge 1 "error: no kit" 0 {}]] > 0} ""
check "control: nokit on a later line is refused" {[llength [judge 1 "Traceback\nnokit: x" 0 {}]] > 0} ""
check "control: a second line is refused" {[llength [judge 1 "nokit: x\n    while executing" 0 {}]] > 0} ""
check "control: a write is refused" {[llength [judge 1 "nokit: x" 0 {{new repo/build}}]] > 0} ""
check "control: one nokit line, exit 1, no write is accepted" {[llength [judge 1 "nokit: x" 0 {}]] == 0} ""
check "control: a grader's score 0 line after nokit is accepted" {[llength [judge 1 "nokit: x\nSCORE 0 / 100" 0 {}]] == 0} ""
check "control: a grader's score above 0 is refused" {[llength [judge 1 "nokit: x\nSCORE 100 / 100" 0 {}]] > 0} ""
check "control: make's own error line is not counted" \
    {[llength [judge 2 "nokit: x\nmake: *** \[Makefile:15: sim\] Error 1" 1 {}]] == 0} ""
set s0 [snapshot $base]
lassign [run {} [list mkdir [file join $repo build]]] rc out
set ch [changes $s0 [snapshot $base]]
check "control: a run that writes is seen" {[lsearch -glob [judge 1 "nokit: x" 0 $ch] wrote:*] >= 0} " ($ch)"
file delete -force [file join $repo build]

# ---- the entry points
set entries [list \
    lib/datasheet.tcl      [list tclsh [file join $repo lib datasheet.tcl]] \
    lib/signoff.tcl        [list tclsh [file join $repo lib signoff.tcl] ring5 [file join $repo build signoff]] \
    "lib/signoff.tcl nosuch" [list tclsh [file join $repo lib signoff.tcl] nosuch [file join $repo build signoff]] \
    labs/lab1-ring/grade.tcl [list tclsh [file join $repo labs lab1-ring grade.tcl] [file join $repo cells ring5 ring5.spice]] \
    cells/core/bench/mc.tcl [list tclsh [file join $repo cells core bench mc.tcl] 2 [file join $repo build mc]] \
    tests/run.tcl          [list tclsh [file join $repo tests run.tcl]]]
set tests [lsort [glob -nocomplain -directory [file join $repo tests] test_*.tcl]]
check "tests/test_*.tcl found" {[llength $tests] > 0} " ([llength $tests])"
foreach t $tests { lappend entries tests/[file tail $t] [list tclsh $t] }
foreach target {sim core core2 mc mc-core2 signoff grade test} { lappend entries "make $target" [list make -s -C $repo $target] }

set ways [list \
    PDK=nokit       [list PDK=nokit] \
    PDK_ROOT=empty  [list PDK_ROOT=$empty] \
    "PDK_ROOT unset" [list -u PDK_ROOT]]

set matrix {}
foreach {name cmd} $entries {
    foreach {way envargs} $ways {
        set before [snapshot $base]
        lassign [run $envargs $cmd] rc out
        set ch [changes $before [snapshot $base]]
        set first [lindex [split [string trim $out] \n] 0]
        set problems [judge $rc $out [string match make* $name] $ch]
        check "$name ($way)" {[llength $problems] == 0} \
            ": rc=$rc, [expr {[llength $problems] ? "[join $problems {; }]; output: [string range $out 0 300]" : $first}]"
        lappend matrix [format "  %-34s %-15s rc=%-3s %s" $name $way $rc $first]
    }
}
puts "\nmatrix (entry point, way, exit, first line):\n[join $matrix \n]"
puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
