#!/usr/bin/env tclsh
# test_core_math: the core benches' readers on known inputs (no simulation).
#  1. phase_stats on synthetic crossings: ideal phases give 0; one phase late by d degrees
#     gives +d on the gap before it and -d after it (sense and edge), quadrature likewise;
#     the period is the one built in (a factor 2 is caught); wrong order is named.
#  2. worst: the signed value of largest magnitude (a min is not reported as the max).
#  3. lock: periods to lock on synthetic start-ups; a state that never locks is named.
#  4. pass_figures end to end on a fake run folder (printed crossings + a waveform file):
#     C3 (meas vs Tcl DNL) and C4 (charge vs meas) just past and just inside their limits.
#  5. rows: R2, R3, R5, C1 judged just past / just inside the limits of spec/spec.tcl, at each
#     of their keys (schematic and extracted: tt/pex-tt, mc/pex-mc, the pex corners).
#  6. the plan of each netlist kind (corners, group and seeds, the seeds' bias corner, R5's
#     condition) is spec/'s keys of that kind; an extracted corner's schematic twin.
#  7. the sign-off dict judged by C5/C6/R6 (a DRC count of 1, a failed LVS, a missing figure
#     fail); a listed row's keys at conditions its reason does not name still gate.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $root cells core bench core.tcl]
proc near {a b tol} { expr {[string is double -strict $a] && abs($a - $b) <= $tol} }

# Synthetic falling crossings: ncyc+3 periods of T from t0; phase k at k/20 T plus off(k) deg.
proc synth {T t0 n {off {}}} {
    set xs {}
    for {set k 0} {$k < 20} {incr k} {
        set d [expr {[dict exists $off $k] ? [dict get $off $k] : 0.0}]
        set l {}
        for {set j 0} {$j < $n} {incr j} { lappend l [expr {$t0 + ($j + ($k + $d / 18.0) / 20.0) * $T}] }
        dict set xs $k $l
    }
    return $xs
}
set T 2.3e-9
set st [corebench::phase_stats [synth $T 10e-9 16] 10e-9 12]
result "ideal phases: DNL 0" [expr {[tcl::mathfunc::max {*}[lmap x [dict get $st dnl] {expr {abs($x)}}]] < 1e-9}] [dict get $st dnl]
result "ideal phases: quadrature 0" [expr {[tcl::mathfunc::max {*}[lmap x [dict get $st quad] {expr {abs($x)}}]] < 1e-9}] [dict get $st quad]
result "period read back" [near [dict get $st T] $T 1e-18] [dict get $st T]
set st [corebench::phase_stats [synth $T 10e-9 16 {7 0.5}] 10e-9 12]
set dnl [dict get $st dnl]; set q [dict get $st quad]
result "p7 late by 0.5 deg: gap 6-7 is +0.5" [near [lindex $dnl 6] 0.5 1e-6] [lindex $dnl 6]
result "p7 late by 0.5 deg: gap 7-8 is -0.5" [near [lindex $dnl 7] -0.5 1e-6] [lindex $dnl 7]
result "p7 late by 0.5 deg: other gaps 0" [expr {[tcl::mathfunc::max {*}[lmap x [lreplace $dnl 6 7] {expr {abs($x)}}]] < 1e-6}] $dnl
result "p7 late by 0.5 deg: pair 2-7 +0.5, pair 7-12 -0.5" [expr {[near [lindex $q 2] 0.5 1e-6] && [near [lindex $q 7] -0.5 1e-6]}] $q
lassign [corebench::stats {1.0 2.0 4.0}] smax smean ssig
result "stats: max 4, mean 7/3, sample sigma sqrt(7/3)" [expr {$smax == 4.0 && [near $smean [expr {7/3.0}] 1e-12] && [near $ssig [expr {sqrt(7/3.0)}] 1e-12]}] "$smax $smean $ssig"
result "stats of nothing: dashes, no error" [expr {[corebench::stats {}] eq {- - -}}] [corebench::stats {}]
result "worst is the signed largest magnitude" [expr {[corebench::worst {0.1 -0.5 0.3}] == -0.5}] [corebench::worst {0.1 -0.5 0.3}]
set st [corebench::phase_stats [synth $T 10e-9 16 {3 20}] 10e-9 12]
result "p3 moved past p4: order wrong, named" [expr {[dict exists $st why] && [string match "*p4*" [dict get $st why]]}] $st
set st [corebench::phase_stats [synth $T 10e-9 8] 10e-9 12]
result "too few periods: named, no figure" [expr {[dict exists $st why] && ![dict exists $st dnl]}] $st

# ---- lock: the first 5 periods out of limit (p9 late by 3 deg), locked after
proc synth_su {T n bad {dd 3.0}} {
    set xs {}
    for {set k 0} {$k < 20} {incr k} {
        set l {}
        for {set j 0} {$j < $n} {incr j} {
            set d [expr {$j < $bad && $k == 9 ? $dd : 0.0}]
            lappend l [expr {($j + 0.3 + ($k + $d / 18.0) / 20.0) * $T}]
        }
        dict set xs $k $l
    }
    return $xs
}
set lim [spec::field R2 limit]
set m [corebench::lock [synth_su $T 28 5] $lim]
# p0's falling edges at (j + 0.3) T: the first locked period is j = 5 (edges 5 .. 6), it ends
# at 6.3 T: 6.3 periods from t=0
result "lock after 5 bad periods: 6.3 periods" [expr {[dict exists $m cycles] && [near [dict get $m cycles] 6.3 1e-6]}] $m
set m [corebench::lock [synth_su $T 28 5 [expr {$lim * 0.999}]] $lim]
# every period locked: the first one ends at 1.3 T
result "a gap just inside R2's limit counts as locked (1.3 periods)" [expr {[dict exists $m cycles] && [near [dict get $m cycles] 1.3 1e-6]}] $m
set m [corebench::lock [synth_su $T 28 28] $lim]
result "never locked: named with the period and the gap" [expr {[dict exists $m why] && [string match "*never locked*p8-p9*" [dict get $m why]]}] $m

