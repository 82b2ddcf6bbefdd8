# core layout generator (Magic Tcl, sky130A): the 4 x 5 TGPC core of cells/core/core.spice.
# Follows the block contract of lib/layout.tcl: sourcing defines corelay::build (draws every
# cell, saves nothing), corelay::save_all, corelay::pex_cells and corelay::pex_labels.
#
# Floor plan (why: docs in cells/core/README.md, "Layout"): every phase net gets the same wire.
#
#   +----------------------------------------------------------------+---------+------+
#   | top row: 10 stage cells (ring5's `stage`), phases p0 .. p9, L->R  |         |      |
#   |   couplers + phase bus under it (cell half_t)                     | U-turn  | rails|
#   |   - - - - - - - - - - - - - centre line - - - - - - - - - - - - - | of the  | and  |
#   |   phase bus + couplers of the bottom row (cell half_b = half_t     | bus     | bias |
#   |   turned 180 degrees about the centre)                              |         | straps
#   | bottom row: phases p10 .. p19, R->L (stage cells turned 180)       |         |      |
#   +----------------------------------------------------------------+---------+------+
#
# * Phase order: column c of the top row holds the stage that drives p_c; the bottom row is the
#   top row turned 180 degrees about the centre point, so it holds p_(c+10) at mirrored
#   position 9-c. The 20 columns form one loop (a racetrack): p9 -> p10 at the right end,
#   p19 -> p0 at the left end. Phase k's driver is XR(k mod 4).XS((j-1) mod 5) with
#   j = 2 (k div 4) mod 5 (the netlist's phase map).
# * Each column also holds its coupler pair cell `cpl`: the two nFET couplers between p_c and
#   p_(c+1), XCU_c (gate p_(c+4)) and XCD_(c+1) (gate p_(c+5)), drawn as one diffusion strip
#   p_c | g p_(c+4) | p_(c+1) | g p_(c+5) | p_c (the middle diffusion shared, as the netlist's
#   ad/as say), both ends joined on metal1.
# * Phase bus: metal2 tracks t = 0..10 under each stage row (t = 0 nearest the stages), pitch
#   BUS_P. In column c, track t carries p_(c+t); at each column boundary every net steps one
#   track towards t = 0 (a rotating bus: the staircase jog of track t sits at x = boundary +
#   s0 + t * BUS_D). So every column is the same copy: the stage's output lands on t = 0, its
#   input (p_(c+8)) on t = 10, the coupler's ends on t = 0, middle on t = 2, gates on t = 5, 6.
#   A net rides the bus for 11 columns; with the two U-turns 10 columns apart, every net passes
#   exactly one U-turn. The U-turn of track t lands on track t-1 of the other half; the
#   vertical (metal1) of track t sits at xv0 + t * BUS_P, which makes every U-turn path the
#   same length (its vertical shrinks by 2 pitches per track as its two horizontals grow by
#   one pitch each). Hence every phase net is the same: 11 bus columns, one U-turn, one tap of
#   each kind. The only differences left are second order (the edge paths of a U-turn have one
#   neighbour).
#
# Units: Magic internal units of 5 nm (magscale 1 2), as cells/ring5/layout.tcl.

source [file join [file dirname [file normalize [info script]]] .. ring5 layout.tcl]

# Coupler size W_CPL / L_CPL (um, equal to the netlist) and CORE_TRIM {column length_um ...}: the
# metal4 trim stub on column c's output (p_c and p_(c+10)); namespace variables of corelay.
# The trims were found on the extracted layout (2026-12-17, README "Layout": trims): the
# extracted falling DNL at pex-tt, ss, ff, a linear model of the DNL's response to +1 fF on one
# phase (measured on the extracted core at pex-tt, +1 fF on p7, applied by the ring's rotation),
# its least-squares non-negative solution damped by half, and stub lengths that give each phase
# that extracted capacitance (Magic C-only extraction, matched to 0.003 fF); worst DNL went from
# 0.92 deg (no trims) to 0.18 / 0.20 / 0.22 deg.
namespace eval corelay {
    variable pex_cells {core}
    variable quiet_ports {vbn vbp vdd vss}
    variable W_CPL 0.84
    variable L_CPL 0.35
    variable CORE_TRIM {0 5.88 1 8.83 2 9.11 3 4.48 4 2.39 5 1.90 6 9.54 7 13.92 8 4.78 9 3.71}
    variable G
    # bus and floor-plan constants (internal units)
    array set G {
        P 370
        BUS_P 80  BUS_D 56  S0 -292  NT 11  Y0 -70  GAP 80
        OFF -43  YD -370
        XV0 3916
        XIN 255  XOUT 17
        YTRIM 1330  TRIM_TOP 3400  TRIM_BOT 100
        PATH0_DROP 943
    }
}

