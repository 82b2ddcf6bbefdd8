#!/usr/bin/env tclsh
# The second methods and their comparison, on waveforms whose answers are known.
# The test writes a bench run folder itself (no simulation): wave.txt (a0/b0 rings at known frequencies,
# chain nodes with known rise and fall delays, supply currents with known averages) and an
# ngspice.out with the RESULT and EDGECOUNT lines a correct run prints. Then:
#   - lib/wave.tcl reads back the known frequency, delays (rise and fall apart) and charge;
#   - bench::figures / bench::xcheck / bench::ring5_rows pass the consistent run (G5, G8, G9
#     judged by spec/) and FAIL each doctored one: a frequency off by 2x, a current halved, rise
#     and fall delays swapped, a counter window one edge late, a count off by one, a rising
#     edge read as falling;
#   - G3 on a ring far from 433 MHz (issue 31): a known waveform at 916.4 MHz gives the truth by
#     both methods (meas x 433 MHz / f, and the charge of one period x 433 MHz), G8's term for it
#     fails just past its limit either side and passes just inside, and the row G8 keeps the worse
#     of its two terms in either order;
#   - grade::worst reports the minimum of a >= row and the maximum of a <= row;
#   - lab 1's hand-in h4 (tests/fixtures/c-g3-scaling/), run at tt ss ff sf fs: f nom, I nom and
#     G3 within 1 % of the case's known answers; the case's g3-inverted.diff applied to a scratch
#     copy of the bench must put every corner's G3 off its answer and fail G8 there;
#   - a deck cut off by its time-point bound gives "did not converge / too slow" (a real
#     ngspice run of the reference with the bound lowered), and its rows are failed.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sim.tcl]
sim::need_kit
source [file join $root cells ring5 bench ring5.tcl]
source [file join $root lib grade.tcl]
source [file join $root tests scratch.tcl]

set pass 0; set fail 0
proc check {name cond {detail ""}} {
    if {[uplevel 1 [list expr $cond]]} { puts "PASS $name"; incr ::pass } else { puts "FAIL $name $detail"; incr ::fail }
}
set dir [file join $root build tests crosscheck]
file delete -force $dir
file mkdir $dir

# ---- known truth
set vdd 1.8
set fa 2.0e9;  set fb 433.0e6           ;# ring A (max), ring B (nominal)
set tra 50e-12; set tfa 45e-12          ;# chain A: output rise / fall delay
set trb 180e-12; set tfb 290e-12        ;# chain B: output rise / fall delay (as ring5 at nominal)
set ia 100e-6; set ib 25e-6             ;# average supply currents (drawn: i(V) < 0)
set T0 [sim::seconds $bench::t0]
set N $bench::ncyc
set pi 3.14159265358979

# a trapezoid square wave of frequency f, rising through vdd/2 at t = k/f + 0.123 ns (no edge
# on T0 itself); edges 20 ps long
set ph 0.123e-9
proc sq {t f} {
    global vdd ph
    set p [expr {1.0 / $f}]
    set x [expr {fmod($t - $ph + 10e-12 + 100 * $p, $p)}]
    set e 20e-12
    if {$x < $e} { return [expr {$vdd * $x / $e}] }
    if {$x < $p / 2} { return $vdd }
    if {$x < $p / 2 + $e} { return [expr {$vdd * (1 - ($x - $p / 2) / $e)}] }
    return 0.0
}
# chain input: square of frequency f; output: inverted, its rising edge tr after the input's
# falling edge, its falling edge tf after the input's rising edge
proc chain_out {t f tr tf} {
    global vdd ph
    set p [expr {1.0 / $f}]
    # input rises through vdd/2 at k p + ph, falls at k p + p/2 + ph
    set x [expr {fmod($t - $ph + 100 * $p, $p)}]
    set e 20e-12
    # output falls through vdd/2 at k p + tf, rises at k p + p/2 + tr
    if {$x >= $tf - $e/2 && $x < $tf + $e/2} { return [expr {$vdd * (0.5 - ($x - $tf) / $e)}] }
    if {$x >= $tf + $e/2 && $x < $p/2 + $tr - $e/2} { return 0.0 }
    if {$x >= $p/2 + $tr - $e/2 && $x < $p/2 + $tr + $e/2} { return [expr {$vdd * (0.5 + ($x - $p/2 - $tr) / $e)}] }
    return $vdd
}

