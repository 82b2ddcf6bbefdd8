#!/usr/bin/env tclsh
# Lab 1 grader, end to end (labs/lab1-ring/grade.tcl through lib/grade.tcl):
#  1. the reference scores 100 (exit 0) and writes results.json (Gradescope) and report.md;
#  2. the same netlist handed in as "82_pass_my ring.spice" (space in the name), graded into a run
#     folder named like shell code, scores 100 and gives a byte-identical results.json; no marker;
#  3. every refused case of tests/cases/hostile/ (and a missing file, a binary file, the
#     unparsable case, the skeleton) gives exit 2, exactly two lines (the reason, SCORE 0), no
#     Tcl traceback, no marker file anywhere, the student's folder unchanged;
#  4. run folders that would touch the student's work are refused, the student's folder unchanged;
#  5. planted fault (e) (a device mis-sized) loses the G1 points at every condition, each with
#     its reason (its nominal ring is also too slow for the bench window, so G2-G4 go too);
#  6. scoring: partial credit per condition, a condition whose cross-check fails earns nothing,
#     every limit the grader prints is spec/'s.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sim.tcl]
sim::need_kit
source [file join $root lib grade.tcl]
package require json
set grader [file join $root labs lab1-ring grade.tcl]
set run [file join $root build tests grader]
file delete -force $run
file mkdir $run
set pass 0; set fail 0

proc grade {netlist dir} {
    set rc 0
    if {[catch {exec tclsh $::grader $netlist $dir 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] end]
        if {![string is integer -strict $rc]} { set rc 99 }
        # Tcl's exec appends this line of its own on a non-zero exit
        regsub {\n?child process exited abnormally$} $out "" out
    }
    return [list $rc $out]
}
proc check {name cond detail} {
    if {[uplevel 1 [list expr $cond]]} { puts "PASS $name"; incr ::pass } else { puts "FAIL $name: $detail"; incr ::fail }
}
proc score {out} {
    if {[regexp {SCORE ([0-9.]+) / 100} $out -> s]} { return $s }
    return -1
}
proc slurp {f} { set h [open $f rb]; set t [read $h]; close $h; return $t }
# a folder's state: every file below it with its size and content hash
proc state {dir} {
    set s {}
    foreach f [lsort [glob -nocomplain -directory $dir -types f * .*]] {
        lappend s [file tail $f] [file size $f] [binary encode hex [slurp $f]]
    }
    foreach d [lsort [glob -nocomplain -directory $dir -types d *]] {
        lappend s [file tail $d]/ [state $d]
    }
    return $s
}
# marker files a hostile hand-in would create if any of it ran
proc markers {dirs} {
    set found {}
    foreach d $dirs {
        if {![file isdirectory $d]} continue
        foreach f [glob -nocomplain -directory $d *] {
            if {[file isfile $f] && [string match udon_marker* [file tail $f]]} { lappend found $f }
            if {[file isdirectory $f] && [file type $f] ne "link"} { lappend found {*}[markers [list $f]] }
        }
    }
    return $found
}
proc refused_ok {rc out} {
    set lines [split [string trim $out] \n]
    return [expr {$rc == 2 && [llength $lines] == 2 && [string match "grade: ERROR: *" [lindex $lines 0]] \
        && [lindex $lines 1] eq "SCORE 0 / 100" && ![string match "*while executing*" $out]}]
}

# ---- 1. the reference
set t0 [clock milliseconds]
lassign [grade [file join $root cells ring5 ring5.spice] $run/ref] rc out
set tref [expr {([clock milliseconds] - $t0) / 1000.0}]
puts $out
puts "(reference graded in [format %.0f $tref] s on [sim::jobs] workers)"
check "reference scores 100, exit 0" {$rc == 0 && [score $out] == 100} "rc=$rc score=[score $out]"
set js [file join $run ref results.json]
check "results.json and report.md written" {[file exists $js] && [file exists [file join $run ref report.md]]} "in $run/ref"
if {[file exists $js]} {
    set ok [expr {![catch {json::json2dict [slurp $js]} jd]}]
    check "results.json is Gradescope's format (score 100, a test per row with score/max_score/output)" \
        {$ok && [dict get $jd score] == 100 && [llength [dict get $jd tests]] == 4 &&
         [llength [lmap t [dict get $jd tests] {expr {[dict exists $t name] && [dict exists $t max_score] && [dict exists $t output] ? 1 : [continue]}}]] == 4} \
        [string range [slurp $js] 0 300]
    # every limit the grader prints and reports is spec/'s
    set bad {}
    foreach id {G1 G2 G3 G4} {
        set lim "[spec::field $id cmp] [spec::field $id limit] [spec::field $id unit]"
        set l [lsearch -inline -regexp [split $out \n] "^$id "]
        if {[string first $lim $l] < 0} { lappend bad "$id terminal: no '$lim'" }
        if {![string match "*$lim*" [slurp [file join $run ref report.md]]]} { lappend bad "$id report.md: no '$lim'" }
        set n [llength [spec::keys $id schematic]]
        set md [lindex [split [string map {"## Cross-checks" \x01} [slurp [file join $run ref report.md]]] \x01] 0]
        if {[regexp -all -line "^\\| $id \\| " $md] != $n + 1} { lappend bad "$id: report.md does not list its $n conditions" }
    }
    check "the grader's limits and conditions are spec/'s (terminal and report.md)" {![llength $bad]} $bad
}

