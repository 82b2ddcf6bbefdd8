# rwire layout generator (Magic Tcl): a known-answer block for the extracted resistances
# (tests/test_layout_block.tcl, section 4).  Drawn for extraction only, not signed off (no DRC
# or LVS is asked of it).
#
# One column per wire (rwirelay::wires).  In each, an nfet of the kit's generator (W 1, L 0.15,
# li + metal1 on both stripes, as ring5's) has its gate on the metal1 bus g, its left stripe
# on port s_<wire> and its right stripe (the drain) on a straight wire of one layer, of the
# width and length the table gives, whose far end carries port <wire>.  A ptap strip under the
# row is port b.  The two wires of a layer differ in length only: what lies between the drain
# stripe and the wire (the via stack, the stripe, the channel) is drawn the same in both, so
# the difference of their extracted resistances is the layer's sheet resistance times the
# difference of their squares.  Ports (order): the wires, the s_<wire>, g, b (rwire.spice).
# Sourcing it only defines things (the core's generator, sourced for its via procs, and
# ring5's, which it sources, only define too).
source [file join [file dirname [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]] cells core layout.tcl]

namespace eval rwirelay {
    variable pex_cells {rwire}
    variable quiet_ports {g b}
    # {port layer width_um length_um}: per layer of the blocks' wiring a short and a long wire;
    # the length is from the wire's start at its via stack (or stripe) to its far end, the port
    # label's outer edge
    variable wires {
        li_a   li   0.17  20   li_b   li   0.17  60
        poly_a poly 0.15  20   poly_b poly 0.15  60
        m1_a   m1   0.14 100   m1_b   m1   0.14 400
        m2_a   m2   0.14 100   m2_b   m2   0.14 400
        m3_a   m3   0.30 100   m3_b   m3   0.30 400
        m4_a   m4   0.30 100   m4_b   m4   0.30 400
    }
    # column pitch and the label's layer name of each wire layer
    variable P 1000
    variable labname {li locali poly poly m1 metal1 m2 metal2 m3 metal3 m4 metal4}
}

proc rwirelay::rect {layer x1 y1 x2 y2} { ring5lay::rect $layer $x1 $y1 $x2 $y2 }

# the via stack from the drain stripe (centre x xd) to the start of a wire of layer lay;
# returns the y where the wire starts (its bottom edge)
proc rwirelay::stack {lay xd} {
    switch -- $lay {
        li   { return 104 }
        m1   { return 100 }
        poly {
            rect li [expr {$xd-17}] 90 [expr {$xd+17}] 300
            rect polycont [expr {$xd-17}] 250 [expr {$xd+17}] 284
            rect poly [expr {$xd-27}] 234 [expr {$xd+27}] 300
            return 300
        }
        m2 - m3 - m4 {
            rect m1 [expr {$xd-23}] 80 [expr {$xd+23}] 232
            corelay::v1 $xd 200
            if {$lay eq "m2"} { return 226 }
            rect m2 [expr {$xd-37}] 174 [expr {$xd+37}] 328
            corelay::v2 $xd 300
            if {$lay eq "m3"} { return 333 }
            rect m3 [expr {$xd-40}] 267 [expr {$xd+40}] 740
            corelay::v3 $xd 700
            return 735
        }
    }
    error "rwire: no stack for layer $lay"
}

proc rwirelay::build {} {
    variable wires
    variable P
    variable labname
    snap internal
    set dev [ring5lay::device n 1 0.15 100 100]
    set cell [lindex $dev 0]
    load rwire
    set n [expr {[llength $wires] / 4}]
    set W [expr {$n * $P}]
    set k 0
    foreach {port lay w_um l_um} $wires {
        set x0 [expr {$k * $P + $P / 2}]
        load rwire
        box values 0 0 0 0
        getcell $cell child 0 0 parent $x0 0
        identify XM$k
        select clear
        load rwire
        # gate contact under the channel, onto the metal1 bus g
        rect poly [expr {$x0-25}] -250 [expr {$x0+25}] -120
        rect polycont [expr {$x0-17}] -230 [expr {$x0+17}] -196
        rect li [expr {$x0-17}] -246 [expr {$x0+17}] -180
        rect viali [expr {$x0-17}] -230 [expr {$x0+17}] -196
        # source: port s_<wire> on parent paint over the left stripe (port index after the wires')
        rect li [expr {$x0-61}] -60 [expr {$x0-27}] 60
        ring5lay::portlabel s_$port locali [expr {$x0-61}] -60 [expr {$x0-27}] 60 [expr {$n + $k + 1}]
        # drain: the stack, then the wire, centred on the stripe
        set xd [expr {$x0 + 44}]
        set y1 [stack $lay $xd]
        set hw [expr {[ring5lay::u $w_um] / 2}]
        set y2 [expr {$y1 + [ring5lay::u $l_um]}]
        rect $lay [expr {$xd-$hw}] [expr {$y1-6}] [expr {$xd+$hw}] $y2
        ring5lay::portlabel $port [dict get $labname $lay] [expr {$xd-$hw}] [expr {$y2-2*$hw}] [expr {$xd+$hw}] $y2 [expr {$k + 1}]
        incr k
    }
    # gate bus and the ptap strip
    rect m1 0 -290 $W -190
    ring5lay::portlabel g metal1 0 -290 60 -190 [expr {2 * $n + 1}]
    rect psd 40 -520 [expr {$W-40}] -436
    rect psc 70 -495 [expr {$W-70}] -461
    rect li 54 -495 [expr {$W-54}] -461
    ring5lay::portlabel b locali 54 -495 120 -461 [expr {2 * $n + 2}]
    select top cell
}

proc rwirelay::save_all {} {
    load rwire
    save rwire
    writeall force
}
