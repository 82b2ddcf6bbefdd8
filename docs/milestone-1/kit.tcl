#!/usr/bin/env tclsh
# docs/milestone-1/kit.tcl - the kit numbers of docs/milestone-1.md (section 1 and the stage
# figures section 2 uses), from small ngspice decks written into a run folder and run there (one
# thread a deck, sim::run: at most UDON_JOBS at once; seeds fixed: 1..50).
#   tclsh docs/milestone-1/kit.tcl <rundir> ?part ...?
# Parts (default: all, in this order):
#   sigma   sigma(Vt) per geometry: the kit's mismatch formula (its coefficients read from the kit's
#           model files) and the sample sigma of op [vth] over tt_mm seeds 1..50 (setseed +
#           mc_source, one session), each device at |Vgs| = |Vds| = 0.9 V, tt 27 C
#   imax    the stage's current at maximum tuning (vbn = VDD, vbp = 0, input at the rail), the
#           output held by a DC sweep: In the mean pull-down current over out = 0.9..0.5 VDD, Ip
#           the mean pull-up current over 0.1..0.5 VDD; corners tt ss ff sf fs at spec/'s VDD and
#           temperature
#   cap     op capacitances along the swing (V = 0, 0.45, 0.9, 1.35, 1.8 V; Simpson 1 4 2 4 1 / 12)
#           of a fanout gate, a driver drain (MNI, MPI) and a coupler, and the coupler's gate charge
#   charge  one coupler driven by ideal phases with the core's edges (0 / 18 / 72 deg): the charge
#           the pull-ups deliver to its three terminals a cycle
#   gds     the coupler's conductance at S = D = 0.9 V and 0.45 V, gate 1.8 V
#   sens    stage delay sensitivity d(td)/dVt: a chain stage, stagedv, stage, stage fed by a
#           433 MHz pulse, +-20 mV on a switch gate, +-10 mV on a starving gate; loaded like a
#           core node (2 coupler gates + 4 coupler S/D) on a 60 uA 1:1 mirror, and unloaded on
#           ring5's 18.77 uA
#   extreme the largest |N(0,1)| of N samples (mean, median, 95 %) and R2/R3's chance of a miss
#           at the hand analysis's sigmas (arithmetic: tcllib's math::special::erfc, no deck)
# Devices are ring5.spice's stage (cells/ring5/ring5.spice) and core.spice's coupler geometry;
# the model sections, VDD and temperatures are spec/'s conditions tt ss ff sf fs and mc1's
# section (tt_mm). Prints Markdown tables and the run's line (commit, command, date, minutes).
# Exit 1 (one line naming it) when a figure a table needs was not measured.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root lib sim.tcl]
source [file join $root lib spec.tcl]
sim::need_kit

namespace eval kit {
    variable bad {}
    variable nseeds 50
}

