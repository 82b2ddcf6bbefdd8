#!/usr/bin/env tclsh
# One source for bench conditions and limits: spec/spec.tcl.
#  1. Every simulation condition's rendered deck, read back, runs what spec/ says: model
#     section, VDD, temperature, mismatch seed (and none where there is none), and the netlist
#     of its kind (pex-* the extracted one, every other the schematic).
#  2. The reader of (1) catches a deck rendered with another section, VDD, temperature or seed,
#     or the wrong netlist (doctored copies must fail).
#  3. The lab 1 handout's grading table and the ring5 datasheet's spec table print spec/'s
#     limits, and the handout's points are the grader's (labs/lab1-ring/config.tcl).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sim.tcl]
sim::need_kit
source [file join $root cells ring5 bench ring5.tcl]
set pass 0; set fail 0
proc check {name cond detail} {
    if {[uplevel 1 [list expr $cond]]} { puts "PASS $name"; incr ::pass } else { puts "FAIL $name: $detail"; incr ::fail }
}
set dir [file join $root build tests conditions]
file delete -force $dir
file mkdir $dir

# two stand-in netlists that differ, so the copy in each deck folder tells which one it got
foreach kind {schematic extracted} {
    set f [open [file join $dir $kind.spice] w]; puts $f "* stand-in $kind netlist"; close $f
}
set dut [dict create schematic [file join $dir schematic.spice] extracted [file join $dir extracted.spice]]
set decks [bench::ring5_decks $dut [file join $dir decks] [spec::sims]]

# Problems of one deck folder against a condition of spec/ (empty: it matches).
proc problems {deck cname} {
    global dut
    set c [spec::condition_of $cname]
    set text [sim::slurp $deck]
    set bad {}
    set kit [sim::kit]
    if {![regexp -line {^\.lib\s+(\S+)\s+(\S+)\s*$} $text -> lib sec]} {
        lappend bad "no .lib line"
    } else {
        if {$lib ne [file join $kit libs.tech combined sky130.lib.spice]} { lappend bad "models $lib" }
        if {$sec ne [dict get $c section]} { lappend bad "section $sec, spec says [dict get $c section]" }
    }
    if {![regexp -line {^\.temp\s+(\S+)\s*$} $text -> temp] || $temp != [dict get $c temp]} {
        lappend bad "temperature [expr {[info exists temp] ? $temp : "none"}], spec says [dict get $c temp]"
    }
    if {![regexp -line {^\.param\s+vsup=(\S+)} $text -> vdd] || $vdd != [dict get $c vdd]} {
        lappend bad "VDD [expr {[info exists vdd] ? $vdd : "none"}], spec says [dict get $c vdd]"
    }
    # every meas threshold is VDD/2
    set nth 0
    foreach line [lsearch -all -inline -regexp [split $text \n] {^meas }] {
        foreach {- v} [regexp -all -inline {(?:val=|\)=)([0-9.]+)} $line] {
            incr nth
            if {abs($v - [dict get $c vdd] / 2.0) > 1e-9} { lappend bad "threshold $v is not VDD/2"; break }
        }
    }
    if {$nth < 10} { lappend bad "only $nth meas thresholds found" }
    set seeds [regexp -all -inline -line {^\.option\s+seed=(\d+)\s*$} $text]
    if {[dict exists $c seed]} {
        if {[llength $seeds] != 2 || [lindex $seeds 1] != [dict get $c seed]} { lappend bad "seed line [lindex $seeds 0], spec says seed [dict get $c seed]" }
    } elseif {[llength $seeds]} { lappend bad "a seed line where spec has none" }
    if {[regexp -line -nocase {^\.include\s+(\S+)} $text -> inc] && $inc eq "dut.spice"} {
        set got [sim::slurp [file join [file dirname $deck] dut.spice]]
        set want [sim::slurp [dict get $dut [dict get $c netlist]]]
        if {$got ne $want} { lappend bad "netlist is not the [dict get $c netlist] one" }
    } else { lappend bad "does not include dut.spice" }
    return $bad
}

