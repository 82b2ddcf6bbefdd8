#!/usr/bin/env tclsh
# cells/core2/bench/numerics.tcl - do the core benches' numerical settings move the figures? (docs/core-v2.md,
# "Numerical settings"). At tt's bias for 433 MHz (the bench's search), the same fixed-bias final run
# (cells/core/bench/core.tcl: ctl_long, 12 periods from 10 ns) without mismatch and at mismatch seed S,
# twice each: as the benches run it (transient step 5 ps, ngspice's default reltol 1e-3) and at
# reltol 1e-4 with a 2 ps step (the bounded work raised to 400000 time points for it). Prints f, the
# core current and the worst falling DNL / quadrature error of each, and the differences.
#   tclsh cells/core2/bench/numerics.tcl <netlist> <rundir> ?-bench F? ?-seed S?
# -bench: the bench-only allowance (default cells/core2/bench/wiring.spice, "none" for none); S
# default 10.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] core bench core.tcl]
source [file join $here figures.tcl]
package require sha1
sim::need_kit
set o [dict create -bench [file join $here wiring.spice] -seed 10]
set pos {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[dict exists $o $a]} { dict set o $a [lindex $argv [incr i]] } elseif {[string match -* $a]} { puts "numerics: unknown option $a"; exit 1 } else { lappend pos $a }
}
lassign $pos net run
if {$run eq "" || ![file isfile $net]} { puts "usage: tclsh cells/core2/bench/numerics.tcl <netlist> <rundir> ?-bench F? ?-seed S?"; exit 1 }
set net [file normalize $net]
set run [file normalize $run]
set bench [dict get $o -bench]
if {$bench eq "none"} { set bench "" } else { set bench [file normalize $bench] }
file delete -force $run; file mkdir $run
set t0 [clock seconds]
# the run's commit and tree state, read when the run starts
set commit [core2fig::git rev-parse --short HEAD]
set dirty [expr {[core2fig::git status --porcelain --untracked-files=no] ne ""}]
set dut [dict create schematic $net]
if {$bench ne ""} { dict set dut bench $bench }
set res [sim::run [corebench::search_deck $dut $run tt 0]]
set fg [corebench::pass_figures [dict get $res tt] fin 1.8]
if {![dict exists $fg ibias] || ![dict exists $fg f_MHz] || abs([dict get $fg f_MHz] * 1e6 / $corebench::target - 1) > $corebench::tol} {
    puts "numerics: no tt bias for 433 MHz: [join [dict get $fg why] {; }]"; exit 1
}
set ib [dict get $fg ibias]
set s [dict get $o -seed]
set decks {}
foreach {name seeds} [list nom {} seed $s] {
    lassign [corebench::fixed_decks $net $run $name [expr {$name eq "seed" ? "mc1" : "tt"}] $ib $seeds $bench] n deck
    lappend decks $name-5p $deck
    # the same deck at reltol 1e-4, 2 ps, in its own folder
    set dir [file join $run $name-fine]
    file mkdir $dir
    file copy -force [file join [file dirname $deck] dut.spice] [file join $dir dut.spice]
    set text [sim::slurp $deck]
    set n1 [regsub -all {(?n)^tran 5p } $text "tran 2p " text]
    set n2 [regsub {(?n)^stop after \d+$} $text "stop after 400000" text]
    set n3 [regsub {(?n)^\.param vsup=} $text ".options reltol=1e-4\n.param vsup=" text]
    if {!$n1 || !$n2 || !$n3} { puts "numerics: the deck's tran / stop / .param lines were not found (template changed?)"; exit 1 }
    set f [open [file join $dir deck.spice] w]; puts -nonewline $f $text; close $f
    lappend decks $name-fine [file join $dir deck.spice]
}
set res [sim::run $decks]
proc v {fg k {fmt %.3f}} { core2fig::fmt [core2fig::get $fg $k] $fmt }
set out [list "| run | step, reltol | f (MHz) | I core (uA) | worst DNL fall (deg) | worst IQ fall (deg) |" "|---|---|---|---|---|---|"]
set figs {}
set bad 0
foreach {name tag} [list nom fix seed s$s] {
    foreach {k lab} {5p "5 ps, 1e-3 (the benches)" fine "2 ps, 1e-4"} {
        set fg [corebench::pass_figures [dict get $res $name-$k] $tag 1.8]
        if {[llength [dict get $fg why]]} { incr bad; lappend out "| $name | $lab | not measured: [join [dict get $fg why] {; }] | | | |"; continue }
        dict set figs $name $k $fg
        lappend out "| [expr {$name eq "nom" ? "no mismatch" : "seed $s"}] | $lab | [v $fg f_MHz %.2f] | [v $fg i_core_uA %.2f] | [v $fg worst_dnl_f_meas] | [v $fg worst_quad_f_meas] |"
    }
}
foreach name {nom seed} {
    if {![dict exists $figs $name 5p] || ![dict exists $figs $name fine]} continue
    set a [dict get $figs $name 5p]; set b [dict get $figs $name fine]
    lappend out "| difference ($name) | | [format %+.2f%% [expr {([dict get $b f_MHz] / [dict get $a f_MHz] - 1) * 100}]] | [format %+.2f%% [expr {([dict get $b i_core_uA] / [dict get $a i_core_uA] - 1) * 100}]] | [format %+.3f [expr {[dict get $b worst_dnl_f_meas] - [dict get $a worst_dnl_f_meas]}]] | [format %+.3f [expr {[dict get $b worst_quad_f_meas] - [dict get $a worst_quad_f_meas]}]] |"
}
lappend out "" "Run: commit $commit[expr {$dirty ? " (tracked files changed)" : ""}], `tclsh cells/core2/bench/numerics.tcl [join $argv { }]` ([sim::jobs] workers), [clock format $t0 -format {%Y-%m-%d %H:%M UTC} -gmt 1]; netlist [file tail $net] sha1 [sha1::sha1 -hex -file $net]; tt bias [format %.5g $ib] A; [format %.1f [expr {([clock seconds] - $t0) / 60.0}]] min."
puts [join $out \n]
exit [expr {$bad ? 1 : 0}]