proc kit::git {args} {
    if {[catch {exec git -C $::root {*}$args} r]} { return "" }
    return $r
}
proc kit::fail {what} { variable bad; lappend bad $what; puts "kit: $what"; return "" }
proc kit::lib {} { return [file join [sim::kit] libs.tech combined sky130.lib.spice] }
proc kit::cond {name key} { return [dict get [spec::condition_of $name] $key] }
# three significant figures, trailing zeros kept (27.0, 2.80)
proc kit::sig3 {v} {
    if {![string is double -strict $v]} { return "-" }
    if {abs($v) >= 100} { return [format %.0f $v] }
    if {abs($v) >= 10} { return [format %.1f $v] }
    return [format %.2f $v]
}
# v x k formatted by f ("-" when v is not a number; abs: the magnitude)
proc kit::scaled {f v k {abs 0}} {
    if {![string is double -strict $v]} { return "-" }
    set x [expr {$v * $k}]
    if {$abs} { set x [expr {abs($x)}] }
    return [format $f $x]
}
proc kit::fmt {f v} {
    if {[string is double -strict $v]} { return [format $f $v] }
    return "-"
}
# sample standard deviation (n - 1)
proc kit::sigma {l} {
    set n [llength $l]
    if {$n < 2} { return "" }
    set m [expr {[::tcl::mathop::+ {*}$l] / double($n)}]
    set s 0.0
    foreach x $l { set s [expr {$s + ($x - $m) ** 2}] }
    return [expr {sqrt($s / ($n - 1))}]
}
# Simpson over 5 points 0..1.8 V: the mean value
proc kit::simpson {v} {
    lassign $v a b c d e
    return [expr {($a + 4 * $b + 2 * $c + 4 * $d + $e) / 12.0}]
}
# one device line with the stage's diffusion rule (ad/as = 0.29 W, pd/ps = 2 (W + 0.29))
proc kit::fet {name d g s b type w l} {
    set a [format %.4g [expr {0.29 * $w}]]
    set p [format %.4g [expr {2 * ($w + 0.29)}]]
    return "$name $d $g $s $b sky130_fd_pr__${type}fet_01v8 L=$l W=$w nf=1 ad=$a as=$a pd=$p ps=$p"
}
# the coupler's line as core.spice draws it (shared diffusion: ad/as 0.145 W, pd/ps W + 0.29)
proc kit::coupler {name d g s b} {
    set f [file join $::root cells core core.spice]
    if {![regexp -line {^XCU0 \S+ \S+ \S+ \S+ (sky130_fd_pr__nfet_01v8 .*)$} [sim::slurp $f] -> rest]} {
        error "kit: no coupler line XCU0 in $f"
    }
    return "$name $d $g $s $b $rest"
}
proc kit::write {run name lines} {
    set deck [file join $run $name deck.spice]
    file mkdir [file dirname $deck]
    set f [open $deck w]; puts $f [join $lines \n]; close $f
    return $deck
}
# run decks {name path ...}; each entry's results, a failed deck named
proc kit::runall {decks} {
    set out [sim::run $decks]
    set res {}
    dict for {name r} $out {
        if {[llength [dict get $r errors]]} { fail "deck $name: [lindex [dict get $r errors] 0] ([dict get $r out])" }
        dict set res $name [dict get $r results]
        dict set res $name _log [dict get $r out]
    }
    return $res
}
proc kit::get {res deck key} {
    if {[dict exists $res $deck $key]} { return [dict get $res $deck $key] }
    fail "no figure $key from deck $deck"
    return ""
}

