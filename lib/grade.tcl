# lib/grade.tcl - the block-generic grader: a lab's grade.tcl gives a config and calls grade::main.
#
#   grade::main argv config
# config (dict):
#   lab      short name ("lab1")            title   one line for the report
#   require  the reader's requirements (lib/netlist.tcl: subckts, ring, ...)
#   points   {rowid points ...}: the graded spec rows and their points (total 100)
#   netlist  which conditions of spec/ the lab grades (schematic)
#   decks    command prefix: {*}decks dut rundir conds -> {cond deckpath ...}
#   rows     command prefix: {*}rows runres -> dict {rows figs xcheck errors} (as bench::ring5_rows)
#   guards   the cross-check rows (lab tooling) that must pass at a condition before any of that
#            condition's points are given: a figure counts only when a second method confirms it
#   plots    files per condition folder worth looking at ({tt/ring_nominal.svg ...})
#   parse    a deck text that ngspice must read with the checked netlist (a quick op), with
#            @KIT@ for the kit folder
# Usage (the lab's): tclsh grade.tcl <netlist.spice> ?rundir?
# Exit: 0 full marks, 1 graded below full marks, 2 the hand-in was refused (score 0).
# Every grade writes, in the run folder, results.json (Gradescope's autograder format) and
# report.md beside the terminal table. Nothing is written anywhere else: not beside the student's
# file, not in the student's folder. Tools are started from argument lists (no shell).
set _glib [file dirname [file normalize [info script]]]
source [file join $_glib sim.tcl]
source [file join $_glib spec.tcl]
source [file join $_glib netlist.tcl]
unset _glib
package require json::write

namespace eval grade {
    variable marker .udon-grade
}


# A refused hand-in or a bad call: one line, score 0, results.json/report.md when a run folder
# is known, exit 2.
proc grade::refuse {msg {run ""} {cfg {}}} {
    set msg [string map {\n " " \r " "} $msg]
    puts "grade: ERROR: $msg"
    puts "SCORE 0 / 100"
    if {$run ne "" && [file isdirectory $run]} {
        catch { write_results $run $cfg {} 0 "refused: $msg" }
    }
    exit 2
}

# Is path p the folder d or inside it?
proc grade::inside {p d} {
    set p [file split $p]; set d [file split $d]
    return [expr {[llength $p] >= [llength $d] && [lrange $p 0 [llength $d]-1] eq $d}]
}

# Make the run folder ready, or refuse it. It must not be the student's folder, inside it or
# hold the student's file; an existing folder is reused only when a grader made it.
proc grade::prepare_run {run netlist} {
    variable marker
    set sdir [file dirname $netlist]
    if {[inside $run $sdir]} {
        return "run folder [file tail $run] is the student's folder or inside it: give a run folder elsewhere (the grader never writes beside the hand-in)"
    }
    if {[inside $netlist $run]} {
        return "run folder [file tail $run] holds the student's file: give a run folder elsewhere"
    }
    if {[file exists $run]} {
        if {![file isdirectory $run]} { return "run folder [file tail $run] exists and is not a folder" }
        set items {}
        foreach i [glob -nocomplain -directory $run * .*] {
            if {[file tail $i] ni {. ..}} { lappend items $i }
        }
        if {[llength $items] && ![file exists [file join $run $marker]]} {
            return "run folder [file tail $run] exists, is not empty and was not made by a grader: give a new or empty folder"
        }
        # a grader's own folder: clear what the last grade left
        foreach i $items { file delete -force -- $i }
    }
    file mkdir $run
    set f [open [file join $run $marker] w]; puts $f "made by the udon-rings grader"; close $f
    return ""
}

# The worst value of a row's measured figures: the smallest for a >= row, the largest for a <=
# row; a figure that is not a number is worst of all. Returns {key value} ("" "" when empty).
proc grade::worst {id figs} {
    set cmp [spec::field $id cmp]
    set wk ""; set wv ""
    dict for {k v} $figs {
        if {![string is double -strict $v] || [catch {expr {$v + 0.0}}]} { return [list $k $v] }
        if {$wk eq "" || ($cmp eq ">=" ? $v < $wv : $v > $wv)} { set wk $k; set wv $v }
    }
    return [list $wk $wv]
}