# ---- 1. every condition
foreach {cname deck} $decks {
    set p [problems $deck $cname]
    check "deck $cname runs spec/'s condition ([dict get [spec::condition_of $cname] section], [dict get [spec::condition_of $cname] vdd] V, [dict get [spec::condition_of $cname] temp] C, [dict get [spec::condition_of $cname] netlist])" {![llength $p]} $p
}
check "a deck for every simulation condition of spec/" {[llength $decks] == 2 * [llength [spec::sims]]} [llength $decks]

# ---- 2. doctored decks are caught
set tt [dict get $decks tt]
set text [sim::slurp $tt]
foreach {name re sub} {
    "another section"     {(?n)^(\.lib \S+) tt$}   {\1 ss}
    "another temperature" {(?n)^\.temp 27$}          {.temp 28}
    "another VDD"         {vsup=1\.80?}              {vsup=1.62}
    "a seed added"        {\* no mismatch seed}      {.option seed=1}
    "a threshold off"     {(?n)^(meas tran ta1 when v\(a0\))=0\.9} {\1=0.8}
} {
    set d [file join $dir doctored deck.spice]
    file mkdir [file dirname $d]
    file copy -force [file join [file dirname $tt] dut.spice] [file join $dir doctored dut.spice]
    regsub $re $text $sub t2
    set f [open $d w]; puts -nonewline $f $t2; close $f
    check "a deck with $name is caught" {$t2 ne $text && [llength [problems $d tt]]} "not caught ([expr {$t2 eq $text ? "pattern not applied" : "applied"}])"
}
file copy -force [dict get $dut extracted] [file join $dir doctored dut.spice]
set f [open [file join $dir doctored deck.spice] w]; puts -nonewline $f $text; close $f
check "a deck with the extracted netlist at tt is caught" {[llength [problems [file join $dir doctored deck.spice] tt]]} "not caught"
set mc [dict get $decks mc3]
set f [open [file join $dir doctored deck.spice] w]; puts -nonewline $f [sim::slurp $mc]; close $f
file copy -force [file join [file dirname $mc] dut.spice] [file join $dir doctored dut.spice]
check "mc3's deck read as mc4 is caught (seed 3, not 4)" {[llength [problems [file join $dir doctored deck.spice] mc4]]} "not caught"

# ---- 3. documents print spec/'s limits; the handout's points are the grader's
source [file join $root labs lab1-ring config.tcl]
foreach {doc want_points} [list [file join $root labs lab1-ring README.md] 1 [file join $root cells ring5 README.md] 0] {
    set seen {}
    foreach line [split [sim::slurp $doc] \n] {
        if {![regexp {^\|\s*(G\d+)\s*\|([^|]*)\|\s*([<>]=\s*[0-9.]+\s*\S+)\s*\|\s*([^|]*)\|} $line -> id what lim rest]} continue
        set want "[spec::field $id cmp] [spec::field $id limit] [spec::field $id unit]"
        check "[file tail [file dirname $doc]]/[file tail $doc]: $id limit '$lim' is spec/'s" {[regsub -all {\s+} $lim " "] eq $want} "spec says '$want'"
        if {$want_points} {
            set p [string trim $rest]
            check "handout: $id points $p are the grader's" {[dict exists $config points $id] && [dict get $config points $id] == $p} \
                "grader: [expr {[dict exists $config points $id] ? [dict get $config points $id] : "not graded"}]"
        }
        lappend seen $id
    }
    if {$want_points} {
        check "handout lists every graded row" {[lsort $seen] eq [lsort [dict keys [dict get $config points]]]} $seen
    } else {
        check "datasheet lists every binding ring5 row" \
            {[lsort -unique $seen] eq [lsort [lmap id [dict keys $spec::rows] {expr {[spec::field $id block] eq "ring5" && [spec::field $id kind] eq "binding" && [spec::field $id cmp] ne "range" ? $id : [continue]}}]]} $seen
    }
}

puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
