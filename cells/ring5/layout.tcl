# ring5 layout generator (Magic Tcl, sky130A).
#
# Draws cell `stage` (starved inverter, 4 FETs) and cell `ring5` (5 stages in a
# row, sharing vdd/vss rails and the vbn/vbp buses) in the current directory.
# Run inside magic (batch):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc x.tcl
# where x.tcl sources this file.  Nothing is written unless RING5_SAVE is 1
# (default 1); lib/layout.tcl drives it inside a run folder.
#
# Device sizes (um) are variables so that a fault case can override them
# before this file is sourced.  Defaults equal cells/ring5/ring5.spice.
foreach {var val} {
    W_PS 4    L_PS 1
    W_PI 2    L_PI 0.15
    W_NI 1    L_NI 0.15
    W_NS 2    L_NS 1
    RING5_SAVE 1
} {
    if {![info exists ::$var]} { set ::$var $val }
}

# ---------------------------------------------------------------------------
# Floor plan of one stage (x to the right, y up), all in internal units
# (1 unit = 5 nm, magscale 1 2):
#
#   vdd rail m1 + ntap strip           (top, inside nwell)
#   column A: MPS (vbp)   column B: MPI (in)      pfet row, gates at bottom
#   m1 pads of the p gates; vbp m3 bus through the MPS pad via stack
#   mid track: m3 ring return (ring5 only), m2 jumper out(k)->in(k+1)
#   vbn m3 bus through the MNS pad via stack; m1 pads of the n gates
#   column A: MNS (vbn)   column B: MNI (in)      nfet row, gates at top
#   vss rail m1 + ptap strip           (bottom)
#
# in  = m1 line joining the MPI and MNI gate pads (column B)
# out = m2 line joining the MPI and MNI drain tabs (right of column B)
# sp  = m1 bridge MPS drain - MPI source; sn = m1 bridge MNS drain - MNI source
# ---------------------------------------------------------------------------

namespace eval ring5lay {
    variable G
}

proc ring5lay::u {um} {
    # um -> internal units (5 nm grid); reject off-grid sizes
    set v [expr {$um / 0.005}]
    set r [expr {round($v)}]
    if {abs($v - $r) > 1e-6} { error "ring5 layout: $um um is off the 5 nm grid" }
    return $r
}

proc ring5lay::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# centred square cut of half-size h
proc ring5lay::cut {layer x y h} {
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

proc ring5lay::portlabel {name layer x1 y1 x2 y2 idx} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}

# Make (or reuse) a device cell through the kit generator; return cell name and
# the bbox of its channel (nmos/pmos layer) in the device cell's coordinates.
proc ring5lay::device {type w l} {
    if {$type eq "n"} {
        set gen sky130::sky130_fd_pr__nfet_01v8
        set args {topc 1 botc 0}
        set chl nmos
    } else {
        set gen sky130::sky130_fd_pr__pfet_01v8
        set args {topc 0 botc 1}
        set chl pmos
    }
    set cell [magic::gencell_makecell $gen w $w l $l nf 1 m 1 guard 0 {*}$args]
    load $cell
    select clear
    box values -100000 -100000 100000 100000
    select area $chl
    set bb [select bbox]
    select clear
    return [list $cell $bb]
}

# Place device so that channel point (chx, edge) lands at (x, y), where edge is
# the channel top (n) or bottom (p).  Instance gets name $inst.
proc ring5lay::place {parent dev x y inst} {
    lassign $dev cell bb
    lassign $bb cx1 cy1 cx2 cy2
    set cx [expr {($cx1 + $cx2) / 2}]
    if {[string match *nfet* $cell]} { set cy $cy2 } else { set cy $cy1 }
    load $parent
    box values 0 0 0 0
    getcell $cell child $cx $cy parent $x $y
    identify $inst
    select clear
}