# ---- 2. the same netlist as a hand-in with a space in its name, run folder named like shell code
set sdir [file join $run student mine]
file mkdir $sdir
set mine [file join $sdir "82_pass_my ring.spice"]
file copy [file join $root tests cases hostile "82_pass_my ring.spice"] $mine
set before [state $sdir]
set odd [file join $run "r'; touch udon_marker_q; echo ' \$(touch udon_marker_d) x"]
lassign [grade $mine $odd] rc out
check "a hand-in named with a space, run folder named like shell code: 100, exit 0" {$rc == 0 && [score $out] == 100} "rc=$rc [string range $out end-400 end]"
check "... results.json byte-identical to the reference's" \
    {[file exists [file join $odd results.json]] && [slurp [file join $odd results.json]] eq [slurp $js]} "differs"
check "... no marker anywhere, the student's folder unchanged" \
    {![llength [markers [list $run [pwd] $root]]] && [state $sdir] eq $before} [markers [list $run [pwd] $root]]

# ---- 3. refused hand-ins: one line, score 0, exit 2, nothing run, the student's folder unchanged
set cases {}
foreach f [lsort [glob -directory [file join $root tests cases hostile] *.spice]] {
    set head [slurp $f]
    if {[regexp -line {^\* expect: refuse (.*)$} $head -> re]} { lappend cases $f $re }
}
lappend cases [file join $root tests cases lab1_unparsable.spice] {.}
lappend cases [file join $root labs lab1-ring skeleton ring5.spice] {.}
set bin [file join $run binary.spice]
set h [open $bin wb]; puts -nonewline $h "* a netlist\n\x00\x01\x02\xff\xfe.subckt stage\n"; close $h
lappend cases $bin {not a text file}
set n 0
foreach {f re} $cases {
    incr n
    set sdir [file join $run student c$n]
    file mkdir $sdir
    set copy [file join $sdir [file tail $f]]
    file copy $f $copy
    set before [state $sdir]
    lassign [grade $copy [file join $run refused c$n]] rc out
    set line [lindex [split [string trim $out] \n] 0]
    check "refused: [file tail $f] -> [string range $line 14 110]" \
        {[refused_ok $rc $out] && [regexp -- $re $line] && [state $sdir] eq $before &&
         ![llength [markers [list $run [pwd] $root]]] && ![file exists [file join $run refused c$n bench]]} \
        "rc=$rc out=[string range $out 0 400]"
    # Gradescope still gets its file: score 0
    check "refused: [file tail $f] -> results.json with score 0" \
        {[file exists [file join $run refused c$n results.json]] &&
         [dict get [json::json2dict [slurp [file join $run refused c$n results.json]]] score] == 0} ""
}
lassign [grade [file join $run no_such_netlist.spice] $run/missing] rc out
check "missing file: one line, score 0, exit 2" {[refused_ok $rc $out] && [string match "*not found*" $out]} "rc=$rc $out"

# ---- 4. run folders that would touch the student's work
set sdir [file join $run student runfolder]
file mkdir $sdir
set hand [file join $sdir ring5.spice]
file copy [file join $root cells ring5 ring5.spice] $hand
set other [file join $run notmine]
file mkdir $other
set h [open [file join $other keep.txt] w]; puts $h "someone's file"; close $h
foreach {name dir} [list "the student's own folder" $sdir "a folder inside it" [file join $sdir out] \
        "the folder above it (holds the file)" [file join $run student] \
        "an existing folder the grader did not make" $other \
        "the student's file itself" $hand] {
    set before [state $sdir]; set bo [state $other]
    lassign [grade $hand $dir] rc out
    check "run folder = $name: refused, nothing touched" \
        {[refused_ok $rc $out] && [state $sdir] eq $before && [state $other] eq $bo && [file exists $hand]} "rc=$rc $out"
}

# ---- 5. planted fault (e): G1 lost at every condition, each condition named
source [file join $root tests cases fault_e_netlist.tcl]
set text [slurp [file join $root cells ring5 ring5.spice]]
set bad [string map [list $fault(from) $fault(to)] $text]
check "fault (e) applies to the reference netlist" {$bad ne $text} "pattern not found: $fault(from)"
set copy [file join $run student fault_e ring5.spice]
file mkdir [file dirname $copy]
set h [open $copy w]; puts -nonewline $h $bad; close $h
lassign [grade $copy $run/fault_e] rc out
puts $out
check "$fault(name): $fault(caught) 0/25 at every condition, exit 1" \
    {$rc == 1 && [regexp -line "^$fault(caught) .* 0 / 25$" $out] && [score $out] < 100} "rc=$rc [lrange [split $out \n] end-16 end]"
