#!/usr/bin/env tclsh
# test_order: every worst / least / greatest value the benches and graders judge or report, on
# UNEQUAL inputs in BOTH orders (the worst first and last, negative and positive), asserting the
# exact value, its sign where the figure is signed, and the item it names where it names one.
# Then each target's deliberate test bugs (tests/cases/order_<target>_<bug>.tcl: a min/max swap,
# a dropped abs or sign; each case's first lines say it is a deliberate test bug): the test applies
# the case to a COPY of the product file in build/test_order/bug/<case>/, loads the copy in a fresh
# interpreter in place of the file (or runs it as the script, for make mc's mc.tcl), and the same
# checks must FAIL there; a target without a bug case, or a case whose text is not in the file
# exactly once (stale), fails. No simulation: the runs read are written by this test.
# Targets (file: proc; what the value is):
#   worst     cells/core/bench/core.tcl: corebench::worst - the signed value of largest |x| (every
#             worst DNL / quadrature error of a run)
#   stats     cells/core/bench/core.tcl: corebench::stats - the maximum of {max mean sigma}
#   r2r3      cells/core/bench/core.tcl: corebench::rows - R2/R3 at each seed group (mc, pex-mc):
#             the largest |worst| over the seeds (the row names no seed: value only)
#   r5        cells/core/bench/core.tcl: corebench::rows - R5 at each of its keys: the latest-locking
#             start state (the row names no state: value only)
#   lock      cells/core/bench/core.tcl: corebench::lock - R5's periods to lock: the start of the
#             last (lasting) good run, and a gap off by -3 deg (the only one) is out of lock
#   c1        cells/core/bench/core.tcl: corebench::rows - C1: |worst falling DNL| of a corner
#   c3        cells/core/bench/core.tcl: corebench::pass_figures - C3's xdiff_deg: the largest
#             |meas - Tcl| over the gaps and pairs of both edges (a fake run: printed crossings and
#             a waveform file)
#   grade     lib/grade.tcl: grade::worst (and grade::score's worst) - the smallest figure of a >=
#             row, the largest of a <= row, and its condition; a non-number is worst of all
#   g9        cells/ring5/bench/ring5.tcl: bench::ring5_rows - G9 keeps the worse of the rise and
#             fall delay errors (bench::pair's |error|); a reason beats any number (fake runs)
#   mcrepworst cells/core/bench/mc_report.tcl: mcrep::worst - the largest |x| over the seeds
#   mc        cells/core/bench/mc.tcl (make mc), run with -reuse on fake logs this test writes (3
#             seeds, 2 sessions): the report's R2/R3 worst, its "worst abs" row, its C3 worst
#             difference, the per-seed signed worst, the block's worst fields, the histogram's max
#   core2fig  cells/core2/bench/figures.tcl: core2fig::worst_of (value and seed) and maxabs
#   hist      lib/plot.tcl: plot::hist - the max under the title and the bins' range
#   sheetmc   cells/core/bench/datasheet.tcl: core_sheet::print_mc's "worst |.|" row and
#             core_sheet::plots' histogram of |worst falling DNL| per seed
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
set tmp [file join $root build test_order]
file delete -force $tmp
file mkdir $tmp

# ---- what every child interpreter gets after its files are loaded: chk records a check
set helpers {
    set ::checks {}
    proc chk {name ok {detail ""}} { lappend ::checks [list $name [expr {$ok ? 1 : 0}] $detail] }
    proc num= {a b {tol 0}} { expr {[string is double -strict $a] && abs($a - $b) <= $tol} }
    proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
    proc spit {f text} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $text; close $h }
    # stdout of a script (one-argument puts), as text
    proc capture {script} {
        rename ::puts ::_order_puts
        proc ::puts {args} { if {[llength $args] == 1} { append ::_order_cap [lindex $args 0] \n } else { ::_order_puts {*}$args } }
        set ::_order_cap ""
        set rc [catch {uplevel 1 $script} r opts]
        rename ::puts {}; rename ::_order_puts ::puts
        if {$rc == 1} { return -options $opts $r }
        return $::_order_cap
    }
    # the attributes of the first <tag ... class="cls" ...> of an SVG text
    proc svg_attrs {text tag cls} {
        if {![regexp "<$tag class=\"$cls\"(\[^>\]*)>" $text -> a]} { return {} }
        set d {}
        foreach {- k v} [regexp -all -inline {([a-z:_-]+)="([^"]*)"} $a] { dict set d $k $v }
        return $d
    }
    proc bins {text} {
        set l {}
        foreach {- a} [regexp -all -inline {<rect class="bin"([^>]*)>} $text] {
            regexp {plot:lo="([^"]*)"} $a -> lo; regexp {plot:hi="([^"]*)"} $a -> hi
            lappend l [list $lo $hi]
        }
        return $l
    }
}