# Score the graded rows. rows: dict id -> {key value}; guards: row ids of cross-checks.
# Each row's points are split evenly over its keys (the lab's conditions); a key earns its share
# when its figure meets the row (spec::judge) and the cross-checks pass at its condition (for a
# group, at each member), both modes. Returns a dict:
#   total T  rows {id {points P got G keys {key {value V ok 0|1 why W}} worst {k v}}}
proc grade::score {points rows netlist guards} {
    set total 0.0
    set out {}
    foreach {id pts} $points {
        set keys [spec::keys $id $netlist]
        set share [expr {double($pts) / [llength $keys]}]
        set got 0.0
        set kd {}
        set figs {}
        foreach k $keys {
            set v [expr {[dict exists $rows $id $k] ? [dict get $rows $id $k] : "not measured"}]
            dict set figs $k $v
            set why [spec::judge $id $k $v]
            if {$why eq ""} { set why [unconfirmed $rows $k $guards] }
            set ok [expr {$why eq ""}]
            if {$ok} { set got [expr {$got + $share}] }
            dict set kd $k [dict create value $v ok $ok why $why]
        }
        set got [expr {round($got * 100) / 100.0}]
        set total [expr {$total + $got}]
        dict set out $id [dict create points $pts got $got keys $kd worst [worst $id $figs]]
    }
    return [dict create total [expr {round($total * 100) / 100.0}] rows $out]
}

# "" when every guard row passes at the key's condition(s), else the first reason.
proc grade::unconfirmed {rows key guards} {
    set base [spec::base $key]
    set c [spec::condition_of $base]
    set members [expr {[dict exists $c group] ? [dict get $c group] : [list $base]}]
    foreach g $guards {
        foreach m $members {
            foreach mode [dict keys $spec::modes] {
                set gk $m/$mode
                if {$gk ni [spec::keys $g]} continue
                set v [expr {[dict exists $rows $g $gk] ? [dict get $rows $g $gk] : "not measured"}]
                set why [spec::judge $g $gk $v]
                if {$why ne ""} {
                    return "not confirmed by a second method: $g ([spec::field $g what]) at $gk: $why"
                }
            }
        }
    }
    return ""
}

# A number for people: 4 significant digits; text as it is.
proc grade::fmt {v} { if {[string is double -strict $v]} { return [format %.4g $v] }; return $v }
# Text for a markdown table cell.
proc grade::md {s} { return [string map {| \\| \n " "} $s] }
# Points: whole numbers without decimals, else two.
proc grade::pts {x} { return [expr {$x == round($x) ? [format %d [expr {round($x)}]] : [format %.2f $x]}] }

# results.json (Gradescope) and report.md. sc: the score dict (empty when refused).
proc grade::write_results {run cfg sc total summary {figs {}} {xcheck {}}} {
    json::write indented 1
    json::write aligned 0
    set tests {}
    set md "# [expr {[dict exists $cfg title] ? [dict get $cfg title] : "grade"}]\n\n"
    append md "**Score: [pts $total] / 100**\n\n$summary\n\n"
    if {[dict size $sc]} {
        append md "| row | what | worst (condition) | limit | points |\n|---|---|---|---|---|\n"
        dict for {id r} [dict get $sc rows] {
            set lim "[spec::field $id cmp] [spec::field $id limit] [spec::field $id unit]"
            set txt {}
            dict for {k kd} [dict get $r keys] {
                lappend txt "[expr {[dict get $kd ok] ? "pass" : "FAIL"}] $k: [fmt [dict get $kd value]][expr {[dict get $kd why] ne "" ? " - [dict get $kd why]" : ""}]"
            }
            lassign [dict get $r worst] wk wv
            lappend tests [json::write object \
                name [json::write string "$id [spec::field $id what] ($lim)"] \
                score [pts [dict get $r got]] max_score [dict get $r points] \
                output [json::write string [join $txt \n]]]
            append md "| $id | [md [spec::field $id what]] | [fmt $wv] ($wk) | $lim | [pts [dict get $r got]] / [dict get $r points] |\n"
        }
        append md "\nPoints of a row are split evenly over its conditions; a condition earns its share when\n"
        append md "its figure meets the limit and a second method confirms the figure (cross-checks below).\n"
        append md "\n## Every condition\n\n| row | condition | figure | verdict |\n|---|---|---|---|\n"
        dict for {id r} [dict get $sc rows] {
            dict for {k kd} [dict get $r keys] {
                append md "| $id | $k | [md [fmt [dict get $kd value]]] | [md [expr {[dict get $kd ok] ? "pass" : "FAIL: [dict get $kd why]"}]] |\n"
            }
        }
    }
    if {[llength $xcheck]} {
        append md "\n## Cross-checks (method 2 against method 1)\n\n| row | key | figure | method 1 | method 2 | error % |\n|---|---|---|---|---|---|\n"
        foreach x $xcheck {
            lassign $x id key what m1 v1 m2 v2 e
            append md "| $id | $key | $what | $m1 [md [fmt $v1]] | $m2 [md [fmt $v2]] | [md [fmt $e]] |\n"
        }
    }
    if {[dict exists $cfg plots] && [dict size $figs]} {
        append md "\n## Plots\n\n"
        foreach p [dict get $cfg plots] {
            if {[file exists [file join $run $p]]} { append md "!\[$p\]($p)\n\n" }
        }
    }
    set js [json::write object score [pts $total] output [json::write string $summary] \
        tests [json::write array {*}$tests]]
    set f [open [file join $run results.json] w]; fconfigure $f -translation lf; puts $f $js; close $f
    set f [open [file join $run report.md] w]; fconfigure $f -translation lf; puts -nonewline $f $md; close $f
}