# ---- sigma(Vt) ------------------------------------------------------------------------------
set kit::geoms {
    MNI {n 1 0.15} MNS {n 2 1} coupler {n 0.84 0.35} MPI {p 2 0.15} MPS {p 4 1} bias {n 1 5}
    bias {p 2 5} {} {n 1 0.25} {} {p 2 0.25} {} {n 0.84 0.25} {} {n 0.84 0.15} {} {n 1.2 0.25}
    {} {n 0.6 0.35}
}
# the kit's formula: nfet_01v8 sw_mm_vth0 x mismatch_factor / sqrt(WL) x its (L, W, WL) factors;
# pfet_01v8 sw_mm_vth0 / sqrt(WL) (its mismatch term carries no factors)
proc kit::formula {} {
    set dir [file join [sim::kit] libs.tech combined continuous]
    set g [sim::slurp [file join $dir models_global.spice]]
    set m [sim::slurp [file join $dir models_fet.spice]]
    set d {}
    foreach t {n p} {
        if {![regexp "sw_mm_vth0_sky130_fd_pr__${t}fet_01v8 = (\[0-9.eE+-\]+)" $g -> a]} {
            error "kit: no sw_mm_vth0 of ${t}fet_01v8 in $dir/models_global.spice"
        }
        dict set d $t a $a
    }
    set re {delvto = \{swx_vth\*\(([0-9.]+)\*([0-9.]+)/l\+([0-9.]+)\)\*\(([0-9.]+)\*([0-9.]+)/w\+([0-9.]+)\)\*\(([0-9.]+)\*([0-9.]+)/\(w\*l\)\+([0-9.]+)\)\}}
    set hits [regexp -all -inline $re $m]
    if {[llength $hits] != 10} { error "kit: nfet_01v8's delvto factors found [expr {[llength $hits] / 10}] times in $dir/models_fet.spice (1 expected)" }
    lassign $hits - a1 b1 c1 a2 b2 c2 a3 b3 c3
    dict set d n f [list [expr {$a1 * $b1}] $c1 [expr {$a2 * $b2}] $c2 [expr {$a3 * $b3}] $c3]
    # the pfet's mismatch term: outside its factors (the line's last term)
    if {![regexp {\+sw_mm_vth0_sky130_fd_pr__pfet_01v8\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1.0,1\)/sqrt\(l\*w\*mult\)\}} $m]} {
        error "kit: pfet_01v8's mismatch term not found as expected in $dir/models_fet.spice"
    }
    return $d
}
proc kit::sigma_model {d t w l} {
    set s [expr {[dict get $d $t a] * 1000 / sqrt($w * $l)}]
    if {$t eq "n"} {
        lassign [dict get $d n f] kl cl kw cw kwl cwl
        set s [expr {$s * ($kl / $l + $cl) * ($kw / $w + $cw) * ($kwl / ($w * $l) + $cwl)}]
    }
    return $s
}
proc kit::part_sigma {run} {
    variable geoms; variable nseeds
    set d [formula]
    set sec [cond mc1 section]
    set L [list "* kit sigma: one FET a geometry at |Vgs| = |Vds| = 0.9 V, $sec" ".lib [lib] $sec" \
        ".temp [cond mc1 temp]" "Vdd vdd 0 1.8" "Vm m 0 0.9"]
    set i 0; set vecs {}
    foreach {lab g} $geoms {
        lassign $g t w l
        if {$t eq "n"} { lappend L [fet Xd$i m m 0 0 n $w $l] } else { lappend L [fet Xd$i m m vdd vdd p $w $l] }
        lappend vecs "\$&@m.xd$i.msky130_fd_pr__${t}fet_01v8\[vth\]"
        incr i
    }
    lappend L ".control" "set num_threads=1" "set numdgt=8" "setplot const" "let sd = 1" \
        "dowhile const.sd <= $nseeds" "setseed \$&const.sd" "mc_source" "op"
    lappend L "echo VT \$&const.sd [join $vecs { }]"
    lappend L "let const.sd = const.sd + 1" "end" ".endc" ".end"
    set res [runall [list sigma [write $run sigma $L]]]
    # lines "VT <seed> <vth of device 0> .. <vth of device 12>"
    set vt {}
    foreach line [split [sim::slurp [dict get $res sigma _log]] \n] {
        if {[regexp {^VT\s+(\S+)\s+(.*)$} $line -> s rest] && [llength $rest] == [llength $vecs]} {
            set s [expr {round($s)}]
            set i 0
            foreach v $rest { if {[string is double -strict $v]} { dict set vt $i $s $v }; incr i }
        }
    }
    set hdr "| device (W/L um) |"; set sep "|---|"; set r1 "| model formula (mV) |"; set r2 "| $nseeds seeds, op \[vth\] (mV) |"
    set i 0
    foreach {lab g} $geoms {
        lassign $g t w l
        set vs {}
        for {set s 1} {$s <= $nseeds} {incr s} {
            if {[dict exists $vt $i $s]} { lappend vs [dict get $vt $i $s] } else { fail "no vth of device $i ($lab $t $w/$l) at seed $s" }
        }
        append hdr " [string trim "$lab $t $w/$l"] |"; append sep "---|"
        append r1 " [sig3 [sigma_model $d $t $w $l]] |"
        if {[llength $vs] == $nseeds} { append r2 " [sig3 [expr {[sigma $vs] * 1000}]] |" } else { append r2 " - |" }
        incr i
    }
    puts "\n### sigma(Vt), $sec, seeds 1-$nseeds\n\n$hdr\n$sep\n$r1\n$r2"
}

# ---- stage current at maximum tuning --------------------------------------------------------
proc kit::part_imax {run} {
    set decks {}
    foreach c {tt ss ff sf fs} {
        set v [cond $c vdd]
        set L [list "* kit imax: the stage at maximum tuning, output held, $c" ".lib [lib] [cond $c section]" \
            ".include [file join $::root cells ring5 ring5.spice]" ".temp [cond $c temp]" "Vdd vdd 0 $v" \
            "* pull-down: input high; pull-up: input low (stage: in out vbn vbp vdd vss)" \
            "Xn vdd on vdd 0 vdd 0 stage" "Von on 0 0" "Xp 0 op vdd 0 vdd 0 stage" "Vop op 0 0" \
            ".control" "set num_threads=1" "set numdgt=8" \
            "dc Von 0 $v [expr {$v / 200.0}]" \
            "meas dc in_avg avg i(Von) from=[expr {0.5 * $v}] to=[expr {0.9 * $v}]" "echo RESULT in \$&in_avg" \
            "dc Vop 0 $v [expr {$v / 200.0}]" \
            "meas dc ip_avg avg i(Vop) from=[expr {0.1 * $v}] to=[expr {0.5 * $v}]" "echo RESULT ip \$&ip_avg" \
            ".endc" ".end"]
        lappend decks imax_$c [write $run imax_$c $L]
    }
    set res [runall $decks]
    set h "| corner |"; set s "|---|"; set r "| In / Ip (uA) |"
    foreach c {tt ss ff sf fs} {
        append h " $c |"; append s "---|"
        set in [get $res imax_$c in]; set ip [get $res imax_$c ip]
        # the source takes the pull-down current in (positive), gives the pull-up current (negative)
        append r " [scaled %.0f $in 1e6 1] / [scaled %.0f $ip 1e6 1] |"
    }
    puts "\n### Stage current at maximum tuning (vbn = VDD, vbp = 0)\n\n$h\n$s\n$r"
}