# ---- fake core runs (corebench's final-run format, no ngspice): every phase k a triangle wave
# of period T crossing VDD/2 falling at (n + k/20 + dw_k/360) T and rising half a period later;
# its corners (at a quarter and three quarters of its period) are the waveform file's samples, so
# linear interpolation reads the crossings back exactly. The printed ("meas") crossings are at the
# same times with offsets dm_k (deg) instead. i(vdd), i(vbia) constant.
set corefake {
    proc ramp {slope} { set l {}; for {set k 0} {$k < 20} {incr k} { lappend l [expr {$slope * $k}] }; return $l }
    proc fake_pass {fh dir tag dw dm icore} {
        set T 2.3e-9; set vdd 1.8
        set t0 [sim::seconds $corebench::t0_l]; set tend [sim::seconds $corebench::tstop_l]
        set nper [expr {int($tend / $T) + 2}]
        set ts [list 0.0 $tend]
        for {set k 0} {$k < 20} {incr k} {
            for {set n -1} {$n <= $nper} {incr n} {
                foreach q {0.25 0.75} {
                    set t [expr {($n + $k / 20.0 + [lindex $dw $k] / 360.0 + $q) * $T}]
                    if {$t > 0 && $t < $tend} { lappend ts $t }
                }
            }
        }
        set rows [list "time [join [lmap k [corebench::names] {expr {"v($k)"}}]] i(vdd) i(vbia)"]
        foreach t [lsort -real -unique $ts] {
            set row [list [format %.15e $t]]
            for {set k 0} {$k < 20} {incr k} {
                set ph [expr {fmod($t / $T - $k / 20.0 - [lindex $dw $k] / 360.0 + 100.0, 1.0)}]
                lappend row [format %.15e [expr {$ph < 0.5 ? $vdd / 2 * (1 - 4 * min($ph, 0.25) + 4 * max($ph - 0.25, 0)) : $vdd / 2 * (1 + 4 * min($ph - 0.5, 0.25) - 4 * max($ph - 0.75, 0))}]]
            }
            lappend row [expr {-$icore}] -4.6e-06
            lappend rows [join $row " "]
        }
        spit [file join $dir wave_$tag.txt] "[join $rows \n]\n"
        foreach {e base} {f 0.0 r 0.5} {
            for {set k 0} {$k < 20} {incr k} {
                set j 1
                for {set n 0} {$n <= $nper} {incr n} {
                    set x [expr {($n + $base + $k / 20.0 + [lindex $dm $k] / 360.0) * $T}]
                    if {$x < $t0 || $x > $tend} continue
                    puts $fh "${tag}_c$e${k}_$j = [format %.12e $x]"
                    incr j
                }
            }
        }
        puts $fh "RESULT ${tag}_end $tend\nRESULT ${tag}_span [expr {$corebench::ncyc_l * $T}]\nRESULT ${tag}_t1 [expr {ceil($t0 / $T) * $T}]"
        puts $fh "RESULT ${tag}_icore [expr {-$icore}]\nRESULT ${tag}_ibias_branches -4.6e-06\nRESULT ${tag}_ib 2.3e-06"
    }
    # one final run "fin" in dir (ngspice.out + wave_fin.txt): sim::result_of's dict
    proc fake_fin {dir dw dm} {
        file mkdir $dir
        set log [file join $dir ngspice.out]
        set fh [open $log w]; fake_pass $fh $dir fin $dw $dm 160e-6; close $fh
        return [sim::result_of $log]
    }
}

