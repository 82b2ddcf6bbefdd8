# cells/ring5/bench/ring5.tcl - the ring5 benches: one deck per condition of spec/spec.tcl,
# and what each deck measures, by two methods each.
#   source cells/ring5/bench/ring5.tcl
#   bench::ring5_decks dut rundir conds   -> {cond deckpath ...}
#       dut: dict netlist kind -> file (schematic, extracted); conds: condition names of spec/
#   bench::figures run                    -> figures of one condition (see below)
#   bench::ring5_rows runres              -> {rows {id {key value}} figs {cond figures} errors {cond why}}
#   bench::xcheck figs                    -> list of cross-check rows {what cond m1 m2 ratio limit ok}
# Conditions (model section, VDD, temperature, seed, which netlist) come from spec/spec.tcl only.
set _here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname [file dirname $_here]]] lib bench.tcl]

namespace eval bench {
    variable here $::_here
    variable template [file join $::_here ring5_tran.spice.in]
    # nominal bias current of the bench mirror: ring B runs at 433 MHz at tt once the mirror
    # has settled (swept 18.6-18.9 uA)
    variable ibias 18.77u
    # every figure is read after T0 (the mirror settles in ~100 ns from the .ic start, to
    # 0.02 % in f); windows of NCYC periods; the run ends at TSTOP, time step TSTEP
    variable t0 100n
    variable t0_ps 100000
    variable ncyc 16
    variable tstep 5p
    variable tstop 170n
    # bounded work: time points a deck may take (the reference needs ~34,000 at 5 ps)
    variable maxpts 100000
    # gating limits are spec/'s, read when judged: G4's cross-check (G4 field xcheck_pct), the
    # counter's window (G5 field window_periods); G5/G8/G9 judge the rest
}
unset _here

# Deck substitutions for one condition (a dict of spec::condition_of).
proc bench::subst_for {cname c} {
    variable ibias; variable t0; variable ncyc; variable tstep; variable tstop; variable maxpts
    set vdd [dict get $c vdd]
    set vmid [expr {$vdd / 2.0}]
    return [dict create KIT [sim::kit] COND $cname SECTION [dict get $c section] VDD $vdd \
        TEMP [dict get $c temp] IBIAS $ibias \
        SEED [expr {[dict exists $c seed] ? ".option seed=[dict get $c seed]" : "* no mismatch seed"}] \
        VMID [format %.4g $vmid] VLO [format %.6g [expr {$vmid - 0.0001}]] \
        VHI [format %.6g [expr {$vmid + 0.0001}]] \
        T0 $t0 NCYC $ncyc NCYC1 [expr {$ncyc + 1}] TSTEP $tstep TSTOP $tstop MAXPTS $maxpts \
        PLOT0 [expr {[sim::seconds $tstop] * 1e9 - 8}]n PLOT1 [expr {[sim::seconds $tstop] * 1e9 - 2}]n]
}

# Render one deck folder per condition: deck.spice, dut.spice (a copy of the netlist the
# condition names) and edgecount.vvp (compiled once). Returns {cond deckpath ...}.
proc bench::ring5_decks {dut rundir conds} {
    variable template; variable t0_ps; variable ncyc
    file mkdir $rundir
    set vvp [edgecount::compile $rundir 0 [expr {$ncyc + 1}] 2 $t0_ps]
    set decks {}
    foreach cname $conds {
        set c [spec::condition_of $cname]
        set kind [dict get $c netlist]
        if {![dict exists $dut $kind]} { error "bench: no $kind netlist for condition $cname" }
        set dir [file join $rundir $cname]
        file mkdir $dir
        file copy -force [dict get $dut $kind] [file join $dir dut.spice]
        file copy -force $vvp [file join $dir edgecount.vvp]
        set d [file join $dir deck.spice]
        sim::render $template $d [subst_for $cname $c]
        lappend decks $cname $d
    }
    return $decks
}