# ---- rows: R5 just past / inside its limit at each of its keys (schematic tt ss ff, extracted
# pex-tt pex-ss pex-ff), a failing state named
set R5 [spec::field R5 limit]
foreach su [spec::keys R5] {
    foreach {v ok} [list [expr {$R5 * 1.001}] 0 [expr {$R5 * 0.999}] 1 $R5 1] {
        set r [corebench::rows {} {} [dict create $su [dict create s1 [dict create why {} cycles 3.0 cycles_w 3.0] s2 [dict create why {} cycles $v cycles_w $v]]]]
        result "R5 at $su, $v periods: [expr {$ok ? {met} : {missed}}]" [expr {[spec::ok R5 [dict get $r rows R5 $su] $su] == $ok && [dict keys [dict get $r rows R5]] eq [list $su]}] [dict get $r rows R5]
    }
    set r [corebench::rows {} {} [dict create $su [dict create s1 [dict create why {} cycles 3.0 cycles_w 3.0] bad [dict create why {{never locked in 24.0 periods (period 24: p3 has 2 falling edges in the period)}}]]]]
    result "R5 at $su with a state that never locks fails, naming it" [expr {![spec::ok R5 [dict get $r rows R5 $su] $su] && [string match "*bad: never locked*" [dict get $r rows R5 $su]]}] [dict get $r rows R5 $su]
}
# the start states each of R5's conditions runs: every state of corebench::states at tt (22:
# 8 seeded random, all-low, all-high, 4 wrong-order, 2 alternating-index, 6 wrong inter-ring
# modes), elsewhere the six of su_few and the six wrong-mode states, each a state
# corebench::states knows (the deck writer skips a name it does not know)
set allst [dict keys [corebench::states 1.8 schematic]]
result "corebench::states: 22 start states" [expr {[llength $allst] == 22}] [llength $allst]
set modes [dict keys [corebench::mode_states 1.8]]
result "corebench::mode_states: 6 (d = 108, 198, 288 at offsets 90 and 45)" \
    [expr {$modes eq {mode108_o90 mode108_o45 mode198_o90 mode198_o45 mode288_o90 mode288_o45}}] $modes
foreach su [lmap k [spec::keys R5] {spec::base $k}] {
    set only [corebench::su_states $su]
    if {$su eq "tt"} {
        result "R5 at tt runs every start state" [expr {$only eq {}}] $only
    } else {
        result "R5 at $su runs the four farthest-from-mode states (all-low, all-high, reverse, 90-degree steps), the two alternating-index ones and the six wrong-mode ones, each known" \
            [expr {[lsort $only] eq [lsort [concat {all-high all-low alt-even alt-odd reverse step90} $modes]] && [llength [lmap s $only {expr {$s in $allst ? $s : [continue]}}]] == 12}] $only
    }
}
# issue 22's case (tests/fixtures/c-r5-modes/states.txt, copied unchanged): its states of the wrong
# inter-ring modes (d = 108, 198, 288; p_k = VDD when (o - k d) mod 360 < 180, the internal nodes
# not set) are states R5 runs at each of its conditions, phase for phase at that condition's VDD,
# on either netlist kind, with no internal node set. The steps are read off each state's phases
# here (which of the four modes' steps give the pattern at some integer offset), not from its
# name: at every condition each of 108, 198 and 288 must be run from at least two different
# patterns.
proc pattern {d o} {
    set p {}
    for {set k 0} {$k < 20} {incr k} { lappend p [expr {(($o - $k * $d) % 360 + 360) % 360 < 180 ? 1 : 0}] }
    return $p
}
# the steps d of the four modes (18, 108, 198, 288) of which the 0/1 phase pattern p is a square
# state at some integer offset
proc steps_of {p} {
    set ds {}
    foreach d {18 108 198 288} {
        for {set o 0} {$o < 360} {incr o} {
            if {[pattern $d $o] eq $p} { lappend ds $d; break }
        }
    }
    return $ds
}
result "steps_of: a 108-degree pattern is read as 108 and no other wrong mode; all-high as none of them" \
    [expr {108 in [steps_of [pattern 108 90]] && 198 ni [steps_of [pattern 108 90]] && 288 ni [steps_of [pattern 108 90]] && 18 ni [steps_of [pattern 108 90]] \
           && [steps_of [lrepeat 20 1]] eq {}}] [steps_of [pattern 108 90]]
# the wrong modes of {108 198 288} that fewer than two different phase patterns among the states
# run (names, of the dict st) at VDD vdd are read as
proc too_few {st run vdd} {
    set seen {}
    foreach name $run {
        set s [dict get $st $name]
        set p {}
        for {set k 0} {$k < 20} {incr k} {
            if {![dict exists $s p$k]} { set p {}; break }
            lappend p [expr {[dict get $s p$k] == $vdd ? 1 : ([dict get $s p$k] == 0 ? 0 : "x")}]
        }
        if {![llength $p] || "x" in $p} continue
        foreach d [steps_of $p] { if {$d in {108 198 288}} { dict lappend seen $d $p } }
    }
    return [lmap d {108 198 288} {expr {[dict exists $seen $d] && [llength [lsort -unique [dict get $seen $d]]] >= 2 ? [continue] : $d}}]
}
set case {}
foreach line [split [sim::slurp [file join $root tests fixtures c-r5-modes states.txt]] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    set w [regexp -all -inline {\S+} $line]
    if {![regexp {^mode(\d+)_o(\d+)$} [lindex $w 0] -> d o] || [llength $w] != 21} {
        result "case states.txt: line '$line' read" 0 "not: name mode<d>_o<o> and 20 values"
        continue
    }
    result "case [lindex $w 0]: the line is the case's formula (p_k high when ($o - $d k) mod 360 < 180)" [expr {[lrange $w 1 end] eq [pattern $d $o]}] [lrange $w 1 end]
    dict set case [lindex $w 0] [dict create d $d p [lrange $w 1 end]]
}
result "case states.txt: 8 states read (d = 18, 108, 198, 288 at two offsets each)" [expr {[dict size $case] == 8}] [dict keys $case]
foreach su [lmap k [spec::keys R5] {spec::base $k}] {
    set c [spec::condition_of $su]
    set vdd [dict get $c vdd]
    set st [corebench::states $vdd [dict get $c netlist]]
    set only [corebench::su_states $su]
    set run [expr {$only eq {} ? [dict keys $st] : $only}]
    set bad {}
    dict for {name cs} $case {
        if {[dict get $cs d] == 18} continue
        if {$name ni $run || ![dict exists $st $name]} { lappend bad "$name not run"; continue }
        set s [dict get $st $name]
        set want [dict create]
        foreach k [lsearch -all [lrepeat 20 x] x] b [dict get $cs p] { dict set want p$k [expr {$b ? $vdd : 0.0}] }
        if {[dict size $s] != 20 || [lsort -stride 2 $s] ne [lsort -stride 2 $want]} { lappend bad "$name: [dict size $s] nodes, not the case's phases at $vdd V" }
    }
    result "R5 at $su ([dict get $c netlist], $vdd V) runs the case's six wrong-mode states, phase for phase, no internal node set" [expr {![llength $bad]}] $bad
    set few [too_few $st $run $vdd]
    result "R5 at $su runs each wrong mode (d = 108, 198, 288) from two or more different phase patterns" [expr {![llength $few]}] "too few: $few"
    if {$su eq "ss"} {
        # controls: one state fewer leaves its mode with one pattern; the same pattern twice counts once
        set few [too_few $st [lsearch -all -inline -not -exact $run mode198_o45] $vdd]
        result "control: R5's states at ss without mode198_o45 run d = 198 from one pattern only" [expr {$few eq {198}}] $few
        dict set st twin [dict get $st mode288_o90]
        set few [too_few $st [lreplace $run [lsearch -exact $run mode288_o45] [lsearch -exact $run mode288_o45] twin] $vdd]
        result "control: mode288_o45 replaced by a copy of mode288_o90 leaves d = 288 one pattern" [expr {$few eq {288}}] $few
    }
}
# both kinds at once: each key judged on its own states (a late state at pex-tt misses pex-tt only)
set r [corebench::rows {} {} [dict create tt [dict create s1 [dict create why {} cycles 3.0 cycles_w 3.0]] \
    pex-tt [dict create s1 [dict create why {} cycles [expr {$R5 * 1.001}] cycles_w [expr {$R5 * 1.001}]]]]]
