# cells/ring5/bench/datasheet.tcl - ring5's part of the datasheet (lib/datasheet.tcl sources
# every cells/*/bench/datasheet.tcl): layout sign-off (DRC, LVS, extraction), the ring5 benches
# at every simulation condition of spec/ (schematic and extracted), figures and cross-checks; a
# sign-off report that cannot be read and a bench plot not drawn fail the part.
source [file join [file dirname [file normalize [info script]]] ring5.tcl]
namespace eval ring5_sheet {}
datasheet::block ring5 ring5_sheet::run

# The sign-off's figures of G6 (drc(full), klayout) and G7 (netgen: 0 = LVS passes, 1 = fails)
# from <so>/signoff.txt (lib/signoff.tcl's dict). Returns dict measured {id {key value}} fails
# {one line each} signoff {the report's dict, {} when unreadable}: a report missing, not a key-value list, without a figure or with an LVS verdict
# other than 0/1 gives the key "failed: <why>" (the spec table misses it) and a failure of the
# datasheet part (whatever the unmet list says).
proc ring5_sheet::signoff_rows {so} {
    set f [file join $so signoff.txt]
    set d {}; set why ""
    if {![file isfile $f]} {
        set why "no sign-off report $f"
    } elseif {[catch {sim::slurp $f} d] || [catch {dict size $d}]} {
        set why "sign-off report $f is not a key-value list"
    }
    set measured [spec::signoff_figures $d {G6 drc(full) drc_count "Magic DRC count" G6 klayout klayout_drc_items "KLayout DRC count"
                                             G7 netgen lvs_pass "LVS verdict"} $f]
    set fails {}
    dict for {id kv} $measured {
        dict for {key v} $kv {
            if {$why ne ""} {
                dict set measured $id $key "failed: $why"
            } elseif {[string match "failed: *" $v]} { lappend fails "ring5 sign-off $id $key: [string range $v 8 end]" }
        }
    }
    if {$why ne ""} { set fails [list "ring5 sign-off: $why"]; set d {} }
    return [dict create measured $measured fails $fails signoff $d]
}

# The bench's plots (ngspice hardcopy: ring_nominal.svg, ring_max.svg in every condition's run
# folder under benchdir): a failure, one line, for each one missing, empty or cut short (no
# XML declaration, no <svg, no closing </svg>).
proc ring5_sheet::plot_fails {benchdir conds} {
    set fails {}
    foreach c $conds {
        foreach n {ring_nominal.svg ring_max.svg} {
            set f [file join $benchdir $c $n]
            if {![file isfile $f]} { lappend fails "ring5 plots: $c: no $f (ngspice hardcopy)"; continue }
            if {[catch {sim::slurp $f} t]} { lappend fails "ring5 plots: $c: $f unreadable: [lindex [split $t \n] 0]"; continue }
            if {![string match "<?xml*" $t] || [string first "<svg" $t] < 0 || ![string match "*</svg>" [string trimright $t]]} {
                lappend fails "ring5 plots: $c: $f is not a whole SVG ([file size $f] bytes)"
            }
        }
    }
    return $fails
}

# Run into folder run; returns {measured {id {key value}} fails {cross-check failures, a sign-off
# report that cannot be read, a bench plot not drawn}}.
proc ring5_sheet::run {run} {
    set sch [file join $sim::root cells ring5 ring5.spice]
    # ---- 1. layout sign-off: DRC, LVS, extraction
    puts "== ring5 layout: build, DRC, LVS, extraction ([file join $run layout])"
    set so [file join $run layout]
    # -nosim: the extracted netlist is simulated below by the same benches as the schematic
    # (signoff exits 1 when DRC or LVS fails: its figures are still in signoff.txt and judged)
    catch {exec tclsh [file join $sim::root lib signoff.tcl] ring5 $so -nosim -klayout 2>@1} out
    puts $out
    set sr [signoff_rows $so]
    set measured [dict get $sr measured]
    set sofails [dict get $sr fails]
    foreach m $sofails { puts "  $m" }
    set signoff [dict get $sr signoff]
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
    # (order: the conditions run, in spec/'s order)
    set pfails [plot_fails [file join $run bench] $order]
    puts "\n== ring5 plots (ngspice hardcopy, every condition's folder under [file join $run bench]): [expr {[llength $pfails] ? "[llength $pfails] not drawn" : "[expr {2 * [llength $order]}] drawn"}]"
    foreach m $pfails { puts "  $m" }
    return [dict create measured $measured fails [concat [bench::xcheck_misses [dict get $x xcheck]] $sofails $pfails]]
}
