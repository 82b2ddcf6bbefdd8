#!/usr/bin/env tclsh
# Lab 1 grader: a single starved ring and equation (1).
# Usage: tclsh labs/lab1-ring/grade.tcl <netlist.spice> ?rundir?
# The netlist must define   .subckt stage in out vbn vbp vdd vss
#                      and  .subckt ring5 p0 p1 p2 p3 p4 vbn vbp vdd vss
# built from sky130_fd_pr__nfet_01v8 / pfet_01v8 only. The grader runs the ring5 benches
# (5 corners, 5 mismatch seeds), prints a score table and exits 0 only on full marks.
# A missing or unparsable file gives a one-line error, score 0 and exit 2.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root lib benches.tcl]
source [file join $root lib spec.tcl]

proc fatal {msg} {
    puts "grade: ERROR: $msg"
    puts "SCORE 0 / 100"
    exit 2
}

# Static checks on the text: subckts present, only the two kit FETs, no ideal element
# inside a subckt, junction geometry on every FET. Returns a list of problems.
proc lint {text} {
    set problems {}
    set insub ""
    set subs {}
    # join continuation lines
    regsub -all {\n\+} $text " " text
    set n 0
    foreach line [split $text \n] {
        incr n
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        set w [string tolower [lindex $l 0]]
        if {$w eq ".subckt"} { set insub [lindex $l 1]; lappend subs [lindex $l 1]; continue }
        if {$w eq ".ends"} { set insub ""; continue }
        if {$insub eq ""} continue
        switch -glob -- $w {
            x* {
                set model [string tolower [lindex [regexp -inline -all {\S+} [lindex [split $l =] 0]] end]]
                if {[string match sky130_fd_pr__* $model]} {
                    if {$model ni {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}} {
                        lappend problems "subckt $insub: [lindex $l 0] uses $model (only nfet_01v8 / pfet_01v8 allowed)"
                    }
                    foreach p {w l ad as pd ps} {
                        if {![regexp -nocase "\\m$p\\s*=" $l]} {
                            lappend problems "subckt $insub: [lindex $l 0] has no $p= (give W, L, ad, as, pd, ps on every FET)"
                        }
                    }
                }
            }
            .* { }
            default {
                lappend problems "subckt $insub: '[lindex $l 0]' is an ideal element (R, C, L, source or switch): not allowed inside the block"
            }
        }
    }
    foreach s {stage ring5} {
        if {[string tolower $s] ni [string tolower $subs]} { lappend problems "no .subckt $s in the netlist" }
    }
    return $problems
}

# Does ngspice read the netlist? A 1-step operating point of one ring5 and one stage.
proc parse_check {netlist dir} {
    file mkdir $dir
    set d [file join $dir parse.spice]
    set f [open $d w]
    puts $f "* lab1 parse check\n.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.include $netlist"
    puts $f "X1 p0 p1 p2 p3 p4 vdd 0 vdd 0 ring5\nX2 p0 q vdd 0 vdd 0 stage\nVdd vdd 0 1.8"
    puts $f ".control\nset num_threads=1\nop\necho RESULT parsed 1\n.endc\n.end"
    close $f
    set r [dict get [sim::run [list parse $d]] parse]
    if {![dict exists $r results parsed] || [llength [dict get $r errors]]} {
        set why [lindex [dict get $r errors] 0]
        if {$why eq ""} { set why "see [dict get $r out]" }
        return $why
    }
    return ""
}

proc main {argv} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        fatal "usage: tclsh grade.tcl <netlist.spice> ?rundir?"
    }
    set netlist [file normalize [lindex $argv 0]]
    set run [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $::root build grade lab1]}]]
    if {![file exists $netlist]} { fatal "student netlist not found: [lindex $argv 0]" }
    if {![file isfile $netlist] || ![file readable $netlist]} { fatal "cannot read student netlist: [lindex $argv 0]" }
    sim::need_kit
    set f [open $netlist]; set text [read $f]; close $f
    set problems [lint $text]
    if {[llength $problems]} {
        fatal "[lindex $problems 0][expr {[llength $problems] > 1 ? " (and [expr {[llength $problems]-1}] more)" : ""}]"
    }
    file delete -force $run
    set why [parse_check $netlist [file join $run parse]]
    if {$why ne ""} { fatal "ngspice cannot use [lindex $argv 0]: $why" }

    puts "lab1 grader: $netlist"
    set res [sim::run [bench::ring5_decks $netlist $run]]
    set x [bench::ring5_rows $res]
    dict for {c why} [dict get $x errors] { puts "  bench $c: $why" }
    set rows [dict get $x rows]

    set table {G1 25 G2 25 G3 25 G4 25}
    set total 0
    puts [format "\n%-4s %-48s %-20s %-12s %-5s %s" row what "worst (condition)" limit "" points]
    puts [string repeat - 100]
    set reasons {}
    foreach {id pts} $table {
        set what [spec::field $id what]
        set lim "[spec::field $id cmp] [spec::field $id limit] [spec::field $id unit]"
        set worst ""; set wc ""; set ok 1
        if {![dict exists $rows $id]} {
            set ok 0; set worst "not measured"
        } else {
            dict for {c v} [dict get $rows $id] {
                if {![string is double -strict $v]} {
                    set ok 0; set worst $v; set wc $c
                    lappend reasons "$id $what: $c not measured (see the bench line above)"
                    break
                }
                set bad [expr {![spec::ok $id $v]}]
                set worse [expr {$worst eq "" || ([spec::field $id cmp] eq ">=" ? $v < $worst : $v > $worst)}]
                if {$worse} { set worst $v; set wc $c }
                if {$bad} { set ok 0; lappend reasons "$id $what: $c [format %.4g $v] [spec::field $id unit], limit $lim" }
            }
        }
        set got [expr {$ok ? $pts : 0}]
        incr total $got
        set ws [expr {[string is double -strict $worst] ? [format "%.4g (%s)" $worst $wc] : "$worst $wc"}]
        puts [format "%-4s %-48s %-20s %-12s %-5s %d/%d" $id $what $ws $lim [expr {$ok ? "pass" : "FAIL"}] $got $pts]
    }
    puts ""
    foreach r $reasons { puts "  failed: $r" }
    puts "plots (ring nodes, SVG): [file join $run tt ring_nominal.svg], [file join $run tt ring_max.svg]"
    puts "SCORE $total / 100"
    exit [expr {$total == 100 ? 0 : 1}]
}

if {[catch {main $argv} err]} {
    if {$err ne ""} { fatal $err }
}
