# cells/core/bench/datasheet.tcl - the core's part of the datasheet (lib/datasheet.tcl sources
# every cells/*/bench/datasheet.tcl): the core's sign-off (below), then the core benches
# on every netlist there is - the schematic always, the extracted netlist when the sign-off's
# PEX step wrote one - at exactly the keys the core rows list for each kind (corebench::plan:
# corners, the mismatch seeds of mc / pex-mc, the start-up states at R5's corners); figures per
# condition, schematic beside extracted, cross-checks, plots (<run>/plots/*.svg), and the
# figures as a Tcl dict (<run>/measure.tcl). The keys of spec conditions of kind report (mc50:
# make mc's 50 seeds): the report's own command is run again into <run>/<key> (every seed) and
# the figures are that run's; the committed report must be what that run wrote, its run's stamp
# aside, with a current stamp whose commit holds its inputs (mc_report.tcl: mcrep::rows), else
# the datasheet fails.
source [file join [file dirname [file normalize [info script]]] core.tcl]
source [file join [file dirname [file normalize [info script]]] mc_report.tcl]
source [file join $sim::root lib plot.tcl]
namespace eval core_sheet {}
datasheet::block core core_sheet::run

# ==== the core's sign-off ======================================================================
# core_sheet::signoff run: the core's physical sign-off (lib/signoff.tcl core <run>/layout
# -nosim -klayout -png <run>/plots/layout.png: build, Magic drc(full), KLayout's deck, Netgen LVS,
# R+C extraction, a picture) and its dict (signoff.txt: drc_count, drc_style, klayout_drc_items, lvs_pass,
# cell_area_um2, pex_netlist = core_pex.spice, pex_node_C_fF, ...), {} when it wrote none or no
# key-value list.
# core_sheet::signoff_part so: from that dict, the measured figures of C5, C6 and R6
# (corebench::signoff_rows: "failed: no ... in the sign-off" for each one missing, every one when
# there is no report or it is no key-value list) and the printout of the 20 phases' extracted C;
# returns {id {key value}}.
proc core_sheet::signoff {run} {
    set so [file join $run layout]
    file mkdir [file join $run plots]
    puts "== core layout: build, DRC (Magic, KLayout), LVS, extraction ($so)"
    # signoff exits 1 when DRC or LVS fails: its figures are still in signoff.txt and judged
    catch {exec tclsh [file join $sim::root lib signoff.tcl] core $so -nosim -klayout \
               -png [file join $run plots layout.png] 2>@1} out
    puts $out
    set f [file join $so signoff.txt]
    if {![file exists $f]} { puts "  no sign-off report $f"; return {} }
    set d [sim::slurp $f]
    if {[catch {dict size $d}]} { puts "  sign-off report $f is not a key-value list"; return {} }
    return $d
}
proc core_sheet::signoff_part {so} {
    # no report, or one that is no key-value list: every figure "failed: no ... in the sign-off"
    if {[catch {dict size $so}]} { set so {} }
    set m [corebench::signoff_rows $so]
    if {[dict exists $so pex_node_C_fF]} {
        puts "   extracted C per phase (fF): [dict get $so pex_node_C_fF]"
    }
    return $m
}
# The extracted netlist the sign-off wrote ("" when there is none).
proc core_sheet::pex_netlist {so} {
    if {[dict exists $so pex_netlist] && [file isfile [dict get $so pex_netlist]]} { return [dict get $so pex_netlist] }
    return ""
}

proc core_sheet::f {v {fmt %.4g}} {
    if {[string is double -strict $v]} { return [format $fmt $v] }
    return "-"
}
proc core_sheet::g {fg k {fmt %.4g}} { f [expr {[dict exists $fg $k] ? [dict get $fg $k] : ""}] $fmt }
# A figure of a dict of figures, as a number or "".
proc core_sheet::num {d c k} { expr {[dict exists $d $c $k] && [string is double -strict [dict get $d $c $k]] ? [dict get $d $c $k] : ""} }
# The change from a to b in percent, or "-".
proc core_sheet::change {a b} {
    if {![string is double -strict $a] || ![string is double -strict $b] || $a == 0} { return "-" }
    return [format %+.1f%% [expr {($b - $a) / abs($a) * 100}]]
}