proc write_run {sub res cnt {wave wave.txt}} {
    global dir
    set d [file join $dir $sub]
    file mkdir $d
    if {![file exists [file join $dir $wave]]} { error "$wave first" }
    file copy -force [file join $dir $wave] [file join $d wave.txt]
    set f [open [file join $d ngspice.out] w]
    dict for {k v} $res { puts $f "RESULT $k $v" }
    puts $f $cnt
    close $f
    return [dict create rc 0 results $res errors {} stopped 0 out [file join $d ngspice.out]]
}

# ---- the waveform file: 2 ps steps from 0 to TSTOP; ring B (nominal) at fb drawing ib
set tstop [sim::seconds $bench::tstop]
proc write_wave {name fb ib} {
    global dir tstop fa ia tra tfa trb tfb pi
    set f [open [file join $dir $name] w]
    puts $f " time v(a0) v(b0) v(ca1) v(ca2) v(cb1) v(cb2) i(vdda) i(vddb)"
    for {set k 0} {$k * 2e-12 <= $tstop + 1e-15} {incr k} {
        set t [expr {$k * 2e-12}]
        # input of the chains rises through vdd/2 at k p (sq shifted by its 10 ps lead)
        puts $f [format "%.9e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e" $t [sq $t $fa] [sq $t $fb] \
            [sq $t $fa] [chain_out $t $fa $tra $tfa] [sq $t $fb] [chain_out $t $fb $trb $tfb] \
            [expr {-$ia * (1 + 0.5 * sin(2 * $pi * $fa * $t))}] [expr {-$ib * (1 + 0.5 * sin(2 * $pi * $fb * $t))}]]
    }
    close $f
}
write_wave wave.txt $fb $ib

# wave::read / crossings / integral against the truth
set w [wave::read [file join $dir wave.txt]]
set t [dict get $w time]
set xs [wave::crossings $t [dict get $w v(b0)] 0.9 rise $T0]
set k0 [expr {int(ceil(($T0 - $ph) * $fb))}]
check "wave: first rising crossing of b0 after T0 is at k/f + ph" {abs([lindex $xs 0] - $k0 / $fb - $ph) < 1e-14} "[lindex $xs 0] vs [expr {$k0 / $fb + $ph}]"
set xf [wave::crossings $t [dict get $w v(b0)] 0.9 fall $T0]
check "wave: falling crossings are half a period off the rising ones (sense kept)" \
    {abs(([lindex $xf 0] - [lindex $xs 0]) * $fb - 0.5) < 1e-4 || abs(([lindex $xs 0] - [lindex $xf 0]) * $fb - 0.5) < 1e-4} \
    "rise [lindex $xs 0] fall [lindex $xf 0]"