# ---- capacitances along the swing -----------------------------------------------------------
# Five op decks (V = 0 .. 1.8 V) at tt: each holds
#   fanout  XFN/XFP: gate at V, drain at 1.8 - V (the next node moves the other way)
#   driver  XDN/XDP: drain at V, gate at 1.8 - V
#   coupler XC1: S = D = V, gate 1.8; XC0: S = D = V, gate 0; XCG: gate V, S = D = 0;
#           XQ0: gate 1.8, S = D = 0 and XQ1: gate 1.8, S = D = 1.8 (gate charge, read at V = 0;
#           its zero: XCG at V = 0, gate 0, S = D = 0)
set kit::capparams {cgg cgd cgs cgso cgdo capbd qg}
proc kit::cm {m x p} {
    set v [dict get $m $x $p]
    if {$v eq ""} { error "not measured" }
    return $v
}
proc kit::part_cap {run} {
    variable capparams
    set decks {}
    set pts {0 0.45 0.9 1.35 1.8}
    foreach V $pts {
        set nv [format %.4g [expr {1.8 - $V}]]
        set L [list "* kit cap: op capacitances at V = $V, tt" ".lib [lib] [cond tt section]" ".temp [cond tt temp]" \
            "Vdd vdd 0 1.8" "Va a 0 $V" "Vb b 0 $nv" "Vss ss 0 0" \
            [fet XFN b a 0 0 n 1 0.15] [fet XFP b a vdd vdd p 2 0.15] \
            [fet XDN a b 0 0 n 1 0.15] [fet XDP a b vdd vdd p 2 0.15] \
            [coupler XC1 a vdd a 0] [coupler XC0 a 0 a 0] [coupler XCG ss a ss 0] \
            [coupler XQ0 ss vdd ss 0] [coupler XQ1 vdd vdd vdd 0] \
            ".control" "set num_threads=1" "set numdgt=8" "op"]
        foreach {x t} {xfn n xfp p xdn n xdp p xc1 n xc0 n xcg n xq0 n xq1 n} {
            foreach p $capparams { lappend L "echo RESULT ${x}_$p \$&@m.$x.msky130_fd_pr__${t}fet_01v8\[$p\]" }
        }
        lappend L ".endc" ".end"
        lappend decks cap_$V [write $run cap_$V $L]
    }
    set res [runall $decks]
    # Simpson means in fF (charges in fC at V = 0)
    set m {}
    foreach x {xfn xfp xdn xdp xc1 xc0 xcg} {
        foreach p {cgg cgd cgso cgdo capbd} {
            set l {}
            foreach V $pts { lappend l [get $res cap_$V ${x}_$p] }
            if {"" in $l} { dict set m $x $p ""; continue }
            # cgd: its magnitude at each point (the pfet fanout's changes sign along the swing)
            if {$p eq "cgd"} { set l [lmap v $l {expr {abs($v)}}] }
            dict set m $x $p [expr {[simpson $l] * 1e15}]
        }
    }
    puts "\n### Capacitances along the swing (tt, op at V = 0, 0.45, 0.9, 1.35, 1.8 V; Simpson means, fF)\n"
    puts "| device | cgg | abs(cgd) | cgso | cgdo | capbd |\n|---|---|---|---|---|---|"
    foreach {x lab} {xfn "fanout MNI (gate V, drain 1.8 - V)" xfp "fanout MPI" xdn "driver MNI (drain V, gate 1.8 - V)" xdp "driver MPI" \
                     xc1 "coupler, S = D = V, gate 1.8" xc0 "coupler, S = D = V, gate 0" xcg "coupler, gate V, S = D = 0"} {
        set r "| $lab |"
        foreach p {cgg cgd cgso cgdo capbd} { append r " [fmt %.3f [dict get $m $x $p]] |" }
        puts $r
    }
    # the composed entries of the document's switched-C table (a figure not measured: "")
    set rows {}
    foreach {x lab} {xfn "fanout MNI gate" xfp "fanout MPI gate"} {
        if {[catch {
            set cgg [cm $m $x cgg]; set mil [cm $m $x cgd]; set so [cm $m $x cgso]; set do2 [expr {2 * [cm $m $x cgdo]}]
            lappend rows $lab [expr {$cgg + $mil + $so + $do2}] [format "cgg %.2f + intrinsic Miller %.2f + cgso %.2f + 2 cgdo %.2f" $cgg $mil $so $do2]
        }]} { lappend rows $lab "" "not measured" }
    }
    foreach {x lab} {xdn "driver MNI drain" xdp "driver MPI drain"} {
        if {[catch {
            set j [cm $m $x capbd]; set do2 [expr {2 * [cm $m $x cgdo]}]
            lappend rows $lab [expr {$j + $do2}] [format "junction (capbd) %.2f + 2 cgdo %.2f" $j $do2]
        }]} { lappend rows $lab "" "not measured" }
    }
    set stage 0.0
    foreach {lab c why} $rows { if {$c ne "" && $stage ne ""} { set stage [expr {$stage + $c}] } else { set stage "" } }
    if {[catch {
        set j [cm $m xc1 capbd]; set do [cm $m xc1 cgdo]
        set sd [expr {4 * ($j + $do)}]
        set sdwhy [format "4 x (junction %.3f + cgdo %.3f), gate at 1.8 V" $j $do]
    }]} { set sd ""; set sdwhy "not measured" }
    # qg is read against the gate's charge at gate 0, S = D = 0 (XCG at V = 0: the model's qg is
    # not zero there)
    set qz [get $res cap_0 xcg_qg]; set q0 [get $res cap_0 xq0_qg]; set q1 [get $res cap_0 xq1_qg]
    set so [get $res cap_0 xq0_cgso]; set dov [get $res cap_0 xq0_cgdo]
    if {"" ni [list $qz $q0 $q1 $so $dov]} {
        set qup [expr {($q1 - $qz) * 1e15}]; set qch [expr {($q0 - $q1) * 1e15}]; set qov [expr {($so + $dov) * 1.8 * 1e15}]
        set qgate [expr {$qup + $qch + $qov}]
        set gates [expr {2 * $qgate / 1.8}]
        set gwhy [format "2 x %.2f fC / 1.8 V: qg(gate up, S/D high) - qg(gate 0, S/D 0) %.2f + channel formed while S/D fall %.2f + overlap (cgso + cgdo) x 1.8 V %.2f fC" $qgate $qup $qch $qov]
    } else { set gates ""; set gwhy "not measured" }
    puts "\n| part | fF | from |\n|---|---|---|"
    foreach {lab c why} $rows { puts "| $lab | [fmt %.2f $c] | $why |" }
    puts "| **stage devices** | **[fmt %.2f $stage]** | the four above |"
    puts "| 4 coupler S/D terminals | [fmt %.2f $sd] | $sdwhy |"
    puts "| 2 coupler gates | [fmt %.2f $gates] | $gwhy |"
}

