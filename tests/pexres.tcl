# tests/pexres.tcl - a known answer for the extracted resistances (test side; lib/sim.tcl sourced
# first).  The test block rwire (tests/cases/layout_blocks/rwire) draws, for each layer the blocks
# wire on (li, poly, metal1 to metal4), two straight wires of one width that differ in length
# only, each from the drain of its own nfet to a port at its far end.  Its R+C netlist, as
# layout::pex writes it, is read by ngspice (the simulator every bench uses): each wire's nfet
# is on, its source port at 0 V, and a current into the wire's port gives the port's voltage.
# What lies between a wire and its source port (via stack, stripes, channel) is drawn alike in
# the two wires of a layer and carries the same current, so the difference of the two ports'
# resistances is that of the wires alone: the layer's sheet resistance, read from the kit's
# Magic tech file, times the difference of their squares.
#   pexres::sheets TECHFILE            -> dict {types/plane ohm_per_square} of the first extract
#                                         style's default variant (Magic's default: "style X()")
#   pexres::wires LAYOUTTCL            -> the block's table {port layer width_um length_um ...}
#   pexres::measure NETLIST DIR PORTS  -> dict port -> ohm (port voltage / current), ngspice op
#   pexres::judge WIRES OHMS SHEETS    -> one dict per layer {layer ok ohm expected ratio why}
# And a block's own resistors, read back: every resistor of its R+C netlist is the one Magic's
# ext2spice wrote (each block's nets have no known answer of their own; this holds the netlist
# the benches read to Magic's extraction, which rwire holds to the kit).
#   pexres::rlines TEXT                    -> per subckt a dict name -> {a b ohm}
#   pexres::readback RUNDIR BLOCK CELLS    -> the problems, {} when none
namespace eval pexres {
    # each layer's extracted difference must be within this fraction of the known answer.  Magic
    # gives a straight wire sheet x length / width (the test prints each layer's ratio); 1 %
    # leaves room for ngspice's solution (the voltages it prints carry 6 digits) and is far
    # tighter than a factor of 2, a unit slip, or the kit's low-resistance variant lrlc (li
    # 0.82, poly 0.88, metal1 0.84 of the default's, read from its tech file).
    variable tol 0.01
    # the type class of the tech file's extract section that each wire layer is drawn in
    variable class {li (allli)/locali poly (allpolynonres)/active m1 (allm1)/metal1
                    m2 (allm2)/metal2 m3 (allm3)/metal3 m4 (allm4)/metal4}
    # the current into each wire's port (A) and the gate drive (V)
    variable current 10e-6
    variable vg 1.8
}

