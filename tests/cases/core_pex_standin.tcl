# tests/cases/core_pex_standin.tcl - a stand-in for the core's extracted netlist (test input we
# write). The layout's PEX step writes the real core_pex.spice (lib/signoff.tcl core, layout::pex;
# the datasheet runs it); tests/test_conditions.tcl renders the extracted decks on this stand-in
# instead, a netlist of the same form that needs no layout run.
#   source tests/cases/core_pex_standin.tcl; standin::write out.spice ?ladder?  -> {nFET nR nC}
#   tclsh tests/cases/core_pex_standin.tcl out.spice ?ladder?
# What it holds (the form the real one has, see cells/core/bench/core.tcl, "extracted"):
#   ONE flat subckt `core` with the schematic's ports in order (read from cells/core/core.spice),
#   device lines with the kit's model names (the schematic's W/L/ad/as), R and C elements, no
#   .include. The schematic is flattened (core -> XR<r> ring5 -> XS<s> stage) and every stage
#   becomes an R+C stage modelled on ring5's extracted stage (Magic extresist + C extraction of
#   cells/ring5/layout.tcl: 4 FETs, 17 R, 28 C; its values rounded below); its internal nodes
#   carry the names the core layout's labels give them, xr<r>_xs<s>_sp and xr<r>_xs<s>_sn.
#   Every phase net p_k is an RC ladder of `ladder` segments (default 80: 1.4 fF to vss over its
#   nodes and 0.3 fF from every other node to the next phase's port node, 150 ohm end to end):
#   the driving stage's output at the port end, the six coupler terminals along it (by role:
#   the same node on every net), the driven stage's input at the far end. With the default: 120
#   FETs, 1940 R, 2960 C (the brief's estimate for the real one: ~120, 2000, 3000; the first real
#   core_pex.spice: 120, 1087, 740).
# The stand-in is circulant (every phase net alike): its systematic DNL stays ~0 (measured at
# pex-tt: 0.0004 deg). It costs ngspice about what the real one does (6 ns at maximum tuning
# with KLU: 6.8 s against 7.0 s); a ladder whose coupling C joined the sub-nodes of two nets
# into a mesh cost 3 x more (21 s), a structure Magic's extraction does not produce.
namespace eval standin {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    # the R+C stage: FET lines (d g s b, the schematic's device on that line) and R, C between
    # the stage's ports (in out vbn vbp vdd vss), its internal nodes sp/sn and sub-nodes (.tN/.nN)
    variable stage_fets {
        XMPS {vdd.t2 vbp.t0 sp.t1 vdd.t1}
        XMPI {out.t1 in.t1 sp vdd.t0}
        XMNI {out.t0 in.t0 sn vss.t0}
        XMNS {vss.t2 vbn.t0 sn.t1 vss.t1}
    }
    variable stage_r {
        vbn vbn.t0 230.0   out out.t1 235.3   out out.t0 140.1   in.n0 in.t1 466.1
        in.n0 in.t0 254.0  in in.n0 155.1     vbp vbp.t0 278.2   vdd.t1 vdd.t0 1715
        vdd.n0 vdd.t1 1550 vdd.n0 vdd.t2 62.7 vdd vdd.n0 0.261   vss.n0 vss.t1 4646
        vss.t1 vss.t0 4479 vss.n0 vss.t2 42.3 vss vss.n0 0.280   sn sn.t1 125.8
        sp sp.t1 176.6
    }
    variable stage_c {
        vbp sn 0.0001    out sn 0.0811     vbn sn 0.1345     out vbp 0.0094
        sp sn 0.0090     in sn 0.0347      vbn vbp 0.0044    vbn out 0.0112
        sn vdd 0.0011    vbp sp 0.2438     in vbp 0.0120     out sp 0.1596
        out in 0.0631    vbn sp 0.0001     vbn in 0.0130     vbp vdd 0.7520
        out vdd 0.0611   vbn vdd 0.0144    in sp 0.0423      sp vdd 0.4146
        in vdd 0.0742    vbn vss 0.8089    out vss 0.1421    in vss 0.1400
        vbp vss 0.1781   vdd vss 2.2545    sn vss 0.4805     sp vss 0.5089
    }
}

# The subckts of a netlist text: dict name -> {ports {..} lines {..}}.
proc standin::subckts {text} {
    set d {}; set name ""
    foreach l [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $l -> n ports]} {
            set name [string tolower $n]; dict set d $name [dict create ports [regexp -all -inline {\S+} $ports] lines {}]
            continue
        }
        if {[regexp -nocase {^\s*\.ends\M} $l]} { set name ""; continue }
        if {$name ne "" && [regexp {^\s*[^*\s]} $l]} { dict with d $name { lappend lines [string trim $l] } }
    }
    return $d
}

