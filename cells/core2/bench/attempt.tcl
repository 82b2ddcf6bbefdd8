#!/usr/bin/env tclsh
# cells/core2/bench/attempt.tcl - the figures of one recorded core v2 design attempt (docs/core-v2.md):
# the core benches (cells/core/bench/core.tcl, corebench::measure) on the attempt's schematic with the
# bench-only wiring allowance, at the schematic keys the core rows list (5 corners at maximum tuning
# and biased for 433 MHz, seeds mc1-5 at tt's bias, R5's start states at tt ss ff), then N mismatch
# seeds (default: the 50 of spec/'s mc50, 1..50) at tt's bias for 433 MHz, falling and rising edges.
#   tclsh cells/core2/bench/attempt.tcl <netlist> <rundir> ?-bench F? ?-seeds N? ?-md F?
# -bench: the allowance (default cells/core2/bench/wiring.spice; "none" for no allowance).
# -md: the Markdown table (with the run's stamp: commit, dirty tree, command, date, sha1 of the
# netlist and the allowance) is also written to F; it always goes to stdout.
# Limits and conditions come from spec/spec.tcl. Exit 1 when a figure could not be measured (a miss
# against a limit is a figure, not an error).
set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] core bench core.tcl]
source [file join [file dirname [file dirname $here]] core bench mc_report.tcl]
source [file join $here figures.tcl]
package require sha1
sim::need_kit

proc usage {msg} { puts "attempt: $msg"; puts "usage: tclsh cells/core2/bench/attempt.tcl <netlist> <rundir> ?-bench F? ?-seeds N? ?-md F?"; exit 1 }
set opts [dict create -bench [file join $here wiring.spice] -seeds "" -md ""]
set pos {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[dict exists $opts $a]} {
        if {$i + 1 >= [llength $argv]} { usage "$a needs a value" }
        dict set opts $a [lindex $argv [incr i]]
    } elseif {[string match -* $a]} { usage "unknown option $a"
    } else { lappend pos $a }
}
if {[llength $pos] != 2} { usage "a netlist and a run folder" }
lassign $pos net run
set net [file normalize $net]
if {![file isfile $net]} { usage "no netlist $net" }
set bench [dict get $opts -bench]
if {$bench eq "none"} { set bench "" } else { set bench [file normalize $bench] }
if {$bench ne "" && ![file isfile $bench]} { usage "no allowance file $bench" }
set allseeds [mcrep::seeds mc50]
set n [dict get $opts -seeds]
if {$n eq ""} { set n [llength $allseeds] }
if {![string is integer -strict $n] || $n < 2} { usage "-seeds must be a whole number >= 2, not '$n'" }
set run [file normalize $run]
file delete -force $run
file mkdir $run
set t0 [clock seconds]

# ---- the stamp: what was run, on which inputs
set stamp [dict create commit [core2fig::git rev-parse HEAD] tree_dirty [expr {[core2fig::git status --porcelain --untracked-files=no] ne ""}] \
    command "tclsh cells/core2/bench/attempt.tcl [join $argv { }] ([sim::jobs] workers)" \
    date [clock format $t0 -format "%Y-%m-%d %H:%M:%S UTC" -gmt 1] \
    netlist [file tail $net] sha1_netlist [sha1::sha1 -hex -file $net] \
    bench [expr {$bench eq "" ? "none" : [file tail $bench]}] sha1_bench [expr {$bench eq "" ? "-" : [sha1::sha1 -hex -file $bench]}]]

# ---- 1. every schematic key of the core rows
set dut [dict create schematic $net]
if {$bench ne ""} { dict set dut bench $bench }
set m [corebench::measure $dut [file join $run bench]]
set corners [dict get $m corners]
set rows [dict get $m rows rows]

# ---- 2. N seeds at tt's bias (the bias condition of mc50), one session a worker
set cc [spec::condition_of mc50]
set ib [corebench::bias $corners [dict get $cc bias]]
set errors {}
set seedfig {}
if {$ib eq ""} {
    lappend errors "no [dict get $cc bias] bias for 433 MHz: no seeds run"
} else {
    set seeds [lrange $allseeds 0 [expr {$n - 1}]]
    set ms [corebench::seed_sessions $net [file join $run seeds] mc [dict get $cc mismatch] $ib $seeds [sim::jobs] $bench]
    set decks [dict get $ms decks]
    set res [corebench::_run "$n seeds at the [dict get $cc bias] bias" $decks]
    set vdd [dict get [spec::condition_of [dict get $cc mismatch]] vdd]
    dict for {sess grp} [dict get $ms sessions] {
        foreach s $grp {
            set fg [corebench::pass_figures [dict get $res $sess] s$s $vdd]
            if {[llength [dict get $fg why]]} { lappend errors "seed $s: [join [dict get $fg why] {; }]"; continue }
            dict set seedfig $s $fg
        }
    }
}