# Print the figures (name: the block's name in the headings: core, or core2 from core v2's datasheet);
# returns nothing.
proc core_sheet::print {m {name core}} {
    set corners [dict get $m corners]
    puts "\n== $name figures per corner (f433 = biased for 433 MHz by the bench search; pex-* = extracted R+C)"
    puts [format "%-6s %9s %9s %9s | %5s %9s %8s %8s %8s %8s | %8s %8s %8s %8s" \
        cond "fmax" "fmax cnt" "fmax Tcl" runs "Ibias uA" "f MHz" "Icore" "Ibias br" "R4 uA" \
        "DNL fall" "DNL rise" "IQ fall" "IQ rise"]
    dict for {c fg} $corners {
        puts [format "%-6s %9s %9s %9s | %5s %9s %8s %8s %8s %8s | %8s %8s %8s %8s" $c \
            [g $fg fmax_MHz] [g $fg fmax_cnt_MHz] [g $fg fmax_w_MHz] [g $fg search_runs %.0f] \
            [f [expr {[dict exists $fg ibias] ? [dict get $fg ibias] * 1e6 : ""}]] [g $fg f_MHz] \
            [g $fg i_core_uA] [g $fg i_bias_uA] [g $fg itotal_uA] [g $fg worst_dnl_f_meas %+.3f] \
            [g $fg worst_dnl_r_meas %+.3f] [g $fg worst_quad_f_meas %+.3f] [g $fg worst_quad_r_meas %+.3f]]
        if {[llength [dict get $fg why]]} { puts "      $c: [join [dict get $fg why] {; }]" }
    }
    puts "  (fmax: MHz at maximum tuning by meas, the XSPICE counter and Tcl; R4 = Icore + Ibias branches + [spec::field R4 reserve] uA reserve; DNL/IQ: worst signed error in deg, meas crossings)"
    foreach c [dict keys $corners] {
        set t [dict get $corners $c tune]
        if {[llength $t]} {
            puts "  tuning curve $c: [join [lmap p $t {format "%.2f uA -> %.1f MHz" [expr {[lindex $p 0] * 1e6}] [expr {[lindex $p 1] * 1e-6}]}] {, }]"
        }
        set st [dict get $corners $c steps]
        if {[llength $st]} {
            puts "  bias search $c: [join [lmap p $st {format "%.4g uA -> %.2f MHz" [expr {[lindex $p 1] * 1e6}] [expr {[lindex $p 2] * 1e-6}]}] {, }]"
        }
    }
    print_side $m $name
    print_mc $m $name
    print_startup $m $name
    puts "\n== $name cross-checks (second method against the first; error in the row's unit)"
    foreach x [dict get $m rows xcheck] {
        lassign $x id key what m1 v1 m2 v2 e
        puts [format "  %-3s %-22s %-22s %-15s %-12s %-22s %-12s %s" $id $key $what $m1 [f $v1 %.6g] $m2 [f $v2 %.6g] [f $e %.3g]]
    }
}