# Write the stand-in to out; returns {nFET nR nC}.
proc standin::write {out {ladder 80}} {
    variable root; variable stage_fets; variable stage_r; variable stage_c
    if {![string is integer -strict $ladder] || $ladder < 8} { error "standin: ladder must be a whole number >= 8" }
    source [file join $root lib sim.tcl]
    set sub [subckts [sim::expand [file join $root cells core core.spice]]]
    foreach c {core ring5 stage} { if {![dict exists $sub $c]} { error "standin: no subckt $c in cells/core/core.spice" } }
    set cports [dict get $sub core ports]
    set globals [lrange $cports end-3 end]   ;# vbn vbp vdd vss
    set vss [lindex $globals 3]
    # the schematic's stage devices: name -> {model params}
    set dev {}
    foreach l [dict get $sub stage lines] {
        if {[regexp {^(X\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(.*)$} $l -> n model params]} { dict set dev $n [list $model $params] }
    }
    set lines {}; set nR 0; set nC 0; set nX 0
    # the far end of every phase net's ladder (the driven stage's input)
    set far {}
    foreach p [lrange $cports 0 end-4] { dict set far $p "$p.w$ladder" }
    # ---- stages: core XR<r> ring5 -> XS<s> stage
    foreach l [dict get $sub core lines] {
        if {![regexp -nocase {^XR(\d+)\s+(.*)\s+ring5$} $l -> r args]} continue
        set rmap [dict create]
        foreach p [dict get $sub ring5 ports] a [regexp -all -inline {\S+} $args] { dict set rmap $p $a }
        foreach sl [dict get $sub ring5 lines] {
            if {![regexp -nocase {^XS(\d+)\s+(.*)\s+stage$} $sl -> s sargs]} continue
            set pre "xr${r}_xs${s}"
            set smap [dict create]
            foreach p [dict get $sub stage ports] a [regexp -all -inline {\S+} $sargs] { dict set smap $p [dict get $rmap $a] }
            # a stage node -> the flat node: ports: in = the far end of its phase net's ladder,
            # out = the port end (the phase net itself); sub-nodes and sp/sn get the prefix
            set node [list apply {{smap far pre n} {
                if {$n in {sp sn}} { return ${pre}_$n }
                set base [lindex [split $n .] 0]
                set rest [string range $n [string length $base] end]
                if {![dict exists $smap $base]} { return ${pre}_$n }
                set net [dict get $smap $base]
                if {$rest ne ""} { return ${pre}_$base$rest }
                if {$base eq "in"} { return [dict get $far $net] }
                return $net
            }} $smap $far $pre]
            dict for {d terms} $stage_fets {
                lassign [dict get $dev $d] model params
                lappend lines "X${pre}_[string range $d 1 end] [join [lmap t $terms {{*}$node $t}]] $model $params"
                incr nX
            }
            foreach {a b v} $stage_r { lappend lines "R${pre}_[incr nR] [{*}$node $a] [{*}$node $b] $v"; }
            foreach {a b v} $stage_c { lappend lines "C${pre}_[incr nC] [{*}$node $a] [{*}$node $b] ${v}f" }
        }
    }
    # ---- couplers (every other FET of the core): each terminal on a ladder node chosen by its
    # role (name without the index, and d/g/s), the same on every phase net (circulant)
    set roles {}
    foreach l [dict get $sub core lines] {
        if {![regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+(.*)$} $l -> n d g s b model params]} continue
        set t {}
        foreach term {d g s} net [list $d $g $s] {
            set role "[regsub {\d+$} $n {}]:$term"
            if {$role ni $roles} { lappend roles $role }
            set slot [expr {[lsearch $roles $role] + 1}]
            if {$slot > 6} { error "standin: more than 6 coupler roles ($roles)" }
            lappend t [expr {[dict exists $far $net] ? "$net.w[expr {$slot * $ladder / 8}]" : $net}]
        }
        lappend lines "$n [join $t] $b $model $params"
        incr nX
    }
    # ---- ladders: p_k = w0 (port end), w1 .. w<ladder>; C to vss on every node, and from every
    # other node to the next phase net's port node (ring order of the ports). As in Magic's R+C
    # extraction (ring5's: every C on a net's port node or first sub-node, R trees between), the
    # coupling C ends on a net's node, not spread over a mesh of sub-nodes of two nets (a mesh
    # costs ngspice's LU 5x more fill than any extraction here gives)
    set ps [lrange $cports 0 end-4]
    set rseg [format %.4g [expr {150.0 / $ladder}]]
    set cg [format %.4g [expr {1.4 / $ladder}]]
    set cx [format %.4g [expr {0.3 / ($ladder / 2)}]]
    set i 0
    foreach p $ps {
        set nxt [lindex $ps [expr {($i + 1) % [llength $ps]}]]
        for {set j 1} {$j <= $ladder} {incr j} {
            set a [expr {$j == 1 ? $p : "$p.w[expr {$j - 1}]"}]
            lappend lines "R${p}_w$j $a $p.w$j $rseg"; incr nR
            lappend lines "C${p}_w$j $p.w$j $vss ${cg}f"; incr nC
            if {$j % 2 == 0} { lappend lines "C${p}_x$j $p.w$j $nxt ${cx}f"; incr nC }
        }
        incr i
    }
    set f [open $out w]
    puts $f "* core extracted netlist STAND-IN (tests/cases/core_pex_standin.tcl; not a layout's extraction)"
    puts $f "* $nX FETs, $nR R, $nC C; ladder $ladder segments on every phase net"
    puts $f ".subckt core [join $cports]"
    puts $f [join $lines \n]
    puts $f ".ends core"
    close $f
    return [list $nX $nR $nC]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] < 1} { puts "usage: tclsh tests/cases/core_pex_standin.tcl out.spice ?ladder?"; exit 2 }
    if {[catch {standin::write {*}$argv} n]} { puts "standin: [lindex [split $n \n] 0]"; exit 1 }
    lassign $n x r c
    puts "[lindex $argv 0]: $x FETs, $r R, $c C"
}
