#!/usr/bin/env tclsh
# cells/core/bench/mc.tcl - the full Monte Carlo of a Monte Carlo block (mc_report.tcl's
# mcrep::blocks: core, `make mc`; core2, `make mc-core2`): spec/'s report condition mc50 (R2/R3's
# full form): the bias search of its bias condition (tt), then the local mismatch seeds of its
# field seeds (1..50) at its mismatch condition's section (mc1: tt_mm) at that bias, on the
# block's netlist (with its bench-only file, if any, in every deck), run as several ngspice
# sessions of passes (one model load a session; one session a worker), each seed by meas and
# again by Tcl.
#   tclsh cells/core/bench/mc.tcl ?-block core|core2? ?N? ?rundir? ?report.md? ?-reuse?
# -block: the Monte Carlo block (default core).
# N: seeds first..first+N-1 of mc50's (default: all of them; another N writes a report the
# datasheet calls stale).
# -reuse: write the report from the logs of an earlier run in rundir (no simulation), only when
# the inputs are those of that run (its stamp.tcl).
# Writes the short report (default: the block's, cells/core/mc-report.md or
# cells/core2/mc-report.md, committed) with the seed list, the figures per seed, worst/mean/sigma,
# R2/R3 judged over all N seeds with spec/'s limits, the histogram plots/dnl_mc<N>_hist.svg beside
# the report, and the machine-readable block (mc_report.tcl: figures and stamp: commit, command,
# date, sha1 of every input of the block). CI runs this script again into a folder of its own
# (the block's datasheet, mcrep::remeasure) and fails when the committed report is not what that
# run writes, its run's stamp aside (mcrep::rows).
# Exit 1 when a seed fails to measure, a cross-check (C3, C4 limits) fails or the inputs change
# during the run; R2/R3 misses are reported, not fatal (the datasheet judges them at mc50).
set here [file dirname [file normalize [info script]]]
source [file join $here core.tcl]
source [file join $here mc_report.tcl]
sim::need_kit
source [file join $sim::root lib plot.tcl]
set reuse [expr {[lsearch $argv -reuse] >= 0}]
set args [lsearch -all -inline -not $argv -reuse]
set mb core
if {[set i [lsearch -exact $args -block]] >= 0} {
    set mb [lindex $args [expr {$i + 1}]]
    set args [lreplace $args $i [expr {$i + 1}]]
}
if {[catch {mcrep::def $mb} err]} { puts "mc: $err"; exit 1 }
lassign $args n run report
set cond mc50
set cc [spec::condition_of $cond]
set def [mcrep::def $mb]
set target [mcrep::target $mb $cond]
if {$n eq ""} { set n [llength [mcrep::seeds $cond]] }
if {![string is integer -strict $n] || $n < 2 || $n > 1000} { puts "mc: N must be a whole number 2..1000, not '$n'"; exit 1 }
if {$run eq ""} { set run [file join $sim::root build [expr {$mb eq "core" ? "mc" : "mc-$mb"}]] }
if {$report eq ""} { set report [file join $sim::root [mcrep::report_file $mb $cond]] }
set run [file normalize $run]
if {!$reuse} { file delete -force $run }
file mkdir $run
set sch [file join $sim::root [dict get $def netlist]]
set bench [expr {[dict get $def bench] ne "" ? [file join $sim::root [dict get $def bench]] : ""}]
set dut [dict create schematic $sch]
if {$bench ne ""} { dict set dut bench $bench }
set t0 [clock seconds]
set bcond [dict get $cc bias]
set mcond [dict get $cc mismatch]
# the run's stamp (the inputs' hashes now): a -reuse of an earlier run's logs takes that run's
# stamp, and only when the inputs still hash the same
set command "[expr {[info exists ::env(MAKELEVEL)] ? "make $target: " : ""}]tclsh cells/core/bench/mc.tcl [join $argv { }] ([sim::jobs] workers)"
set stampfile [file join $run stamp.tcl]
if {$reuse} {
    if {![file isfile $stampfile]} { puts "mc: -reuse: no stamp.tcl in $run"; exit 1 }
    set stamp [sim::slurp $stampfile]
    if {[dict get $stamp sha1] ne [mcrep::hashes $cond {} $mb]} { puts "mc: -reuse: the inputs changed since the run in $run (its stamp.tcl): run it again"; exit 1 }
    dict set stamp command "[dict get $stamp command]; report rewritten from its logs by tclsh cells/core/bench/mc.tcl [join $argv { }]"
} else {
    set stamp [mcrep::stamp $cond $command $mb]
    set f [open $stampfile w]; puts $f $stamp; close $f
}

