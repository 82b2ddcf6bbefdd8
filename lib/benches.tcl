# lib/benches.tcl - the ring5 benches: corners, Monte Carlo, and what each deck measures.
source [file join [file dirname [info script]] sim.tcl]

namespace eval bench {
    variable root $::sim::root
    # name -> {model-section VDD TEMP}
    variable corners {
        tt {tt 1.80 27}
        ss {ss 1.62 100}
        ff {ff 1.98 -40}
        sf {sf 1.80 27}
        fs {fs 1.80 27}
    }
    # nominal bias current of the bench mirror: ring B runs at 433 MHz at tt (swept 18-20 uA)
    variable ibias 18.7u
    variable mc_seeds {1 2 3 4 5}
}

# Deck substitutions for one condition.
proc bench::subst_for {netlist section vdd temp seedline} {
    variable ibias
    return [dict create PDK_ROOT $::env(PDK_ROOT) NETLIST [file normalize $netlist] \
        CORNER $section VDD $vdd TEMP $temp SEED $seedline IBIAS $ibias \
        MODE "ring5 max tuning and nominal bias" \
        VMID [format %.4g [expr {$vdd/2.0}]] \
        TSTEP 5p TSTOP 120n PLOT0 114n PLOT1 118n \
        SKIP 4 SKIPN 20 NCYC 16]
}

# Build the decks for a netlist: every corner, and tt_mm Monte Carlo seeds when mc is true.
# Returns a list {condition deckpath ...}; conditions are named prefix+corner.
proc bench::ring5_decks {netlist rundir {which {tt ss ff sf fs}} {mc 1} {prefix ""}} {
    variable corners; variable mc_seeds; variable root
    set tpl [file join $root cells ring5 bench ring5_tran.spice.in]
    set decks {}
    foreach c $which {
        lassign [dict get $corners $c] sec vdd temp
        set d [file join $rundir $c deck.spice]
        sim::render $tpl $d [subst_for $netlist $sec $vdd $temp "* no mismatch"]
        lappend decks $prefix$c $d
    }
    if {$mc} {
        lassign [dict get $corners tt] sec vdd temp
        foreach s $mc_seeds {
            set d [file join $rundir mc$s deck.spice]
            sim::render $tpl $d [subst_for $netlist tt_mm $vdd $temp ".option seed=$s"]
            lappend decks ${prefix}mc$s $d
        }
    }
    return $decks
}

# Figures of one condition from a deck's RESULT lines. A figure whose inputs are missing
# is left out and its reason kept in key "why" (a list), so rows show a miss with the reason.
proc bench::figures {res} {
    set why {}
    foreach {k msg} {
        f_max    "ring at maximum tuning did not oscillate (no rising edges on p0)"
        f_nom    "ring at nominal bias did not oscillate or ran too slow for the window"
        td_max_r "delay chain at maximum tuning gave no edge through the stage"
        td_nom_r "delay chain at nominal bias gave no edge through the stage"
    } {
        if {![dict exists $res $k]} { lappend why $msg }
    }
    set fg [dict create why $why]
    set has {}
    foreach k {f_max i_max f_nom i_nom td_max_r td_max_f td_nom_r td_nom_f} {
        set $k [expr {[dict exists $res $k] ? [dict get $res $k] : ""}]
        dict set has $k [expr {[set $k] ne ""}]
    }
    if {[dict get $has f_max]} { dict set fg fmax_MHz [expr {$f_max/1e6}] }
    if {[dict get $has f_nom]} { dict set fg fnom_MHz [expr {$f_nom/1e6}] }
    if {[dict get $has i_max]} { dict set fg imax_uA [expr {abs($i_max)*1e6}] }
    if {[dict get $has i_nom]} { dict set fg inom_uA [expr {abs($i_nom)*1e6}] }
    if {[dict get $has i_nom] && [dict get $has f_nom]} {
        dict set fg i433_uA [expr {abs($i_nom)*1e6*433e6/$f_nom}]
    }
    if {[dict get $has td_max_r] && [dict get $has td_max_f]} {
        dict set fg td_max_ps [expr {($td_max_r+$td_max_f)/2*1e12}]
        if {[dict get $has f_max]} {
            dict set fg eq1_max_pct [expr {abs(1.0/$f_max - 5*($td_max_r+$td_max_f))*$f_max*100}]
        }
    }
    if {[dict get $has td_nom_r] && [dict get $has td_nom_f]} {
        dict set fg td_nom_ps [expr {($td_nom_r+$td_nom_f)/2*1e12}]
        if {[dict get $has f_nom]} {
            dict set fg eq1_nom_pct [expr {abs(1.0/$f_nom - 5*($td_nom_r+$td_nom_f))*$f_nom*100}]
        }
    }
    return $fg
}

# Spec rows G1-G4 from a sim::run result (conditions named as the decks).
# Returns dict {rows {id {cond value}} figs {cond figures} errors {cond msg}}.
proc bench::ring5_rows {runres} {
    set rows {}; set figs {}; set errs {}
    set fmc {}; set fnmc {}
    dict for {c r} $runres {
        set fg [figures [dict get $r results]]
        set why [dict get $fg why]
        if {![dict size [dict get $r results]] && [llength [dict get $r errors]]} {
            set why [list "ngspice: [lindex [dict get $r errors] 0]"]
        }
        if {[llength $why]} { dict set errs $c [join $why "; "] }
        dict set figs $c $fg
        foreach {id key cc} [list G1 fmax_MHz $c G2 eq1_max_pct $c/max G2 eq1_nom_pct $c/nom G3 i433_uA $c] {
            dict set rows $id $cc [expr {[dict exists $fg $key] ? [dict get $fg $key] : "failed"}]
        }
        if {[string match mc* $c]} {
            foreach {key var} {fmax_MHz fmc fnom_MHz fnmc} {
                lappend $var [expr {[dict exists $fg $key] ? [dict get $fg $key] : "failed"}]
            }
        }
    }
    foreach {var cc} {fmc mc/max fnmc mc/nom} {
        set xs [set $var]
        if {[llength $xs] < 2} continue
        dict set rows G4 $cc [expr {"failed" in $xs ? "failed" : [spread $xs]}]
    }
    return [dict create rows $rows figs $figs errors $errs]
}

# sigma/mean in percent (sample sigma).
proc bench::spread {xs} {
    set n [llength $xs]
    set m [expr {[tcl::mathop::+ {*}$xs]/double($n)}]
    set s 0.0
    foreach x $xs { set s [expr {$s + ($x-$m)**2}] }
    return [expr {sqrt($s/($n-1))/$m*100}]
}