# Figures of one condition from a sim::run entry (RESULT lines, the counter's EDGECOUNT lines,
# the saved waveforms). Keys (each present only when measured):
#   meas:    f_max f_nom (Hz) i_max i_nom (A, magnitude) td_max_r td_max_f td_nom_r td_nom_f (s)
#   counter: f_max_cnt f_nom_cnt, n_max_cnt n_nom_cnt (analog crossings inside the counter's window)
#   wave:    i_max_q i_nom_q td_*_wave, drift_nom_pct (f of the window's
#            second half against its first half), i433_q_uA (the charge of one period at
#            nominal bias x R4's target_MHz, 433 MHz: G3's figure by a second method)
#   derived: fmax_MHz fnom_MHz imax_uA inom_uA i433_uA td_*_ps eq1_max_pct eq1_nom_pct
# and "why": the reasons for the figures that are missing.
proc bench::figures {run vdd} {
    variable ncyc; variable tstop; variable t0
    set vmid [expr {$vdd / 2.0}]
    set res [dict get $run results]
    set fg [dict create why {}]
    if {[dict exists $run stopped] && [dict get $run stopped]} {
        dict lappend fg why [lindex [dict get $run errors] 0]
        return $fg
    }
    if {![dict exists $res tran_end] || [dict get $res tran_end] < [sim::seconds $tstop] * (1 - 1e-9)} {
        set e [lindex [dict get $run errors] 0]
        dict lappend fg why "did not converge / too slow: the transient ended early[expr {$e ne "" ? " ($e)" : ""}]"
        return $fg
    }
    foreach k {f_max f_nom td_max_r td_max_f td_nom_r td_nom_f} {
        if {[dict exists $res $k] && [dict get $res $k] > 0} { dict set fg $k [dict get $res $k] }
    }
    foreach k {i_max i_nom} {
        if {[dict exists $res $k]} { dict set fg $k [expr {abs([dict get $res $k])}] }
    }
    foreach {k msg} {
        f_max    "ring at maximum tuning did not oscillate (no rising edges on p0 after T0)"
        f_nom    "ring at nominal bias did not oscillate or ran too slow for the window"
        td_max_r "delay chain at maximum tuning gave no edge through the stage"
        td_nom_r "delay chain at nominal bias gave no edge through the stage"
    } {
        if {![dict exists $fg $k]} { dict lappend fg why $msg }
    }
    # ---- the counter (channel 1: a0, channel 0: b0)
    set log [dict get $run out]
    set text [expr {[file exists $log] ? [sim::slurp $log] : ""}]
    set cnt [edgecount::parse $text]
    foreach {ch mode} {1 max 0 nom} {
        if {[dict exists $cnt $ch]} {
            dict with cnt $ch {
                if {$last > $first} { dict set fg f_${mode}_cnt [expr {($count - 1) / ($last - $first)}] }
                dict set fg cnt_${mode} [list $first $last $count]
            }
        }
    }
    # ---- the waveforms, read in Tcl
    set wf [file join [file dirname $log] wave.txt]
    if {![file exists $wf]} { dict lappend fg why "no waveform file $wf"; return [derive $fg] }
    if {[catch {wave::read $wf} w]} { dict lappend fg why $w; return [derive $fg] }
    # every column read here, to the run's end (wave::read: every value a number)
    set why [wave::need $w $wf {time v(a0) v(b0) v(ca1) v(ca2) v(cb1) v(cb2) i(vdda) i(vddb)} [sim::seconds $tstop] $tstop]
    if {$why ne ""} { dict lappend fg why $why; return [derive $fg] }
    set t [dict get $w time]
    set T0 [sim::seconds $t0]
    foreach {mode node sup chin chout} {max v(a0) i(vdda) v(ca1) v(ca2) nom v(b0) i(vddb) v(cb1) v(cb2)} {
        set xs [wave::crossings $t [dict get $w $node] $vmid rise $T0]
        if {[llength $xs] > $ncyc} {
            set x0 [lindex $xs 0]; set xn [lindex $xs $ncyc]
            set q [expr {abs([wave::integral $t [dict get $w $sup] $x0 $xn])}]
            dict set fg i_${mode}_q [expr {$q / ($xn - $x0)}]
            if {$mode eq "nom"} {
                # G3's second method: the charge of one period x R4's 433 MHz (spec/'s target_MHz);
                # neither meas's current nor its frequency enters it
                dict set fg i433_q_uA [expr {$q / $ncyc * [spec::field R4 target_MHz] * 1e12}]
                set h [expr {$ncyc / 2}]
                set xh [lindex $xs $h]
                set fa [expr {$h / ($xh - $x0)}]
                set fb [expr {($ncyc - $h) / ($xn - $xh)}]
                dict set fg drift_nom_pct [expr {($fb - $fa) / $fa * 100}]
            }
            # The analog rising crossings inside the counter's window (a quarter period of
            # guard each side: the digital stamp lags the crossing by ~1 ps). The counter
            # ignores stamps before T0, so an edge crossing just before T0 (which meas skips)
            # may open its window: accepted only when its first edge is that crossing.
            if {[dict exists $fg cnt_$mode]} {
                lassign [dict get $fg cnt_$mode] cf cl cc
                set per [expr {($xn - $x0) / $ncyc}]
                set all [wave::crossings $t [dict get $w $node] $vmid rise [expr {$T0 - $per}]]
                set n 0
                set prev ""
                foreach x $all {
                    if {$x >= $cf - $per / 4 && $x <= $cl + $per / 4} { incr n }
                    if {$x < $T0} { set prev $x }
                }
                dict set fg n_${mode}_wave $n
                dict set fg first_${mode}_wave [window_first $x0 $prev $T0 $cf $per]
            }
        }
        # stage delays: the first input edge after T0 and the first output edge after it
        set vin [dict get $w $chin]; set vout [dict get $w $chout]
        foreach {edge din dout} {r fall rise f rise fall} {
            set ti [lindex [wave::crossings $t $vin $vmid $din $T0] 0]
            if {$ti eq ""} continue
            set to [lindex [wave::crossings $t $vout $vmid $dout $ti] 0]
            if {$to ne ""} { dict set fg td_${mode}_${edge}_wave [expr {$to - $ti}] }
        }
    }
    return [derive $fg]
}

