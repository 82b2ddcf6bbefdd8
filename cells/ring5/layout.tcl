# ring5 layout generator (Magic Tcl, sky130A).
#
# Draws cell `stage` (starved inverter, 4 FETs) and cell `ring5` (5 stages in a
# row, sharing vdd/vss rails and the vbn/vbp buses).  It follows the block
# contract of lib/layout.tcl (read there): sourced inside magic (batch, the
# kit's magicrc) it only defines namespace ring5lay with
#   ring5lay::build      draws stage and ring5 (top cell ring5), saves nothing;
#   ring5lay::save_all   saves stage and ring5, then writeall force (device cells);
#   ring5lay::pex_cells  {ring5 stage}: the extracted netlist holds both subckts
#                        (the benches instantiate both);
# no pex_labels (every node the benches use is a port) and the default
# quiet ports (vdd vss vbn vbp).  lib/layout.tcl drives it inside a run folder:
#   tclsh lib/signoff.tcl ring5 build/signoff/ring5
#
# Device sizes (um): ring5lay::size, equal to cells/ring5/ring5.spice.  ring5lay::plan computes
# the stage's floor plan from them (no drawing), build_stage draws it.

# ---------------------------------------------------------------------------
# Floor plan of one stage (x to the right, y up), all in internal units
# (1 unit = 5 nm, magscale 1 2).  The stage is one column, 1.85 um wide, so
# that the ring nodes are short: a ring node is poly and local interconnect
# (li) only; only p0 has metal (its m2 return over the channel, ring5 only).
#
#   vdd rail m1 over the ntap strip                          (top, in the nwell)
#   vbp bus m2; MPS gate contact (licon+mcon+via1) onto it
#   MPS (4/1, gate vbp)   left stripe sp, right stripe vdd (m1 strap to the rail)
#   MPI (2/0.15)          left stripe sp (li+m1 line up to MPS), right stripe out
#   channel: gate poly MNI -> MPI (node `in`), in poly contact left of it,
#            out li line right of it (drain to drain), li hop track
#            out(k) -> in(k+1), m2 track of the p0 return above it
#   MNI (1/0.15)          left stripe sn (li+m1 line down to MNS), right stripe out
#   MNS (2/1, gate vbn)   left stripe sn, right stripe vss (m1 strap to the rail)
#   vbn bus m2; MNS gate contact onto it
#   vss rail m1 over the ptap strip                          (bottom)
#
# Device cells come from the kit generators with no gate contacts.  The out
# (right) stripes of MPI/MNI are li only: the drain-to-source coupling of a
# bare li stripe is about 40 % of an li+m1 stripe.  The sp/sn stripes carry
# m1 (less series resistance in the starved path; the extracted R+C ring ran
# 3.6 % faster at tt with it, despite the extra coupling).
# ---------------------------------------------------------------------------