# Schematic beside extracted, per extracted corner (pex-tt beside tt ...): every figure of the
# per-corner table, with the change in %.
proc core_sheet::print_side {m {name core}} {
    set corners [dict get $m corners]
    set pairs {}
    dict for {c fg} $corners {
        if {[dict get [spec::condition_of $c] netlist] ne "extracted"} continue
        lappend pairs [corebench::twin $c] $c
    }
    puts "\n== $name schematic beside extracted"
    if {![llength $pairs]} {
        puts "  no extracted netlist (the $name sign-off is not plugged in): extracted keys not measured"
        return
    }
    puts [format "%-6s %-34s %12s %12s %11s" corner figure schematic extracted change]
    set rows {
        fmax_MHz "f max, meas (MHz)" fmax_cnt_MHz "f max, XSPICE counter (MHz)" fmax_w_MHz "f max, Tcl (MHz)"
        ibias_uA "Ibias for 433 MHz (uA)" f_MHz "f at that bias (MHz)" i_core_uA "I core (uA)"
        itotal_uA "R4: I core + bias + reserve (uA)"
        worst_dnl_f_meas "worst DNL fall (deg)" worst_dnl_r_meas "worst DNL rise (deg)"
        worst_quad_f_meas "worst IQ fall (deg)" worst_quad_r_meas "worst IQ rise (deg)"
    }
    foreach {a b} $pairs {
        foreach {k what} $rows {
            if {$k eq "ibias_uA"} {
                set va [expr {[num $corners $a ibias] ne "" ? [num $corners $a ibias] * 1e6 : ""}]
                set vb [expr {[num $corners $b ibias] ne "" ? [num $corners $b ibias] * 1e6 : ""}]
            } else { set va [num $corners $a $k]; set vb [num $corners $b $k] }
            # the change: in % of the schematic's figure; for DNL/IQ (~0 on the schematic) in deg
            if {[string match worst_* $k]} {
                set ch [expr {$va ne "" && $vb ne "" ? [format "%+.3f deg" [expr {$vb - $va}]] : "-"}]
                set fmt %+.3f
            } else { set ch [change $va $vb]; set fmt %.4g }
            puts [format "%-6s %-34s %12s %12s %11s" $a $what [f $va $fmt] [f $vb $fmt] $ch]
        }
        # R5 where both kinds ran start-up states (a failed key prints -; the states each ran are
        # corebench::su_states': 22 at tt, 12 elsewhere)
        set r5 [dict get $m rows rows R5]
        set va [expr {[dict exists $r5 $a] && [string is double -strict [dict get $r5 $a]] ? [dict get $r5 $a] : ""}]
        set vb [expr {[dict exists $r5 $b] && [string is double -strict [dict get $r5 $b]] ? [dict get $r5 $b] : ""}]
        if {[dict exists $r5 $a] || [dict exists $r5 $b]} {
            # states run ("none": the entry of a condition that ran none)
            set nst {}
            foreach c [list $a $b] {
                lappend nst [expr {[dict exists $m startups $c] ? [llength [lsearch -all -inline -not -exact [dict keys [dict get $m startups $c]] none]] : 0}]
            }
            lassign $nst na nb
            puts [format "%-6s %-34s %12s %12s %11s" $a "R5 start-up, worst ($na / $nb states)" [f $va %.2f] [f $vb %.2f] [change $va $vb]]
        }
    }
}

# The seeds of each group (mc, pex-mc): a table each, then the pex-mc seeds beside the mc seeds.
proc core_sheet::print_mc {m {name core}} {
    set cols {worst_dnl_f_meas worst_dnl_r_meas worst_quad_f_meas worst_quad_r_meas}
    set mcs [dict get $m mcs]
    dict for {kind p} [dict get $m plans] {
        if {[dict get $p group] eq ""} continue
        puts "\n== $name over local mismatch, $kind: group [dict get $p group] ([dict get [spec::condition_of [lindex [dict get $p members] 0]] section], bias of [dict get $p nominal]/f433; deg, meas crossings)"
        puts [format "%-8s %8s %8s | %9s %9s %9s %9s" seed "f MHz" "Icore" "DNL fall" "DNL rise" "IQ fall" "IQ rise"]
        set acc {}
        foreach c [dict get $p members] {
            if {![dict exists $mcs $c]} continue
            set fg [dict get $mcs $c]
            puts [format "%-8s %8s %8s | %9s %9s %9s %9s" $c [g $fg f_MHz] [g $fg i_core_uA] \
                {*}[lmap k $cols {g $fg $k %+.3f}]]
            if {[llength [dict get $fg why]]} { puts "      $c: [join [dict get $fg why] {; }]" }
            foreach k $cols { if {[dict exists $fg $k]} { dict lappend acc $k [expr {abs([dict get $fg $k])}] } }
        }
        foreach {what i} {"worst |.|" 0 "mean |.|" 1 "sigma of |.|" 2} {
            puts [format "%-26s | %9s %9s %9s %9s" $what {*}[lmap k $cols {
                f [expr {[dict exists $acc $k] ? [lindex [corebench::stats [dict get $acc $k]] $i] : ""}] %.3f}]]
        }
    }
    if {![dict exists $m plans extracted]} return
    puts "\n== $name seeds, schematic beside extracted (same seed; f MHz, I core uA, worst falling DNL / IQ deg)"
    puts [format "%-8s %-8s | %9s %9s %8s | %9s %9s %8s | %8s %8s | %8s %8s" seed seed "f sch" "f pex" change "I sch" "I pex" change "DNL sch" "DNL pex" "IQ sch" "IQ pex"]
    foreach c [dict get $m plans extracted members] {
        set t [corebench::twin $c]
        set row [list $t $c]
        foreach k {f_MHz i_core_uA} {
            set a [num $mcs $t $k]; set b [num $mcs $c $k]
            lappend row [f $a] [f $b] [change $a $b]
        }
        foreach k {worst_dnl_f_meas worst_quad_f_meas} { lappend row [f [num $mcs $t $k] %+.3f] [f [num $mcs $c $k] %+.3f] }
        puts [format "%-8s %-8s | %9s %9s %8s | %9s %9s %8s | %8s %8s | %8s %8s" {*}$row]
    }
}

