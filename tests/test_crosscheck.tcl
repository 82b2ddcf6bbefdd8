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
#   - grade::worst reports the minimum of a >= row and the maximum of a <= row;
#   - a deck cut off by its time-point bound gives "did not converge / too slow" (a real
#     ngspice run of the reference with the bound lowered), and its rows are failed.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sim.tcl]
sim::need_kit
source [file join $root cells ring5 bench ring5.tcl]
source [file join $root lib grade.tcl]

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

proc write_run {sub res cnt} {
    global dir
    set d [file join $dir $sub]
    file mkdir $d
    if {![file exists [file join $dir wave.txt]]} { error "wave.txt first" }
    file copy -force [file join $dir wave.txt] [file join $d wave.txt]
    set f [open [file join $d ngspice.out] w]
    dict for {k v} $res { puts $f "RESULT $k $v" }
    puts $f $cnt
    close $f
    return [dict create rc 0 results $res errors {} stopped 0 out [file join $d ngspice.out]]
}

# ---- the waveform file: 2 ps steps from 0 to TSTOP
set tstop [sim::seconds $bench::tstop]
set f [open [file join $dir wave.txt] w]
puts $f " time v(a0) v(b0) v(ca1) v(ca2) v(cb1) v(cb2) i(vdda) i(vddb)"
for {set k 0} {$k * 2e-12 <= $tstop + 1e-15} {incr k} {
    set t [expr {$k * 2e-12}]
    # input of the chains rises through vdd/2 at k p (sq shifted by its 10 ps lead)
    puts $f [format "%.9e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e" $t [sq $t $fa] [sq $t $fb] \
        [sq $t $fa] [chain_out $t $fa $tra $tfa] [sq $t $fb] [chain_out $t $fb $trb $tfb] \
        [expr {-$ia * (1 + 0.5 * sin(2 * $pi * $fa * $t))}] [expr {-$ib * (1 + 0.5 * sin(2 * $pi * $fb * $t))}]]
}
close $f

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
proc cnt {ta tb {na 0} {nb 0}} {
    global fa fb N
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