proc corelay::u {um} { return [ring5lay::u $um] }
proc corelay::rect {layer x1 y1 x2 y2} { ring5lay::rect $layer $x1 $y1 $x2 $y2 }
# vias centred at x y with the metal enclosures sky130 asks (Magic's contact areas): via1 0.26
# square, metal1 0.06 beyond it in y, metal2 0.06 beyond it in x; via2 0.28 square, metal3 0.33
# square, metal2 0.37 x 0.28; via3 0.32 square, metal4 0.35 square, metal3 0.4 x 1.5 below it
# (metal3's minimum area where the pad stands alone)
proc corelay::v1 {x y} {
    rect via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
    rect m1 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
    rect m2 [expr {$x-32}] [expr {$y-26}] [expr {$x+32}] [expr {$y+26}]
}
proc corelay::v3 {x y} {
    rect via3 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
    rect m3 [expr {$x-40}] [expr {$y-260}] [expr {$x+40}] [expr {$y+40}]
    rect m4 [expr {$x-35}] [expr {$y-35}] [expr {$x+35}] [expr {$y+35}]
}
proc corelay::v2 {x y} {
    rect via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
    rect m3 [expr {$x-33}] [expr {$y-33}] [expr {$x+33}] [expr {$y+33}]
    rect m2 [expr {$x-37}] [expr {$y-28}] [expr {$x+37}] [expr {$y+28}]
}

# ---- geometry shared by build, pex_labels and fault cases -----------------------------------
# y of bus track t (top half), the centre point of the 180-degree turn, the jog origin s_t
proc corelay::ytrack {t} { variable G; expr {$G(Y0) - $G(BUS_P) * $t} }
proc corelay::centre {} {
    variable G
    return [list [expr {5 * $G(P)}] [expr {[ytrack [expr {$G(NT)-1}]] - $G(GAP)/2}]]
}
proc corelay::s {t} { variable G; expr {$G(S0) + $G(BUS_D) * $t} }
# x range of the segment of track t in column c (top half)
proc corelay::segment {c t} {
    variable G
    return [list [expr {$c*$G(P) + [s [expr {$t+1}]]}] [expr {($c+1)*$G(P) + [s $t]}]]
}
# the track carrying net c+k at absolute x in column c's neighbourhood, or -1
proc corelay::track_of {c k x} {
    variable G
    for {set t 0} {$t < $G(NT)} {incr t} {
        set cc [expr {$c + $k - $t}]
        lassign [segment $cc $t] a b
        if {$x > $a && $x < $b} { return $t }
    }
    return -1
}
# ring r and stage s of the schematic that drive phase k (core.spice's phase map)
proc corelay::driver {k} {
    set j [expr {(2 * ($k / 4)) % 5}]
    return [list [expr {$k % 4}] [expr {($j + 4) % 5}]]
}
# (x, y) of a point of the top half in the core: half t as is, half b turned about the centre
proc corelay::place {half x y} {
    if {$half eq "t"} { return [list $x $y] }
    lassign [centre] xc yc
    return [list [expr {2*$xc - $x}] [expr {2*$yc - $y}]]
}