result "R5: tt's and pex-tt's states judged apart (tt met, pex-tt missed)" \
    [expr {[spec::ok R5 [dict get $r rows R5 tt] tt] && ![spec::ok R5 [dict get $r rows R5 pex-tt] pex-tt]}] [dict get $r rows R5]
# R2/R3: worst over the seeds of each group R2 is judged at (mc, pex-mc); one seed just past
foreach {id k} {R2 worst_dnl_f_meas R3 worst_quad_f_meas} {
    set lim [spec::field $id limit]
    foreach g [spec::keys $id] {
        # the report key (mc50) is read from make mc's report: section 8 below
        if {[dict exists [spec::condition_of $g] report]} continue
        set mem [dict get [spec::condition_of $g] group]
        foreach {v ok} [list [expr {-$lim * 1.001}] 0 [expr {$lim * 1.001}] 0 [expr {-$lim * 0.999}] 1] {
            set mcs {}
            foreach m $mem { dict set mcs $m [dict create why {} $k 0.2] }
            dict set mcs [lindex $mem 1] $k $v
            set r [corebench::rows {} $mcs {}]
            result "$id at $g with one seed at $v: [expr {$ok ? {met} : {missed}}]" \
                [expr {[spec::ok $id [dict get $r rows $id $g] $g] == $ok && [dict keys [dict get $r rows $id]] eq [list $g]}] [dict get $r rows $id]
        }
        set mcs {}
        foreach m [lrange $mem 1 end] { dict set mcs $m [dict create why {} $k 0.2] }
        set r [corebench::rows {} $mcs {}]
        result "$id at $g with seed [lindex $mem 0] missing fails, naming it" \
            [expr {![spec::ok $id [dict get $r rows $id $g] $g] && [string match "*[lindex $mem 0]*not measured*" [dict get $r rows $id $g]]}] [dict get $r rows $id $g]
    }
}
# C1: the worst falling DNL magnitude of a corner, on either kind (a run at 433 MHz: itotal_uA
# is set only then)
set lim [spec::field C1 limit]
foreach c [lmap k [spec::keys C1] {spec::base $k}] {
    foreach {v ok} [list [expr {-$lim * 1.001}] 0 [expr {$lim * 0.999}] 1] {
        set r [corebench::rows [dict create $c [dict create why {} worst_dnl_f_meas $v itotal_uA 200]] {} {}]
        result "C1 at $c, $v deg: [expr {$ok ? {met} : {missed}}]" [expr {[spec::ok C1 [dict get $r rows C1 $c/f433] $c/f433] == $ok}] [dict get $r rows C1 $c/f433]
    }
    # the same DNL measured off 433 MHz (no itotal_uA: the search missed or did not run) judges
    # nothing at the f433 keys: C1, C3 and C4 fail with the reason
    set r [corebench::rows [dict create $c [dict create why {{maximum tuning gives 371.2 MHz, below 433 MHz}} worst_dnl_f_meas 0.1 xdiff_deg 0 charge_pct 0]] {} {}]
    foreach id {C1 C3 C4} {
        result "$id at $c off 433 MHz fails, naming why" \
            [expr {![spec::ok $id [dict get $r rows $id $c/f433] $c/f433] && [string match "*no run at 433 MHz*371.2 MHz*" [dict get $r rows $id $c/f433]]}] [dict get $r rows $id $c/f433]
    }
}

# ---- the plan of each netlist kind is spec/'s keys of that kind
foreach kind {schematic extracted} {
    set p [corebench::plan $kind]
    set want {}
    foreach id {R1 R4 C1 C2 C3 C4} { foreach k [spec::keys $id $kind] { if {[string match */max $k] || [string match */f433 $k]} { lappend want [spec::base $k] } } }
    set want [lsort -unique $want]
    result "$kind plan: the corners are those of its max/f433 keys ($want)" [expr {[lsort [dict get $p corners]] eq $want}] [dict get $p corners]
    set g [lmap k [spec::keys R2 $kind] {expr {[dict exists [spec::condition_of $k] group] ? $k : [continue]}}]
    result "$kind plan: the group is R2's ($g), its seeds spec/'s" [expr {[llength $g] == 1 && [dict get $p group] eq $g && [dict get $p seeds] eq [lmap m [dict get [spec::condition_of $g] group] {dict get [spec::condition_of $m] seed}]}] $p
    # a report key of R2 (mc50: make mc's 50 seeds) is never in the plan's decks (its own command runs it)
    set reps [lmap k [spec::keys R2 $kind] {expr {[dict exists [spec::condition_of $k] report] ? $k : [continue]}}]
    result "$kind plan: no seeds of R2's report keys ([expr {[llength $reps] ? $reps : "none"}]): [llength [dict get $p seeds]] seeds, none of them a report condition" \
        [expr {[llength [dict get $p seeds]] <= 5 && [lsearch -exact [concat [dict get $p members] [dict get $p corners]] mc50] < 0}] $p
    set n [spec::condition_of [dict get $p nominal]]
    set m0 [spec::condition_of [lindex [dict get $p members] 0]]
    result "$kind plan: the seeds' bias corner [dict get $p nominal] is their condition without mismatch" \
        [expr {"[dict get $n section]_mm" eq [dict get $m0 section] && [dict get $n vdd] == [dict get $m0 vdd] && [dict get $n temp] == [dict get $m0 temp] && ![dict exists $n seed]}] $p
    result "$kind plan: start-up at R5's key of the kind" [expr {[dict get $p startup] eq [spec::keys R5 $kind]}] $p
}
foreach c [dict get [corebench::plan extracted] corners] {
    set t [corebench::twin $c]
    set a [spec::condition_of $c]; set b [expr {$t eq "" ? {} : [spec::condition_of $t]}]
    result "the schematic twin of $c ($t): same section, VDD, temperature" [expr {$t ne "" && [dict get $b netlist] eq "schematic" && [dict get $a section] eq [dict get $b section] && [dict get $a vdd] == [dict get $b vdd] && [dict get $a temp] == [dict get $b temp]}] $t
}
result "the twin of a seeded extracted condition is the seeded schematic one (pex-mc3 -> mc3)" [expr {[corebench::twin pex-mc3] eq "mc3"}] [corebench::twin pex-mc3]