# ---- the targets: the files a child loads (repository paths, in order), a script run first (pre),
# and the check script (chk lines). A target's bug cases patch one of its files (or, for mc, the
# script the check runs: ::script_of).
set targets {}
dict set targets worst {files {cells/core/bench/core.tcl} check {
    # the worst is the plain min on the first pair of lists and the plain max on the second: a
    # min/max swap, a plain max/min or a dropped sign fails one of them, in either order
    foreach {l want} {{0.1 -0.5 0.3} -0.5 {0.3 -0.5 0.1} -0.5 {-0.5 0.3 0.1} -0.5 {-0.2 0.6 -0.4} 0.6 {-0.4 0.6 -0.2} 0.6 {0.6 -0.4 -0.2} 0.6} {
        set got [corebench::worst $l]
        chk "corebench::worst {$l} is $want (signed, largest |x|)" [num= $got $want] $got
    }
    chk "corebench::worst of nothing is empty" [expr {[corebench::worst {}] eq ""}] [corebench::worst {}]
}}
dict set targets stats {files {cells/core/bench/core.tcl} check {
    foreach l {{1.0 4.0 2.0} {2.0 4.0 1.0} {4.0 1.0 2.0} {2.0 1.0 4.0}} {
        set got [lindex [corebench::stats $l] 0]
        chk "corebench::stats {$l}: max 4.0" [num= $got 4.0] $got
    }
    # stats' max is the plain maximum (its callers hand it |x|): not the largest magnitude
    foreach l {{-3.0 1.0 2.0} {2.0 1.0 -3.0}} {
        set got [lindex [corebench::stats $l] 0]
        chk "corebench::stats {$l}: max 2.0" [num= $got 2.0] $got
    }
}}
dict set targets r2r3 {files {cells/core/bench/core.tcl} check {
    # each group key of R2/R3 (mc, pex-mc): seeds' signed worst DNL / IQ; the row is the largest
    # |x| (R2 from a negative seed, R3 from a positive one; then the seeds reversed, then the
    # signs flipped). The plain max, the min |x| and the signed min give another number.
    foreach g [spec::keys R2] {
        if {![dict exists [spec::condition_of $g] group]} continue
        set mem [dict get [spec::condition_of $g] group]
        set d2 {0.3 -0.9 0.5 0.2 -0.1 0.4 0.6}; set d3 {-0.4 1.2 -0.7 0.1 0.6 -0.3 0.2}
        set d2 [lrange $d2 0 [expr {[llength $mem] - 1}]]; set d3 [lrange $d3 0 [expr {[llength $mem] - 1}]]
        foreach {what a b order} [list "seeds as listed" $d2 $d3 $mem "seeds reversed" [lreverse $d2] [lreverse $d3] [lreverse $mem] \
                "signs flipped" [lmap x $d2 {expr {-$x}}] [lmap x $d3 {expr {-$x}}] $mem] {
            set mcs {}
            foreach m $order { dict set mcs $m [dict create why {}] }
            foreach m $mem x $a y $b { dict set mcs $m worst_dnl_f_meas $x; dict set mcs $m worst_quad_f_meas $y }
            set r [dict get [corebench::rows {} $mcs {}] rows]
            chk "R2 at $g, $what ($a): 0.9" [expr {[dict exists $r R2 $g] && [num= [dict get $r R2 $g] 0.9]}] [dict get $r R2]
            chk "R3 at $g, $what ($b): 1.2" [expr {[dict exists $r R3 $g] && [num= [dict get $r R3 $g] 1.2]}] [dict get $r R3]
        }
    }
}}
dict set targets r5 {files {cells/core/bench/core.tcl} check {
    # each key of R5: the latest-locking state, wherever it stands in the states' order
    foreach su [lmap k [spec::keys R5] {spec::base $k}] {
        foreach {what sts} {"worst in the middle" {s1 3.0 s2 7.5 s3 5.0} "worst last" {s3 5.0 s1 3.0 s2 7.5} "worst first" {s2 7.5 s3 5.0 s1 3.0}} {
            set d {}
            foreach {s v} $sts { dict set d $s [dict create why {} cycles $v cycles_w $v] }
            set r [dict get [corebench::rows {} {} [dict create $su $d]] rows]
            chk "R5 at $su, $what ($sts): 7.5 periods" [expr {[dict exists $r R5 $su] && [num= [dict get $r R5 $su] 7.5]}] [dict get $r R5]
        }
    }
}}
dict set targets lock {files {cells/core/bench/core.tcl} check {
    # R5's lock time: the end of the first period of the locked run that lasts to the end (the
    # latest start of a good run, not the first good period). Falling edges of 28 periods, p0's at
    # (j + 0.3) T; in the bad periods p9 is 3 deg late (gaps +3 and -3) or p1..p19 run late by a
    # ramp of 3k/19 deg (only the gap p19-p0 is off: -3 deg, the others +0.16)
    proc su_xs {bad shape} {
        set T 2.3e-9; set xs {}
        for {set k 0} {$k < 20} {incr k} {
            set l {}
            for {set j 0} {$j < 28} {incr j} {
                set d [expr {$j ni $bad ? 0.0 : $shape eq "p9" ? ($k == 9 ? 3.0 : 0.0) : 3.0 * $k / 19.0}]
                lappend l [expr {($j + 0.3 + ($k + $d / 18.0) / 20.0) * $T}]
            }
            dict set xs $k $l
        }
        return $xs
    }
    set lim [spec::field R2 limit]
    foreach shape {p9 ramp} {
        foreach {what bad want} {"bad at the start" {0 1 2 3 4} 6.3 "bad in the middle" {9 10} 12.3 "bad twice" {2 3 15} 17.3} {
            set m [corebench::lock [su_xs $bad $shape] $lim]
            chk "lock, $shape $what ($bad): [format %.1f $want] periods" [expr {[dict exists $m cycles] && [num= [dict get $m cycles] $want 1e-6]}] $m
        }
    }
}}
dict set targets c1 {files {cells/core/bench/core.tcl} check {
    # C1 is |worst falling DNL| of a corner: a negative worst reads as its magnitude
    foreach c [lmap k [spec::keys C1] {spec::base $k}] {
        foreach v {-0.25 0.25} {
            set r [dict get [corebench::rows [dict create $c [dict create why {} worst_dnl_f_meas $v itotal_uA 200]] {} {}] rows]
            chk "C1 at $c with worst DNL $v: 0.25" [num= [dict get $r C1 $c/f433] 0.25] [dict get $r C1 $c/f433]
        }
    }
}}
dict set targets c3 {files {cells/core/bench/core.tcl} pre corefake check {
    # C3 (xdiff_deg): the largest |meas - Tcl| over the 20 gaps and 20 pairs of both edges. The
    # meas crossings carry a ramp of q*k deg (gaps +q, the last one -19q; pairs +5q, -15q) or the
    # ramp reversed (gap 0 +19q, the others -q ...): 19q either way; the largest signed difference
    # (abs dropped) is 5q on the first, the least |difference| q.
    set q 0.002
    set zero [lrepeat 20 0.0]
    set down [lmap x [ramp $q] {expr {$x == 0 ? 0.0 : 20 * $q - $x}}]
    foreach {what dm want_dnl} [list "ramp up" [ramp $q] [expr {-19 * $q}] "ramp reversed" $down [expr {19 * $q}]] {
        set fg [corebench::pass_figures [fake_fin [file join $::tmp c3 [string map {" " _} $what]] $zero $dm] fin 1.8]
        chk "C3 on a $what of $q deg a phase: xdiff [expr {19 * $q}]" [num= [dict get $fg xdiff_deg] [expr {19 * $q}] 1e-6] "xdiff [dict get $fg xdiff_deg]; why [dict get $fg why]"
        chk "C3 run, $what: the signed worst falling DNL (meas) is $want_dnl, Tcl's 0" \
            [expr {[num= [dict get $fg worst_dnl_f_meas] $want_dnl 1e-6] && [num= [dict get $fg worst_dnl_f_wave] 0.0 1e-6]}] "[dict get $fg worst_dnl_f_meas] [dict get $fg worst_dnl_f_wave]"
    }
}}
dict set targets grade {files {lib/grade.tcl} check {
    # the same figures for a >= row (G1: the least is worst) and a <= row (G3: the greatest), in
    # three orders: the value and the condition it names
    foreach figs {{tt 1982 ss 1251 ff 3056} {ff 3056 ss 1251 tt 1982} {ss 1251 tt 1982 ff 3056}} {
        chk "grade::worst G1 (>=) of {$figs}: ss 1251" [expr {[grade::worst G1 $figs] eq {ss 1251}}] [grade::worst G1 $figs]
        chk "grade::worst G3 (<=) of {$figs}: ff 3056" [expr {[grade::worst G3 $figs] eq {ff 3056}}] [grade::worst G3 $figs]
    }
    foreach figs {{tt 1982 ss failed ff 3056} {tt 1982 ff 3056 ss failed}} {
        chk "grade::worst G1 of {$figs}: the failed figure (ss)" [expr {[grade::worst G1 $figs] eq {ss failed}}] [grade::worst G1 $figs]
    }
    # grade::score's worst (the report's "worst (condition)" column) at the lab's keys
    # (distinct figures at every key: G1's at the keys in order, G3's the same / 40; the least
    # near the front, the greatest near the back, then the list reversed)
    set base {900 870 1100 950 1000 1010 1020 1030 1400 990}
    foreach {what vals} [list "as listed" $base "reversed" [lreverse $base]] {
        set rows {}
        foreach id {G1 G3} {
            set i 0
            foreach k [spec::keys $id schematic] {
                set v [expr {$i < [llength $vals] ? [lindex $vals $i] : 1000 + $i}]
                dict set rows $id $k [expr {$id eq "G1" ? $v : $v / 40.0}]
                incr i
            }
        }
        set sc [grade::score {G1 50 G3 50} $rows schematic {}]
        set w1 [dict get $sc rows G1 worst]; set w3 [dict get $sc rows G3 worst]
        set k1 [lindex [spec::keys G1 schematic] [lsearch -exact $vals 870]]
        set k3 [lindex [spec::keys G3 schematic] [lsearch -exact $vals 1400]]
        chk "grade::score, figures $what: G1's worst $k1 870, G3's $k3 35.0" [expr {[lindex $w1 0] eq $k1 && [lindex $w1 1] == 870 && [lindex $w3 0] eq $k3 && [lindex $w3 1] == 35.0}] "$w1 / $w3"
    }
}}
dict set targets g9 {files {cells/ring5/bench/ring5.tcl} check {
    # a ring5 run folder (no ngspice): wave.txt holds the stage chains' inputs and outputs as
    # piecewise-linear edges (10 ps ramps) with known delays; ngspice.out the meas delays, each
    # off the waveform's by a known factor. G9 at a key is the worse of rise and fall:
    # |wave - meas| / meas; 1.06 x gives 5.66 % (signed: -5.66), 0.98 x gives 2.04 %.
    proc fake_ring5 {dir fac {drop {}}} {
        set vdd 1.8
        set T0 [sim::seconds $bench::t0]; set tend [sim::seconds $bench::tstop]
        set td {max_r 50e-12 max_f 45e-12 nom_r 180e-12 nom_f 290e-12}
        # input falls through VDD/2 at T0 + 1 ns, rises at T0 + 3 ns; the output rises td_r after
        # its fall, falls td_f after its rise
        set sig {}
        foreach m {max nom} {
            set x1 [expr {$T0 + 1e-9}]; set x2 [expr {$T0 + 3e-9}]
            dict set sig $m,in [list $x1 fall $x2 rise]
            dict set sig $m,out [list [expr {$x1 + [dict get $td ${m}_r]}] rise [expr {$x2 + [dict get $td ${m}_f]}] fall]
        }
        set ts [list 0.0 $tend]
        dict for {n e} $sig { foreach {x -} $e { lappend ts [expr {$x - 5e-12}] [expr {$x + 5e-12}] } }
        set cols {}
        foreach n {max,in max,out nom,in nom,out} {
            set e [dict get $sig $n]
            set v0 [expr {[lindex $e 1] eq "fall" ? $vdd : 0.0}]
            set l {}
            foreach t [lsort -real -unique $ts] {
                set v $v0
                foreach {x d} $e {
                    set s [expr {$d eq "rise" ? 1 : -1}]
                    if {$t >= $x + 5e-12} { set v [expr {$d eq "rise" ? $vdd : 0.0}] } elseif {$t > $x - 5e-12} { set v [expr {$vdd / 2 + $s * $vdd / 2 * ($t - $x) / 5e-12}]; break } else break
                }
                lappend l $v
            }
            dict set cols $n $l
        }
        set lines [list " time v(a0) v(b0) v(ca1) v(ca2) v(cb1) v(cb2) i(vdda) i(vddb)"]
        foreach t [lsort -real -unique $ts] a [dict get $cols max,in] b [dict get $cols max,out] c [dict get $cols nom,in] d [dict get $cols nom,out] {
            lappend lines [format "%.15e 0 0 %.15e %.15e %.15e %.15e -1e-4 -2.5e-5" $t $a $b $c $d]
        }
        spit [file join $dir wave.txt] "[join $lines \n]\n"
        set res "RESULT tran_end $tend\nRESULT f_max 2e9\nRESULT f_nom 433e6\nRESULT i_max -1e-4\nRESULT i_nom -2.5e-5\n"
        foreach k {max_r max_f nom_r nom_f} {
            if {"td_$k" in $drop} continue
            append res "RESULT td_$k [format %.15e [expr {[dict get $td $k] * [dict get $fac $k]}]]\n"
        }
        spit [file join $dir ngspice.out] $res
        return [sim::result_of [file join $dir ngspice.out]]
    }
    set bad [expr {0.06 / 1.06 * 100}]
    foreach {what fac} {"rise worse at max, fall worse at nom" {max_r 1.06 max_f 0.98 nom_r 0.98 nom_f 1.06}
                        "fall worse at max, rise worse at nom" {max_r 0.98 max_f 1.06 nom_r 1.06 nom_f 0.98}} {
        set run [fake_ring5 [file join $::tmp g9 [string map {" " _ , ""} $what]] $fac]
        set r [dict get [bench::ring5_rows [dict create tt $run]] rows]
        foreach k {tt/max tt/nom} {
            chk "G9 at $k, $what: [format %.4f $bad] % (the worse, |error|)" [num= [dict get $r G9 $k] $bad 1e-6] [dict get $r G9 $k]
        }
    }
    # a delay meas did not give: a reason, whichever edge it is and whatever the other's number
    foreach e {td_max_r td_max_f} {
        set run [fake_ring5 [file join $::tmp g9 no_$e] {max_r 1.06 max_f 0.98 nom_r 1.0 nom_f 1.0} $e]
        set r [dict get [bench::ring5_rows [dict create tt $run]] rows]
        chk "G9 at tt/max without $e: failed, naming it" [string match "failed: $e not measured" [dict get $r G9 tt/max]] [dict get $r G9 tt/max]
    }
}}
dict set targets mcrepworst {files {cells/core/bench/mc_report.tcl} check {
    foreach {l want} {{0.4 -0.9 0.6} 0.9 {0.6 -0.9 0.4} 0.9 {-0.9 0.6 0.4} 0.9 {0.4 0.6 -0.9} 0.9 {-0.4 0.9 -0.6} 0.9 {-0.5 -1.5 -1.0} 1.5} {
        set got [mcrep::worst $l]
        chk "mcrep::worst {$l}: $want (|x|)" [num= $got $want] $got
    }
}}
dict set targets mc {files {cells/core/bench/core.tcl cells/core/bench/mc_report.tcl} pre corefake check {
    # make mc's report from a run folder this test writes (mc.tcl -reuse: the stamp is the inputs'
    # now; 3 seeds in 2 sessions, UDON_JOBS=2): seed s's meas crossings a ramp of slope m_s
    # (its worst falling DNL -19 m_s, its worst IQ -15 m_s), its Tcl ramp m_s - X_s/19 (xdiff X_s)
    proc fake_mc {run dnl xd} {
        if {[file exists [file join $run ready]]} return
        file mkdir $run
        set cc [spec::condition_of mc50]
        set sch [file join $::root cells core core.spice]
        set fin [fake_fin [file join $run [dict get $cc bias]] [lrepeat 20 0.0] [lrepeat 20 0.0]]
        set ms [corebench::seed_sessions $sch $run mc [dict get $cc mismatch] 2.3e-06 {1 2 3} 2]
        dict for {sess grp} [dict get $ms sessions] {
            set dir [file join $run $sess]
            set fh [open [file join $dir ngspice.out] w]
            foreach s $grp {
                set m [expr {-[lindex $dnl [expr {$s - 1}]] / 19.0}]
                fake_pass $fh $dir s$s [ramp [expr {$m - [lindex $xd [expr {$s - 1}]] / 19.0}]] [ramp $m] 160e-6
            }
            close $fh
        }
        spit [file join $run stamp.tcl] [mcrep::stamp mc50 "tests/test_order.tcl (fake logs)" core]
        spit [file join $run ready] ""
    }
    set r3 [expr {15 * 0.9 / 19}]
    foreach {what dnl xd} {A {0.40 0.60 -0.90} {0.010 0.020 0.030} B {-0.90 0.60 0.40} {0.030 0.020 0.010}} {
        set run [file join $::tmp mc run$what]
        fake_mc $run $dnl $xd
        set out [file join $::tmp mc out$what-$::label]
        file delete -force $out
        file mkdir $out
        set rep [file join $out report.md]
        set rc [catch {exec env UDON_JOBS=2 tclsh $::script_of(cells/core/bench/mc.tcl) 3 $run $rep -reuse 2>@1} log]
        chk "make mc -reuse on fake logs $what (seeds' worst DNL $dnl) ran" [expr {!$rc && [file exists $rep]}] [lrange [split $log \n] end-3 end]
        set t [expr {[file exists $rep] ? [slurp $rep] : ""}]
        chk "make mc $what: R2 worst 0.900 over 3 seeds" [regexp {\n- R2 \([^\n]*\): worst 0\.900 deg over 3 seeds} $t] [regexp -inline {\n- R2[^\n]*} $t]
        chk "make mc $what: R3 worst [format %.3f $r3] over 3 seeds" [regexp "\n- R3 \\(\[^\n\]*\\): worst [format %.3f $r3] deg over 3 seeds" $t] [regexp -inline {\n- R3[^\n]*} $t]
        chk "make mc $what: the worst abs row 0.900 0.900 [format %.3f $r3] [format %.3f $r3]" \
            [expr {[string first "| worst abs | 0.900 | 0.900 | [format %.3f $r3] | [format %.3f $r3] |" $t] >= 0}] [regexp -inline {\| worst abs[^\n]*} $t]
        chk "make mc $what: C3's worst difference 0.03 deg" [expr {[string first "(C3: worst difference 0.03 deg)" $t] >= 0}] [regexp -inline {C3: worst difference[^)]*} $t]
        set s [expr {[lsearch -exact $dnl -0.90] + 1}]
        chk "make mc $what: seed $s's signed worst falling DNL -0.900" [regexp "\n\\| $s \\| \[^|\]+\\| \[^|\]+\\| -0\\.900 \\|" $t] [regexp -inline "\n\\| $s \\|\[^\n\]*" $t]
        chk "make mc $what: the block's worst_dnl_f_deg 0.900000, worst_quad_f_deg [format %.6f $r3]" \
            [expr {[regexp {\nworst_dnl_f_deg 0\.900000\n} $t] && [regexp "\nworst_quad_f_deg [format %.6f $r3]\n" $t]}] [regexp -all -inline {worst_[a-z_]+ \S+} $t]
        set svg [file join $out plots dnl_mc3_hist.svg]
        set a [expr {[file exists $svg] ? [svg_attrs [slurp $svg] text stats] : {}}]
        chk "make mc $what: the histogram's max 0.9" [expr {[dict exists $a plot:max] && [num= [dict get $a plot:max] 0.9 1e-6]}] $a
    }
}}
dict set targets core2fig {files {cells/core2/bench/figures.tcl} check {
    foreach {what d want} {
        "negative worst, first seed" {1 {0.5 -1.2} 2 {0.9 0.1} 3 {-0.3 0.2}} {-1.2 1}
        "negative worst, last seed" {3 {-0.3 0.2} 2 {0.9 0.1} 1 {0.5 -1.2}} {-1.2 1}
        "positive worst, middle seed" {1 {-1.1 0.5} 2 {0.1 1.3} 3 {-0.2 0.0}} {1.3 2}
        "positive worst, first seed" {2 {0.1 1.3} 1 {-1.1 0.5} 3 {-0.2 0.0}} {1.3 2}
    } {
        set got [core2fig::worst_of $d]
        chk "core2fig::worst_of, $what: $want (value and seed)" [expr {[llength $got] == 2 && [num= [lindex $got 0] [lindex $want 0]] && [lindex $got 1] eq [lindex $want 1]}] $got
    }
    foreach l {{-3 2 1} {1 2 -3} {3 -2 1} {1 -2 3}} {
        chk "core2fig::maxabs {$l}: 3" [num= [core2fig::maxabs $l] 3] [core2fig::maxabs $l]
    }
}}
dict set targets hist {files {lib/plot.tcl} check {
    foreach l {{0.2 0.9 0.5} {0.5 0.2 0.9} {0.9 0.5 0.2} {-0.4 0.9 0.1}} {
        set f [file join $::tmp hist [join $l _].svg]
        plot::hist $f "order test" "x" $l
        set t [slurp $f]
        set a [svg_attrs $t text stats]
        set lo [tcl::mathfunc::min {*}$l]
        set b [bins $t]
        chk "plot::hist {$l}: max 0.9 (attribute and title)" [expr {[dict exists $a plot:max] && [num= [dict get $a plot:max] 0.9] && [regexp {max = 0\.9<} $t]}] $a
        chk "plot::hist {$l}: bins from the least ($lo) to the greatest (0.9)" [expr {[llength $b] && [num= [lindex $b 0 0] $lo 1e-12] && [num= [lindex $b end 1] 0.9 1e-12]}] $b
    }
}}
dict set targets sheetmc {files {cells/core/bench/datasheet.tcl} pre {namespace eval datasheet {}; proc datasheet::block {args} {}} check {
    # the core datasheet's table over the seeds of group mc ("worst |.|": the largest |x| of each
    # column) and its histogram of |worst falling DNL| per seed; the worst of each column negative
    # or positive, first or last
    set mem [dict get [spec::condition_of mc] group]
    set cols {worst_dnl_f_meas worst_dnl_r_meas worst_quad_f_meas worst_quad_r_meas}
    set vals {
        worst_dnl_f_meas {0.3 -0.9 0.5 0.2 0.1} worst_dnl_r_meas {-0.8 0.2 0.3 -0.1 0.4}
        worst_quad_f_meas {0.4 0.1 -0.2 0.3 1.1} worst_quad_r_meas {-0.3 -0.6 0.2 0.5 0.1}
    }
    set want {0.900 0.800 1.100 0.600}
    foreach {what order} [list "seeds as listed" $mem "seeds reversed" [lreverse $mem]] {
        set mcs {}
        foreach m $order { dict set mcs $m [dict create why {} f_MHz 433.0 i_core_uA 150.0] }
        # the second time each column reversed and its signs flipped
        if {$what eq "seeds reversed"} { foreach k $cols { dict set vals $k [lmap x [lreverse [dict get $vals $k]] {expr {-$x}}] } }
        set i 0
        foreach m $mem {
            foreach k $cols { dict set mcs $m $k [lindex [dict get $vals $k] $i] }
            incr i
        }
        set m [dict create corners {} mcs $mcs plans [dict create schematic [dict create group mc members $mem nominal tt]]]
        set out [capture { core_sheet::print_mc $m }]
        set row [regexp -inline -line {^worst \|\.\|.*$} $out]
        set got [regexp -all -inline {\S+} [lindex [split [lindex $row 0] |] end]]
        chk "core datasheet, $what: worst |.| per column $want" [expr {$got eq $want}] $row
        set dir [file join $::tmp sheetmc [string map {" " _} $what]]
        file mkdir $dir
        set p [core_sheet::plots $m $dir $dir]
        set svg [file join $dir dnl_mc_hist.svg]
        set a [expr {[file exists $svg] ? [svg_attrs [slurp $svg] text stats] : {}}]
        chk "core datasheet, $what: the histogram of |worst falling DNL| has max 0.9" [expr {[dict exists $a plot:max] && [num= [dict get $a plot:max] 0.9]}] "$p $a"
    }
}}