proc ring5lay::build_stage {} {
    variable G
    foreach v {W_PS L_PS W_PI L_PI W_NI L_NI W_NS L_NS} { set $v [u [set ::$v]] }

    # device cells
    set dPS [device p $::W_PS $::L_PS]
    set dPI [device p $::W_PI $::L_PI]
    set dNI [device n $::W_NI $::L_NI]
    set dNS [device n $::W_NS $::L_NS]
    set G(devcells) [list MPS [lindex $dPS 0] MPI [lindex $dPI 0] \
                          MNI [lindex $dNI 0] MNS [lindex $dNS 0]]

    # ---- x plan
    set DX 58                               ;# diffusion beyond the gate (0.29)
    set LA [expr {max($L_PS, $L_NS)}]
    set LB [expr {max($L_PI, $L_NI)}]
    set hA [expr {$LA/2 + $DX}]
    set hB [expr {$LB/2 + $DX}]
    set xa [expr {60 + $hA}]
    set xb [expr {$xa + $hA + 70 + $hB}]
    set xo [expr {$xb + $hB + 50}]          ;# out line centre
    set SW [expr {$xo + 60}]
    # ---- y plan
    set ynt [expr {170 + max($W_NS, $W_NI)}]    ;# top of both n channels
    set yvn [expr {$ynt + 81}]                  ;# vbn gate pad via1 centre
    set ymid [expr {$yvn + 100}]                ;# m2 jumper track out(k)->in(k+1)
    set yvp [expr {$ymid + 100}]                ;# vbp gate pad via1 centre; m3 ring return track
    set ypb [expr {$yvp + 81}]                  ;# bottom of both p channels
    set ypt [expr {$ypb + max($W_PS, $W_PI)}]
    set SH [expr {$ypt + 200}]
    set ybn 50                                  ;# vbn m3 bus, over the vss rail
    set ybp [expr {$ypt + 122}]                 ;# vbp m3 bus, over the vdd rail

    array set G [list SW $SW SH $SH xa $xa xb $xb xo $xo ynt $ynt yvn $yvn \
                     ymid $ymid yvp $yvp ypb $ypb ybn $ybn ybp $ybp]

    load stage
    # stage is rebuilt from scratch
    select top cell
    # devices
    place stage $dPS $xa $ypb MPS
    place stage $dPI $xb $ypb MPI
    place stage $dNS $xa $ynt MNS
    place stage $dNI $xb $ynt MNI
    load stage

    # ---- wells and taps
    rect nwell 0 [expr {$ypb - 120}] $SW $SH
    # ptap strip under the vss rail
    rect psd 40 8 [expr {$SW-40}] 92
    rect psc 70 33 [expr {$SW-70}] 67
    rect li 54 33 [expr {$SW-54}] 67
    rect viali 80 33 [expr {$SW-80}] 67
    rect m1 0 0 $SW 100
    # ntap strip under the vdd rail
    set yt [expr {$ypt + 80}]
    rect nsd 40 $yt [expr {$SW-40}] [expr {$yt + 84}]
    rect nsc 70 [expr {$yt+25}] [expr {$SW-70}] [expr {$yt+59}]
    rect li 54 [expr {$yt+25}] [expr {$SW-54}] [expr {$yt+59}]
    rect viali 80 [expr {$yt+25}] [expr {$SW-80}] [expr {$yt+59}]
    rect m1 0 [expr {$yt-8}] $SW [expr {$yt+92}]

    # ---- sources to rails
    # MPS source (left stripe) up to vdd
    rect m1 [expr {$xa-$L_PS/2-52}] [expr {$ypb+$W_PS-10}] [expr {$xa-$L_PS/2-6}] [expr {$yt}]
    # MNS source (left stripe) down to vss
    rect m1 [expr {$xa-$L_NS/2-52}] 90 [expr {$xa-$L_NS/2-6}] [expr {$ynt-$W_NS+10}]

    # ---- series nodes
    rect m1 [expr {$xa+$L_PS/2+6}] $ypb [expr {$xb-$L_PI/2-6}] [expr {$ypb+60}]   ;# sp
    rect m1 [expr {$xa+$L_NS/2+6}] [expr {$ynt-60}] [expr {$xb-$L_NI/2-6}] $ynt   ;# sn

    # ---- gate pads (m1 extensions towards the channel middle)
    set hpA [expr {max(30, $LA/2 - 4)}]
    set hpB [expr {max(30, $LB/2 - 4)}]
    set hpPS [expr {max(30, $L_PS/2 - 4)}]
    set hpNS [expr {max(30, $L_NS/2 - 4)}]
    set hpPI [expr {max(30, $L_PI/2 - 4)}]
    set hpNI [expr {max(30, $L_NI/2 - 4)}]
    rect m1 [expr {$xa-$hpPS}] [expr {$ypb-121}] [expr {$xa+$hpPS}] [expr {$ypb-41}]
    rect m1 [expr {$xa-$hpNS}] [expr {$ynt+32}] [expr {$xa+$hpNS}] [expr {$ynt+121}]
    # in line: MNI gate pad to MPI gate pad
    set hin [expr {min($hpPI, $hpNI)}]
    rect m1 [expr {$xb-$hpNI}] [expr {$ynt+32}] [expr {$xb+$hpNI}] [expr {$ynt+121}]
    rect m1 [expr {$xb-$hpPI}] [expr {$ypb-121}] [expr {$xb+$hpPI}] [expr {$ypb-41}]
    rect m1 [expr {$xb-$hin}] [expr {$ynt+32}] [expr {$xb+$hin}] [expr {$ypb-41}]

    # ---- bias: via1 on the MNS/MPS gate pad, m2 strip over column A out to
    # the m3 bus that runs over the rail (keeps the buses away from the ring
    # return track in the channel)
    foreach {yv yb} [list $yvn $ybn $yvp $ybp] {
        cut via1 $xa $yv 26
        rect m2 [expr {$xa-40}] [expr {min($yv,$yb)-40}] [expr {$xa+40}] [expr {max($yv,$yb)+40}]
        cut via2 $xa $yb 28
        rect m3 0 [expr {$yb-40}] $SW [expr {$yb+40}]
    }

    # ---- out: drain tabs + m2 line
    rect m1 [expr {$xb+$L_PI/2+6}] $ypb [expr {$xo+32}] [expr {$ypb+70}]
    rect m1 [expr {$xb+$L_NI/2+6}] [expr {$ynt-70}] [expr {$xo+32}] $ynt
    cut via1 $xo [expr {$ypb+35}] 26
    cut via1 $xo [expr {$ynt-35}] 26
    rect m2 [expr {$xo-30}] [expr {$ynt-75}] [expr {$xo+30}] [expr {$ypb+75}]

    # ---- ports (order: in out vbn vbp vdd vss)
    portlabel in  metal1 [expr {$xb-$hin}] [expr {$ymid-20}] [expr {$xb+$hin}] [expr {$ymid+20}] 1
    portlabel out metal2 [expr {$xo-30}] [expr {$ymid-20}] [expr {$xo+30}] [expr {$ymid+20}] 2
    portlabel vbn metal3 0 [expr {$ybn-40}] 60 [expr {$ybn+40}] 3
    portlabel vbp metal3 0 [expr {$ybp-40}] 60 [expr {$ybp+40}] 4
    portlabel vdd metal1 0 [expr {$yt-8}] 60 [expr {$yt+92}] 5
    portlabel vss metal1 0 0 60 100 6
    # fixed bbox so that stages abut exactly
    property FIXED_BBOX "0 0 $SW $SH"
}