# ---- the sign-off dict judged by C5, C6, R6 (the core layout's sign-off; the fields of
# lib/signoff.tcl's signoff.txt); a DRC count of 1 or a failed LVS fails, 0 and a pass meet
set so {drc_count 0 drc_style drc(full) klayout_drc_items 0 lvs_pass 1 cell_area_um2 1279.84}
set m [corebench::signoff_rows $so]
set ok 1
foreach {id k} {C5 drc(full) C5 klayout C6 netgen R6 layout} { if {![spec::ok $id [dict get $m $id $k] $k]} { set ok 0 } }
result "sign-off: DRC 0, KLayout 0, LVS pass, 1280 um^2 meet C5, C6, R6" $ok $m
foreach {f v id k} {drc_count 1 C5 drc(full) drc_style drc(fast) C5 drc(full) klayout_drc_items 1 C5 klayout lvs_pass 0 C6 netgen cell_area_um2 3003 R6 layout} {
    set m [corebench::signoff_rows [dict replace $so $f $v]]
    result "sign-off: $f $v fails $id at $k" [expr {![spec::ok $id [dict get $m $id $k] $k]}] [dict get $m $id $k]
}
foreach f {drc_count drc_style klayout_drc_items lvs_pass cell_area_um2} {
    set m [corebench::signoff_rows [dict remove $so $f]]
    set bad [lmap {id kv} $m {expr {[lsearch -glob [dict values $kv] "failed: *"] >= 0 ? $id : [continue]}}]
    result "sign-off without $f: that figure fails with a reason" [expr {[llength $bad] == 1}] $m
}
result "sign-off: an LVS verdict that is no 0/1 fails C6" [expr {![spec::ok C6 [dict get [corebench::signoff_rows [dict replace $so lvs_pass yes]] C6 netgen] netgen]}] ""

# ---- listed rows: a row is listed for the conditions its reason names; its other keys still
# gate; against unmet lists the test writes
set tmpl [file join $root build test_core_math]
file mkdir $tmpl
set ul [file join $tmpl unmet.txt]
set f [open $ul w]; puts $f "R1 extracted pex-tt: too slow (a reason naming one condition)"; close $f
set lim [spec::field R1 limit]
set meas [dict create R1 [dict create tt/max [expr {$lim * 0.999}] ss/max 700]]
set bad [corebench::listed_misses $meas $ul]
result "listed R1 with tt/max just past its limit: missed (named)" [expr {[llength $bad] == 1 && [string match "R1 misses at tt/max *" [lindex $bad 0]]}] $bad
set meas [dict create R1 [dict create tt/max [expr {$lim * 1.001}] ss/max 700 pex-tt/max [expr {$lim * 0.999}]]]
set bad [corebench::listed_misses $meas $ul]
result "listed R1: tt/max just inside passes, a miss at the condition the reason names (pex-tt) is what it is listed for" [expr {![llength $bad]}] $bad
set meas [dict create R1 [dict create tt/max [expr {$lim * 1.001}] pex-ss/max [expr {$lim * 0.999}]]]
set bad [corebench::listed_misses $meas $ul]
result "listed R1: an extracted miss at a condition the reason does not name (pex-ss) gates" [expr {[llength $bad] == 1 && [string match "R1 misses at pex-ss/max *" [lindex $bad 0]]}] $bad
set f [open $ul w]; puts $f "R1 extracted pex-tt-like text, pex-ttx and (pex-ss): pex-ff"; close $f
set meas [dict create R1 [dict create pex-tt/max 1 pex-ss/max 1 pex-ff/max 1]]
set bad [corebench::listed_misses $meas $ul]
result "listed R1: whole words only (pex-tt-like and pex-ttx do not name pex-tt; (pex-ss) and pex-ff do)" [expr {[llength $bad] == 1 && [string match "R1 misses at pex-tt/max *" [lindex $bad 0]]}] $bad
set f [open $ul w]; puts $f "R1 extracted pex-tt"; close $f
set meas [dict create R1 [dict create tt/max "failed: no oscillation"]]
result "listed R1: a failed figure at an unnamed condition is a miss" [expr {[llength [corebench::listed_misses $meas $ul]] == 1}] [corebench::listed_misses $meas $ul]
set f [open $ul w]; puts $f "# nothing listed"; close $f
result "an unlisted row is left to the spec report" [expr {![llength [corebench::listed_misses [dict create R1 [dict create tt/max 1]] $ul]]}] ""

