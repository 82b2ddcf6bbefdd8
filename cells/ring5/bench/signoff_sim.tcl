# cells/ring5/bench/signoff_sim.tcl - ring5's post-layout transients for lib/signoff.tcl.
# lib/signoff.tcl sources cells/<block>/bench/signoff_sim.tcl (when it exists and -nosim is
# not given) after the extraction and calls
#   <block>_signoff::sim RUNDIR PEX SCHEMATIC -> dict of figures (keys go into signoff.txt)
#   <block>_signoff::report FIGURES           -> the report's lines
# PEX is layout::pex's result (netlist, netlist_c), SCHEMATIC the block's netlist.
# ring5: the ring at max tuning (vbn=vdd, vbp=0) at spec/'s conditions tt and ss (section, VDD
# and temperature read from spec/spec.tcl: the extracted netlists at the same ones, as the table's
# pex-tt and pex-ss), as spec row G1, from the schematic, the C-only and the R+C extracted
# netlists: six decks, at most three ngspice at once.  The datasheet runs the full benches
# instead (-nosim).
set _root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
if {[info procs ::layout::pdk] eq ""} { source [file join $_root lib layout.tcl] }
if {[info procs ::spec::condition_of] eq ""} { source [file join $_root lib spec.tcl] }
unset _root
namespace eval ring5_signoff {
    # the conditions of spec/spec.tcl each netlist runs at (by name; the figures' keys name them)
    variable conds {tt ss}
}

# The jobs of sim: {tag {netlist condition} ...}, tag <net>_<condition>.
proc ring5_signoff::jobs {pex schematic} {
    variable conds
    set jobs {}
    foreach {net f} [list pex_rc [dict get $pex netlist] pex_c [dict get $pex netlist_c] sch $schematic] {
        foreach cond $conds { lappend jobs ${net}_$cond [list $f $cond] }
    }
    return $jobs
}

proc ring5_signoff::sim {rundir pex schematic} {
    set res [dict create]
    dict for {tag r} [ring_freqs $rundir [jobs $pex $schematic] 3] {
        dict set res freq_${tag}_hz [dict get $r freq_hz]
        dict set res td_stage_${tag}_s [dict get $r td_stage_s]
    }
    return $res
}

proc ring5_signoff::report {res} {
    variable conds
    set lines {}
    foreach cond $conds {
        foreach {net lab} {sch schematic pex_c "extracted C" pex_rc "extracted RC"} {
            set f [dict get $res freq_${net}_${cond}_hz]
            set d [dict get $res td_stage_${net}_${cond}_s]
            lappend lines [format "  f(%s,max)  %-13s %-16s stage delay %s" $cond $lab \
                [expr {$f eq "" ? "no oscillation" : [format "%.3f GHz" [expr {$f/1e9}]]}] \
                [expr {$d eq "" ? "not measured" : [format "%.1f ps" [expr {$d*1e12}]]}]]
        }
    }
    return $lines
}

# Transient of a netlist holding subckts ring5 and stage, at max tuning
# (vbn=vdd, vbp=0) at a condition of spec/spec.tcl (its model section, supply and temperature):
#   ring X1 alone: frequency from 10 periods of p0 after 5 settling periods;
#   ring X2 (own supply) drives a chain of three `stage` instances; the delay
#   of the middle one (c1 -> c2, mean of both edges) shows that the stage
#   subckt loads and switches.
# ring_deck writes the deck tb_TAG/deck.spice and returns its path; ring_freqs runs
# decks (a value is "" when its measurement failed).
proc ring5_signoff::ring_deck {rundir netlist tag cond} {
    set c [spec::condition_of $cond]
    if {![dict exists $c section]} { error "ring5_signoff: spec condition $cond is no simulation condition (no section)" }
    set corner [dict get $c section]; set vdd [dict get $c vdd]; set temp [dict get $c temp]
    set pdk [layout::pdk]
    set lib [file join $pdk libs.tech combined sky130.lib.spice]
    set deck [file join $rundir tb_$tag deck.spice]
    file mkdir [file dirname $deck]
    set vm [expr {$vdd / 2.0}]
    layout::writefile $deck [string map [list @LIB@ $lib @NET@ $netlist @TAG@ $tag @C@ $corner @V@ $vdd @T@ $temp @VM@ $vm] {* ring5 @TAG@ transient, @C@, @T@ C, vdd=@V@, max tuning (vbn=vdd vbp=0)
.lib @LIB@ @C@
.include @NET@
.temp @T@
Vdd vdd 0 @V@
Vddc vddc 0 @V@
Vss vss 0 0
Vbn vbn 0 @V@
Vbp vbp 0 0
X1 p0 p1 p2 p3 p4 vbn vbp vdd vss ring5
X2 q0 q1 q2 q3 q4 vbn vbp vddc vss ring5
XC0 q0 c1 vbn vbp vddc vss stage
XC1 c1 c2 vbn vbp vddc vss stage
XC2 c2 c3 vbn vbp vddc vss stage
.ic v(p0)=0 v(p1)=@V@ v(p2)=0 v(p3)=@V@ v(p4)=0
.ic v(q0)=0 v(q1)=@V@ v(q2)=0 v(q3)=@V@ v(q4)=0
.control
set num_threads=1
tran 2p 40n
meas tran t1 when v(p0)=@VM@ rise=5
meas tran t2 when v(p0)=@VM@ rise=15
let f = 10/(t2-t1)
echo "RESULT freq $&f"
meas tran dr trig v(c1) val=@VM@ fall=5 targ v(c2) val=@VM@ rise=5
meas tran df trig v(c1) val=@VM@ rise=5 targ v(c2) val=@VM@ fall=5
let td = (dr+df)/2
echo "RESULT td $&td"
.endc
.end
}]
    return $deck
}

# Run ring_deck jobs {tag {netlist condition} ...} in rundir, at most
# maxjobs ngspice processes at once (lib/sim.tcl).  Returns dict tag -> {freq_hz td_stage_s}.
proc ring5_signoff::ring_freqs {rundir jobs {maxjobs 3}} {
    set decks {}
    foreach {tag spec} $jobs {
        lassign $spec netlist cond
        lappend decks $tag [ring_deck $rundir $netlist $tag $cond]
    }
    set out [sim::run $decks $maxjobs]
    set res [dict create]
    dict for {tag r} $out {
        set got [dict get $r results]
        dict set res $tag [dict create \
            freq_hz    [expr {[dict exists $got freq] ? [dict get $got freq] : ""}] \
            td_stage_s [expr {[dict exists $got td] ? [dict get $got td] : ""}]]
    }
    return $res
}