set q [wave::integral $t [dict get $w i(vddb)] [lindex $xs 0] [lindex $xs $N]]
set iq [expr {-$q / ([lindex $xs $N] - [lindex $xs 0])}]
check "wave: charge over $N whole periods / time = the average current" {abs($iq / $ib - 1) < 1e-4} "$iq vs $ib"
set q1 [wave::integral {0 1 2} {1 1 1} 0.25 1.75]
check "wave: integral of a constant over a part of a segment" {abs($q1 - 1.5) < 1e-12} $q1
check "wave: an interval outside the waveform is an error" {[catch {wave::integral {0 1} {1 1} 0.5 2}]}
# wave::need on waveforms that read: every column named, two time points or more, the run's end
# reached (just at it passes, a step short fails); each failure one line naming the file
set tl [lindex $t end]
foreach {case ww names tend want} [list \
    whole      $w                                   {time v(b0) i(vddb)} $tl                     "" \
    no_column  [dict remove $w v(b0)]               {time v(b0) i(vddb)} $tl                     "waveform file wf.txt has no column v(b0)" \
    one_point  [dict create time 0 v(b0) 0.9]       {time v(b0)}         ""                      "waveform file wf.txt has 1 time point, two or more needed" \
    short      $w                                   {time v(b0)}         [expr {$tl * 1.000001}] "waveform file wf.txt ends at $tl s, before the run's end" \
    no_tend    $w                                   {time v(b0)}         ""                      ""] {
    set got [wave::need $ww wf.txt $names $tend]
    if {$want eq ""} {
        check "wave::need: $case passes" {$got eq ""} $got
    } else {
        check "wave::need: $case fails naming it ($want)" {[string first $want $got] == 0 && [string first \n $got] < 0} $got
    }
}
# wave::read on garbled copies of wave.txt (written here, in the test's folder): each is an error
# naming its line, never a waveform with the line left out; the clean copy reads as before
set wlines [split [string trimright [sim::slurp [file join $dir wave.txt]] \n] \n]
set nmid [expr {[llength $wlines] / 2}]
set mid [lindex $wlines $nmid]
set midx [regexp -all -inline {\S+} $mid]
foreach {case text why} [list \
    clean      [join $wlines \n]                                                            "" \
    cut_mid    [join [lreplace $wlines $nmid $nmid [join [lrange $midx 0 end-1] " "]] \n]    "line [expr {$nmid + 1}] has [expr {[llength $midx] - 1}] values" \
    extra_mid  [join [lreplace $wlines $nmid $nmid "$mid 0.5"] \n]                           "line [expr {$nmid + 1}] has [expr {[llength $midx] + 1}] values" \
    word_mid   [join [lreplace $wlines $nmid $nmid [join [lreplace $midx 2 2 abc] " "]] \n] "line [expr {$nmid + 1}]: 'abc' is not a number" \
    nan_mid    [join [lreplace $wlines $nmid $nmid [join [lreplace $midx 2 2 nan] " "]] \n] "line [expr {$nmid + 1}]: 'nan' is not a number" \
    time_back  [join [lreplace $wlines $nmid $nmid [join [lreplace $midx 0 0 0.0] " "]] \n] "line [expr {$nmid + 1}]: time 0.0 before" \
    cut_last   [join [lreplace $wlines end end [join [lrange [regexp -all -inline {\S+} [lindex $wlines end]] 0 2] " "]] \n] "line [llength $wlines] has 3 values" \
    header_only [lindex $wlines 0]                                                           "has a header and no values"] {
    set gf [file join $dir wave_$case.txt]
    set h [open $gf w]; puts $h $text; close $h
    set rc [catch {wave::read $gf} gw]
    if {$why eq ""} {
        check "wave::read: the clean copy reads every line ([expr {[llength $wlines] - 1}])" \
            {!$rc && [llength [dict get $gw time]] == [llength $wlines] - 1 && [dict get $gw v(b0)] eq [dict get $w v(b0)]} $gw
    } else {
        check "wave::read: $case is an error naming it ($why)" {$rc && [string first $why $gw] >= 0 && [string first $gf $gw] >= 0} $gw
    }
}

# ---- a consistent run: what a correct ngspice prints
set ta1 [lindex [wave::crossings $t [dict get $w v(a0)] 0.9 rise $T0] 0]
set tb1 [lindex $xs 0]
set good [dict create tran_end $tstop tran_points 85000 f_max $fa i_max -$ia f_nom $fb i_nom -$ib \
    td_max_r $tra td_max_f $tfa td_nom_r $trb td_nom_f $tfb done 1]