# ---- coupler charge a cycle -----------------------------------------------------------------
# The core's edges at 433 MHz: T = 2309.5 ps, 0-100 % edges fall 782 ps / rise 665 ps (20-80 %:
# 469 / 399 ps), each phase high half a period (50 % crossings T/2 apart). S = p_k (0 deg),
# D = p_(k+1) (18 deg later), gate = p_(k+4) (72 deg). Charge the sources deliver into the
# coupler's terminals while each rises and stays high (its rise start to its next fall start),
# cycle 4 of 6.
proc kit::pwl {T tr tf phase ncyc v} {
    # falling 50 % crossing of cycle c at c T + phase T / 360 + T/2; rising T/2 before
    set t0 [expr {$phase / 360.0 * $T}]
    set all {}
    for {set c -1} {$c <= $ncyc} {incr c} {
        set r [expr {$t0 + $c * $T}]
        set f [expr {$r + $T / 2.0}]
        lappend all [expr {$r - $tr / 2}] 0 [expr {$r + $tr / 2}] $v [expr {$f - $tf / 2}] $v [expr {$f + $tf / 2}] 0
    }
    # the level at t = 0 (interpolated between the points either side), then the points after it
    set pts {}
    foreach {ta ya} [lrange $all 0 end-2] {tb yb} [lrange $all 2 end] {
        if {$ta <= 0 && $tb > 0} { lappend pts 0 [format %.6g [expr {$ya + ($yb - $ya) * (0 - $ta) / ($tb - $ta)}]] }
    }
    foreach {t y} $all { if {$t > 0} { lappend pts [format %.4fp $t] $y } }
    return $pts
}
proc kit::part_charge {run} {
    set T 2309.5; set tr 665.0; set tf 782.0; set n 6
    set L [list "* kit charge: one coupler between ideal phases 0 / 18 / 72 deg, tt, 433 MHz edges" \
        ".lib [lib] [cond tt section]" ".temp [cond tt temp]"]
    foreach {src node ph} {Vs s 0 Vd d 18 Vg g 72} {
        set p [pwl $T $tr $tf $ph $n 1.8]
        lappend L "$src $node 0 pwl([join $p { }])"
    }
    lappend L [coupler XC d g s 0] ".control" "set num_threads=1" "set numdgt=8" "tran 1p [expr {($n + 0.5) * $T}]p 0 2p"
    set c 4
    foreach {src ph} {Vs 0 Vd 18 Vg 72} {
        set r [expr {$ph / 360.0 * $T + $c * $T}]
        set from [expr {($r - $tr / 2) * 1e-12}]
        set to [expr {($r + $T / 2.0 - $tf / 2) * 1e-12}]
        lappend L "meas tran q_$src integ i($src) from=$from to=$to" "echo RESULT q_$src \$&q_$src"
    }
    lappend L ".endc" ".end"
    set res [runall [list charge [write $run charge $L]]]
    set q 0.0; set parts {}
    foreach src {Vs Vd Vg} {
        set v [get $res charge q_$src]
        if {$v eq ""} { set q ""; break }
        # a source's current i(V) flows into its + terminal: the charge it delivers is -integral
        set fc [expr {-$v * 1e15}]
        lappend parts "$src [format %.2f $fc]"
        set q [expr {$q + $fc}]
    }
    puts "\n### Coupler charge a cycle (tt, ideal phases 0 / 18 / 72 deg, T = $T ps, edges 0-100 % rise $tr / fall $tf ps)\n"
    if {$q eq ""} { puts "not measured"; return }
    puts "charge from the pull-ups a cycle: [format %.2f $q] fC ([join $parts {, }] fC); 2 couplers a node: [format %.2f [expr {2 * $q / 1.8}]] fF"
}