# The analog edge the counter's window starts on: x0 (meas's first, the first rising crossing
# at or after T0), or prev (the last before T0) when prev lies less than G5's window_periods
# periods before T0 and the counter's first stamp cf as close to prev.
proc bench::window_first {x0 prev T0 cf per} {
    set w [spec::gate G5 window_periods]
    if {$prev ne "" && $T0 - $prev < $w * $per && abs($cf - $prev) < $w * $per} { return $prev }
    return $x0
}

# Figures in the units of the spec rows, from the raw ones.
proc bench::derive {fg} {
    foreach {k s} {f_max 1e-6 f_nom 1e-6 i_max 1e6 i_nom 1e6} {
        if {[dict exists $fg $k]} { dict set fg [dict get {f_max fmax_MHz f_nom fnom_MHz i_max imax_uA i_nom inom_uA} $k] [expr {[dict get $fg $k] * $s}] }
    }
    if {[dict exists $fg i_nom] && [dict exists $fg f_nom]} {
        dict set fg i433_uA [expr {[dict get $fg i_nom] * 1e6 * 433e6 / [dict get $fg f_nom]}]
    }
    foreach mode {max nom} {
        set r td_${mode}_r; set f td_${mode}_f
        foreach k [list $r $f] { if {[dict exists $fg $k]} { dict set fg ${k}_ps [expr {[dict get $fg $k] * 1e12}] } }
        # equation (1): T = 2n x mean(rise, fall delay) = 5 (t_r + t_f)
        if {[dict exists $fg $r] && [dict exists $fg $f] && [dict exists $fg f_$mode]} {
            set T [expr {1.0 / [dict get $fg f_$mode]}]
            dict set fg eq1_${mode}_pct [expr {abs($T - 5 * ([dict get $fg $r] + [dict get $fg $f])) / $T * 100}]
        }
    }
    return $fg
}

# The cross-checks of one condition's figures: a list of
#   {row key figure method1 value1 method2 value2 err_pct}
# err_pct = |value2 - value1| / value1 x 100, or a reason (a string) when a method gave nothing
# or the counter's window is not the meas window (another count of edges, another first edge).
# Rows: G5 frequency (meas vs XSPICE counter), G8 supply current (meas avg vs charge integral of
# the waveform; at nominal bias also G3's current scaled to 433 MHz, the worse of the two), G9
# stage delay (meas vs waveform, the worse of rise and fall).
proc bench::xcheck {cname fg} {
    variable ncyc
    set out {}
    foreach mode {max nom} {
        set key $cname/$mode
        # G5: frequency, and the counter's window is the meas window
        set e [pair $fg f_$mode f_${mode}_cnt]
        if {[string is double -strict $e] && [dict exists $fg n_${mode}_wave]} {
            lassign [dict get $fg cnt_$mode] cf cl cc
            set per [expr {1.0 / [dict get $fg f_$mode]}]
            if {[dict get $fg n_${mode}_wave] != $cc} {
                set e "counter counted $cc edges, the waveform has [dict get $fg n_${mode}_wave] rising crossings in its window"
            } elseif {abs($cf - [dict get $fg first_${mode}_wave]) > [spec::gate G5 window_periods] * $per} {
                set e "counter window starts [format %.3g [expr {($cf - [dict get $fg first_${mode}_wave]) / $per}]] periods off the meas window (G5 window_periods [spec::gate G5 window_periods])"
            }
        } elseif {[string is double -strict $e]} {
            set e "no waveform crossings to check the counter's window against"
        }
        lappend out [list G5 $key "f $mode (Hz)" meas [val $fg f_$mode] "XSPICE counter" [val $fg f_${mode}_cnt] $e]
        # G8: supply current
        lappend out [list G8 $key "I $mode (A)" "meas avg" [val $fg i_$mode] "charge integral (Tcl)" [val $fg i_${mode}_q] \
            [pair $fg i_$mode i_${mode}_q]]
        # G8 at nominal bias also confirms G3's figure: meas's current scaled by 433 MHz / meas's
        # frequency against the charge of one period x 433 MHz (the row keeps the worse)
        if {$mode eq "nom"} {
            lappend out [list G8 $key "I @433 MHz (uA)" "meas avg x 433 MHz / f" [val $fg i433_uA] \
                "charge/period x 433 MHz (Tcl)" [val $fg i433_q_uA] [pair $fg i433_uA i433_q_uA]]
        }
        # G9: stage delays, rise and fall each; the row takes the worse
        foreach edge {r f} {
            lappend out [list G9 $key "td $mode [dict get {r rise f fall} $edge] (s)" meas [val $fg td_${mode}_$edge] \
                "waveform (Tcl)" [val $fg td_${mode}_${edge}_wave] [pair $fg td_${mode}_$edge td_${mode}_${edge}_wave]]
        }
    }
    return $out
}
proc bench::val {fg k} { return [expr {[dict exists $fg $k] ? [dict get $fg $k] : "-"}] }
proc bench::pair {fg a b} {
    foreach k [list $a $b] {
        if {![dict exists $fg $k]} { return "failed: $k not measured" }
    }
    set x [dict get $fg $a]; set y [dict get $fg $b]
    foreach v [list $x $y] { if {![string is double -strict $v]} { return "failed: $v" } }
    if {$x == 0} { return "failed: $a is 0" }
    return [expr {abs($y - $x) / abs($x) * 100}]
}