# ---- pass_figures end to end on a fake run: triangle waves crossing VDD/2 at known times,
# the "meas" crossings printed with an offset on p5 (deg), i(vdd) constant
proc fake_run {dir off_deg icore_meas} {
    file mkdir $dir
    set T 2.3e-9; set vdd 1.8; set t0 [sim::seconds $corebench::t0_l]
    set nper [expr {int([sim::seconds $corebench::tstop_l] / $T) + 1}]
    # waveform: every phase a triangle (0 at its rising crossing - T/4, VDD at + T/4 ...), sampled
    # every 5 ps; crossing times of phase k: falling at (j + k/20) T, rising at (j + k/20 + 0.5) T
    set f [open [file join $dir wave_fin.txt] w]
    puts $f "time [join [lmap k [corebench::names] {expr {"v($k)"}}]] i(vdd) i(vbia)"
    set tend [sim::seconds $corebench::tstop_l]
    for {set t 0.0} {$t <= $tend + 1e-15} {set t [expr {$t + 5e-12}]} {
        set row [list $t]
        for {set k 0} {$k < 20} {incr k} {
            set ph [expr {fmod($t / $T - $k / 20.0 + 100.0, 1.0)}]
            # falls through VDD/2 at ph = 0, rises through it at ph = 0.5
            set v [expr {$ph < 0.5 ? $vdd / 2 * (1 - 4 * min($ph, 0.25) + 4 * max($ph - 0.25, 0)) : $vdd / 2 * (1 + 4 * min($ph - 0.5, 0.25) - 4 * max($ph - 0.75, 0))}]
            lappend row $v
        }
        lappend row -160e-6 -4.6e-6
        puts $f $row
    }
    close $f
    set log [file join $dir ng.out]
    set f [open $log w]
    foreach {e base} {f 0.0 r 0.5} {
        for {set k 0} {$k < 20} {incr k} {
            set d [expr {$k == 5 ? $off_deg : 0.0}]
            set j 1
            for {set n 0} {$n < $nper + 1} {incr n} {
                set x [expr {($n + $base + ($k + $d / 18.0) / 20.0) * $T}]
                if {$x < $t0 || $x > $tend} continue
                puts $f "fin_c$e${k}_$j = [format %.12e $x]"
                incr j
            }
        }
    }
    set x0 [expr {ceil($t0 / $T) * $T}]
    puts $f "RESULT fin_end $tend\nRESULT fin_span [expr {$corebench::ncyc_l * $T}]\nRESULT fin_t1 $x0"
    puts $f "RESULT fin_icore [expr {-$icore_meas}]\nRESULT fin_ibias_branches -4.6e-06\nRESULT fin_ib 2.3e-06"
    close $f
    return [dict create rc 0 results [sim::parse [sim::slurp $log]] errors {} stopped 0 out $log]
}
set tmp [file join $root build test_core_math]
file delete -force $tmp
set lim [spec::field C3 limit]
foreach {off ok} [list [expr {$lim * 1.1}] 0 [expr {$lim * 0.9}] 1] {
    set fg [corebench::pass_figures [fake_run [file join $tmp c3_$ok] $off 160e-6] fin 1.8]
    result "C3: meas crossings of p5 off by $off deg: [expr {$ok ? {met} : {missed}}]" \
        [expr {[spec::ok C3 [dict get $fg xdiff_deg] tt/f433] == $ok && [near [dict get $fg xdiff_deg] $off 0.002]}] "xdiff [dict get $fg xdiff_deg]; why [dict get $fg why]"
}
result "C3 fake run: Tcl DNL of the triangles is 0 (both edges)" \
    [expr {abs([dict get $fg worst_dnl_f_wave]) < 1e-3 && abs([dict get $fg worst_dnl_r_wave]) < 1e-3}] "[dict get $fg worst_dnl_f_wave] [dict get $fg worst_dnl_r_wave]"
result "C3 fake run: f by Tcl is 1/T" [near [dict get $fg f_w_MHz] [expr {1e-6 / 2.3e-9}] 0.01] [dict get $fg f_w_MHz]
set lim [spec::field C4 limit]
# charge_pct is relative to meas: meas = q / (1 - x) puts it at x
foreach {fac ok} [list [expr {1 / (1 - $lim / 100.0 * 1.01)}] 0 [expr {1 / (1 - $lim / 100.0 * 0.99)}] 1] {
    set fg [corebench::pass_figures [fake_run [file join $tmp c4_$ok] 0 [expr {160e-6 * $fac}]] fin 1.8]
    result "C4: meas current x $fac against the charge: [expr {$ok ? {met} : {missed}}]" \
        [expr {[spec::ok C4 [dict get $fg charge_pct] tt/f433] == $ok}] "charge_pct [dict get $fg charge_pct]"
}
result "C4 fake run: charge integral reads the 160 uA" [near [dict get $fg i_core_q_uA] 160 1e-6] [dict get $fg i_core_q_uA]

# ---- C2 end to end: corner_figures on a fake final run and a fake maximum-tuning log whose
# counter window is off from meas by a known fraction, or starts a period late
proc fake_max {dir f_meas f_cnt {shift 0}} {
    file mkdir $dir
    set n $corebench::ncyc_max
    set t1 5.1e-9
    set c1 [expr {$t1 + $shift / $f_meas}]
    set log [file join $dir ngspice.out]
    set fh [open $log w]
    puts $fh "RESULT max_end [sim::seconds $corebench::tstop_max]\nRESULT max_span [expr {$n / $f_meas}]\nRESULT max_t1 $t1\nRESULT max_i -0.0004"
    puts $fh "EDGECOUNT ch=0 first=[format %.9e $c1] last=[format %.9e [expr {$c1 + $n / $f_cnt}]] count=[expr {$n + 1}] skip=0 t0=5.000000e-09"
    close $fh
    return [dict create rc 0 results [sim::parse [sim::slurp $log]] errors {} stopped 0 out $log]
}
set lim [spec::field C2 limit]
set main [fake_run [file join $tmp c2main] 0 160e-6]
foreach {fc ok} [list [expr {1e9 * (1 + $lim / 100.0 * 1.001)}] 0 [expr {1e9 * (1 - $lim / 100.0 * 1.001)}] 0 [expr {1e9 * (1 + $lim / 100.0 * 0.999)}] 1] {
    set fg [corebench::corner_figures $main [fake_max [file join $tmp c2max] 1e9 $fc] tt]
    result "C2: counter at [format %.7g [expr {$fc / 1e6}]] MHz against meas 1000: [expr {$ok ? {met} : {missed}}]" \
        [expr {[spec::ok C2 [dict get $fg cnt_pct] tt/max] == $ok}] "cnt_pct [dict get $fg cnt_pct]"
}
set fg [corebench::corner_figures $main [fake_max [file join $tmp c2max] 1e9 1e9 1] tt]
result "C2: a counter window one period late fails, named" \
    [expr {![spec::ok C2 [dict get $fg cnt_pct] tt/max] && [string match "*window*" [dict get $fg cnt_pct]]}] "cnt_pct [dict get $fg cnt_pct]"