# ---- coupler pair cell ------------------------------------------------------------------------
# Diffusion strip (cell coordinates): e1 | g1 | mid | g2 | e2, W (y) x 314 (x), bottom at y = 0,
# placed under the bus so that every terminal meets its track overhead: the ends (p_c) rise on
# metal1 to a metal1 line under track 0 (they are joined there) with via1 onto track 0; the
# middle (p_(c+1)) rises to via1 on track 1; the gate contacts sit under the strip with via1 on
# track 4 (g1, p_(c+4)) and track 5 (g2, p_(c+5)). Every tap of column c lands on loop column
# c's segment of its track (see the bus below), so the tap geometry is the same in every column.
# g1 is XCU_c (p_c - p_(c+1)), g2 is XCD_(c+1) (p_(c+1) - p_c).
proc corelay::build_cpl {name} {
    variable G
    variable W_CPL
    variable L_CPL
    set W [u $W_CPL]
    set L [u $L_CPL]
    load $name
    # diffusion: contact regions 58 wide, gates (L long, centred) in 70-wide slots
    rect ndiffusion 0 0 314 $W
    foreach gx1 {58 186} {
        set gc [expr {$gx1 + 35}]
        set a [expr {$gc - $L/2}]; set b [expr {$a + $L}]
        rect poly $a -22 $b [expr {$W + 26}]
    }
    # contacts on the diffusion: e1, mid, e2 bars (li encloses licon by 0.08 at both ends)
    foreach x {12 140 268} {
        rect ndiffc $x 12 [expr {$x + 34}] [expr {$W - 12}]
        rect li $x -4 [expr {$x + 34}] [expr {$W + 4}]
        rect viali $x [expr {$W - 46}] [expr {$x + 34}] [expr {$W - 12}]
    }
    # gate contacts under the strip: polycont at x 98..132 (g1) and 215..249 (g2)
    foreach cx {98 215} gx1 {58 186} {
        set gc [expr {$gx1 + 35}]
        set a [expr {$gc - $L/2}]; set b [expr {$a + $L}]
        rect poly [expr {min($a, $cx - 10)}] -88 [expr {max($b, $cx + 44)}] -22
        rect polycont $cx -72 [expr {$cx + 34}] -38
        rect li [expr {$cx - 16}] -72 [expr {$cx + 50}] -38
        rect viali $cx -72 [expr {$cx + 34}] -38
        rect m1 [expr {$cx - 12}] -78 [expr {$cx + 46}] -32
    }
    set yt0 [expr {[ytrack 0] - $G(YD)}]
    set yt1 [expr {[ytrack 1] - $G(YD)}]
    # ends: metal1 up from both bars to a line under track 0, via1 onto track 0 above e1
    rect m1 0 [expr {$W - 52}] 58 [expr {$yt0 + 14}]
    rect m1 256 [expr {$W - 52}] 314 [expr {$yt0 + 14}]
    rect m1 0 [expr {$yt0 - 14}] 314 [expr {$yt0 + 14}]
    rect m1 3 [expr {$yt0 - 32}] 55 [expr {$yt0 + 32}]
    v1 29 $yt0
    # middle: metal1 up to via1 on track 1
    rect m1 128 [expr {$W - 52}] 186 [expr {$yt1 + 32}]
    v1 157 $yt1
    # gates: via1 on tracks 4 (g1) and 5 (g2), metal1 from the contact pad
    foreach cx {98 215} t {4 5} {
        set xc [expr {$cx + 17}]
        set yt [expr {[ytrack $t] - $G(YD)}]
        rect m1 [expr {$xc - 26}] [expr {min($yt - 32, -78)}] [expr {$xc + 26}] [expr {max($yt + 32, -32)}]
        v1 $xc $yt
    }
}