# Spec rows from a sim::run result whose entries are named after conditions.
# Returns dict {rows {id {key value}} figs {cond figures} xcheck {rows of bench::xcheck}
# errors {cond why}}. A figure that was not measured is "failed" (its reason in errors).
proc bench::ring5_rows {runres} {
    set rows {}; set figs {}; set errs {}; set xc {}
    set fmc {}
    dict for {c r} $runres {
        set fg [figures $r [dict get [spec::condition_of $c] vdd]]
        if {[llength [dict get $fg why]]} { dict set errs $c [join [dict get $fg why] "; "] }
        dict set figs $c $fg
        foreach {id key k} [list G1 $c fmax_MHz G2 $c/max eq1_max_pct G2 $c/nom eq1_nom_pct G3 $c i433_uA] {
            dict set rows $id $key [expr {[dict exists $fg $k] ? [dict get $fg $k] : "failed"}]
        }
        set x [xcheck $c $fg]
        lappend xc {*}$x
        foreach row $x {
            lassign $row id key - - - - - e
            # G9 keeps the worse of rise and fall, G8 at nominal bias the worse of its current
            # and G3's scaled one (a reason beats any number)
            if {[dict exists $rows $id $key]} {
                set old [dict get $rows $id $key]
                if {![string is double -strict $old]} continue
                if {[string is double -strict $e] && $e <= $old} continue
            }
            dict set rows $id $key $e
        }
    }
    # G4: frequency spread over the mismatch seeds of group mc, on meas and on the counter
    set mcs [dict get [spec::condition_of mc] group]
    if {[llength [lmap m $mcs {expr {[dict exists $figs $m] ? $m : [continue]}}]] == [llength $mcs]} {
        foreach mode {max nom} {
            foreach {src k} [list meas f_$mode cnt f_${mode}_cnt] {
                set xs [lmap m $mcs {expr {[dict exists $figs $m $k] ? [dict get $figs $m $k] : "failed"}}]
                dict set g4 $src [expr {"failed" in $xs ? "failed" : [spread $xs]}]
            }
            dict set rows G4 mc/$mode [dict get $g4 meas]
            lappend xc [list G4 mc/$mode "sigma/mean f $mode (%)" meas [dict get $g4 meas] \
                "XSPICE counter" [dict get $g4 cnt] [pair $g4 meas cnt]]
        }
    }
    return [dict create rows $rows figs $figs xcheck $xc errors $errs]
}

# The cross-checks no spec row judges (G4's sigma by the counter, within G4's xcheck_pct): a list
# of failures.
proc bench::xcheck_misses {xc} {
    set lim [spec::gate G4 xcheck_pct]
    set bad {}
    foreach x $xc {
        lassign $x id key what m1 v1 m2 v2 e
        if {$id ne "G4"} continue
        if {![string is double -strict $e] || [catch {expr {$e > $lim}} over] || $over} {
            lappend bad "$id $key $what: $m2 [fmt $v2] vs $m1 [fmt $v1], [fmt $e] % apart (limit $lim %, G4 field xcheck_pct)"
        }
    }
    return $bad
}

# sigma/mean in percent (sample sigma).
proc bench::spread {xs} {
    set n [llength $xs]
    set m [expr {[tcl::mathop::+ {*}$xs]/double($n)}]
    set s 0.0
    foreach x $xs { set s [expr {$s + ($x-$m)**2}] }
    return [expr {sqrt($s/($n-1))/$m*100}]
}

# A figure for a table: 4 significant digits, or the text as it is.
proc bench::fmt {v} { if {[string is double -strict $v]} { return [format %.4g $v] }; return $v }