# ---- a child interpreter with the target's files loaded; bug: the case dict (its copy of the
# file is loaded in place of the file, under the file's own name so its relative sources resolve)
proc child {t label {bug {}}} {
    set c [interp create]
    $c eval [list set ::root $::root]
    $c eval [list set ::tmp $::tmp]
    $c eval [list set ::label $label]
    $c eval {set ::argv {}; set ::argc 0}
    $c eval [list array set ::script_of [list cells/core/bench/mc.tcl [file join $::root cells core bench mc.tcl]]]
    if {[dict exists $t pre] && [dict get $t pre] ne "corefake"} { $c eval [dict get $t pre] }
    foreach f [dict get $t files] {
        set real [file join $::root $f]
        if {[llength $bug] && [dict get $bug file] eq $f} {
            set old [$c eval info script]
            $c eval [list info script $real]
            $c eval [read_text [dict get $bug copy]]
            $c eval [list info script $old]
        } else {
            $c eval [list source $real]
        }
    }
    if {[llength $bug] && [dict get $bug file] ni [dict get $t files]} {
        # a script the check runs (make mc): a runner that evaluates the copy as that script
        set runner [file join [file dirname [dict get $bug copy]] run.tcl]
        set real [file join $::root [dict get $bug file]]
        set f [open $runner w]
        puts $f "# runs the deliberate-bug copy beside it as [dict get $bug file] (its relative sources resolve there)"
        puts $f [list info script $real]
        puts $f [list set argv0 $real]
        puts $f "set _order_h \[open [list [dict get $bug copy]]\]"
        puts $f {set _order_t [read $_order_h]; close $_order_h; unset _order_h}
        puts $f {eval $_order_t}
        close $f
        $c eval [list set ::script_of([dict get $bug file]) $runner]
    }
    $c eval $::helpers
    if {[dict exists $t pre] && [dict get $t pre] eq "corefake"} { $c eval $::corefake }
    return $c
}
proc read_text {f} { set h [open $f]; set t [read $h]; close $h; return $t }
# the checks of target t in a child: {{name ok detail} ...}; an error is a failed check
proc run_checks {name t label {bug {}}} {
    if {[catch {child $t $label $bug} c]} { return [list [list "loading $name's files" 0 $c]] }
    if {[catch {$c eval [dict get $t check]} err]} {
        set res [$c eval {set ::checks}]
        lappend res [list "$name's checks ran to the end" 0 "error: [lindex [split $err \n] 0]"]
    } else { set res [$c eval {set ::checks}] }
    interp delete $c
    return $res
}
# a case file: comment lines first (the first one says it is a deliberate test bug), then a dict
# with file (repository path), what (one line), from (text found exactly once in the file) and to
proc read_case {f} {
    set text [read_text $f]
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $body}] || ![dict exists $body file] || ![dict exists $body from] || ![dict exists $body to] || ![dict exists $body what]} {
        error "[file tail $f]: not a case (a dict with file, what, from, to after its comment lines)"
    }
    if {![string match "# DELIBERATE TEST BUG*" [lindex [split $text \n] 0]]} {
        error "[file tail $f]: its first line does not say it is a deliberate test bug"
    }
    return $body
}
proc apply_case {f} {
    set case [read_case $f]
    set src [file join $::root [dict get $case file]]
    if {![file isfile $src]} { error "[file tail $f]: [dict get $case file] is missing" }
    set text [read_text $src]
    set n [llength [regexp -all -inline -indices ***=[dict get $case from] $text]]
    if {$n != 1} { error "[file tail $f]: its text is in [dict get $case file] $n times, not once (a stale case)" }
    set i [string first [dict get $case from] $text]
    set dir [file join $::tmp bug [file rootname [file tail $f]]]
    file mkdir $dir
    set copy [file join $dir [file tail $src]]
    set h [open $copy w]
    puts -nonewline $h [string replace $text $i [expr {$i + [string length [dict get $case from]] - 1}] [dict get $case to]]
    close $h
    dict set case copy $copy
    return $case
}