# ---- the bias: the bias condition's search (the same deck as the datasheet's)
set decks [corebench::corner_decks $dut $run $bcond]
proc run_or_reuse {decks} {
    global reuse
    if {!$reuse} { return [sim::run $decks] }
    set res {}
    foreach {name deck} $decks { dict set res $name [sim::result_of [file join [file dirname $deck] ngspice.out]] }
    return $res
}
set res [run_or_reuse [list $bcond [dict get $decks $bcond]]]
set tt [corebench::pass_figures [dict get $res $bcond] fin [dict get [spec::condition_of $bcond] vdd]]
if {![dict exists $tt ibias] || [llength [dict get $tt why]]} {
    puts "mc: no $bcond bias for 433 MHz: [join [dict get $tt why] {; }]"; exit 1
}
set ib [dict get $tt ibias]
# ---- seeds 1..N over the workers, one session each
set seeds {}
set s0 [lindex [mcrep::seeds $cond] 0]
for {set s $s0} {$s < $s0 + $n} {incr s} { lappend seeds $s }
set ms [corebench::seed_sessions $sch $run mc $mcond $ib $seeds [sim::jobs] $bench]
set decks [dict get $ms decks]
set g [dict size [dict get $ms sessions]]
puts "== [dict get $def title] Monte Carlo ($cond): $n seeds in $g sessions at $bcond's bias [format %.5g $ib] A"
set res [run_or_reuse $decks]
set vdd [dict get [spec::condition_of $mcond] vdd]
set figs {}
dict for {sess grp} [dict get $ms sessions] {
    foreach s $grp { dict set figs $s [corebench::pass_figures [dict get $res $sess] s$s $vdd] }
}
# ---- report
set cols {worst_dnl_f_meas worst_dnl_r_meas worst_quad_f_meas worst_quad_r_meas}
set bad {}
set acc {}
set all {}
set signed {}
set lines {}
foreach s $seeds {
    set fg [dict get $figs $s]
    if {[llength [dict get $fg why]]} { lappend bad "seed $s: [join [dict get $fg why] {; }]"; continue }
    foreach {id k} {C3 xdiff_deg C4 charge_pct} {
        if {![spec::ok $id [dict get $fg $k]]} { lappend bad "seed $s: $id [dict get $fg $k] (limit [spec::field $id limit])" }
    }
    foreach k $cols { dict lappend acc $k [expr {abs([dict get $fg $k])}] }
    # the signed worst falling DNL / IQ of each seed (the block's; R2/R3 take max |x| over seeds)
    dict lappend signed dnl_f_deg [dict get $fg worst_dnl_f_meas]
    dict lappend signed quad_f_deg [dict get $fg worst_quad_f_meas]
    # every gap / pair of every seed (the hand analysis predicts their sigma)
    foreach k {dnl_f_meas dnl_r_meas quad_f_meas quad_r_meas} { dict lappend all $k {*}[dict get $fg $k] }
    dict lappend acc xdiff [dict get $fg xdiff_deg]
    lappend lines [format "| %d | %.2f | %.2f | %+.3f | %+.3f | %+.3f | %+.3f |" $s [dict get $fg f_MHz] [dict get $fg i_core_uA] \
        {*}[lmap k $cols {dict get $fg $k}]]
}
set minutes [format %.1f [expr {([clock seconds] - $t0) / 60.0}]]
# the inputs must be those the run started with
if {!$reuse && [dict get $stamp sha1] ne [mcrep::hashes $cond {} $mb]} {
    lappend bad "the inputs changed during the run ([join [lmap {k v} [mcrep::hashes $cond {} $mb] {expr {[dict get $stamp sha1 $k] eq $v ? [continue] : $k}}] {, }]): no block written"
}
set mi [spec::condition_of $mcond]
set f [open $report w]
puts $f "# [dict get $def title]: Monte Carlo over local mismatch ($n seeds)\n"
if {$mb eq "core"} {
    puts $f "Written by `make $target` (spec/'s report condition $cond). CI runs the same command again (the core's datasheet, every seed), judges R2/R3 at $cond on that run's figures and fails when this report is not what that run writes (its run's stamp aside)."
} else {
    puts $f "Written by `make $target` (the seeds and bias of spec/'s report condition $cond, on [dict get $def title]'s netlist). CI runs the same command again ([dict get $def title]'s datasheet, every seed); its R2/R3 at $cond from that run are printed beside the core's, never judged in the spec table, and CI fails when this report is not what that run writes (its run's stamp aside)."
}
puts $f "Run: commit [string range [dict get $stamp commit] 0 6] (tree [expr {[dict get $stamp tree_dirty] ? "with uncommitted changes" : "clean"}], the inputs [expr {[dict get $stamp inputs_dirty] ? "CHANGED from the commit" : "as committed"}]), `[dict get $stamp command]`, [dict get $stamp date]; [expr {$reuse ? "rewritten from the logs of that run" : "$minutes min"}]."
puts $f "Schematic `[dict get $def netlist]`[expr {$bench ne "" ? " with the bench-only elements of `[dict get $def bench]` in every deck" : ""}], section `[dict get $mi section]` of `libs.tech/combined/sky130.lib.spice`, VDD $vdd V, [dict get $mi temp] C,"
puts $f "bias of the $bcond search: Ibias = [format %.5g $ib] A ($bcond without mismatch: [format %.2f [dict get $tt f_MHz]] MHz). Seeds: `setseed N` + `mc_source`"
puts $f "(the same draw as `.option seed=N`), N = [lindex $seeds 0] .. [lindex $seeds end]."
puts $f "Worst signed errors in degrees over the 20 gaps (DNL) and the 20 pairs k, k+5 (IQ), by meas crossings;"
puts $f "each seed also by Tcl on its waveform (C3: worst difference [format %.2g [tcl::mathfunc::max {*}[dict get $acc xdiff]]] deg).\n"
if {[dict exists $acc worst_dnl_f_meas]} {
    puts $f "| over $n seeds | DNL fall | DNL rise | IQ fall | IQ rise |\n|---|---|---|---|---|"
    foreach {what i} {"worst abs" 0 "mean abs" 1 "sigma of the per-seed worst" 2} {
        puts $f "| $what | [join [lmap k $cols {format %.3f [lindex [corebench::stats [dict get $acc $k]] $i]}] { | }] |"
    }
    puts $f "| sigma of every gap / pair ([expr {20 * [llength [dict get $acc worst_dnl_f_meas]]}] values) | [join [lmap k {dnl_f_meas dnl_r_meas quad_f_meas quad_r_meas} {format %.3f [lindex [corebench::stats [dict get $all $k]] 2]}] { | }] |"
    puts $f ""
    foreach {id k} {R2 dnl_f_deg R3 quad_f_deg} {
        set w [mcrep::worst [dict get $signed $k]]
        set why [spec::judge $id $cond $w]
        puts $f "- $id ([spec::field $id what]): worst [format %.3f $w] deg over $n seeds, the specification's limit [spec::field $id cmp] [spec::field $id limit] deg: [expr {$why eq "" ? "MET" : "MISSED ($why)"}]."
    }
    puts $f "- Rising edges are not locked by the nMOS couplers; they are printed, not judged.\n"
    set hist [plot::hist [file join [file dirname $report] plots dnl_mc${n}_hist.svg] "[dict get $def title]: worst falling DNL per seed ($n [dict get $mi section] seeds)" \
        "worst |DNL| (deg)" [dict get $acc worst_dnl_f_meas] [list vlines [list [list [spec::field R2 limit] "R2 limit"]]]]
    puts $f "!\[histogram\](plots/[file tail $hist])\n"
}
if {[llength $bad]} { puts $f "Failures (no machine-readable block: the datasheet fails on this report):\n"; foreach b $bad { puts $f "- $b" }; puts $f "" }
puts $f "| seed | f (MHz) | I core (uA) | DNL fall | DNL rise | IQ fall | IQ rise |\n|---|---|---|---|---|---|---|"
puts $f [join $lines \n]
if {![llength $bad]} {
    puts $f "\n## Machine-readable block\n"
    puts $f "Checked by [expr {$mb eq "core" ? "the core's" : "[dict get $def title]'s"}] datasheet in CI (`cells/core/bench/mc_report.tcl`): the stamp's sha1 of every input against"
    puts $f "the files (a change makes the report stale: run `make $target`), its commit against the repository, and the whole"
    puts $f "report and its histogram against CI's own run of this command (the stamp aside); R2/R3 at $cond are that run's worst values.\n"
    puts $f "```text\n[mcrep::block $cond $seeds $signed $stamp]\n```"
}
close $f
puts "== report: $report ($minutes min)"
puts [sim::slurp $report]
if {[llength $bad]} { puts "MC FAILED:"; foreach b $bad { puts "  $b" }; exit 1 }