# ---- coupler conductance --------------------------------------------------------------------
proc kit::part_gds {run} {
    set L [list "* kit gds: coupler at gate 1.8 V, S = D" ".lib [lib] [cond tt section]" ".temp [cond tt temp]" \
        "Vg g 0 1.8" "Va a 0 0.9" "Vb b 0 0.45" [coupler XA a g a 0] [coupler XB b g b 0] \
        ".control" "set num_threads=1" "set numdgt=8" "op" \
        "echo RESULT gds_09 \$&@m.xa.msky130_fd_pr__nfet_01v8\[gds\]" \
        "echo RESULT gds_045 \$&@m.xb.msky130_fd_pr__nfet_01v8\[gds\]" ".endc" ".end"]
    set res [runall [list gds [write $run gds $L]]]
    set a [get $res gds gds_09]; set b [get $res gds gds_045]
    puts "\n### Coupler conductance (tt, gate 1.8 V)\n"
    puts "S = D = 0.9 V: gds = [scaled %.0f $a 1e6] uS; S = D = 0.45 V: [scaled %.0f $b 1e6] uS"
}

# ---- stage delay sensitivity ----------------------------------------------------------------
# stagedv: ring5's stage with a source in series with each gate (dni: MNI's Vt up by dni; dns
# MNS; dpi, dps: the pfets' |Vt| up). Nine chains a deck: nominal, each device -d and +d.
# Mirror 1:1, ring5's bench mirror (cells/ring5/bench/ring5_tran.spice.in): Ib into an nfet diode
# 20/10 (MNS's W/L, 10x its area) -> vbn; a copy 20/10 into a pfet diode 40/10 (MPS's W/L) -> vbp.
set kit::shifts {MNI dni 0.02 MNS dns 0.01 MPI dpi 0.02 MPS dps 0.01}
proc kit::part_sens {run} {
    variable shifts
    set stage [sim::slurp [file join $::root cells ring5 ring5.spice]]
    if {![regexp {\.subckt stage in out vbn vbp vdd vss\n(.*?)\n\.ends stage} $stage -> body]} { error "kit: no subckt stage in ring5.spice" }
    set dv $body
    foreach {from to} {{XMPS sp  vbp} {XMPS sp  gps} {XMPI out in  sp} {XMPI out gpi sp} {XMNI out in  sn} {XMNI out gni sn} {XMNS sn  vbn} {XMNS sn  gns}} {
        if {[string first $from $dv] < 0} { error "kit: ring5.spice's stage has no '$from'" }
        set dv [string map [list $from $to] $dv]
    }
    set decks {}
    foreach {cfg ib loaded} {loaded 60u 1 unloaded 18.77u 0} {
        set L [list "* kit sens: stage delay sensitivity, $cfg, tt" ".lib [lib] [cond tt section]" ".temp [cond tt temp]" \
            ".include [file join $::root cells ring5 ring5.spice]" \
            ".subckt stagedv in out vbn vbp vdd vss dni=0 dns=0 dpi=0 dps=0" $dv \
            "Vni in gni {dni}" "Vns vbn gns {dns}" "Vpi gpi in {dpi}" "Vps gps vbp {dps}" ".ends stagedv" \
            "Vdd vdd 0 1.8" "Ib vdd vbn $ib" [fet XMB1 vbn vbn 0 0 n 20 10] [fet XMB2 vbp vbn 0 0 n 20 10] \
            [fet XMB3 vbp vbp vdd vdd p 40 10] \
            "Vsrc bf 0 pulse(0 1.8 1n 300p 300p 854.7p 2309.5p)"]
        set chains {nom {}}
        foreach {dev p d} $shifts { lappend chains ${dev}m "$p=-$d" ${dev}p "$p=$d" }
        set k 0
        foreach {tag par} $chains {
            lappend L "X${k}a bf ${k}n1 vbn vbp vdd 0 stage" "X${k}b ${k}n1 ${k}n2 vbn vbp vdd 0 stagedv $par" \
                "X${k}c ${k}n2 ${k}n3 vbn vbp vdd 0 stage" "X${k}d ${k}n3 ${k}n4 vbn vbp vdd 0 stage"
            if {$loaded} {
                foreach n {n1 n2 n3 n4} {
                    lappend L [coupler XG1_$k$n 0 $k$n 0 0] [coupler XG2_$k$n 0 $k$n 0 0] \
                        [coupler XJ1_$k$n $k$n 0 $k$n 0] [coupler XJ2_$k$n $k$n 0 $k$n 0]
                }
            }
            incr k
        }
        lappend L ".control" "set num_threads=1" "set numdgt=8" "tran 1p 22n 0 2p"
        set k 0
        foreach {tag par} $chains {
            lappend L "meas tran tf_$tag trig v(${k}n1) val=0.9 rise=5 targ v(${k}n2) val=0.9 fall=5" \
                "meas tran tr_$tag trig v(${k}n1) val=0.9 fall=5 targ v(${k}n2) val=0.9 rise=5" \
                "echo RESULT tf_$tag \$&tf_$tag" "echo RESULT tr_$tag \$&tr_$tag"
            incr k
        }
        lappend L "meas tran vbn_avg avg v(vbn) from=10n to=20n" "meas tran vbp_avg avg v(vbp) from=10n to=20n" \
            "echo RESULT vbn \$&vbn_avg" "echo RESULT vbp \$&vbp_avg" ".endc" ".end"
        lappend decks sens_$cfg [write $run sens_$cfg $L]
    }
    set res [runall $decks]
    puts "\n### Stage delay sensitivity (tt, 433 MHz pulse; ps/mV: (td(+d) - td(-d)) / 2d)\n"
    puts "| chain | bias (vbn / vbp, V) | td fall / rise (ps) | d(td_fall)/dVt MNI / MNS / MPI / MPS | d(td_rise)/dVt MNI / MNS / MPI / MPS |"
    puts "|---|---|---|---|---|"
    foreach {cfg lab} {loaded "loaded like a core node, 60 uA mirror" unloaded "unloaded, ring5's 18.77 uA"} {
        set tf [get $res sens_$cfg tf_nom]; set tr [get $res sens_$cfg tr_nom]
        set cells {}
        foreach e {tf tr} {
            set l {}
            foreach {dev p d} $shifts {
                set a [get $res sens_$cfg ${e}_${dev}m]; set b [get $res sens_$cfg ${e}_${dev}p]
                # (if, not expr's ?: - expr would hand "0.000" back as 0.0)
                if {$a ne "" && $b ne ""} { lappend l [format %.3f [expr {($b - $a) * 1e12 / (2 * $d * 1000)}]] } else { lappend l - }
            }
            lappend cells [join $l " / "]
        }
        set vb "[fmt %.3f [get $res sens_$cfg vbn]] / [fmt %.3f [get $res sens_$cfg vbp]]"
        puts "| $lab | $vb | [scaled %.1f $tf 1e12] / [scaled %.1f $tr 1e12] | [lindex $cells 0] | [lindex $cells 1] |"
    }
}

