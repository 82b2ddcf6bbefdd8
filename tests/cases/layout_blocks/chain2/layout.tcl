# chain2 layout generator (Magic Tcl): a test block of lib/layout.tcl's block contract
# (tests/test_layout_block.tcl).  Two stages of cells/ring5/layout.tcl (its `stage`, drawn by
# ring5lay::build_stage) abutted in a row, out(0) -> in(1) by ring5's li hop (net mid).
# Ports in out vbn vbp vdd vss (chain2.spice).  pex_cells {chain2}; pex_labels labels two
# internal nodes of the flattened cell, sp of XS0 (sp0) and sn of XS1 (sn1): nodes no label
# names after flattening (the stage has none on them), as the core labels its stages' nodes.
# Sourcing it only defines things (ring5's generator, sourced here, only defines too).
source [file join [file dirname [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]] cells ring5 layout.tcl]

namespace eval chain2lay {
    variable pex_cells {chain2}
}

# draw stage and the chain as cell top (chain2off draws the same under its own name)
proc chain2lay::draw {top} {
    snap internal
    ring5lay::build_stage
    set SW $::ring5lay::G(SW)
    set yh $::ring5lay::G(yin)
    set xo $::ring5lay::G(xo)
    set xi $::ring5lay::G(xinl)
    load $top
    for {set k 0} {$k < 2} {incr k} {
        box values [expr {$k*$SW}] 0 [expr {$k*$SW}] 0
        getcell stage child 0 0 parent [expr {$k*$SW}] 0
        identify XS$k
        select clear
    }
    load $top
    # li hop out(0) -> in(1): net mid
    ring5lay::rect li $xo $yh [expr {$SW + $xi + 34}] [expr {$yh + 34}]
    # ports: in on XS0's in contact pad, out on XS1's out li line, the rails and buses as ring5;
    # each on a piece of parent-level paint (a label on a child's shape alone names no net of
    # the parent in the hierarchical LVS extraction)
    ring5lay::rect li $xi $yh [expr {$xi + 34}] [expr {$yh + 34}]
    ring5lay::rect li [expr {$SW + $xo}] $yh [expr {$SW + $xo + 34}] [expr {$yh + 34}]
    ring5lay::portlabel in locali $xi $yh [expr {$xi + 34}] [expr {$yh + 34}] 1
    ring5lay::portlabel out locali [expr {$SW + $xo}] $yh [expr {$SW + $xo + 34}] [expr {$yh + 34}] 2
    set G [array get ::ring5lay::G]
    foreach {nm lay y1 y2 idx} [list vbn m2 [expr {[dict get $G ybn]-23}] [expr {[dict get $G ybn]+57}] 3 \
                                    vbp m2 [expr {[dict get $G ybp]-23}] [expr {[dict get $G ybp]+57}] 4 \
                                    vdd m1 [expr {[dict get $G yt]-8}] [expr {[dict get $G yt]+92}] 5 \
                                    vss m1 0 100 6] {
        ring5lay::rect $lay 0 $y1 60 $y2
        ring5lay::portlabel $nm [dict get {m1 metal1 m2 metal2} $lay] 0 $y1 60 $y2 $idx
    }
    select top cell
}

proc chain2lay::build {} { draw chain2 }

proc chain2lay::save_all {} { chain2lay::save_cells chain2 }
proc chain2lay::save_cells {top} {
    load stage
    save stage
    load $top
    save $top
    writeall force
}

# Label sp of XS0 and sn of XS1 in the flattened cell.  Run in a fresh magic session (build not
# run there): the places are found from the saved cell, XS1's offset from its instance, the
# nodes' places inside a stage from ring5's stage at its default sizes (internal units: the sp
# line is li at x 39..73, y 1510..1605; the sn line at x 39..73, y 625..720).
proc chain2lay::pex_labels {cell flat} {
    load $cell
    select cell XS1
    set dx [lindex [box values] 0]
    select clear
    load $flat
    box values 56 1550 56 1550
    label sp0 c locali
    box values [expr {$dx + 56}] 670 [expr {$dx + 56}] 670
    label sn1 c locali
}
