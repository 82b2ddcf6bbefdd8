# cells/ring5/bench/datasheet.tcl - ring5's part of the datasheet (lib/datasheet.tcl sources
# every cells/*/bench/datasheet.tcl): layout sign-off (DRC, LVS, extraction), the ring5 benches
# at every simulation condition of spec/ (schematic and extracted), figures and cross-checks.
source [file join [file dirname [file normalize [info script]]] ring5.tcl]
namespace eval ring5_sheet {}
datasheet::block ring5 ring5_sheet::run

# Run into folder run; returns {measured {id {key value}} fails {cross-check failures}}.
proc ring5_sheet::run {run} {
    set sch [file join $sim::root cells ring5 ring5.spice]
    set measured {}
    # ---- 1. layout sign-off: DRC, LVS, extraction
    puts "== ring5 layout: build, DRC, LVS, extraction ([file join $run layout])"
    set so [file join $run layout]
    # -nosim: the extracted netlist is simulated below by the same benches as the schematic
    if {[catch {exec tclsh [file join $sim::root lib signoff.tcl] ring5 $so -nosim -klayout 2>@1} out]} { }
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

    # ---- 2. benches: every simulation condition of ring5's rows (extracted ones when there is a netlist)
    set dut [dict create schematic $sch]
    if {$pex ne ""} { dict set dut extracted $pex }
    # the conditions ring5's rows are judged at (not every one of spec/: pex-mc* are the core's)
    set conds [lmap c [spec::sims_of ring5] {expr {[dict exists $dut [dict get [spec::condition_of $c] netlist]] ? $c : [continue]}}]
    # longest first (sim::run starts decks in the order given): an extracted deck takes ~2x a
    # schematic one (pex-ff 172 s, pex-tt/ss ~120 s, schematic ~70 s on 2 cores), so started last
    # they left one worker idle ~1.5 min at the end
    set order $conds
    set conds [concat [lmap c $conds {expr {[dict get [spec::condition_of $c] netlist] eq "extracted" ? $c : [continue]}}] \
                      [lmap c $conds {expr {[dict get [spec::condition_of $c] netlist] ne "extracted" ? $c : [continue]}}]]
    puts "== ring5 benches: [llength $conds] conditions, [sim::jobs] workers"
    set res [sim::run [bench::ring5_decks $dut [file join $run bench] $conds]]
    # figures and tables in spec/'s order again
    set res [dict create {*}[concat {*}[lmap c $order {list $c [dict get $res $c]}]]]
    set x [bench::ring5_rows $res]
    dict for {id conds} [dict get $x rows] {
        dict for {c v} $conds { dict set measured $id $c $v }
    }
    dict for {c why} [dict get $x errors] { puts "  $c: ERROR $why" }
    set figs [dict get $x figs]

    # ---- 3. datasheet: figures per condition, schematic beside extracted
    puts "\n== ring5 figures (meas; pex-* = extracted R+C; td = one stage's delay, rise = output rising)"
    set cols {fmax_MHz fnom_MHz imax_uA inom_uA i433_uA td_max_r_ps td_max_f_ps td_nom_r_ps td_nom_f_ps eq1_max_pct eq1_nom_pct drift_nom_pct}
    puts [format "%-7s%s" cond [join [lmap c $cols {format %14s $c}] ""]]
    dict for {c fg} $figs {
        set line [format %-7s $c]
        foreach k $cols {
            append line [format %14s [expr {[dict exists $fg $k] ? [format %.4g [dict get $fg $k]] : "-"}]]
        }
        puts $line
    }
    puts "\n== cross-checks: every figure by a second, independent method (ratio = method 2 / method 1)"
    puts [format "%-4s %-11s %-20s %-15s %-13s %-22s %-13s %-9s %s" row key figure "method 1" value "method 2" value ratio "error %"]
    foreach r [dict get $x xcheck] {
        lassign $r id key what m1 v1 m2 v2 e
        set ratio [expr {[string is double -strict $v1] && [string is double -strict $v2] && $v1 != 0 ? [format %.6f [expr {$v2 / $v1}]] : "-"}]
        puts [format "%-4s %-11s %-20s %-15s %-13s %-22s %-13s %-9s %s" $id $key $what $m1 [bench::fmt $v1] $m2 [bench::fmt $v2] $ratio [bench::fmt $e]]
    }
    puts "\n== ring5 schematic beside extracted"
    puts [format "%-6s %-12s %10s %10s %8s" corner figure schematic extracted change]
    foreach c {tt ss ff} {
        foreach k {fmax_MHz fnom_MHz i433_uA td_nom_r_ps td_nom_f_ps eq1_max_pct eq1_nom_pct} {
            set a [expr {[dict exists $figs $c $k] ? [dict get $figs $c $k] : ""}]
            set b [expr {[dict exists $figs pex-$c $k] ? [dict get $figs pex-$c $k] : ""}]
            set ch [expr {$a ne "" && $b ne "" && $a != 0 ? [format %+.1f%% [expr {($b-$a)/$a*100}]] : "-"}]
            puts [format "%-6s %-12s %10s %10s %8s" $c $k [expr {$a eq "" ? "-" : [format %.4g $a]}] \
                [expr {$b eq "" ? "-" : [format %.4g $b]}] $ch]
        }
    }
    set f [open [file join $run figures.tcl] w]; puts $f $figs; close $f
    set f [open [file join $run xcheck.tcl] w]; puts $f [dict get $x xcheck]; close $f
    return [dict create measured $measured fails [bench::xcheck_misses [dict get $x xcheck]]]
}
