# cells/core2/bench/variant.tcl - netlists of core v2 design variants (docs/core-v2.md), for the
# exploration (explore.tcl) and the recorded attempts: the core's pins and phase map (cells/core/core.spice)
# with the stage's topology and sizes as parameters. Devices: sky130 nfet_01v8 / pfet_01v8 only.
#   source cells/core2/bench/variant.tcl
#   variant::netlist params file      writes the netlist (.subckt core p0..p19 vbn vbp vdd vss)
#   variant::defaults                 the parameters of today's core (cells/core/core.spice)
# Parameters (um unless said):
#   kind    stage   per-stage starved inverters (today's topology): MPS (gate vbp) and MNS (gate vbn)
#                   starve each stage's switches MPI / MNI through its own internal nodes sp / sn
#           top     the chains starved: one pFET (gate vbp, W ws L ls) from vdd to a virtual VDD vp
#                   shared by the whole core; each stage a plain inverter MPI (from vp) / MNI (to vss);
#                   vbn unused
#           bottom  the mirror image: one nFET (gate vbn) from a virtual VSS vn shared by the core to
#                   vss; MPI from vdd, MNI to vn; vbp unused
#           topn    the pull-ups from the shared virtual VDD vp of kind top, the pull-downs starved per
#                   stage as kind stage (MNI through sn and MNS, gate vbn)
#   starve  kind stage only: both (today), n (MNS only; MPI from vdd, vbp unused) or p (MPS only)
#   wps lps wpi lpi wni lni wns lns   the stage's FETs (MPS MPI MNI MNS)
#   ws ls   the shared starving FET of kind top / bottom
#   wc lc   the 40 couplers; gofs: coupler k's gate is p_(k+gofs) (today 4: 72 degrees later)
#   ext_out ext_int ext_rail  diffusion length of a drain/source on a phase node, on sp/sn, on a rail
#           (area = W x ext, perimeter = 2 (W + ext)); ext_c: a coupler's half of the diffusion it
#           shares with the next coupler of its strip (today 0.145)
namespace eval variant {}
proc variant::defaults {} {
    return {kind stage starve both wps 4 lps 1 wpi 2 lpi 0.15 wni 1 lni 0.15 wns 2 lns 1 ws 20 ls 0.5
        wc 0.84 lc 0.35 gofs 4 ext_out 0.29 ext_int 0.29 ext_rail 0.29 ext_c 0.145}
}
# One FET: ad/as = W x ext; pd/ps = 2 (W + ext), or W + 2 ext for a coupler (strip: shared
# diffusion, as cells/core/core.spice)
proc variant::fet {name d g s b type w l ed es {strip 0}} {
    set f {apply {{x} {string trimright [string trimright [format %.4f $x] 0] .}}}
    set pd [expr {$strip ? $w + 2 * $ed : 2 * ($w + $ed)}]
    set ps [expr {$strip ? $w + 2 * $es : 2 * ($w + $es)}]
    return "$name $d $g $s $b sky130_fd_pr__${type}_01v8 L=[{*}$f $l] W=[{*}$f $w] nf=1 ad=[{*}$f [expr {$w * $ed}]] as=[{*}$f [expr {$w * $es}]] pd=[{*}$f $pd] ps=[{*}$f $ps]"
}
proc variant::netlist {params file} {
    set p [dict merge [defaults] $params]
    foreach k [dict keys $p] { if {$k ni [dict keys [defaults]]} { error "variant: unknown parameter '$k'" } }
    dict with p {}
    if {$kind ni {stage top bottom topn}} { error "variant: kind '$kind' is not stage, top, bottom or topn" }
    if {$starve ni {both n p}} { error "variant: starve '$starve' is not both, n or p" }
    set L [list "* core v2 design variant (cells/core2/bench/variant.tcl): $p" \
        "* the core's pins and phase map (cells/core/core.spice); nfet_01v8 / pfet_01v8 only"]
    switch $kind {
        stage {
            lappend L ".subckt vstage in out vbn vbp vdd vss"
            if {$starve in {both p}} {
                lappend L [fet XMPS sp vbp vdd vdd pfet $wps $lps $ext_int $ext_rail] [fet XMPI out in sp vdd pfet $wpi $lpi $ext_out $ext_int]
            } else { lappend L [fet XMPI out in vdd vdd pfet $wpi $lpi $ext_out $ext_rail] }
            if {$starve in {both n}} {
                lappend L [fet XMNI out in sn vss nfet $wni $lni $ext_out $ext_int] [fet XMNS sn vbn vss vss nfet $wns $lns $ext_int $ext_rail]
            } else { lappend L [fet XMNI out in vss vss nfet $wni $lni $ext_out $ext_rail] }
            lappend L ".ends vstage"
        }
        topn {
            lappend L ".subckt vstage in out vbn vp vdd vss" \
                [fet XMPI out in vp vdd pfet $wpi $lpi $ext_out $ext_rail] \
                [fet XMNI out in sn vss nfet $wni $lni $ext_out $ext_int] \
                [fet XMNS sn vbn vss vss nfet $wns $lns $ext_int $ext_rail] ".ends vstage"
        }
        top {
            lappend L ".subckt vstage in out vp vdd vss" \
                [fet XMPI out in vp vdd pfet $wpi $lpi $ext_out $ext_rail] \
                [fet XMNI out in vss vss nfet $wni $lni $ext_out $ext_rail] ".ends vstage"
        }
        bottom {
            lappend L ".subckt vstage in out vn vdd vss" \
                [fet XMPI out in vdd vdd pfet $wpi $lpi $ext_out $ext_rail] \
                [fet XMNI out in vn vss nfet $wni $lni $ext_out $ext_rail] ".ends vstage"
        }
    }
    set rails [dict get {stage "vbn vbp" top "vp" bottom "vn" topn "vbn vp"} $kind]
    lappend L ".subckt vring p0 p1 p2 p3 p4 $rails vdd vss"
    for {set s 0} {$s < 5} {incr s} { lappend L "XS$s p$s p[expr {($s + 1) % 5}] $rails vdd vss vstage" }
    lappend L ".ends vring"
    lappend L ".subckt core p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 vbn vbp vdd vss"
    for {set r 0} {$r < 4} {incr r} {
        lappend L "XR$r p$r p[expr {$r + 12}] p[expr {$r + 4}] p[expr {$r + 16}] p[expr {$r + 8}] $rails vdd vss vring"
    }
    if {$kind in {top topn}} { lappend L [fet XSRC vp vbp vdd vdd pfet $ws $ls $ext_rail $ext_rail] }
    if {$kind eq "bottom"} { lappend L [fet XSNK vn vbn vss vss nfet $ws $ls $ext_rail $ext_rail] }
    for {set k 0} {$k < 20} {incr k} {
        set g p[expr {($k + $gofs) % 20}]
        lappend L [fet XCU$k p$k $g p[expr {($k + 1) % 20}] vss nfet $wc $lc $ext_c $ext_c 1]
        lappend L [fet XCD$k p$k $g p[expr {($k + 19) % 20}] vss nfet $wc $lc $ext_c $ext_c 1]
    }
    lappend L ".ends core"
    set f [open $file w]; puts $f [join $L \n]; close $f
    return $file
}