proc grade::main {argv cfg} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        refuse "usage: tclsh grade.tcl <netlist.spice> ?rundir?"
    }
    # the kit first: a machine without it grades nothing (nokit), whatever the hand-in
    if {[catch {sim::kit} msg]} { puts $msg; puts "SCORE 0 / 100"; exit 1 }
    set given [lindex $argv 0]
    set netlist [file normalize $given]
    set run [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1]
        : [file join $sim::root build grade [dict get $cfg lab]]}]]
    if {![file exists $netlist]} { refuse "student netlist not found: [file tail $given]" }
    if {![file isfile $netlist] || ![file readable $netlist]} { refuse "cannot read student netlist: [file tail $given]" }
    set why [prepare_run $run $netlist]
    if {$why ne ""} { refuse $why }

    # 1. the reader: a checked copy, never the student's file, goes to ngspice
    set chk [netlist::check $netlist [dict merge [dict get $cfg require] [dict create kit [sim::kit]]]]
    if {![dict get $chk ok]} { refuse [dict get $chk reason] $run $cfg }
    set copy [file join $run student.spice]
    netlist::write $chk $copy
    puts "[dict get $cfg lab] grader: [file tail $given] accepted by the reader ([dict get $chk lines] lines; checked copy student.spice)"

    # 2. ngspice must read the checked copy (a quick op), else one line and score 0
    set pdir [file join $run parse]
    file mkdir $pdir
    file copy -force $copy [file join $pdir dut.spice]
    set f [open [file join $pdir deck.spice] w]
    puts $f [string map [list @KIT@ [sim::kit]] [dict get $cfg parse]]
    close $f
    set r [dict get [sim::run [list parse [file join $pdir deck.spice]] 1] parse]
    if {![dict exists $r results parsed] || [llength [dict get $r errors]]} {
        set e [lindex [dict get $r errors] 0]
        if {$e eq ""} { set e "ngspice did not finish the check" }
        refuse "ngspice cannot use [file tail $given]: $e" $run $cfg
    }

    # 3. the benches at every condition the lab grades
    set conds {}
    foreach {id -} [dict get $cfg points] {
        foreach k [spec::keys $id [dict get $cfg netlist]] {
            set b [spec::base $k]
            set c [spec::condition_of $b]
            foreach m [expr {[dict exists $c group] ? [dict get $c group] : [list $b]}] {
                if {$m ni $conds} { lappend conds $m }
            }
        }
    }
    set dut [dict create [dict get $cfg netlist] $copy]
    set res [sim::run [{*}[dict get $cfg decks] $dut [file join $run bench] $conds]]
    set x [{*}[dict get $cfg rows] $res]
    dict for {c why} [dict get $x errors] { puts "  bench $c: $why" }

    # 4. score, table, reasons
    set sc [score [dict get $cfg points] [dict get $x rows] [dict get $cfg netlist] [dict get $cfg guards]]
    puts [format "\n%-4s %-46s %-24s %-14s %s" row what "worst (condition)" limit points]
    puts [string repeat - 100]
    set reasons {}
    dict for {id r} [dict get $sc rows] {
        set lim "[spec::field $id cmp] [spec::field $id limit] [spec::field $id unit]"
        lassign [dict get $r worst] wk wv
        puts [format "%-4s %-46s %-24s %-14s %s / %s" $id [spec::field $id what] "[fmt $wv] ($wk)" $lim \
            [pts [dict get $r got]] [dict get $r points]]
        dict for {k kd} [dict get $r keys] {
            if {![dict get $kd ok]} { lappend reasons "$id at $k: [dict get $kd why]" }
        }
    }
    puts ""
    foreach m $reasons { puts "  failed: $m" }
    set total [dict get $sc total]
    set summary "[llength $reasons] condition(s) failed; points are split evenly over each row's conditions"
    write_results $run $cfg $sc $total $summary [dict get $x figs] [dict get $x xcheck]
    puts "report: [file join $run report.md]; results.json beside it; plots: [join [dict get $cfg plots] {, }] (in the run folder)"
    puts "SCORE [pts $total] / 100"
    exit [expr {$total >= 100 ? 0 : 1}]
}