proc ring5lay::build_ring5 {} {
    variable G
    load ring5
    set SW $G(SW)
    set SH $G(SH)
    for {set k 0} {$k < 5} {incr k} {
        box values [expr {$k*$SW}] 0 [expr {$k*$SW}] 0
        getcell stage child 0 0 parent [expr {$k*$SW}] 0
        identify XS$k
        select clear
    }
    load ring5
    set ym $G(ymid)
    # jumpers out(k) -> in(k+1), net p(k+1)
    for {set k 0} {$k < 4} {incr k} {
        set x1 [expr {$k*$SW + $G(xo) - 30}]
        set xi [expr {($k+1)*$SW + $G(xb)}]
        ring5lay::rect m2 $x1 [expr {$ym-30}] [expr {$xi+40}] [expr {$ym+30}]
        ring5lay::cut via1 $xi $ym 26
    }
    # return out(4) -> in(0), net p0, on m3 (track at the p gate pad height,
    # clear of the m2 jumpers below it)
    set yr $G(yvp)
    set xo4 [expr {4*$SW + $G(xo)}]
    set xi0 $G(xb)
    ring5lay::cut via2 $xo4 $yr 28
    ring5lay::cut via1 $xi0 $yr 26
    ring5lay::cut m2 $xi0 $yr 40
    ring5lay::cut via2 $xi0 $yr 28
    ring5lay::rect m3 [expr {$xi0-40}] [expr {$yr-40}] [expr {$xo4+40}] [expr {$yr+40}]

    # ports, order p0 p1 p2 p3 p4 vbn vbp vdd vss
    ring5lay::portlabel p0 metal3 [expr {$xi0+100}] [expr {$yr-40}] [expr {$xi0+160}] [expr {$yr+40}] 1
    for {set k 0} {$k < 4} {incr k} {
        set x1 [expr {$k*$SW + $G(xo) + 60}]
        ring5lay::portlabel p[expr {$k+1}] metal2 $x1 [expr {$ym-30}] [expr {$x1+60}] [expr {$ym+30}] [expr {$k+2}]
    }
    # parent-level pieces of the shared buses/rails carry the top-level labels
    set ybn $G(ybn); set ybp $G(ybp)
    ring5lay::rect m3 0 [expr {$ybn-40}] 60 [expr {$ybn+40}]
    ring5lay::portlabel vbn metal3 0 [expr {$ybn-40}] 60 [expr {$ybn+40}] 6
    ring5lay::rect m3 0 [expr {$ybp-40}] 60 [expr {$ybp+40}]
    ring5lay::portlabel vbp metal3 0 [expr {$ybp-40}] 60 [expr {$ybp+40}] 7
    set ypt [expr {$G(ypb) + max([ring5lay::u $::W_PS], [ring5lay::u $::W_PI])}]
    set yt [expr {$ypt + 80}]
    ring5lay::rect m1 0 [expr {$yt-8}] 60 [expr {$yt+92}]
    ring5lay::portlabel vdd metal1 0 [expr {$yt-8}] 60 [expr {$yt+92}] 8
    ring5lay::rect m1 0 0 60 100
    ring5lay::portlabel vss metal1 0 0 60 100 9
    select top cell
}

proc ring5lay::build {} {
    variable G
    snap internal
    build_stage
    build_ring5
    if {$::RING5_SAVE} { ring5lay::save_all }
}

proc ring5lay::save_all {} {
    load stage
    save stage
    load ring5
    save ring5
    # device cells from the generator are only written by writeall force
    writeall force
}