# ---- extreme values (arithmetic, no simulation) ---------------------------------------------
# The largest |X| of N independent N(0,1) samples: P(max_N |X| < x) = (1 - 2Q(x))^N, Q(x) =
# erfc(x / sqrt 2) / 2 (tcllib's math::special::erfc); median and 95 % by bisection, the mean as
# the integral of 1 - P over 0..10 (Simpson, 4000 steps). P(miss): 1 - P at limit / sigma.
proc kit::pmax {n x} { return [expr {(1.0 - [::math::special::erfc [expr {$x / sqrt(2.0)}]]) ** $n}] }
proc kit::qmax {n p} {
    set lo 0.0; set hi 10.0
    for {set i 0} {$i < 80} {incr i} {
        set m [expr {($lo + $hi) / 2}]
        if {[pmax $n $m] < $p} { set lo $m } else { set hi $m }
    }
    return [expr {($lo + $hi) / 2}]
}
proc kit::meanmax {n} {
    set k 4000; set h [expr {10.0 / $k}]; set sum 0.0
    for {set i 0} {$i <= $k} {incr i} {
        set w [expr {$i == 0 || $i == $k ? 1 : ($i % 2 ? 4 : 2)}]
        set sum [expr {$sum + $w * (1.0 - [pmax $n [expr {$i * $h}]])}]
    }
    return [expr {$sum * $h / 3}]
}
proc kit::part_extreme {run} {
    package require math::special
    puts "\n### Extreme values: the largest |N(0,1)| of N samples\n"
    puts "| N | mean | median | 95 % |\n|---|---|---|---|"
    foreach n {20 100 1000} {
        puts "| $n | [format %.2f [meanmax $n]] | [format %.2f [qmax $n 0.5]] | [format %.2f [qmax $n 0.95]] |"
    }
    puts "\n| row | sigma (deg) | limit (deg) | limit / sigma | P(miss), N = 100 (5 seeds) | P(miss), N = 1000 (50 seeds) |\n|---|---|---|---|---|---|"
    # the hand analysis's sigmas (section 2: falling gap 0.48, pair 0.61 deg); the limits spec/'s
    foreach {row sg} {R2 0.48 R3 0.61} {
        set lim [spec::field $row limit]
        set x [expr {$lim / $sg}]
        puts "| $row | $sg | $lim | [format %.2f $x] | [format %.1f [expr {100 * (1 - [pmax 100 $x])}]] % | [format %.0f [expr {100 * (1 - [pmax 1000 $x])}]] % |"
    }
}