# R5's start-up states per condition (its keys: tt ss ff pex-tt pex-ss pex-ff), side by side.
proc core_sheet::print_startup {m {name core}} {
    set sus [dict get $m startups]
    # in R5's key order (a condition without a run was entered first)
    set conds [lmap k [spec::keys R5] { expr {[dict exists $sus [spec::base $k]] ? [spec::base $k] : [continue]} }]
    foreach c [dict keys $sus] { if {$c ni $conds} { lappend conds $c } }
    puts "\n== $name start-up from t=0 at [join $conds {, }] (each at its own bias for 433 MHz): periods until every falling gap is within [spec::field R2 limit] deg, in order (meas; Tcl in brackets)"
    set states {}
    dict for {c sts} $sus { foreach s [dict keys $sts] { if {$s ni $states} { lappend states $s } } }
    puts [format "  %-15s %s" state [join [lmap c $conds {format %-15s $c}] ""]]
    foreach s $states {
        set line [format "  %-15s" $s]
        foreach c $conds {
            if {![dict exists $sus $c $s]} { append line [format %-15s "     -"]; continue }
            set fg [dict get $sus $c $s]
            if {[dict exists $fg cycles]} {
                append line [format %-15s [format "%6.2f (%s)" [dict get $fg cycles] [g $fg cycles_w %.2f]]]
            } else { append line [format %-15s "  FAILED"] }
        }
        puts $line
        foreach c $conds {
            if {[dict exists $sus $c $s] && ![dict exists $sus $c $s cycles]} {
                puts "      $c $s: [join [dict get $sus $c $s why] {; }]"
            }
        }
    }
}