proc cnt {ta tb {na 0} {nb 0} {fbx ""}} {
    global fa N
    set fb [expr {$fbx eq "" ? $::fb : $fbx}]
    # counter stamps lag the crossing by the bridge delay, 1 ps
    set out ""
    append out [format "EDGECOUNT ch=1 first=%.9e last=%.9e count=%d skip=0 t0=1.000000e-07\n" \
        [expr {$ta + 1e-12 + $na / $fa}] [expr {$ta + 1e-12 + ($N + $na) / $fa}] [expr {$N + 1}]]
    append out [format "EDGECOUNT ch=0 first=%.9e last=%.9e count=%d skip=0 t0=1.000000e-07" \
        [expr {$tb + 1e-12 + $nb / $fb}] [expr {$tb + 1e-12 + ($N + $nb) / $fb}] [expr {$N + 1}]]
    return $out
}
proc rows_of {runs} { return [dict get [bench::ring5_rows $runs] rows] }
proc verdicts {rows ids} {
    set bad {}
    foreach id $ids {
        if {![dict exists $rows $id]} { lappend bad "$id missing"; continue }
        dict for {k v} [dict get $rows $id] {
            set why [spec::judge $id $k $v]
            if {$why ne ""} { lappend bad "$id $k: $why" }
        }
    }
    return $bad
}
set run [write_run good $good [cnt $ta1 $tb1]]
set fg [bench::figures $run $vdd]
check "figures: rise and fall delays read apart (nominal rise $trb, fall $tfb)" \
    {abs([dict get $fg td_nom_r_wave] - $trb) < 0.2e-12 && abs([dict get $fg td_nom_f_wave] - $tfb) < 0.2e-12} \
    "rise [dict get $fg td_nom_r_wave] fall [dict get $fg td_nom_f_wave]"
check "figures: the counter's frequency is the truth" {abs([dict get $fg f_nom_cnt] / $fb - 1) < 1e-6} [dict get $fg f_nom_cnt]
check "figures: no drift in a steady waveform" {abs([dict get $fg drift_nom_pct]) < 1e-3} [dict get $fg drift_nom_pct]
set rows [rows_of [dict create tt $run]]
set bad [verdicts $rows {G5 G8 G9}]
check "a consistent run passes G5, G8, G9 at tt/max and tt/nom" {[llength $bad] == 0} $bad

# ---- doctored runs: each must fail the row that guards it
foreach {name res cntx row key} [list \
    "f_max reported 2x"            [dict replace $good f_max [expr {2 * $fa}]]       [cnt $ta1 $tb1] G5 tt/max \
    "f_nom reported 0.5x"          [dict replace $good f_nom [expr {$fb / 2}]]       [cnt $ta1 $tb1] G5 tt/nom \
    "f_nom off by 0.6 %"           [dict replace $good f_nom [expr {$fb * 1.006}]]   [cnt $ta1 $tb1] G5 tt/nom \
    "i_nom reported 2x"            [dict replace $good i_nom [expr {-2 * $ib}]]      [cnt $ta1 $tb1] G8 tt/nom \
    "i_max off by 1.2 %"           [dict replace $good i_max [expr {-1.012 * $ia}]]  [cnt $ta1 $tb1] G8 tt/max \
    "rise/fall delays swapped"     [dict replace $good td_nom_r $tfb td_nom_f $trb]  [cnt $ta1 $tb1] G9 tt/nom \
    "max rise/fall swapped"        [dict replace $good td_max_r $tfa td_max_f $tra]  [cnt $ta1 $tb1] G9 tt/max \
    "counter window one edge late" $good                                              [cnt $ta1 $tb1 0 1] G5 tt/nom \
    "counter missing"              $good                                              "" G5 tt/max \
    ] {
    set r [write_run doctored [dict create {*}$res] $cntx]
    set rows [rows_of [dict create tt $r]]
    set why [spec::judge $row $key [dict get $rows $row $key]]
    check "doctored: $name -> $row fails at $key" {$why ne ""} "value [dict get $rows $row $key]"
}
# a count off by one: the counter says 18 edges in a window that holds 17
set c [string map [list "count=[expr {$N + 1}]" "count=[expr {$N + 2}]"] [cnt $ta1 $tb1]]
set rows [rows_of [dict create tt [write_run doctored $good $c]]]
check "doctored: counter count off by one -> G5 fails" {[spec::judge G5 tt/max [dict get $rows G5 tt/max]] ne ""} [dict get $rows G5 tt/max]
# a falling edge read as the rising one: the counter stamps half a period late
set tb_half [expr {$tb1 + 0.5 / $fb}]
set rows [rows_of [dict create tt [write_run doctored $good [cnt $ta1 $tb_half]]]]
check "doctored: counter on the falling edge -> G5 fails" {[spec::judge G5 tt/nom [dict get $rows G5 tt/nom]] ne ""} [dict get $rows G5 tt/nom]

