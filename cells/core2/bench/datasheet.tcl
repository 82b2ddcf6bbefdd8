# cells/core2/bench/datasheet.tcl - core v2's part of the datasheet (lib/datasheet.tcl sources every
# cells/*/bench/datasheet.tcl; `make core2` runs it alone). Core v2 (issue 14) is a candidate block:
# cells/core2/core2.spice measured by the core's benches (corebench::measure) with the bench-only
# wiring allowance cells/core2/bench/wiring.spice in every deck, at the core rows' keys on the
# schematic (corners tt ss ff sf fs at max and f433, seeds mc1-5, R5's start states at tt ss ff);
# mc50 from the command of `make mc-core2` run now (every seed, into <run>/mc50), its committed
# report cells/core2/mc-report.md held against that run (core_sheet::report_part). It prints core
# v2's figures beside today's core's (the core block's <run>/../core/measure.tcl when the core ran
# in this datasheet, its mc50 that block's run of make mc's command; else "-") with the
# specification's limits, the phase map, its own figure tables, plots (<run>/plots/*.svg).
# It returns measured {} (the spec table judges the core rows on today's core only) and fails:
# core v2's cross-checks (C2-C4 beyond the specification's limits, the others of
# corebench::xcheck_misses), a missing, garbled or stale core v2 report, and the unmet list's
# entry core-v2 against the rows core v2 misses (core2::v2_check), and a plot that cannot be drawn
# (core_sheet::plot_part). A core v2 report that is not what the run wrote fails as well.
source [file join [file dirname [file normalize [info script]]] core2.tcl]
# the core's printing and plots (core_sheet::print, core_sheet::plots), when lib/datasheet.tcl has
# not sourced the core's part yet
if {[info commands ::core_sheet::print] eq ""} {
    source [file join $sim::root cells core bench datasheet.tcl]
}
namespace eval core2_sheet {}
datasheet::block core2 core2_sheet::run

# Today's core figures at core v2's keys from the core block's run folder (its measure.tcl, mc50
# among them: that block's run of make mc's command), {} when the core did not run in this
# datasheet.
proc core2_sheet::core_figures {run} {
    set d {}
    set f [file join [file dirname $run] core measure.tcl]
    if {[file isfile $f] && ![catch {dict get [sim::slurp $f] rows rows} rows]} { set d $rows }
    return [dict create measured $d ran [file isfile $f]]
}

proc core2_sheet::print_beside {core core2 coreran} {
    puts "\n== core v2 (core2) beside today's core at the core rows' schematic keys and mc50: figure, verdict at the specification's limit"
    if {!$coreran} { puts "  (the core block did not run in this datasheet: today's figures print -, its mc50 among them)" }
    puts [format "  %-3s %-10s %-16s | %10s %-5s | %10s %-5s" row key limit "core" "" "core2" ""]
    foreach r [core2::beside $core $core2] {
        lassign $r id k lim a va b vb
        puts [format "  %-3s %-10s %-16s | %10s %-5s | %10s %-5s" $id $k $lim $a $va $b $vb]
    }
}

# Run into folder run; returns {measured {} fails {...}}.
proc core2_sheet::run {run} {
    file mkdir [file join $run plots]
    set dut [core2::dut]
    puts "== core2 (core v2 candidate, issue 14): the core's benches on [dict get $dut schematic], bench-only [dict get $dut bench]"
    puts "\n== core2 phase map (read from the netlist)"
    puts [corebench::phase_map_md [dict get $dut schematic]]
    set m [corebench::measure $dut $run]
    set f [open [file join $run measure.tcl] w]; puts $f $m; close $f
    core_sheet::print $m core2
    dict for {c why} [dict get $m rows errors] { puts "  $c: ERROR $why" }
    set plotfails [core_sheet::plot_part $m $run core2]
    set mine [dict get $m rows rows]
    # mc50: the command of make mc-core2 run now; its committed report held against that run (a
    # missing, garbled or stale one, or one the run did not write, fails on its line)
    set rep [core_sheet::report_part core2 $run]
    dict for {id kv} [dict get $rep measured] { dict for {k v} $kv { dict set mine $id $k $v } }
    # a key the run gave no figure for is not decided (a committed report that differs from the
    # run fails on its own line; the run's figures decide)
    set undecided {}
    dict for {id kv} [dict get $rep measured] {
        dict for {k v} $kv { if {[string match "failed:*" $v]} { lappend undecided $k } }
    }
    set undecided [lsort -unique $undecided]
    set core [core_figures $run]
    print_beside [dict get $core measured] $mine [dict get $core ran]
    set miss [core2::misses $mine $undecided]
    puts "\n== core2 misses (the unmet list's [set core2::part] entry names them after '$core2::marker'): [expr {[dict size $miss] ? [join [dict keys $miss] { }] : "none"}][expr {[llength $undecided] ? " (not decided at [join $undecided { }]: the run gave no figure)" : ""}]"
    set fails [concat [core2::xcheck_fails [dict get $m rows]] [dict get $rep fails] [core2::v2_check $mine [spec::unmet] $undecided] $plotfails]
    return [dict create measured {} fails $fails]
}
