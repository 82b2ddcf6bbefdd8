# Not a case (no fault_block): a shape beside a block's top cell that only the kit's full DRC
# style flags, sourced by the cases tests/cases/fault_*_layout_full_*.tcl. Everything is drawn in
# the top cell, left of its bounding box by 5 um (more than any spacing rule, n-well's 1.27 um
# among them), at its lower edge + 1 um, so it touches nothing of the block and the netlist is
# unchanged. The kit's Magic tech file puts these rules in its (full) variant only (its drc
# section); Magic's drc(fast) counts 0 on each (tests/test_layout_faults.tcl checks that too).
#   full_only_island BLOCK nwell        an empty 3 x 3 um n-well: no N+ tap (nwell.4)
#   full_only_island BLOCK lu2 STEP     a contacted P-tap (0.5 x 0.5 um, contact 0.17 um) and,
#                                       to its left, an N-diffusion 0.3 x 0.3 um whose far edge
#                                       lies reach + STEP um from the tap contact's edge (LU.2)
#   full_only_island BLOCK lu3 STEP     the same with an N-tap and a P-diffusion, inside one
#                                       n-well that holds both (LU.3)
# reach is Magic's: the sum of the grows of templayer ptap_reach (lu2) or ntap_reach (lu3) in
# the tech file's "style drc" CIF section (read here; 14.915 um in sky130A, i.e. 15.0 um from
# the contact's centre). STEP 0.005 (one 5 nm grid step past) must be flagged; STEP 0 (at the
# reach) must pass both Magic drc(full) and KLayout's deck.
# -> the Magic Tcl body of the case's fault_edit.

# Magic's latch-up reach in um, from the kit's Magic tech file: sum of the grows of templayer
# LAYER in the cifoutput style "drc" (its values in nanometers: the style says so, else an error).
proc full_only_reach {layer} {
    set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    set tech [file join $::env(PDK_ROOT) $pdk libs.tech magic $pdk.tech]
    set h [open $tech]; set text [read $h]; close $h
    set lines [split $text \n]
    set i [lsearch -regexp $lines {^\s*style\s+drc\s*$}]
    if {$i < 0} { error "$tech: no cifoutput style drc" }
    set k [lsearch -regexp [lrange $lines $i end] {^\s*(scalefactor|templayer|layer)\M}]
    set sc [string trim [lindex $lines [expr {$i + $k}]]]
    if {$k < 0 || ![regexp {^scalefactor\s+10\s+nanometers$} $sc]} {
        error "$tech: style drc's scale is '$sc', not 'scalefactor 10 nanometers'"
    }
    set j [lsearch -regexp [lrange $lines $i end] "^\\s*templayer\\s+$layer\\M"]
    if {$j < 0} { error "$tech: style drc has no templayer $layer" }
    set sum 0; set n 0
    foreach l [lrange $lines [expr {$i + $j + 1}] end] {
        if {[regexp {^\s*(templayer|layer|style)\M} $l]} break
        if {[regexp {^\s*grow\s+(\d+)\s*$} $l -> g]} { incr sum $g; incr n }
    }
    if {$n == 0} { error "$tech: templayer $layer has no grow" }
    return [expr {$sum / 1000.0}]
}

proc full_only_island {block kind {step 0}} {
    switch -- $kind {
        nwell { set reach 0 }
        lu2   { set reach [full_only_reach ptap_reach]; set tap psubdiff; set cont psubdiffcont; set diff ndiff }
        lu3   { set reach [full_only_reach ntap_reach]; set tap nsubdiff; set cont nsubdiffcont; set diff pdiff }
        default { error "full_only_island: kind is nwell, lu2 or lu3, not '$kind'" }
    }
    set body [string map [list @B@ $block @KIND@ $kind @D@ [expr {$reach + $step}]] {
    load @B@
    select top cell
    lassign [select bbox] bx0 by0
    # internal units of one um
    box values 0 0 1um 1um
    set u [lindex [box values] 2]
    # x: um left of the cell's left edge; y: um above its lower edge.  rect X0 Y0 X1 Y1: X0 < X1,
    # so X1 is the rectangle's left side
    proc at {x y} { upvar u u bx0 bx0 by0 by0; list [expr {$bx0 - round($x * $u)}] [expr {$by0 + round($y * $u)}] }
    proc rect {x0 y0 x1 y1 layer} {
        upvar u u bx0 bx0 by0 by0
        lassign [at $x1 $y0] a b
        lassign [at $x0 $y1] c d
        box values $a $b $c $d
        paint $layer
    }
    if {"@KIND@" eq "nwell"} {
        rect 5 1 8 4 nwell
    } else {
        # the tap: x 5 .. 5.5 um left of the cell, its contact 5.165 .. 5.335, li over it
        rect 5 1 5.5 1.5 @TAP@
        rect 5.165 1.165 5.335 1.335 @CONT@
        rect 5.085 1.085 5.415 1.415 li
        # the diffusion, its far edge @D@ um from the contact's left edge
        set far [expr {5.335 + @D@}]
        rect [expr {$far - 0.3}] 1.1 $far 1.4 @DIFF@
        if {"@KIND@" eq "lu3"} { rect 4.5 0.5 [expr {$far + 0.5}] 2.0 nwell }
    }
}]
    if {$kind ne "nwell"} { set body [string map [list @TAP@ $tap @CONT@ $cont @DIFF@ $diff] $body] }
    return $body
}
