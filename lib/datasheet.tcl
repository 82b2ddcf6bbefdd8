#!/usr/bin/env tclsh
# lib/datasheet.tcl - measure every block that exists, print the datasheet and the spec
# table with the unmet list, and judge it.   Usage: tclsh lib/datasheet.tcl ?rundir?
# Steps: ring5 layout sign-off (DRC, LVS, extraction), ring5 benches on the schematic
# (5 corners + 5 mismatch seeds) and on the extracted netlist (tt, ss, ff), the XSPICE edge counter.
# Exit 1 when the spec table fails (a miss not on the unmet list, or a listed row that passes).
set here [file dirname [file normalize [info script]]]
source [file join $here benches.tcl]
source [file join $here spec.tcl]
source [file join $here edgecount.tcl]
sim::need_kit

set root $sim::root
set run [file normalize [expr {$argc ? [lindex $argv 0] : [file join $root build datasheet]}]]
file delete -force $run
file mkdir $run
set sch [file join $root cells ring5 ring5.spice]
set measured {}
set notes {}

# ---- 1. layout sign-off: DRC, LVS, extraction
puts "== ring5 layout: build, DRC, LVS, extraction ([file join $run layout])"
set so [file join $run layout]
# -nosim: the extracted netlist is simulated below by the same benches as the schematic
if {[catch {exec tclsh [file join $here signoff.tcl] $so -nosim -klayout 2>@1} out]} { }
puts $out
set signoff {}
if {[file exists $so/signoff.txt]} {
    set f [open $so/signoff.txt]; set signoff [read $f]; close $f
}
if {[dict exists $signoff drc_count]} {
    dict set measured G6 drc(full) [dict get $signoff drc_count]
} else { dict set measured G6 drc(full) "no result" }
# KLayout's sky130A_mr.drc as a second opinion, judged by the same row
if {[dict exists $signoff klayout_drc_items]} {
    dict set measured G6 klayout [dict get $signoff klayout_drc_items]
} else { dict set measured G6 klayout "no result" }
if {[dict exists $signoff lvs_pass]} {
    dict set measured G7 netgen [expr {[dict get $signoff lvs_pass] ? 0 : 1}]
} else { dict set measured G7 netgen "no result" }
set pex ""
if {[dict exists $signoff pex_netlist] && [file exists [dict get $signoff pex_netlist]]} {
    set pex [dict get $signoff pex_netlist]
}

# ---- 2. benches: schematic at every corner and seed, extracted at tt
puts "== ring5 benches ([sim::jobs] workers)"
set decks [bench::ring5_decks $sch [file join $run sch]]
if {$pex ne ""} {
    lappend decks {*}[bench::ring5_decks $pex [file join $run pex] {tt ss ff} 0 pex-]
}
set res [sim::run $decks]
set x [bench::ring5_rows $res]
dict for {id conds} [dict get $x rows] {
    dict for {c v} $conds { dict set measured $id $c $v }
}
if {$pex eq ""} {
    foreach id {G1 G2 G3} { dict set measured $id pex-tt "no extracted netlist" }
}
dict for {c why} [dict get $x errors] { puts "  $c: ERROR $why" }

# ---- 3. edge counter (XSPICE d_cosim + Icarus) against meas, tt
puts "== ring5 edge counter at tt"
lassign [dict get $bench::corners tt] sec vdd temp
if {[catch {edgecount::run $sch $sec $vdd $temp [file join $run edgecount]} ec]} {
    puts "  ERROR $ec"
    dict set measured G5 tt "failed"
} else {
    dict set measured G5 tt [expr {abs([dict get $ec err_pct])}]
    puts [format "  f(meas) %.6g Hz  f(counter) %.6g Hz  error %.4f %%  edges %d" \
        [dict get $ec f_meas] [dict get $ec f_digital] [dict get $ec err_pct] [dict get $ec edges]]
}

# ---- 4. datasheet: figures per condition, schematic beside extracted
puts "\n== ring5 figures (schematic; pex-* = extracted R+C)"
set cols {fmax_MHz fnom_MHz imax_uA inom_uA i433_uA td_max_ps td_nom_ps eq1_max_pct eq1_nom_pct}
puts [format "%-6s %s" cond [join [lmap c $cols {format %13s $c}] ""]]
dict for {c fg} [dict get $x figs] {
    set line [format %-6s $c]
    foreach k $cols {
        append line [format %13s [expr {[dict exists $fg $k] ? [format %.4g [dict get $fg $k]] : "-"}]]
    }
    puts $line
}
puts "\n== ring5 schematic beside extracted"
puts [format "%-6s %-12s %10s %10s %8s" corner figure schematic extracted change]
set figs [dict get $x figs]
foreach c {tt ss ff} {
    foreach k {fmax_MHz fnom_MHz i433_uA eq1_max_pct eq1_nom_pct} {
        set a [expr {[dict exists $figs $c $k] ? [dict get $figs $c $k] : ""}]
        set b [expr {[dict exists $figs pex-$c $k] ? [dict get $figs pex-$c $k] : ""}]
        set ch [expr {$a ne "" && $b ne "" && $a != 0 ? [format %+.1f%% [expr {($b-$a)/$a*100}]] : "-"}]
        puts [format "%-6s %-12s %10s %10s %8s" $c $k [expr {$a eq "" ? "-" : [format %.4g $a]}] \
            [expr {$b eq "" ? "-" : [format %.4g $b]}] $ch]
    }
}
puts ""
set fails [spec::report $measured]
set f [open [file join $run measured.tcl] w]; puts $f $measured; close $f
if {[llength $fails]} {
    puts "\nSPEC CHECK FAILED:"
    foreach m $fails { puts "  $m" }
    exit 1
}
puts "\nSPEC CHECK PASSED (binding rows met or on the unmet list)"