# Plots for people (SVG): the 20 phases over two periods (tt), DNL per gap per edge (the typical
# corner of each netlist kind: tt, pex-tt), the tuning curves, the worst falling DNL over the
# seeds of each Monte Carlo group (name: the block's, in the titles). Every one of these that
# the figures call for and that cannot be drawn (its figures or waveform file missing or
# garbled, a seed of the group not measured, the plot writer's error) is a failure.
# Returns dict files {the SVGs written} fails {one line each: "<file>: <reason>"}.
proc core_sheet::plots {m run dir {name core}} {
    set out {}; set fails {}
    set corners [dict get $m corners]
    # ---- the 20 phases at tt, from the tt final run's waveform file
    set why ""
    set wf [file join $run tt wave_fin.txt]
    if {![dict exists $corners tt]} {
        set why "no tt corner in the figures"
    } elseif {![dict exists $corners tt f_MHz] || ![string is double -strict [dict get $corners tt f_MHz]] || [dict get $corners tt f_MHz] <= 0} {
        set why "no tt frequency at 433 MHz ([join [dict get $corners tt why] {; }])"
    } elseif {![file isfile $wf]} {
        set why "no waveform file $wf"
    } elseif {[catch {wave::read $wf} w]} {
        set why [lindex [split $w \n] 0]
    } else {
        # every column (wave::read: every value a number), then the last two periods
        set t [dict get $w time]
        set T [expr {1e-6 / [dict get $corners tt f_MHz]}]
        set t1 [lindex $t end]
        set why [wave::need $w $wf [concat time [lmap k [corebench::names] {string cat v( $k )}]]]
        if {$why eq "" && $t1 - [lindex $t 0] < 2 * $T} {
            set why "$wf covers [llength $t] time points, [format %.4g [expr {($t1 - [lindex $t 0]) * 1e9}]] ns: two periods ([format %.4g [expr {2e9 * $T}]] ns) needed"
        }
        if {$why eq ""} {
            set i0 [lsearch -sorted -real -bisect $t [expr {$t1 - 2 * $T}]]
            set ser [lmap k [corebench::names] {list $k [lrange $t $i0 end] [lrange [dict get $w v($k)] $i0 end]}]
            if {[catch {plot::lines [file join $dir phases_tt.svg] "$name tt, 433 MHz: the 20 phases over two periods" \
                    "time (ns)" "V" $ser {xscale 1e9 markers 0}} f]} { set why [lindex [split $f \n] 0] } else { lappend out $f }
        }
    }
    if {$why ne ""} { lappend fails "phases_tt.svg: $why" }
    # ---- DNL per gap at the typical corner of each kind
    set lim [spec::field R2 limit]
    set labels {}
    for {set k 0} {$k < 20} {incr k} { lappend labels "$k-[expr {($k + 1) % 20}]" }
    foreach c [dict keys $corners] {
        if {[dict get [spec::condition_of $c] section] ne "tt"} continue
        set svg dnl_$c.svg
        if {![dict exists $corners $c dnl_f_meas] || ![dict exists $corners $c dnl_r_meas]} {
            lappend fails "$svg: no DNL per gap at $c ([join [dict get $corners $c why] {; }])"
            continue
        }
        if {[catch {plot::bars [file join $dir $svg] "$name $c, 433 MHz, no mismatch: DNL per gap" \
                "gap" "DNL (deg)" $labels \
                [list [list falling [dict get $corners $c dnl_f_meas]] [list rising [dict get $corners $c dnl_r_meas]]] \
                [list hlines [list [list $lim "R2 +$lim"] [list -$lim "R2 -$lim"]]]} f]} {
            lappend fails "$svg: [lindex [split $f \n] 0]"
        } else { lappend out $f }
    }
    # ---- the tuning curves and the bias each schematic corner's search found for 433 MHz
    set ser {}
    dict for {c fg} $corners {
        if {[llength [dict get $fg tune]]} {
            lappend ser [list $c [lmap p [dict get $fg tune] {lindex $p 0}] [lmap p [dict get $fg tune] {lindex $p 1}]]
        }
    }
    set pts {}
    dict for {c fg} $corners {
        if {[dict get [spec::condition_of $c] netlist] ne "schematic"} continue
        if {[dict exists $fg ibias] && [dict exists $fg f_MHz]} { lappend pts [list [dict get $fg ibias] [expr {[dict get $fg f_MHz] * 1e6}]] }
    }
    set pts [lsort -real -index 0 $pts]
    if {[llength $pts]} { lappend ser [list "bias found for 433 MHz ([llength $pts] corners)" [lmap p $pts {lindex $p 0}] [lmap p $pts {lindex $p 1}]] }
    if {![llength $ser]} {
        lappend fails "tuning.svg: no tuning curve and no bias found for 433 MHz at any corner"
    } elseif {[catch {plot::lines [file join $dir tuning.svg] "$name tuning curve: f(Ibias), schematic" \
            "Ibias (uA)" "f (MHz)" $ser {xscale 1e6 yscale 1e-6 markers 1 hlines {{433e6 "433 MHz"}}}} f]} {
        lappend fails "tuning.svg: [lindex [split $f \n] 0]"
    } else { lappend out $f }
    # ---- the worst falling DNL over the seeds of each Monte Carlo group (every seed)
    dict for {kind p} [dict get $m plans] {
        if {[dict get $p group] eq ""} continue
        set svg [expr {$kind eq "schematic" ? "dnl_mc_hist.svg" : "dnl_[dict get $p group]_hist.svg"}]
        set ws {}; set lack {}
        foreach c [dict get $p members] {
            if {[dict exists $m mcs $c worst_dnl_f_meas] && [string is double -strict [dict get $m mcs $c worst_dnl_f_meas]]} {
                lappend ws [expr {abs([dict get $m mcs $c worst_dnl_f_meas])}]
            } else { lappend lack $c }
        }
        if {[llength $lack]} { lappend fails "$svg: no worst falling DNL at [join $lack {, }] of group [dict get $p group]" }
        if {![llength $ws]} continue
        if {[catch {plot::hist [file join $dir $svg] "$name: worst falling DNL per mismatch seed, $kind ([llength $ws] seeds)" \
                "worst |DNL| (deg)" $ws [list vlines [list [list [spec::field R2 limit] "R2 limit"]]]} f]} {
            lappend fails "$svg: [lindex [split $f \n] 0]"
        } else { lappend out $f }
    }
    return [dict create files $out fails $fails]
}