result "R1 read from the maximum-tuning run (1000 MHz)" [near [dict get $fg fmax_MHz] 1000 1e-6] [dict get $fg fmax_MHz]
result "R4 of the fake run: core + bias branches + spec's reserve" \
    [expr {[dict exists $fg itotal_uA] && [near [dict get $fg itotal_uA] [expr {160 + 4.6 + [spec::field R4 reserve]}] 1e-6]}] \
    "[expr {[dict exists $fg itotal_uA] ? [dict get $fg itotal_uA] : [dict get $fg why]}]"

# ---- the netlist's phase map (the datasheet's table is this): every phase on one ring node,
# ring node j+1 is 12 phases (216 deg) after node j, and each pair p_k, p_(k+1) has exactly two
# couplers, gated by p_(k+4) and p_(k+5)
proc map_problems {net} {
    set bad {}
    set rows [corebench::phase_map $net]
    set at {}
    foreach row $rows { lassign $row p r j; dict set at $r,$j [string range $p 1 end] }
    for {set r 0} {$r < 4} {incr r} {
        for {set j 0} {$j < 5} {incr j} {
            set a [dict get $at $r,$j]; set b [dict get $at $r,[expr {($j + 1) % 5}]]
            if {($b - $a + 20) % 20 != 12} { lappend bad "ring XR$r node [expr {$j + 1}] is p$b, 12 phases after p$a expected" }
        }
    }
    set gates {}
    foreach row $rows {
        foreach c [lindex $row 4] {
            regexp {^(\S+) \(p(\d+)-p(\d+), gate p(\d+)\)$} $c -> name a b g
            set lo [expr {(($b - $a + 20) % 20) == 1 ? $a : $b}]
            dict set gates $lo $name $g
        }
    }
    for {set k 0} {$k < 20} {incr k} {
        set want [lsort -integer [list [expr {($k + 4) % 20}] [expr {($k + 5) % 20}]]]
        set got [expr {[dict exists $gates $k] ? [lsort -integer [dict values [dict get $gates $k]]] : {}}]
        if {$got ne $want} { lappend bad "pair p$k-p[expr {($k + 1) % 20}]: gates $got, want $want" }
    }
    return $bad
}
set net [file join $root cells core core.spice]
set bad [map_problems $net]
result "core.spice: phase map (rings 12 phases a node, two couplers a pair gated k+4 and k+5)" [expr {![llength $bad]}] $bad
set tmp2 [file join $root build test_core_math]
file mkdir $tmp2
set f [open [file join $tmp2 gate_k3.spice] w]
puts -nonewline $f [regsub -line {^XCU7 p7 p11 p8 } [sim::expand $net] {XCU7 p7 p10 p8 }]
close $f
set bad [map_problems [file join $tmp2 gate_k3.spice]]
result "a coupler gated by p(k+3) is caught by the map check" [expr {[llength $bad] == 1 && [string match "pair p7-p8*" [lindex $bad 0]]}] $bad
set rows [corebench::phase_map $net]
set sheet [file join $root cells core README.md]
if {[file exists $sheet]} {
    result "the datasheet's phase-map table is the netlist's" [expr {[string first [corebench::phase_map_md $net] [sim::slurp $sheet]] >= 0}] \
        "regenerate it: tclsh -c corebench::phase_map_md (cells/core/README.md)"
} else { result "cells/core/README.md exists" 0 "no datasheet" }

# ---- 8. the full Monte Carlo's report (spec condition mc50, kind report: make mc writes the
# committed cells/core/mc-report.md; the datasheet runs make mc's command again, takes R2/R3 at
# mc50 from that run and holds the committed report against it: mcrep::rows). On reports this
# test writes (build/test_core_math/mc): a good block reads; a missing file, no block, a garbled
# number, a missing field, a stale hash, other seeds, a worst that is not its seeds' each fail
# with one line naming it. The datasheet's rows: such a committed report is a failure while the
# figures are the run's; such a report from the run is a failed figure AND a failure; a run that
# failed or did not run likewise (never a pass or a skip, whatever the unmet list says); a
# committed report whose figures are not the run's, or whose stamp names a commit that does not
# hold its inputs, is a failure. (tests/test_mcreport.tcl holds the real reports against real runs.)
source [file join $root cells core bench mc_report.tcl]
set rc mc50
result "mc50 is a report condition (no section: spec::sims and the core's simulations leave it out)" \
    [expr {[dict exists [spec::condition_of $rc] report] && ![dict exists [spec::condition_of $rc] section] && $rc ni [spec::sims] && $rc ni [spec::sims_of core] && $rc ni [spec::sims_of ring5]}] [spec::condition_of $rc]
result "R2 and R3 are judged at mc50" [expr {"mc50" in [spec::keys R2] && "mc50" in [spec::keys R3]}] "[spec::keys R2] / [spec::keys R3]"
result "mc50's seeds: 1..50" [expr {[mcrep::seeds $rc] eq [lmap i [lsearch -all [lrepeat 50 x] x] {expr {$i + 1}}]}] [mcrep::seeds $rc]
# worst over seeds: the largest |x|, whatever the order and sign (a min/max swap or a dropped
# sign gives another value on these)
foreach {l want} {{0.4 -0.9} 0.9 {-0.9 0.4} 0.9 {1.1 -0.3 0.7} 1.1 {0.7 -0.3 1.1} 1.1 {-2.0 1.0} 2.0 {1.0 -2.0} 2.0 {-0.5 -1.5 -1.0} 1.5} {
    result "worst over seeds of {$l} is $want (max |x|)" [expr {[mcrep::worst $l] == $want}] [mcrep::worst $l]
}
set mcdir [file join $tmp mc]
file mkdir $mcdir
set seeds50 [mcrep::seeds $rc]
# per-seed figures: 0.5 everywhere, seed 23 at dnl, seed 10 at quad (signed)
proc mcfigs {dnl quad {n 50}} {
    set d [lrepeat $n 0.5]; set q [lrepeat $n -0.6]
    lset d 22 $dnl; lset q 9 $quad
    return [dict create dnl_f_deg $d quad_f_deg $q]
}
set stamp [mcrep::stamp $rc "tests/test_core_math.tcl"]
# a report: a heading, the histogram link (plots/h.svg, written here) and the block
proc mcwrite {name text} {
    set f [open [file join $::mcdir $name] w]; puts $f "# a report written by tests/test_core_math.tcl\n\n!\[histogram\](plots/h.svg)\n\n```text\n$text\n```"; close $f
    return [file join $::mcdir $name]
}
file mkdir [file join $mcdir plots]
set f [open [file join $mcdir plots h.svg] w]; puts $f "<svg xmlns='http://www.w3.org/2000/svg'/>"; close $f
# what mcrep::remeasure returns for a run of make mc's command that wrote file
proc ran {file} { dict create mc50 [dict create why "" file $file log none] }
set good [mcrep::block $rc $seeds50 [mcfigs -1.5 1.7] $stamp]
set r [mcrep::read $rc [mcwrite good.md $good]]
result "a good block reads: R2 1.5, R3 1.7 (worst |x| of the signed seeds)" \
    [expr {[dict get $r why] eq "" && [dict get $r figures R2] == 1.5 && [dict get $r figures R3] == 1.7 && [dict get $r n] == 50}] $r