namespace eval ring5lay {
    variable G
    # subckts of the extracted netlist, in order (lib/layout.tcl layout::pex)
    variable pex_cells {ring5 stage}
    # device sizes (um), equal to cells/ring5/ring5.spice
    variable size
    array set size {
        W_PS 4    L_PS 1
        W_PI 2    L_PI 0.15
        W_NI 1    L_NI 0.15
        W_NS 2    L_NS 1
    }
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

# Make (or reuse) a device cell through the kit generator: no gate contact,
# li S/D stripes, with m1 on the right (vs 100) and/or left (vd 100) one.
# Return cell name and the bbox of its channel (nmos/pmos layer) in the
# device cell's coordinates.
proc ring5lay::device {type w l {vs 0} {vd 0}} {
    if {$type eq "n"} {
        set gen sky130::sky130_fd_pr__nfet_01v8
        set chl nmos
    } else {
        set gen sky130::sky130_fd_pr__pfet_01v8
        set chl pmos
    }
    set cell [magic::gencell_makecell $gen w $w l $l nf 1 m 1 guard 0 \
                  topc 0 botc 0 viasrc $vs viadrn $vd]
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

# The stage's floor plan from the sizes, in internal units, into ring5lay::G (the sizes
# themselves too, keys W_PS .. L_NS): pure computation, nothing drawn, so that a session that
# did not run build (an edit of built cells, pex_labels) can find the stage's geometry.
proc ring5lay::plan {} {
    variable G
    variable size
    foreach v {W_PS L_PS W_PI L_PI W_NI L_NI W_NS L_NS} { set $v [u $size($v)] }

    # ---- x plan: one column.  Diffusion 0.29 um beyond the gate; S/D li
    # stripes 12..46 units outside the gate edge.  The left stripes of A and
    # B line up, so sp / sn are straight vertical lines.
    set DX 58
    set LA [expr {max($L_PS, $L_NS)}]
    set LB [expr {max($L_PI, $L_NI)}]
    set hA [expr {$LA/2 + $DX}]
    set xa [expr {27 + $hA}]
    set SW [expr {$xa + $hA + 27}]
    set xb [expr {$xa - $LA/2 + $LB/2}]
    if {$xb + $LB/2 + $DX + 27 > $SW} { error "ring5 layout: column B does not fit under column A" }
    set sB [expr {$LB/2 + 12}]              ;# B stripe inner edge offset
    # ---- y plan (bottom up)
    set ybn 143                                 ;# vbn contact (bottom of licon)
    set yns [expr {225 + $W_NS}]                ;# MNS channel top
    set ynt [expr {$yns + 95 + $W_NI}]          ;# MNI channel top
    set ypb [expr {$ynt + 190}]                 ;# MPI channel bottom
    set yps [expr {$ypb + $W_PI + 95}]          ;# MPS channel bottom
    set ypt [expr {$yps + $W_PS}]               ;# MPS channel top
    set yin [expr {$ynt + 62}]                  ;# in poly contact / li hop track (bottom)
    set yret [expr {$ynt + 146}]                ;# m2 p0 return track (centre)
    set ybp [expr {$ypt + 48}]                  ;# vbp contact (bottom of licon)
    set yt [expr {$ypt + 134}]                  ;# ntap strip bottom
    set SH [expr {$yt + 120}]

    set xinl [expr {$xb - $sB - 30}]            ;# in licon left edge
    set xo [expr {$xb + $sB}]                   ;# out li line left edge
    array set G [list SW $SW SH $SH xa $xa xb $xb ynt $ynt ypb $ypb ypt $ypt \
                     yin $yin yret $yret ybn $ybn ybp $ybp yt $yt xo $xo xinl $xinl \
                     yns $yns yps $yps sB $sB \
                     W_PS $W_PS L_PS $L_PS W_PI $W_PI L_PI $L_PI W_NI $W_NI L_NI $L_NI W_NS $W_NS L_NS $L_NS]
}

proc ring5lay::build_stage {} {
    variable G
    variable size
    plan
    foreach v {SW SH xa xb ynt ypb ypt yin yret ybn ybp yt xo xinl yns yps sB
               W_PS L_PS W_PI L_PI W_NI L_NI W_NS L_NS} { set $v $G($v) }

    # device cells: A (starving) FETs with li+m1 on both S/D stripes; B (switch)
    # FETs with m1 on the left (sp/sn) stripe only, the out stripe is bare li
    set dPS [device p $size(W_PS) $size(L_PS) 100 100]
    set dPI [device p $size(W_PI) $size(L_PI) 0 100]
    set dNI [device n $size(W_NI) $size(L_NI) 0 100]
    set dNS [device n $size(W_NS) $size(L_NS) 100 100]
    set G(devcells) [list MPS [lindex $dPS 0] MPI [lindex $dPI 0] \
                          MNI [lindex $dNI 0] MNS [lindex $dNS 0]]

    load stage
    select top cell
    place stage $dPS $xa $yps MPS
    place stage $dPI $xb $ypb MPI
    place stage $dNS $xa $yns MNS
    place stage $dNI $xb $ynt MNI
    load stage

    # ---- wells and taps
    rect nwell 0 [expr {$ynt + 90}] $SW $SH
    # ptap strip under the vss rail
    rect psd 40 8 [expr {$SW-40}] 92
    rect psc 70 33 [expr {$SW-70}] 67
    rect li 54 33 [expr {$SW-54}] 67
    rect viali 80 33 [expr {$SW-80}] 67
    rect m1 0 0 $SW 100
    # ntap strip under the vdd rail
    rect nsd 40 $yt [expr {$SW-40}] [expr {$yt + 84}]
    rect nsc 70 [expr {$yt+25}] [expr {$SW-70}] [expr {$yt+59}]
    rect li 54 [expr {$yt+25}] [expr {$SW-54}] [expr {$yt+59}]
    rect viali 80 [expr {$yt+25}] [expr {$SW-80}] [expr {$yt+59}]
    rect m1 0 [expr {$yt-8}] $SW [expr {$yt+92}]

    # ---- sources of MPS / MNS (right stripes): m1 strap to the rail, li on
    # to the tap strip
    rect li [expr {$xa+$L_PS/2+12}] $ypt [expr {$xa+$L_PS/2+46}] [expr {$yt+59}]
    rect m1 [expr {$xa+$L_PS/2+6}] [expr {$ypt-10}] [expr {$xa+$L_PS/2+52}] $yt
    rect li [expr {$xa+$L_NS/2+12}] 33 [expr {$xa+$L_NS/2+46}] [expr {$yns-$W_NS}]
    rect m1 [expr {$xa+$L_NS/2+6}] 90 [expr {$xa+$L_NS/2+52}] [expr {$yns-$W_NS+10}]

    # ---- series nodes: li + m1 lines from the B source stripe (left) to the
    # A drain stripe (left), straight up / down
    rect li [expr {$xb-$sB-34}] [expr {$ypb+$W_PI}] [expr {$xb-$sB}] $yps    ;# sp
    rect li [expr {$xb-$sB-34}] $yns [expr {$xb-$sB}] [expr {$ynt-$W_NI}]    ;# sn
    rect m1 [expr {$xb-$sB-40}] [expr {$ypb+$W_PI-10}] [expr {$xb-$sB+6}] [expr {$yps+10}]
    rect m1 [expr {$xb-$sB-40}] [expr {$yns-10}] [expr {$xb-$sB+6}] [expr {$ynt-$W_NI+10}]

    # ---- bias gates: poly from the channel out to a licon+mcon+via1 stack
    # onto an m2 bus over the rail side
    rect poly [expr {$xa-$L_NS/2}] [expr {$ybn-10}] [expr {$xa+$L_NS/2}] [expr {$yns-$W_NS+10}]
    rect poly [expr {$xa-$L_PS/2}] [expr {$ypt-10}] [expr {$xa+$L_PS/2}] [expr {$ybp+44}]
    foreach yc [list $ybn $ybp] {
        rect polycont [expr {$xa-17}] $yc [expr {$xa+17}] [expr {$yc+34}]
        rect li [expr {$xa-33}] $yc [expr {$xa+33}] [expr {$yc+34}]
        rect viali [expr {$xa-17}] $yc [expr {$xa+17}] [expr {$yc+34}]
        rect m1 [expr {$xa-60}] [expr {$yc-15}] [expr {$xa+60}] [expr {$yc+49}]
        cut via1 [expr {$xa+20}] [expr {$yc+17}] 26
        rect m2 0 [expr {$yc-23}] $SW [expr {$yc+57}]
    }

    # ---- in: one poly line MNI gate -> MPI gate, poly contact left of it
    set hg [expr {min($L_PI, $L_NI)/2}]
    rect poly [expr {$xb-$hg}] $ynt [expr {$xb+$hg}] $ypb
    set xc1 $xinl
    set xc2 [expr {$xinl + 34}]
    rect poly [expr {$xc1-10}] [expr {$yin-16}] [expr {$xb+$hg}] [expr {$yin+50}]
    rect polycont $xc1 $yin $xc2 [expr {$yin+34}]
    rect li $xc1 [expr {$yin-18}] $xc2 [expr {$yin+52}]

    # ---- out: li line from the MNI drain stripe to the MPI drain stripe
    rect li $xo [expr {$ynt-4}] [expr {$xo+34}] [expr {$ypb+4}]

    # ---- ports (order: in out vbn vbp vdd vss)
    portlabel in  locali $xc1 $yin $xc2 [expr {$yin+34}] 1
    portlabel out locali $xo $yin [expr {$xo+34}] [expr {$yin+34}] 2
    portlabel vbn metal2 0 [expr {$ybn-23}] 60 [expr {$ybn+57}] 3
    portlabel vbp metal2 0 [expr {$ybp-23}] 60 [expr {$ybp+57}] 4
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
    set yh $G(yin)
    # li hops out(k) -> in(k+1), net p(k+1), on the track through the channel
    for {set k 0} {$k < 4} {incr k} {
        set x1 [expr {$k*$SW + $G(xo)}]
        set x2 [expr {($k+1)*$SW + $G(xinl) + 34}]
        ring5lay::rect li $x1 $yh $x2 [expr {$yh+34}]
    }
    # return out(4) -> in(0), net p0, on m2 above the hop track:
    # mcon+via1 stacks on the out(4) li line and on the in(0) contact pad
    set yr $G(yret)
    set xo4 [expr {4*$SW + $G(xo)}]
    ring5lay::rect viali $xo4 [expr {$yr-17}] [expr {$xo4+34}] [expr {$yr+17}]
    ring5lay::rect m1 [expr {$xo4-15}] [expr {$yr-32}] [expr {$xo4+49}] [expr {$yr+32}]
    ring5lay::cut via1 [expr {$xo4+17}] $yr 26
    set xs $G(xinl)
    ring5lay::rect viali $xs $yh [expr {$xs+34}] [expr {$yh+34}]
    # m1 from the pad across to a riser right of the gate (clear of the MPI
    # source m1 stripe above the pad)
    set xr [expr {$xs + 70}]
    ring5lay::rect m1 [expr {$xs-15}] [expr {$yh-15}] [expr {$xr+64}] [expr {$yh+49}]
    ring5lay::rect m1 $xr [expr {$yh-15}] [expr {$xr+64}] [expr {$yr+32}]
    ring5lay::cut via1 [expr {$xr+32}] $yr 26
    ring5lay::rect m2 $xr [expr {$yr-33}] [expr {$xo4+49}] [expr {$yr+33}]

    # ports, order p0 p1 p2 p3 p4 vbn vbp vdd vss
    ring5lay::portlabel p0 metal2 [expr {$xr+100}] [expr {$yr-33}] [expr {$xr+160}] [expr {$yr+33}] 1
    for {set k 0} {$k < 4} {incr k} {
        set x1 [expr {$k*$SW + $G(xo) + 60}]
        ring5lay::portlabel p[expr {$k+1}] locali $x1 $yh [expr {$x1+60}] [expr {$yh+34}] [expr {$k+2}]
    }
    # parent-level pieces of the shared buses/rails carry the top-level labels
    foreach {nm lay y1 y2 idx} [list vbn m2 [expr {$G(ybn)-23}] [expr {$G(ybn)+57}] 6 \
                                    vbp m2 [expr {$G(ybp)-23}] [expr {$G(ybp)+57}] 7 \
                                    vdd m1 [expr {$G(yt)-8}] [expr {$G(yt)+92}] 8 \
                                    vss m1 0 100 9] {
        ring5lay::rect $lay 0 $y1 60 $y2
        ring5lay::portlabel $nm [dict get {m1 metal1 m2 metal2} $lay] 0 $y1 60 $y2 $idx
    }
    select top cell
}

proc ring5lay::build {} {
    variable G
    snap internal
    build_stage
    build_ring5
}

proc ring5lay::save_all {} {
    load stage
    save stage
    load ring5
    save ring5
    # device cells from the generator are only written by writeall force
    writeall force
}