# The resistances (ohm per square) of the first style of the tech file's extract section, in its
# default variant "()": the "resist TYPES/PLANE MILLIOHMS ?fraction?" lines read while a
# "variants" line names () (or *, or none has been read).  Errors: no extract section, no style.
proc pexres::sheets {techfile} {
    set in 0; set style ""; set active {*}; set out [dict create]
    foreach l [split [sim::slurp $techfile] \n] {
        set w [regexp -all -inline {\S+} [regsub {#.*$} $l ""]]
        if {![llength $w]} continue
        if {!$in} { if {$l eq "extract"} { set in 1 }; continue }
        if {[lindex $w 0] eq "end"} break
        switch -- [lindex $w 0] {
            style {
                if {$style ne ""} break
                set style [lindex $w 1]
            }
            variants {
                set active [split [lindex $w 1] ,]
            }
            resist {
                if {$style ne "" && ("()" in $active || "*" in $active) && [llength $w] >= 3
                    && [string is double -strict [lindex $w 2]]} {
                    dict set out [lindex $w 1] [expr {[lindex $w 2] / 1000.0}]
                }
            }
        }
    }
    if {!$in} { error "[file tail $techfile]: no extract section" }
    if {$style eq ""} { error "[file tail $techfile]: no style in its extract section" }
    return [dict create style $style sheets $out]
}

# The block's wire table, read by sourcing its layout.tcl in a child interpreter (sourcing it
# only defines things).
proc pexres::wires {layouttcl} {
    set ip [interp create]
    try {
        $ip eval [list source $layouttcl]
        return [$ip eval {set rwirelay::wires}]
    } finally { interp delete $ip }
}

# Each listed wire port's resistance to ground (ohm) in the extracted netlist: one ngspice op,
# deck DIR/deck.spice.  Errors: the netlist names no .subckt rwire or lacks a wire's ports,
# ngspice reports an error, warns of a singular matrix or a failed stepping (a node nothing holds:
# its answer is gmin's, not the netlist's), or prints no voltage of a port.
proc pexres::measure {netlist dir ports} {
    variable current
    variable vg
    if {![file isfile $netlist]} { error "pexres: no netlist $netlist" }
    set subs [layout::schematic_ports [sim::slurp $netlist]]
    if {![dict exists $subs rwire]} { error "pexres: no .subckt rwire in [file tail $netlist]" }
    set sp [dict get $subs rwire]
    file mkdir $dir
    set deck "* rwire: each wire port's voltage at [expr {$current * 1e6}] uA into it (tests/pexres.tcl)\n"
    append deck ".lib [file join [sim::kit] libs.tech combined sky130.lib.spice] tt\n"
    append deck ".include [file normalize $netlist]\n"
    append deck ".option reltol=1e-9 vntol=1e-12 abstol=1e-18\n"
    append deck "X1 [join $sp { }] rwire\nVg g 0 $vg\nVb b 0 0\n"
    foreach p $ports {
        if {"s_$p" ni $sp || $p ni $sp} { error "pexres: rwire in [file tail $netlist] has no ports $p and s_$p" }
        append deck "Vs_$p s_$p 0 0\nI_$p 0 $p $current\n"
    }
    append deck ".control\nset num_threads=1\nop\n"
    foreach p $ports { append deck "echo \"RESULT v_$p \$&v($p)\"\n" }
    append deck ".endc\n.end\n"
    set f [file join $dir deck.spice]
    layout::writefile $f $deck
    set r [dict get [sim::run [list rwire $f] 1] rwire]
    if {[llength [dict get $r errors]]} { error "pexres: ngspice: [lindex [dict get $r errors] 0]" }
    # an operating point ngspice reached only by its fall-backs (a node that nothing holds): no
    # measurement
    set log [sim::slurp [dict get $r out]]
    if {[regexp -line {^Warning: (singular matrix.*|.*stepping failed)$} $log -> w]} { error "pexres: ngspice: $w" }
    set out [dict create]
    foreach p $ports {
        if {![dict exists $r results v_$p]} { error "pexres: ngspice printed no voltage of $p (see [dict get $r out])" }
        dict set out $p [expr {[dict get $r results v_$p] / $current}]
    }
    return $out
}

# Per layer of the table (in its order): the two wires' difference of resistance against the
# sheet resistance of its class times their difference of squares.  ok 1 when the ratio is within
# tol of 1; a layer with other than two wires, of unequal widths or equal lengths, a class absent
# from the sheets, or a wire without a resistance is not ok, with why.
proc pexres::judge {wires ohms sheets} {
    variable tol
    variable class
    set by [dict create]
    foreach {port lay w l} $wires { dict lappend by $lay [list $port $w $l] }
    set res {}
    dict for {lay ws} $by {
        set d [dict create layer $lay ok 0 ohm "" expected "" ratio "" why ""]
        if {[llength $ws] != 2} { dict set d why "[llength $ws] wires (two wanted)"; lappend res $d; continue }
        lassign $ws a b
        lassign $a pa wa la
        lassign $b pb wb lb
        if {$wa != $wb || $la == $lb} { dict set d why "wires $pa and $pb of widths $wa, $wb and lengths $la, $lb (one width, two lengths wanted)"; lappend res $d; continue }
        if {![dict exists $class $lay] || ![dict exists $sheets [dict get $class $lay]]} { dict set d why "no sheet resistance of layer $lay"; lappend res $d; continue }
        set miss [lmap p [list $pa $pb] {expr {[dict exists $ohms $p] && [string is double -strict [dict get $ohms $p]] ? [continue] : $p}}]
        if {[llength $miss]} { dict set d why "no resistance of [join $miss { and }]"; lappend res $d; continue }
        set rs [dict get $sheets [dict get $class $lay]]
        set exp [expr {$rs * ($lb - $la) / $wa}]
        set got [expr {[dict get $ohms $pb] - [dict get $ohms $pa]}]
        set ratio [expr {$got / $exp}]
        dict set d ohm $got
        dict set d expected $exp
        dict set d ratio $ratio
        if {abs($ratio - 1.0) <= $tol} {
            dict set d ok 1
        } else {
            dict set d why [format "%s: %.4g ohm between the wires, the known answer %.4g ohm (%.6g ohm/sq x %.6g squares): ratio %.4f, outside 1 +- %g" \
                $lay $got $exp $rs [expr {($lb - $la) / $wa}] $ratio $tol]
        }
        lappend res $d
    }
    return $res
}

# The resistors of a netlist's text, each "R<name> <node> <node> <value>" line read here (not by
# lib/layout.tcl's reader): per subckt (cell "" outside any) a dict name -> {a b ohm}.  A value
# that is no SPICE number, and a name twice in one subckt (two resistors in parallel where Magic
# wrote one), are errors.
proc pexres::rlines {text} {
    set out [dict create]
    set cell ""
    foreach l [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $l -> c]} { set cell $c; dict set out $cell {}; continue }
        if {[regexp -nocase {^\s*\.ends} $l]} { set cell ""; continue }
        if {[regexp -nocase {^\s*(r\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $l -> n a b v]} {
            if {[catch {sim::seconds $v} x]} { error "pexres: resistor $n: value '$v' is no SPICE number" }
            if {[dict exists $out $cell $n]} { error "pexres: resistor $n twice[expr {$cell eq {} ? {} : " in subckt $cell"}]" }
            dict set out $cell $n [list $a $b $x]
        }
    }
    return $out
}

# A block's R+C netlist against Magic's own output: for each extracted cell, the resistors of its
# subckt in RUNDIR/<block>_pex.spice must be exactly those ext2spice wrote in
# RUNDIR/<cell>_flat_rc.spice: the same names, each between the same two nodes (either order), of
# the same value within 1e-9 of it (ext2spice's digits, read as numbers).  Returns the problems,
# {} when none.  A file missing, or rlines' errors, are errors.
proc pexres::readback {rundir block cells} {
    set pex [rlines [sim::slurp [file join $rundir ${block}_pex.spice]]]
    set bad {}
    foreach cell $cells {
        set raw [rlines [sim::slurp [file join $rundir ${cell}_flat_rc.spice]]]
        if {![dict exists $raw ${cell}_flat]} { lappend bad "$cell: no subckt ${cell}_flat in Magic's ${cell}_flat_rc.spice"; continue }
        set raw [dict get $raw ${cell}_flat]
        if {![dict exists $pex $cell]} { lappend bad "$cell: no subckt $cell in ${block}_pex.spice"; continue }
        set got [dict get $pex $cell]
        if {![dict size $raw]} { lappend bad "$cell: Magic wrote no resistor"; continue }
        set probs {}
        dict for {name r} $raw {
            lassign $r a b v
            if {![dict exists $got $name]} { lappend probs "$name ($a $b $v ohm) missing"; continue }
            lassign [dict get $got $name] a2 b2 v2
            if {[lsort [list $a $b]] ne [lsort [list $a2 $b2]] || abs($v2 - $v) > 1e-9 * max(abs($v), 1e-12)} {
                lappend probs "$name is $a2 $b2 $v2 ohm, Magic's $a $b $v"
            }
        }
        foreach name [dict keys $got] { if {![dict exists $raw $name]} { lappend probs "$name is not Magic's" } }
        if {[llength $probs] > 2} { set probs [list {*}[lrange $probs 0 1] "[llength $probs] problems in all, of [dict size $raw] resistors"] }
        lappend bad {*}[lmap m $probs {string cat "$cell: " $m}]
    }
    return $bad
}