# ---- G3 on a ring far from 433 MHz (issue 31): ring B at 916.4 MHz drawing 44.74 uA (lab 1's
# hand-in h4 at tt). Its current at 433 MHz is the charge of one period x 433 MHz: 21.14 uA (the
# ratio inverted would give 94.7). At 433 MHz itself a scaling of either direction gives the truth.
set fb2 916.4e6; set ib2 44.74e-6
write_wave wave_far.txt $fb2 $ib2
set w2 [wave::read [file join $dir wave_far.txt]]
set tb2 [lindex [wave::crossings [dict get $w2 time] [dict get $w2 v(b0)] 0.9 rise $T0] 0]
set good2 [dict replace $good f_nom $fb2 i_nom -$ib2]
set run2 [write_run far $good2 [cnt $ta1 $tb2 0 0 $fb2] wave_far.txt]
set fg2 [bench::figures $run2 $vdd]
set g3truth [expr {$ib2 / $fb2 * [spec::field R4 target_MHz] * 1e12}]
foreach {k what tol} {i433_uA "meas's current x 433 MHz / meas's frequency" 1e-9 i433_q_uA "the charge of one period x 433 MHz (Tcl)" 1e-3} {
    check "G3 at 916.4 MHz: $what is the truth ([format %.2f $g3truth] uA)" \
        {[dict exists $fg2 $k] && abs([dict get $fg2 $k] / $g3truth - 1) < $tol} [expr {[dict exists $fg2 $k] ? [dict get $fg2 $k] : "not measured"}]
}
# G8's terms at tt/nom in bench::xcheck's rows: {figure error}, e.g. {I nom (A)} and {I @433 MHz (uA)}
proc g8_terms {fg} {
    set terms {}
    foreach r [bench::xcheck tt $fg] { if {[lindex $r 0] eq "G8" && [lindex $r 1] eq "tt/nom"} { dict set terms [lindex $r 2] [lindex $r end] } }
    return $terms
}
proc g8_433 {fg} {
    set terms [g8_terms $fg]
    return [expr {[dict exists $terms "I @433 MHz (uA)"] ? [dict get $terms "I @433 MHz (uA)"] : "no G8 term for I @433 MHz"}]
}
set rows [rows_of [dict create tt $run2]]
check "G3 at 916.4 MHz: the row is the truth, and G8 passes at tt/nom" \
    {abs([dict get $rows G3 tt] / $g3truth - 1) < 1e-9 && [spec::judge G8 tt/nom [dict get $rows G8 tt/nom]] eq ""} \
    "G3 [dict get $rows G3 tt], G8 tt/nom [dict get $rows G8 tt/nom]"