# ---- main -----------------------------------------------------------------------------------
set all {sigma imax cap charge gds sens extreme}
set run [lindex $argv 0]
set parts [lrange $argv 1 end]
if {$run eq "" || [string match -* $run]} { puts "usage: tclsh docs/milestone-1/kit.tcl <rundir> ?part ...? (parts: $all)"; exit 1 }
if {![llength $parts]} { set parts $all }
foreach p $parts { if {$p ni $all} { puts "kit: no part '$p' (parts: $all)"; exit 1 } }
set run [file normalize $run]
file mkdir $run
set t0 [clock seconds]
set commit [kit::git rev-parse --short HEAD]
set dirty [expr {[kit::git status --porcelain --untracked-files=no] ne ""}]
foreach p $parts {
    if {[catch {kit::part_$p [file join $run $p]} e]} { kit::fail "part $p: $e" }
}
set rel [string map [list $root/ ""] [file normalize [info script]]]
puts "\nRun: commit [expr {$commit eq "" ? "unknown" : $commit}][expr {$dirty ? " (tracked files changed)" : ""}], `tclsh $rel [join $argv { }]`, [clock format $t0 -format {%Y-%m-%d %H:%M UTC} -gmt 1], [sim::jobs] workers, [format %.1f [expr {([clock seconds] - $t0) / 60.0}]] min."
if {[llength $kit::bad]} { puts "kit: [llength $kit::bad] figure(s) not measured (above)"; exit 1 }