# one report, one way broken each: the reason's pattern
set sha [dict get $stamp sha1 cells/core/core.spice]
set other [string map {0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 8 8 9 9 a a b b c c d d e e f f 0} $sha]
set gone [file join $mcdir none.md]
set bad [list \
    "a missing report"                  $gone {is missing} \
    "a report without a block"          [mcwrite noblock.md "| seed | ... |"] {no machine-readable block} \
    "a garbled worst (1.5O)"            [mcwrite garbled.md [regsub -line {^worst_dnl_f_deg .*$} $good {worst_dnl_f_deg 1.5O}]] {worst_dnl_f_deg '1.5O' is not a number} \
    "a garbled seed value"              [mcwrite garbled2.md [regsub -line {^(quad_f_deg \S+) \S+} $good {\1 -0.6x}]] {quad_f_deg holds '-0.6x'} \
    "a negative worst"                  [mcwrite neg.md [regsub -line {^worst_quad_f_deg .*$} $good {worst_quad_f_deg -1.700000}]] {worst_quad_f_deg '-1.700000' is not a number >= 0} \
    "a block without its commit"        [mcwrite nocommit.md [regsub -line {^commit .*\n} $good {}]] {has no field commit} \
    "a block without its date"          [mcwrite nodate.md [regsub -line {^date .*\n} $good {}]] {has no field date} \
    "a block without R3's figure"       [mcwrite noquad.md [regsub -line {^worst_quad_f_deg .*\n} $good {}]] {has no field worst_quad_f_deg} \
    "a stamp without core.spice's hash" [mcwrite nohash.md [regsub -line {^sha1 cells/core/core.spice .*\n} $good {}]] {stale: its stamp has no hash of cells/core/core.spice} \
    "a stale hash of core.spice"        [mcwrite stale.md [string map [list $sha $other] $good]] {is stale: core.spice changed since make mc; run make mc} \
    "a worst that is not its seeds'"    [mcwrite notworst.md [regsub -line {^worst_dnl_f_deg .*$} $good {worst_dnl_f_deg 1.400000}]] {is not the worst} \
    "40 seeds where spec/ asks 50"      [mcwrite forty.md [mcrep::block $rc [lrange $seeds50 0 39] [mcfigs -1.5 1.7 40] $stamp]] {stale: it ran seeds 1..40, spec/'s mc50 asks 1..50} \
    "a second block"                    [mcwrite two.md "$good\n$good"] {no machine-readable block} \
    "an unknown field"                  [mcwrite unknown.md [string map {"n 50" "n 50\nworst_dnl_r_deg 3.0"} $good]] {unknown block field} \
]
set goodf [mcwrite good.md $good]
foreach {what file pat} $bad {
    set r [mcrep::read $rc $file]
    result "$what fails the read: one line naming it" [expr {[string match "*$pat*" [dict get $r why]] && ![string match "*\n*" [dict get $r why]] && ![dict exists $r figures]}] [dict get $r why]
    # the datasheet's rows, this as the committed report and a good run: the run's figures, and a
    # failure of the sheet naming it
    set rw [mcrep::rows core [ran $goodf] $file]
    set fl [dict get $rw fails]
    result "$what, committed: R2/R3 at mc50 are the run's (1.5, 1.7), the datasheet fails ([lindex $fl 0])" \
        [expr {[dict get $rw measured R2 mc50] == 1.5 && [dict get $rw measured R3 mc50] == 1.7 && [llength $fl] == 1 && [string match "*$pat*" [lindex $fl 0]]}] $rw
    # this as the run's report (the committed one good): failed figures and a failure
    set rw [mcrep::rows core [ran $file] $goodf]
    set fl [dict get $rw fails]
    set okfig [expr {![spec::ok R2 [dict get $rw measured R2 mc50] mc50] && ![spec::ok R3 [dict get $rw measured R3 mc50] mc50]}]
    result "$what, from the run: R2/R3 fail at mc50 and the datasheet fails ([lindex $fl 0])" [expr {$okfig && [llength $fl] == 1 && [string match "*$pat*" [lindex $fl 0]]}] $rw
}
# the run itself: failed (mcrep::remeasure's why), or not run at all: failed figures, one failure
foreach {what fresh pat} [list \
    "a run of make mc's command that failed" [dict create mc50 [dict create why "tclsh cells/core/bench/mc.tcl -block core failed (exit 1): mc: no tt bias" file [file join $mcdir gone.md] log none]] {mc: no tt bias} \
    "no run of make mc's command"            {} {its command was not run}] {
    set rw [mcrep::rows core $fresh $goodf]
    set fl [dict get $rw fails]
    set okfig [expr {![spec::ok R2 [dict get $rw measured R2 mc50] mc50] && ![spec::ok R3 [dict get $rw measured R3 mc50] mc50]}]
    result "$what: R2/R3 fail at mc50, one failure naming it, the committed report not held against it" \
        [expr {$okfig && [llength $fl] == 1 && [string match "*$pat*" [lindex $fl 0]] && [string match "*not held against a run*" [lindex [dict get $rw lines] end]]}] $rw
}
# mcrep::same_line (the committed report against the run, line by line): a number may differ by
# one unit of its finer last printed digit, or 1e-9 of its value; a whole number not at all; the
# other words not at all; both orders
foreach {x y same} {
    1.822803 1.822804 1   1.822803 1.822805 0   +1.823 -1.823 0   1.823 1.8230 1   1.823 1.8242 0
    2.3725e-06 2.3726e-06 1   2.3725e-06 2.3727e-06 0   23 24 0   1000000000 1000000001 0
    0.64728041502051781 0.64728041502051790 1   0.64728041502051781 0.6472804160 0   MET MISSED 0
} {
    foreach {a b} [list $x $y $y $x] {
        set got [mcrep::same_line "| seed | $a | deg" "| seed | $b | deg"]
        result "same_line: $a beside $b: [expr {$same ? "the same" : "differs"}]" [expr {$got == $same}] $got
    }
}
result "same_line: a word more differs" [expr {![mcrep::same_line "| 1 | 0.5 |" "| 1 | 0.5 | x |"]}] ""
result "masked: the Run: line and the block's commit, tree_dirty, inputs_dirty, command, date; not the same words outside the block" \
    [expr {[mcrep::masked "Run: commit abc\ncommit x\nmc-block 1\ncommit abc\ndate 1\nn 50\nmc-block end\ndate 2"] eq [list "Run: (the run's stamp)" "commit x" "mc-block 1" "commit (the run's stamp)" "date (the run's stamp)" "n 50" "mc-block end" "date 2"]}] \
    [mcrep::masked "Run: commit abc\ncommit x\nmc-block 1\ncommit abc\ndate 1\nn 50\nmc-block end\ndate 2"]
# the committed report and the run: equal (no failure); a seed's figure other than the run's, on
# either side (the committed block's worst row to match), fails naming the line
set rw [mcrep::rows core [ran $goodf] $goodf]
result "the committed report is what the run wrote: R2 1.5, R3 1.7, no failure" \
    [expr {[dict get $rw measured R2 mc50] == 1.5 && [dict get $rw measured R3 mc50] == 1.7 && ![llength [dict get $rw fails]]}] $rw
foreach {what dnl} {"seed 23 lower than the run's (-1.4)" -1.4 "seed 23 higher than the run's (-1.6)" -1.6} {
    set rw [mcrep::rows core [ran $goodf] [mcwrite doctored.md [mcrep::block $rc $seeds50 [mcfigs $dnl 1.7] $stamp]]]
    set fl [dict get $rw fails]
    result "$what, committed: the run's figures (R2 1.5), one failure: not what make mc's command writes" \
        [expr {[dict get $rw measured R2 mc50] == 1.5 && [llength $fl] == 1 && [string match "doctored.md is not what make mc's command writes now*worst_dnl_f_deg*" [lindex $fl 0]]}] $rw
}
# the stamp's commit: none of this repository, or one whose inputs are not the files now
set nocommit [regsub -line {^commit .*$} $good "commit [string repeat 1 40]"]
set rw [mcrep::rows core [ran $goodf] [mcwrite nocommit2.md $nocommit]]
result "a stamp naming no commit of the repository: one failure naming it" \
    [expr {[llength [dict get $rw fails]] == 1 && [string match "*1111111 is no commit of this repository*" [lindex [dict get $rw fails] 0]]}] [dict get $rw fails]
set old [exec git -C $root log -1 --format=%H -- cells/core/bench/core.tcl]
set old [exec git -C $root rev-parse $old^]
set oldc [regsub -line {^inputs_dirty .*$} [regsub -line {^commit .*$} $good "commit $old"] "inputs_dirty 0"]
set rw [mcrep::rows core [ran $goodf] [mcwrite oldcommit.md $oldc]]
result "a stamp naming a commit whose core.tcl is not the file now, inputs 'as committed': one failure naming core.tcl" \
    [expr {[llength [dict get $rw fails]] == 1 && [string match "*as committed at [string range $old 0 6], but *core.tcl*not the file now*" [lindex [dict get $rw fails] 0]]}] [dict get $rw fails]
# an input changed on disk (a copy of the inputs with core.spice edited): stale, naming it
set cp [file join $mcdir inputs]
foreach p [mcrep::inputs] { file mkdir [file dirname [file join $cp $p]]; file copy -force [file join $root $p] [file join $cp $p] }
set r [mcrep::read $rc [mcwrite copy.md $good] $cp]
result "the same inputs copied elsewhere: the block reads" [expr {[dict get $r why] eq ""}] $r
set f [open [file join $cp cells core core.spice] a]; puts $f "* one comment more"; close $f
set r [mcrep::read $rc [file join $mcdir copy.md] $cp]
result "core.spice edited after the run: 'mc-report.md is stale'-style line naming core.spice" [string match "copy.md is stale: core.spice changed since make mc; run make mc" [dict get $r why]] [dict get $r why]
file delete [file join $cp lib sim.tcl]
set r [mcrep::read $rc [file join $mcdir copy.md] $cp]
result "an input gone (lib/sim.tcl): stale, naming it" [string match "*stale: core.spice, sim.tcl changed*" [dict get $r why]] [dict get $r why]
# R2/R3 at mc50 just past and just inside the specification's limits (signed seeds)
foreach {id} {R2 R3} {
    set lim [spec::field $id limit]
    foreach {v ok} [list [expr {-$lim * 1.001}] 0 [expr {$lim * 1.001}] 0 [expr {-$lim * 0.999}] 1 [expr {$lim * 0.999}] 1] {
        set figs [expr {$id eq "R2" ? [mcfigs $v 0.7] : [mcfigs 0.7 $v]}]
        set lim [mcwrite lim.md [mcrep::block $rc $seeds50 $figs $stamp]]
        set rw [mcrep::rows core [ran $lim] $lim]
        set got [dict get $rw measured $id mc50]
        result "$id at mc50 with one seed at [format %.6f $v]: [expr {$ok ? "met" : "missed"}] (read [spec::show $got])" \
            [expr {[spec::ok $id $got mc50] == $ok && ![llength [dict get $rw fails]]}] $rw
    }
}
# the real unmet list: a listed R2/R3 is listed for mc50 alone (its reason names no other
# condition: "make mc" would name group mc), so CI's seeds and the extracted seeds still gate
foreach id {R2 R3} {
    if {![dict exists [spec::unmet] $id]} continue
    set lim [spec::field $id limit]
    set bad [corebench::listed_misses [dict create $id [dict create mc [expr {$lim * 1.001}] pex-mc [expr {$lim * 1.001}] mc50 [expr {$lim * 1.1}]]]]
    result "spec/unmet.txt lists $id for mc50 only: mc and pex-mc just past its limit still miss" \
        [expr {[llength $bad] == 2 && [string match "$id misses at mc *" [lindex $bad 0]] && [string match "$id misses at pex-mc *" [lindex $bad 1]]}] $bad
}
# the committed report: it reads and its stamp is current (else the datasheet fails too)
set r [mcrep::read $rc]
result "the committed cells/core/mc-report.md reads, its stamp current" [expr {[dict get $r why] eq ""}] [dict get $r why]

finish
