#!/usr/bin/env tclsh
# No path reaches a shell: ring5 is built, checked by Magic's full DRC, by Netgen's LVS, by
# KLayout's DRC deck and pictured by KLayout's Python module (lib/layout.tcl) in a run folder
# whose name is shell and Tcl code (quotes, ';', $(), ``, [exec ...], an unbalanced brace).
# Every tool is started from an argument list (layout::tool), so the name is data: no marker
# file may appear, the results must be those of any other folder (DRC 0, LVS pass, KLayout 0
# items, a picture), and nothing may be written beside the run folder. A control first shows
# that a shell given the same name does make a marker, so the marker check can fail.
#   tclsh tests/test_paths.tcl        (output in build/tests/paths/)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sim.tcl]
sim::need_kit
source [file join $root lib layout.tcl]

set pass 0; set fail 0
proc check {name cond detail} {
    if {[uplevel 1 [list expr $cond]]} { puts "PASS $name"; incr ::pass } else { puts "FAIL $name: $detail"; incr ::fail }
}
proc oneline {s} { return [string range [regsub -all {\s+} $s { }] 0 300] }

set base [file join $root build tests paths]
file delete -force $base
file mkdir $base
# the tools (and any shell they reached) start from here: a marker would land in this folder
cd $base
set marks {udon-mark-sq udon-mark-dollar udon-mark-bq udon-mark-tcl}
set name "r'; touch udon-mark-sq; echo ' x \$(touch udon-mark-dollar) `touch udon-mark-bq` \[exec touch udon-mark-tcl\] {\"q"
set run [file join $base $name]
puts "run folder: $run"

# markers anywhere under build/tests/paths, in the repository's top folder or in HOME
proc markers {} {
    set found {}
    set dirs [list $::base]
    while {[llength $dirs]} {
        set dirs [lassign $dirs d]
        foreach f [glob -nocomplain -directory $d * .*] {
            if {[file tail $f] in {. ..}} continue
            if {[file tail $f] in $::marks} { lappend found $f }
            if {[file isdirectory $f] && [file type $f] ne "link"} { lappend dirs $f }
        }
    }
    foreach d [list $::root [expr {[info exists ::env(HOME)] ? $::env(HOME) : ""}]] {
        if {$d eq ""} continue
        foreach m $::marks { if {[file exists [file join $d $m]]} { lappend found [file join $d $m] } }
    }
    return $found
}

# 0. control: a shell given the folder name the way a quoted command line would give it
#    runs the code in it, and the marker check sees it
set ctl [file join $base control]
file mkdir $ctl
catch {exec sh -c "cd '[file join $ctl $name]' 2>/dev/null; true" 2>@1}
set got [markers]
check "control: a shell given the name makes a marker, and the check finds it" {[llength $got] > 0} "no marker found"
foreach f $got { file delete -force $f }
file delete -force $ctl
check "control: markers removed" {[llength [markers]] == 0} [markers]

# 1. build, Magic DRC, Netgen LVS in the hostile run folder
if {[catch {layout::build ring5 $run} b]} {
    check "build in that folder" 0 [oneline $b]
} else {
    check "build in that folder" {[file isfile [file join $run ring5.mag]]} "no ring5.mag in the run folder"
}
if {[catch {layout::drc ring5 $run} d]} {
    check "Magic DRC(full) count 0" 0 [oneline $d]
} else {
    check "Magic DRC(full) count 0" {[dict get $d count] == 0} "count [dict get $d count]: [dict get $d why]"
}
if {[catch {layout::lvs ring5 $run} l]} {
    check "Netgen LVS pass" 0 [oneline $l]
} else {
    check "Netgen LVS pass" {[dict get $l pass] == 1} [oneline [dict get $l reason]]
}
# 2. KLayout's DRC deck of the kit on the GDS written there, and its picture (Python)
set k [layout::klayout_drc ring5 $run]
check "KLayout DRC 0 items" {$k eq "0"} "got '$k'"
set pngf [file join $run ring5.png]
if {[catch {layout::png ring5 $run $pngf 400 300} g]} {
    check "PNG written by KLayout's Python module" 0 [oneline $g]
} else {
    check "PNG written by KLayout's Python module" {[file size $pngf] > 1000 && [dict get $g pixels] > 0} \
        "[file size $pngf] bytes, [dict get $g pixels] pixels drawn"
}

# 3. no code from the name ran, and nothing was written beside the run folder
set got [markers]
check "no marker file" {[llength $got] == 0} "found: $got"
set beside [lsearch -all -inline -not -exact [glob -nocomplain -tails -directory $base * .*] $name]
set beside [lsearch -all -inline -not -regexp $beside {^\.\.?$}]
check "nothing written beside the run folder" {[llength $beside] == 0} "found: $beside"

puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