# The plots step of a block's datasheet part (core, core2): draws them (core_sheet::plots) into
# <run>/plots, prints what it wrote and what it could not draw; returns the failures, each
# "<name> plots: ..." on one line (a Tcl error inside the plots is one of them).
proc core_sheet::plot_part {m run {name core}} {
    if {[catch {plots $m $run [file join $run plots] $name} p]} {
        set p [dict create files {} fails [list "not drawn: [lindex [split $p \n] 0]"]]
    }
    puts "  plots: [expr {[llength [dict get $p files]] ? [join [dict get $p files] {, }] : "none"}]"
    set fails {}
    foreach f [dict get $p fails] {
        puts "  plots: FAILED $f"
        lappend fails "$name plots: $f"
    }
    return $fails
}

# The report keys of Monte Carlo block mb (core, core2; mcrep::conds): the report's own command
# run now into <run>/<key> (mcrep::remeasure: every seed, sim::jobs workers), then mcrep::rows:
# the figures of that run, the committed report held against it. Prints what it ran and found;
# returns mcrep::rows' dict {measured fails lines}.
proc core_sheet::report_part {mb run} {
    set fresh {}
    dict for {c ids} [mcrep::conds $mb] {
        set t0 [clock milliseconds]
        puts "\n== $mb: $c, the command of `make [mcrep::target $mb $c]` run now ([llength [mcrep::seeds $c]] seeds, [sim::jobs] workers, into [file join $run $c])"
        dict set fresh $c [mcrep::remeasure $mb $c [file join $run $c]]
        puts "   [format %.1f [expr {([clock milliseconds] - $t0) / 60000.0}]] min[expr {[dict get $fresh $c why] ne "" ? ": [dict get $fresh $c why]" : ""}]"
    }
    set rep [mcrep::rows $mb $fresh]
    puts "== $mb figures at the report keys (from the run now) and the committed report held against it"
    foreach l [dict get $rep lines] { puts "  $l" }
    return $rep
}

# Run into folder run; returns {measured {id {key value}} fails {cross-check failures}}.
proc core_sheet::run {run} {
    set sch [file join $sim::root cells core core.spice]
    # ---- 1. sign-off (the hook): C5, C6, R6 and the extracted netlist, when plugged in
    set so [signoff $run]
    set measured [signoff_part $so]
    set pex [pex_netlist $so]
    # ---- 2. benches: the schematic, and the extracted netlist when there is one
    set dut [dict create schematic $sch]
    if {$pex ne ""} { dict set dut extracted $pex }
    puts "== core benches on: [join [lmap {k f} $dut {string cat $k " " $f}] {; }]"
    set m [corebench::measure $dut $run]
    print $m
    dict for {c why} [dict get $m rows errors] { puts "  $c: ERROR $why" }
    set plotfails [plot_part $m $run core]
    dict for {id kv} [dict get $m rows rows] { dict for {k v} $kv { dict set measured $id $k $v } }
    # ---- 3. the report keys (spec condition kind report: mc50, make mc's 50 seeds): the report's
    # command run now, its figures the keys'; the committed report held against that run
    set rep [report_part core $run]
    dict for {id kv} [dict get $rep measured] { dict for {k v} $kv { dict set measured $id $k $v; dict set m rows rows $id $k $v } }
    set f [open [file join $run measure.tcl] w]; puts $f $m; close $f
    # cross-checks no row judges, the schematic keys of rows listed for their extracted keys, and
    # a report that cannot be read (whatever the unmet list says),
    # and the plots that could not be drawn
    set fails [concat [corebench::xcheck_misses [dict get $m rows xcheck]] [corebench::listed_misses $measured] [dict get $rep fails] $plotfails]
    return [dict create measured $measured fails $fails]
}