# G8's term for G3: the second method just past G8's limit either side fails, just inside passes
set lim8 [spec::field G8 limit]
foreach {side m want} [list "over, just past" [expr {1 + 1.001 * $lim8 / 100}] 1 "under, just past" [expr {1 - 1.001 * $lim8 / 100}] 1 \
        "over, just inside" [expr {1 + 0.999 * $lim8 / 100}] 0 "under, just inside" [expr {1 - 0.999 * $lim8 / 100}] 0] {
    set e [g8_433 [dict replace $fg2 i433_q_uA [expr {[dict get $fg2 i433_uA] * $m}]]]
    check "G8's I @433 MHz term, charge/period $side the limit ([format %.4f $e] %): [expr {$want ? "fails" : "passes"}]" \
        {[string is double -strict $e] && ([spec::judge G8 tt/nom $e] ne "") == $want} $e
}
check "G8's I @433 MHz term without its second figure fails" {[spec::judge G8 tt/nom [g8_433 [dict remove $fg2 i433_q_uA]]] ne ""} [g8_433 [dict remove $fg2 i433_q_uA]]
# the row G8 tt/nom keeps the worse of its two terms, whichever comes first: f_nom 0.4 % high
# leaves the current's term ~0 and moves the scaled one; f_nom and i_nom both 0.8 % high the reverse
foreach {case res worse} [list \
    "the scaled current's term worse" [dict replace $good2 f_nom [expr {$fb2 * 1.004}]] "I @433 MHz (uA)" \
    "the current's term worse" [dict replace $good2 f_nom [expr {$fb2 * 1.008}] i_nom [expr {-$ib2 * 1.008}]] "I nom (A)"] {
    set r [write_run far_d $res [cnt $ta1 $tb2 0 0 $fb2] wave_far.txt]
    set terms [g8_terms [bench::figures $r $vdd]]
    set v [dict get [rows_of [dict create tt $r]] G8 tt/nom]
    set other [lindex [lsearch -inline -all -exact -not [dict keys $terms] $worse] 0]
    check "G8 tt/nom keeps the worse of its terms ($case: [format %.3f [dict get $terms $worse]] against [format %.3f [dict get $terms $other]] %)" \
        {$v == [dict get $terms $worse] && [dict get $terms $worse] > 2 * [dict get $terms $other]} "row $v, terms $terms"
}

# ---- G4's sigma by the counter (no row of its own; spec's G4 field xcheck_pct): just past fails, inside passes
set lim [spec::gate G4 xcheck_pct]
foreach {e want} [list [expr {$lim * 1.001}] 1 [expr {$lim * 0.999}] 0 failed 1 "" 1] {
    set m [bench::xcheck_misses [list [list G4 mc/max "sigma/mean f max (%)" meas 0.7 "XSPICE counter" 0.77 $e]]]
    check "G4 cross-check at [expr {$e eq "" ? "(empty)" : $e}] % ([expr {$want ? "fails" : "passes"}])" {[llength $m] == $want} $m
}

# ---- worst-case direction: min for >= rows, max for <= rows, a non-number worst of all
check "worst of G1 (>=) is the minimum" {[grade::worst G1 {tt 1982 ss 1251 ff 3056}] eq {ss 1251}} [grade::worst G1 {tt 1982 ss 1251 ff 3056}]
check "worst of G3 (<=) is the maximum" {[grade::worst G3 {tt 25.5 ss 21.8 ff 31.5}] eq {ff 31.5}} [grade::worst G3 {tt 25.5 ss 21.8 ff 31.5}]
check "worst of a row with a failed figure is that figure" {[lindex [grade::worst G1 {tt 1982 ss failed}] 0] eq "ss"}