# ---- figures (core2fig: a number or "-"; a row's figure at a key, bold when it misses)
proc fmt {v {f %.1f}} { core2fig::fmt $v $f }
proc cell {id key {f %.1f}} { global rows; core2fig::cell $rows $id $key $f }
# every gap / pair value of the seeds, by edge and figure (core2fig: the worst |x| and its seed, the
# sample sigma)
proc pool {what} {
    global seedfig
    set d {}
    dict for {s fg} $seedfig { dict set d $s [dict get $fg $what] }
    return $d
}
proc sd {what} { core2fig::sigma [core2fig::pool [pool $what]] }
proc worst_seed {what} { set w [core2fig::worst_of [pool $what]]; expr {[llength $w] ? $w : {{} {}}} }
set out {}
lappend out "| figure | tt | ss | ff | sf | fs | limit |" "|---|---|---|---|---|---|---|"
lappend out "| R1 f at maximum tuning (MHz) | [join [lmap c {tt ss ff sf fs} {cell R1 $c/max %.0f}] { | }] | [spec::field R1 cmp] [spec::field R1 limit] |"
lappend out "| R4 current at 433 MHz (uA, core + bias branches + [spec::field R4 reserve] reserve) | [join [lmap c {tt ss ff sf fs} {cell R4 $c/f433}] { | }] | [spec::field R4 cmp] [spec::field R4 limit] |"
lappend out "| core current alone at 433 MHz (uA) | [join [lmap c {tt ss ff sf fs} {fmt [core2fig::get $corners $c i_core_uA]}] { | }] | |"
lappend out "| C1 systematic DNL, falling (deg) | [join [lmap c {tt ss ff sf fs} {cell C1 $c/f433 %.3f}] { | }] | [spec::field C1 cmp] [spec::field C1 limit] |"
lappend out "| R5 start-up, worst state (periods) | [join [lmap c {tt ss ff sf fs} {cell R5 $c %.2f}] { | }] | [spec::field R5 cmp] [spec::field R5 limit] |"
set nsu [lmap c {tt ss ff} {expr {[dict exists $m startups $c] ? "$c [dict size [dict get $m startups $c]]" : "$c 0"}}]
lappend out "" "R5's states run: [join $nsu {, }]. Seeds mc1-5 (CI's form): R2 [cell R2 mc %.3f] deg, R3 [cell R3 mc %.3f] deg."
set nf [dict size $seedfig]
lappend out "" "| over $nf seeds at tt's bias ([fmt [expr {$ib eq "" ? "" : $ib * 1e6}] %.4g] uA) | falling | rising | limit (falling) |" "|---|---|---|---|"
foreach {what lab id} {dnl "DNL, worst gap (deg)" R2 quad "quadrature error, worst pair (deg)" R3} {
    set wf [worst_seed ${what}_f_meas]; set wr [worst_seed ${what}_r_meas]
    set vf [lindex $wf 0]
    set jf [expr {[string is double -strict $vf] && [spec::judge $id mc50 [expr {abs($vf)}]] ne "" ? " (miss)" : ""}]
    lappend out "| $lab | [fmt $vf %+.3f] (seed [lindex $wf 1])$jf | [fmt [lindex $wr 0] %+.3f] (seed [lindex $wr 1]) | [spec::field $id cmp] [spec::field $id limit] |"
    lappend out "| $lab: sigma over gaps x seeds | [fmt [sd ${what}_f_meas] %.3f] | [fmt [sd ${what}_r_meas] %.3f] | |"
}
lappend out "" "Run: commit [dict get $stamp commit][expr {[dict get $stamp tree_dirty] ? " (tracked files changed)" : ""}], `[dict get $stamp command]`, [dict get $stamp date]; netlist [dict get $stamp netlist] (sha1 [dict get $stamp sha1_netlist]), allowance [dict get $stamp bench] (sha1 [dict get $stamp sha1_bench]); [format %.1f [expr {([clock seconds] - $t0) / 60.0}]] min."
dict for {c fg} $corners { if {[llength [dict get $fg why]]} { lappend errors "$c: [join [dict get $fg why] {; }]" } }
if {[llength $errors]} { lappend out "" "Not measured: [join $errors { | }]" }
set text [join $out \n]
puts "\n$text"
if {[dict get $opts -md] ne ""} { set f [open [dict get $opts -md] w]; puts $f $text; close $f }
set f [open [file join $run figures.tcl] w]; puts $f [list corners $corners rows $rows seeds $seedfig stamp $stamp]; close $f
exit [expr {[llength $errors] ? 1 : 0}]