set cases [file join $root tests cases]
dict for {name t} $targets {
    set res [run_checks $name $t real]
    result "$name: checks on the product files ([llength $res])" [expr {[llength $res] > 0}] "no checks"
    foreach r $res { result "$name: [lindex $r 0]" [lindex $r 1] [lindex $r 2] }
    # a bug case proves something only where every check passes on the product files
    set allok [expr {[llength $res] && [llength [lsearch -all -index 1 $res 0]] == 0}]
    set fs [lsort [glob -nocomplain -directory $cases order_${name}_*.tcl]]
    result "$name: has deliberate-bug cases ([llength $fs])" [expr {[llength $fs] > 0}] "no tests/cases/order_${name}_*.tcl"
    foreach f $fs {
        if {[catch {apply_case $f} case]} { result "[file tail $f] applies" 0 $case; continue }
        set res [run_checks $name $t [file rootname [file tail $f]] $case]
        set failed [lmap r $res {expr {[lindex $r 1] ? [continue] : [lindex $r 0]}}]
        # the copy must load and run its checks to the end: a crash is not the bug caught
        set crash [lsearch -all -inline -glob $failed {loading *}]
        lappend crash {*}[lsearch -all -inline -glob $failed {* ran to the end}]
        set ok [expr {$allok && [llength $failed] > 0 && ![llength $crash]}]
        result "$name, deliberate bug [file tail $f] ([dict get $case what]): [llength $failed] of [llength $res] checks fail on the copy" $ok \
            [expr {!$allok ? "the checks do not all pass on the product files" : [llength $crash] ? "the copy did not run its checks: [lindex $crash 0]" : "every check passed on the copy: they cannot tell the bug"}]
        foreach x [lrange $failed 0 2] { puts "      fails: $x" }
    }
}
finish