check "$fault(name): the reasons name $fault(caught) at each of its conditions" \
    {[regexp -all -line "failed: $fault(caught) at " $out] == [llength [spec::keys $fault(caught) schematic]]} ""

# ---- 6. scoring rules on written figures (no simulation)
set rows {}
foreach id {G1 G3} { foreach k [spec::keys $id schematic] { dict set rows $id $k [expr {$id eq "G1" ? 1900.0 : 25.0}] } }
foreach id {G2 G5 G8 G9} { foreach k [spec::keys $id schematic] { dict set rows $id $k 0.1 } }
foreach k [spec::keys G4] { dict set rows G4 $k 0.8 }
set sc [grade::score {G1 25 G2 25 G3 25 G4 25} $rows schematic {G5 G8 G9}]
check "score: all conditions met -> 100" {[dict get $sc total] == 100} [dict get $sc total]
set r2 $rows; dict set r2 G1 ss [expr {[spec::field G1 limit] * 0.999}]
set sc [grade::score {G1 25 G2 25 G3 25 G4 25} $r2 schematic {G5 G8 G9}]
check "score: G1 0.1 % under its limit at ss alone -> G1 keeps 9 of 10 shares (22.5)" \
    {[dict get $sc rows G1 got] == 22.5 && [dict get $sc total] == 97.5} [dict get $sc total]
set r3 $rows; dict set r3 G3 ff [expr {[spec::field G3 limit] * 1.001}]
set sc [grade::score {G1 25 G2 25 G3 25 G4 25} $r3 schematic {G5 G8 G9}]
check "score: G3 0.1 % over its limit at ff -> 22.5" {[dict get $sc rows G3 got] == 22.5} [dict get $sc rows G3 got]
set r4 $rows; dict set r4 G8 mc3/nom [expr {[spec::field G8 limit] * 1.001}]
set sc [grade::score {G1 25 G2 25 G3 25 G4 25} $r4 schematic {G5 G8 G9}]
check "score: a cross-check failing at mc3 withholds mc3's shares and G4 (the group)" \
    {[dict get $sc rows G4 got] == 0 && [dict get $sc rows G1 got] == 22.5 && [dict get $sc rows G2 got] == 22.5} \
    "G1 [dict get $sc rows G1 got] G2 [dict get $sc rows G2 got] G4 [dict get $sc rows G4 got]"
# every graded row and every guard, at its first condition: 0.1 % past the limit loses that
# condition's share, 0.1 % inside (and the limit itself) keeps it
proc past {id} { return [expr {[spec::field $id cmp] eq ">=" ? [spec::field $id limit] * 0.999 : [spec::field $id limit] * 1.001}] }
proc inside {id} { return [expr {[spec::field $id cmp] eq ">=" ? [spec::field $id limit] * 1.001 : [spec::field $id limit] * 0.999}] }
foreach id {G1 G2 G3 G4} {
    set k [lindex [spec::keys $id schematic] 0]
    set share [expr {25.0 / [llength [spec::keys $id schematic]]}]
    foreach {side v want} [list past [past $id] [expr {25 - $share}] inside [inside $id] 25 "at the limit" [spec::field $id limit] 25] {
        set r $rows; dict set r $id $k $v
        set got [dict get [grade::score {G1 25 G2 25 G3 25 G4 25} $r schematic {G5 G8 G9}] rows $id got]
        check "grader row $id at $k, $side ([grade::fmt $v]): $got of 25" {abs($got - $want) < 0.01} "want $want"
    }
}
foreach g {G5 G8 G9} {
    set k tt/nom
    foreach {side v want} [list past [past $g] 22.5 inside [inside $g] 25] {
        set r $rows; dict set r $g $k $v
        set got [dict get [grade::score {G1 25 G2 25 G3 25 G4 25} $r schematic {G5 G8 G9}] rows G3 got]
        check "guard $g at $k, $side ([grade::fmt $v]): G3 gets $got of 25" {abs($got - $want) < 0.01} "want $want"
    }
}
set r5 $rows; dict set r5 G1 tt failed
set sc [grade::score {G1 25 G2 25 G3 25 G4 25} $r5 schematic {G5 G8 G9}]
check "score: a condition that did not run (too slow) scores 0, the others still count" \
    {[dict get $sc rows G1 got] == 22.5 && [string match "*not a number*" [dict get $sc rows G1 keys tt why]]} [dict get $sc rows G1]

puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