# ---- half: one stage row, its couplers, its bus, the right-hand U-turn and straps -------------
proc corelay::build_half {name} {
    variable G
    variable CORE_TRIM
    set P $G(P)
    load $name
    # stages and couplers
    for {set c 0} {$c < 10} {incr c} {
        box values [expr {$c*$P}] 0 [expr {$c*$P}] 0
        getcell stage child 0 0 parent [expr {$c*$P}] 0
        identify XST$c
        select clear
        set cx [expr {$c*$P + $G(OFF)}]
        getcell cpl child 0 0 parent $cx $G(YD)
        identify XCP$c
        select clear
    }
    load $name
    # stage taps: output (channel -> via2 on track 0), input (channel -> via2 on track 8)
    set y0 [ytrack 0]; set y8 [ytrack 8]
    for {set c 0} {$c < 10} {incr c} {
        set X [expr {$c*$P}]
        # out: mcon on MPI's drain stripe, via1 + via2 stacked, metal3 left to XOUT, down to t0
        set xs [expr {$X + 144}]
        set xo [expr {$X + $G(XOUT)}]
        rect viali [expr {$xs-17}] 1123 [expr {$xs+17}] 1157
        rect m1 [expr {$xs-32}] 1108 [expr {$xs+32}] 1172
        v1 $xs 1140
        v2 $xs 1140
        rect m3 [expr {$xo-30}] 1107 [expr {$xs+33}] 1173
        rect m3 [expr {$xo-30}] $y0 [expr {$xo+30}] 1173
        v2 $xo $y0
        # the output lands on track 0 beside the coupler's ends (both p_c): one metal2 pad
        rect m2 [expr {$X + $G(OFF) + 29 - 32}] [expr {$y0-28}] [expr {$xo+37}] [expr {$y0+28}]
        # in: mcon on the in contact pad, metal1 right to XIN, via1..via3, metal4 down to t8
        # (metal4: the input p_(c+8) runs on another layer than the outputs beside it)
        set xi [expr {$X + $G(XIN)}]
        rect viali [expr {$X+43}] 982 [expr {$X+77}] 1016
        rect m1 [expr {$X+31}] 973 [expr {$xi+32}] 1025
        v1 $xi 999
        v2 $xi 999
        v3 $xi 999
        rect m4 [expr {$xi-30}] $y8 [expr {$xi+30}] 999
        v3 $xi $y8
        v2 $xi $y8
    }
    # trims: every output carries the same trim base (its metal3 rises above the output stack
    # to a via3 at YTRIM, a metal4 pad there); a metal4 stub of CORE_TRIM's length (um, default
    # 0) grows from it up over the stage's pmos half (at most to TRIM_TOP), the rest down over
    # the output's own metal3. The lengths equalise the phases' loads (README, "Layout").
    for {set c 0} {$c < 10} {incr c} {
        set L [expr {[dict exists $CORE_TRIM $c] ? [u [dict get $CORE_TRIM $c]] : 0}]
        set xo [expr {$c*$P + $G(XOUT)}]
        set yt $G(YTRIM)
        set up [expr {min($L, $G(TRIM_TOP) - $yt - 70)}]
        set dn [expr {$L - $up}]
        if {$yt - 70 - $dn < $G(TRIM_BOT)} { error "core layout: trim of column $c too long ([dict get $CORE_TRIM $c] um)" }
        rect m3 [expr {$xo-30}] 1170 [expr {$xo+30}] $yt
        v3 $xo $yt
        # the pad: 0.35 x 0.7 um (metal4's minimum area)
        rect m4 [expr {$xo-35}] [expr {$yt-70}] [expr {$xo+35}] [expr {$yt+70}]
        rect m4 [expr {$xo-30}] [expr {$yt-70-$dn}] [expr {$xo+30}] [expr {$yt+70+$up}]
    }
    # bus: segments and jogs (metal2, 0.14 um)
    for {set c 0} {$c < 10} {incr c} {
        for {set t 0} {$t < $G(NT)} {incr t} {
            lassign [segment $c $t] a b
            set y [ytrack $t]
            rect m2 [expr {$a-14}] [expr {$y-14}] [expr {$b+14}] [expr {$y+14}]
            if {$t > 0 && $c < 9} {
                rect m2 [expr {$b-14}] [expr {$y-14}] [expr {$b+14}] [expr {[ytrack [expr {$t-1}]]+14}]
            }
        }
    }
    # right-hand U-turn: track t of this half -> track t-1 of the other half (t = 1..10)
    lassign [centre] xc yc
    for {set t 1} {$t < $G(NT)} {incr t} {
        set xv [expr {$G(XV0) + $G(BUS_P) * $t}]
        set ya [ytrack $t]
        set yb [expr {2*$yc - [ytrack [expr {$t-1}]]}]
        set xa [expr {10*$P + [s $t]}]
        set xb [expr {10*$P - [s $t]}]
        rect m2 [expr {$xa-14}] [expr {$ya-14}] [expr {$xv+26}] [expr {$ya+14}]
        rect m2 [expr {$xb-14}] [expr {$yb-14}] [expr {$xv+26}] [expr {$yb+14}]
        rect m1 [expr {$xv-14}] [expr {$yb-32}] [expr {$xv+14}] [expr {$ya+32}]
        foreach y [list $ya $yb] { v1 $xv $y }
    }
    # path 0: track 0's net (p9 here, p19 in the other half) runs on as a dangling path beside
    # path 1 (horizontal, then its vertical PATH0_DROP down, at most to 0.14 um short of the other
    # row's vss rail), so p10's U-turn path has the consecutive-phase neighbour every other bus
    # wire has; its drop is part of the load trim (README, "Layout")
    set xv $G(XV0)
    set ya [ytrack 0]
    rect m2 [expr {10*$P + [s 0] - 14}] [expr {$ya-14}] [expr {$xv+26}] [expr {$ya+14}]
    rect m1 [expr {$xv-14}] [expr {max(2*$yc + 28, $ya - $G(PATH0_DROP))}] [expr {$xv+14}] [expr {$ya+32}]
    v1 $xv $ya
    # rails and bias buses of both rows extended to straps on the right (each on its own
    # layer, so nothing crosses on one layer): vss m1, vbn m2, vbp m2, vdd m1
    set x0 [expr {10*$P}]
    set xs [expr {$G(XV0) + $G(BUS_P) * $G(NT) + 80}]
    set straps {}
    foreach {net lay y1 y2 w} {vss m1 0 100 100   vbn m2 120 200 60   vbp m2 2430 2510 60   vdd m1 2531 2631 100} {
        set b1 [expr {2*$yc - $y2}]; set b2 [expr {2*$yc - $y1}]
        set xe [expr {$xs + $w}]
        rect $lay $x0 $y1 $xe $y2
        rect $lay $x0 $b1 $xe $b2
        rect $lay $xs $b1 $xe $y2
        lappend straps $net $lay $xs $xe $b1 $y2
        set xs [expr {$xe + 80}]
    }
    set G(straps) $straps
}