# ---- lab 1's hand-in h4 at five corners against known answers (issue 31's case, copied unchanged
# to tests/fixtures/c-g3-scaling/): the reference ring with its starving FETs larger runs at
# 761-1094 MHz at nominal bias. The known answers are the case's table, from an independent deck
# (its own mirror, frequency of p0's falling edges, charge-averaged current after 150 ns): f nom,
# I nom and G3 each within 1 % (the inverted scaling is 1.8-4.5x off), G3 and G8 met.
set g3case [file join $root tests fixtures c-g3-scaling]
set known {}
foreach {- c f i g} [regexp -all -inline -line {^\| (tt|ss|ff|sf|fs) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|$} [sim::slurp [file join $g3case README.md]]] {
    dict set known $c [dict create fnom_MHz $f inom_uA $i i433_uA $g]
}
check "h4's known answers read from the case's table (tt ss ff sf fs)" {[dict keys $known] eq {tt ss ff sf fs}} [dict keys $known]
# What is wrong with ring5_rows' result x against the known answers: a list, one entry a problem.
proc h4_problems {x known} {
    set bad {}
    dict for {c kv} $known {
        dict for {k want} $kv {
            set got [expr {[dict exists $x figs $c $k] ? [dict get $x figs $c $k] : "not measured"}]
            if {![string is double -strict $got] || abs($got / $want - 1) > 0.01} { lappend bad "$c $k $got, known $want" }
        }
        foreach {id key} [list G3 $c G8 $c/nom] {
            set v [expr {[dict exists $x rows $id $key] ? [dict get $x rows $id $key] : "missing"}]
            set why [spec::judge $id $key $v]
            if {$why ne ""} { lappend bad "$id $key: $why" }
        }
    }
    return $bad
}
set h4run [file join $dir h4]
set runres [sim::run [bench::ring5_decks [dict create schematic [file join $g3case h4_ring5.spice]] $h4run [dict keys $known]]]
set x [bench::ring5_rows $runres]
set bad [h4_problems $x $known]
check "h4: f nom, I nom and G3 within 1 % of the known answers at tt ss ff sf fs; G3 and G8 met" {[dict size $known] && ![llength $bad]} $bad
puts "  h4 G3 (uA): [join [lmap c [dict keys $known] {list $c [bench::fmt [dict get $x rows G3 $c]]}] {, }]"
# The case's deliberate test bug (g3-inverted.diff: the scaling ratio inverted), applied to a
# scratch copy of cells/ring5/bench/ring5.tcl; the copy reads the same h4 runs in a child tclsh.
# An unpatched copy must give h4's figures; the patched one, at every corner, a G3 that is a number
# more than 1 % off its known answer and a G8 at nominal bias that is a number past G8's limit.
set rf [file join $dir h4_runs.tcl]
set h [open $rf w]; puts $h $runres; close $h
proc copy_rows {name edits} {
    global root dir rf
    set cp [scratch::copy $root [file join $dir copies] $name cells/ring5/bench/ring5.tcl $edits]
    return [exec tclsh << "source [list $cp]; set h \[open [list $rf]\]; puts \[bench::ring5_rows \[read \$h\]\]"]
}
set rc [catch {copy_rows pristine {}} xa]
check "an unpatched copy, run on h4's runs in a child: no problem" {!$rc && ![llength [h4_problems $xa $known]]} \
    [expr {$rc ? $xa : [h4_problems $xa $known]}]
set rc [catch {
    lassign [scratch::diff_edits [file join $g3case g3-inverted.diff]] f edits
    if {$f ne "cells/ring5/bench/ring5.tcl"} { error "g3-inverted.diff is a diff of $f" }
    copy_rows g3_inverted $edits
} xb]
set missed {}
foreach c [dict keys $known] {
    if {$rc} break
    set v3 [expr {[dict exists $xb rows G3 $c] ? [dict get $xb rows G3 $c] : "missing"}]
    set v8 [expr {[dict exists $xb rows G8 $c/nom] ? [dict get $xb rows G8 $c/nom] : "missing"}]
    if {![string is double -strict $v3] || abs($v3 / [dict get $known $c i433_uA] - 1) <= 0.01 ||
        ![string is double -strict $v8] || [spec::judge G8 $c/nom $v8] eq ""} { lappend missed "$c (G3 $v3, G8 $v8)" }
}
check "the case's g3-inverted.diff (a copy): h4's G3 off its known answer and G8 failing at every corner" \
    {!$rc && ![llength $missed]} [expr {$rc ? $xb : "not caught at $missed"}]
if {!$rc && ![llength $missed]} { puts "  patched copy, h4 G3 (uA): [join [lmap c [dict keys $known] {format "%s %s (G8 %s %%)" $c [bench::fmt [dict get $xb rows G3 $c]] [bench::fmt [dict get $xb rows G8 $c/nom]]}] {, }]" }

# ---- the time-point bound: the reference cut off after 2,000 points
set bench::maxpts 2000
set decks [bench::ring5_decks [dict create schematic [file join $root cells ring5 ring5.spice]] [file join $dir bound] {tt}]
set r [sim::run $decks 1]
set x [bench::ring5_rows $r]
check "a deck past its time-point bound is 'did not converge / too slow'" \
    {[dict exists $x errors tt] && [string match "*did not converge / too slow*" [dict get $x errors tt]]} [dict get $x errors]
check "its rows are failed, not graded on a cut-off run" \
    {[dict get $x rows G1 tt] eq "failed" && [spec::judge G5 tt/max [dict get $x rows G5 tt/max]] ne ""} [dict get $x rows]

puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