# ---- the core ----------------------------------------------------------------------------------
proc corelay::build {} {
    variable G
    snap internal
    ring5lay::build_stage
    if {$ring5lay::G(SW) != $G(P)} { error "core layout: stage pitch $ring5lay::G(SW) != $G(P)" }
    build_cpl cpl
    foreach h {t b} { build_half half_$h }
    lassign [centre] xc yc
    load core
    box values 0 0 0 0
    getcell half_t child 0 0 parent 0 0
    identify XHT
    select clear
    getcell half_b 180 child 0 0 parent [expr {2*$xc}] [expr {2*$yc}]
    identify XHB
    select clear
    load core
    # ports in the schematic's order: p0..p19 on the output taps (metal3), then the straps
    set idx 1
    for {set k 0} {$k < 20} {incr k} {
        set h [expr {$k < 10 ? "t" : "b"}]
        set c [expr {$k % 10}]
        lassign [place $h [expr {$c*$G(P) + $G(XOUT)}] 500] x y
        rect m3 [expr {$x-30}] [expr {$y-30}] [expr {$x+30}] [expr {$y+30}]
        ring5lay::portlabel p$k metal3 [expr {$x-30}] [expr {$y-30}] [expr {$x+30}] [expr {$y+30}] $idx
        incr idx
    }
    foreach net {vbn vbp vdd vss} {
        foreach {n lay x1 x2 y1 y2} $G(straps) {
            if {$n ne $net} continue
            set ym [expr {($y1 + $y2) / 2}]
            rect $lay $x1 [expr {$ym-40}] $x2 [expr {$ym+40}]
            ring5lay::portlabel $net [dict get {m1 metal1 m2 metal2} $lay] $x1 [expr {$ym-40}] $x2 [expr {$ym+40}] $idx
            incr idx
        }
    }
    # internal nodes of every stage, for pex_labels (the benches set .ic on them)
    set labs {}
    for {set k 0} {$k < 20} {incr k} {
        lassign [driver $k] r s
        set h [expr {$k < 10 ? "t" : "b"}]
        set X [expr {($k % 10) * $G(P)}]
        foreach {n px py} {sp 56 1557 sn 56 672} {
            lappend labs [list xr${r}_xs${s}_$n {*}[place $h [expr {$X + $px}] $py]]
        }
    }
    property CORE_NODE_LABELS $labs
    select top cell
}

proc corelay::save_all {} {
    foreach c {stage cpl half_t half_b core} {
        load $c
        save $c
    }
    writeall force
}

# Label each stage's internal nodes sp / sn in the flattened core (called by layout::pex)
proc corelay::pex_labels {cell flatcell} {
    load $cell
    set labs [property CORE_NODE_LABELS]
    if {$labs eq ""} { error "core: no CORE_NODE_LABELS property on $cell" }
    load $flatcell
    foreach l $labs {
        lassign $l name x y
        box values $x $y $x $y
        label $name c metal1
    }
}
