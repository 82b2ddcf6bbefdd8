#!/usr/bin/env tclsh
#   tclsh tests/test_core_faults.tcl ?rundir?
# test_core_faults: the netlist faults of the core that CI must catch (deliberate test bugs, each
# copy's first lines say so), each planted in a copy of
# cells/core/core.spice (includes expanded) and run through the core's tt bench (bias search
# for 433 MHz, final run, mismatch off). The reference runs beside them and must pass.
#   a  one coupler (XCU7, p7 - p8) at minimum width 0.42/0.15
#   b  one coupler's gate on the wrong phase: XCU7 gated by p10 (k+3) instead of p11 (k+4)
#   c  one stage of one ring mis-sized: ring XR2's stage XS2 with MNS 1/1 instead of 2/1
# Each fault must fail row C1 (systematic DNL, limit from spec/) with a measured number, not
# with a failed measurement; the reference must meet C1, R4 and C3 at the same key.
# And one LAYOUT fault judged on its extracted netlist:
#   layout_a  the layout fault tests/cases/fault_core_a_layout_mincoupler.tcl (coupler XCU0 drawn
#             0.42/0.15; tests/test_layout_faults.tcl: LVS catches it by its properties) applied
#             to a copy (tests/faultcase.tcl), built, extracted (R+C, layout::pex) and run at pex-tt: bias search for 433 MHz, final run
#             (the search/final deck only: C1 needs no maximum-tuning deck). It must fail C1 at
#             pex-tt/f433 with a measured number at 433 MHz. And for the right reason: the
#             layout's own systematic DNL is in that figure too (the clean layout's C1 at pex-tt
#             is the datasheet test's, not run here), so the fault's share is read apart: the
#             two rows are one cell (half_b = half_t turned) and the fault is in half_t only, so
#             DNL(gap k) - DNL(gap k+10) cancels the layout's own error and leaves the fault's;
#             it must peak at the gap where the schematic fault a peaks (the same distance from
#             the faulted coupler, the same sign) and exceed C1's limit there.
# And issue 22's weak-coupler copy (tests/fixtures/c-r5-modes/core_weak_couplers.spice, copied
# unchanged: a deliberate test copy, all 40 couplers at W 0.42 L 1), which stays in a wrong
# inter-ring mode: first checked to be today's core with only the couplers' W and L changed,
# then run at tt - bias search for 433 MHz and final run, then R5's wrong-mode start states
# (corebench::mode_states) at the bias found. R5 at tt must fail, naming a mode state that never
# locks (corebench::rows); the copy's C1 is printed, not judged.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $root cells core bench core.tcl]
source [file join $root lib layout.tcl]
source [file join $root tests faultcase.tcl]
# run folder: the argument, else build/test_core_faults (deleted first)
set run [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build test_core_faults]}]]
# never delete the repository, a folder holding it, or one of its source folders
foreach d {{} cells lib tests labs spec docs hdl .git .ci} {
    set src [file normalize [file join $root $d]]
    if {[string first $run/ $root/] == 0 || ($d ne "" && [string first $src/ $run/] == 0)} {
        puts "test_core_faults: run folder $run holds or is a source folder of the repository (use build/...)"
        exit 1
    }
}
file delete -force $run
file mkdir $run
set ref [sim::expand [file join $root cells core core.spice]]

# one edit of the reference text; a fault that does not change it is a failed test, not a pass.
# The copy's first line says it is a deliberate test bug and what must catch it.
proc plant {name text from to} {
    global run
    set n [regsub -all -line -- $from $text $to out]
    result "fault $name planted (one edit)" [expr {$n == 1}] "$n matches of '$from'"
    set out "* DELIBERATE TEST BUG (planted by tests/test_core_faults.tcl in this copy of cells/core/core.spice):\n* fault $name, must be caught by row C1 (systematic DNL, the specification's limit) at tt/f433\n$out"
    set f [open [file join $run $name.spice] w]; puts -nonewline $f $out; close $f
    return [file join $run $name.spice]
}
set nets [dict create reference [file join $run reference.spice]]
set f [open [file join $run reference.spice] w]; puts -nonewline $f $ref; close $f
# fault a's coupler: XCU7 (the signature check of layout_a below uses its column)
set acol 7
dict set nets a [plant a $ref {^(XCU7 p7 p11 p8 vss sky130_fd_pr__nfet_01v8) L=0\.35 W=0\.84 nf=1 ad=\S+ as=\S+ pd=\S+ ps=\S+$} \
    {\1 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.0609 pd=0.71 ps=0.71}]
dict set nets b [plant b $ref {^XCU7 p7 p11 p8 } {XCU7 p7 p10 p8 }]
# c: a second ring cell for XR2 whose stage XS2 has MNS 1/1
set c [plant c $ref {^XR2 (.*) ring5$} {XR2 \1 ring5_c}]
set f [open $c a]
puts $f {
* DELIBERATE TEST BUG (fault c, planted by tests/test_core_faults.tcl): ring XR2's stage XS2 with MNS W=1 (the reference stage has W=2)
.subckt stage_c in out vbn vbp vdd vss
XMPS sp  vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1    W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPI out in  sp  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI out in  sn  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS sn  vbn vss vss sky130_fd_pr__nfet_01v8 L=1    W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends stage_c
.subckt ring5_c p0 p1 p2 p3 p4 vbn vbp vdd vss
XS0 p0 p1 vbn vbp vdd vss stage
XS1 p1 p2 vbn vbp vdd vss stage
XS2 p2 p3 vbn vbp vdd vss stage_c
XS3 p3 p4 vbn vbp vdd vss stage
XS4 p4 p0 vbn vbp vdd vss stage
.ends ring5_c}
close $f
# the planted stage must differ from the reference stage in MNS only
set st [regexp -inline {\.subckt stage in out.*?\.ends stage} $ref]
set stc [regexp -inline {\.subckt stage_c in out.*?\.ends stage_c} [sim::slurp $c]]
set stc [string map {stage_c stage} $stc]
result "fault c: its stage differs from the reference's in the MNS line only" \
    [expr {[string map {"L=1    W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58" "L=1    W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"} [lindex $stc 0]] eq [lindex $st 0]}] "reference stage changed?"
dict set nets c $c

# ---- the layout fault: built, checked to hold the fault (and nothing else changed in the
# devices), extracted
set lcase [file join $root tests cases fault_core_a_layout_mincoupler.tcl]
# its coupler, from the case's fault_coupler {half t|b column c device 1 ...}: device 1 of column
# c's coupler pair is XCU_k, k = column (top row) or column + 10 (bottom row)
set lcol -1
if {[catch {
    set fc [dict get [faultcase::read $lcase] fault_coupler]
    if {[dict get $fc device] != 1 || [dict get $fc half] ni {t b}} { error "not device 1 of a column: $fc" }
    set c [dict get $fc column]
    set lcol [expr {[dict get $fc half] eq "t" ? $c : $c + 10}]
} err]} { result "layout fault a: its coupler read from [file tail $lcase]" 0 $err }
set ldir [file join $run layout_a]
set lnet ""
if {[catch {
    # applied to a copy (tests/faultcase.tcl): the built cells edited, then extracted
    set a [faultcase::apply $lcase $ldir]
    faultcase::using [dict get $a cells] { set lnet [dict get [layout::pex core $ldir] netlist] }
} err]} {
    result "layout fault a: built and extracted" 0 [lindex [split $err \n] 0]
}
# FET sizes of a netlist text, subckt cell flattened: dict "model W/L" -> count
proc fet_sizes {text cell} {
    set body {}; set cur ""
    foreach l [split [regsub -all {\n\+} $text " "] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $l -> cur]} { dict set body $cur {}; continue }
        if {[regexp -nocase {^\s*\.ends} $l]} { set cur ""; continue }
        if {$cur ne "" && [regexp -nocase {^\s*X} $l]} { dict lappend body $cur $l }
    }
    set count {}
    foreach l [dict get $body $cell] {
        set toks [regexp -all -inline {\S+} $l]
        set i [lsearch -regexp $toks =]
        set m [lindex $toks [expr {($i < 0 ? [llength $toks] : $i) - 1}]]
        if {[dict exists $body $m]} {
            dict for {k n} [fet_sizes $text $m] { dict incr count $k $n }
        } elseif {[regexp -nocase {\mw=(\S+)} $l -> w] && [regexp -nocase {\ml=(\S+)} $l -> len]} {
            dict incr count "$m [format %.4g $w]/[format %.4g $len]"
        } else { dict incr count "$m ?" }
    }
    return $count
}
if {$lnet ne ""} {
    # the extracted FETs by size: the schematic's, one coupler moved from 0.84/0.35 to
    # 0.42/0.15 (sizes and counts only: the R network renames the FETs' terminals)
    set want [fet_sizes [sim::expand [file join $root cells core core.spice]] core]
    dict incr want "sky130_fd_pr__nfet_01v8 0.84/0.35" -1
    dict incr want "sky130_fd_pr__nfet_01v8 0.42/0.15"
    set got [fet_sizes [sim::slurp $lnet] core]
    result "layout fault a: the extracted FETs are the schematic's but one coupler 0.42/0.15 ($want)" \
        [expr {[lsort -stride 2 $got] eq [lsort -stride 2 $want]}] "extracted: $got"
}

# ---- issue 22's weak-coupler copy: today's core but for the 40 couplers' W and L
set weak [file join $root tests fixtures c-r5-modes core_weak_couplers.spice]
set wtext [sim::slurp $weak]
result "weak-coupler copy: its first line says it is a deliberate test copy" \
    [string match "\\* DELIBERATE TEST COPY, NOT A DESIGN*" $wtext] [lindex [split $wtext \n] 0]
# the couplers (XCU<k>, XCD<k>): today's, node for node (name, terminals, model), each at
# W 0.42 L 1 in the copy
proc couplers {text} { lsort [regexp -all -inline -line {^XC[UD]\d+ .*$} $text] }
proc nodes_of {lines} { lmap l $lines {regsub { L=.*$} $l {}} }
set cgot [couplers $wtext]
set cwl [lsort -unique [lmap l $cgot {expr {[regexp { L=(\S+) W=(\S+) } $l -> cl cw] ? "W $cw L $cl" : "no W/L: $l"}}]]
result "weak-coupler copy: its 40 couplers are today's, node for node, each at W 0.42 L 1" \
    [expr {[llength $cgot] == 40 && [nodes_of $cgot] eq [nodes_of [couplers $ref]] && $cwl eq {{W 0.42 L 1}}}] \
    "[llength $cgot] couplers, sizes $cwl; first differing: [lindex [lmap a [nodes_of $cgot] b [nodes_of [couplers $ref]] {expr {$a eq $b ? [continue] : "$a | $b"}}] 0]"
set want [fet_sizes $ref core]
dict incr want "sky130_fd_pr__nfet_01v8 0.84/0.35" -40
dict set want "sky130_fd_pr__nfet_01v8 0.42/1" 40
if {[dict get $want "sky130_fd_pr__nfet_01v8 0.84/0.35"] == 0} { set want [dict remove $want "sky130_fd_pr__nfet_01v8 0.84/0.35"] }
set got [fet_sizes $wtext core]
result "weak-coupler copy: its FETs by size are today's core's but the 40 couplers ($want)" \
    [expr {[lsort -stride 2 $got] eq [lsort -stride 2 $want]}] "copy: $got"
dict set nets weak $weak

set decks {}
# the extracted deck first: it is the longest, the schematic decks share the other worker
if {$lnet ne ""} {
    # first guess 8 uA: near the clean layout's pex-tt bias (8.05 uA, cells/core/README.md); only
    # where the search starts - it measures and must still land within 0.5 % of 433 MHz. From
    # the schematic's 2.2 uA it took 6 runs (~6 min on 2 cores, this test's critical path)
    lappend decks layout_a [lindex [corebench::search_deck [dict create extracted $lnet] $ldir pex-tt 0 {pex-tt 8u}] 1]
}
dict for {name net} $nets {
    set d [corebench::corner_decks [dict create schematic $net] [file join $run $name] tt 0]
    lappend decks $name [dict get $d tt]
}
set t0 [clock milliseconds]
set res [sim::run $decks]
puts "  [expr {[llength $decks] / 2}] decks, [sim::jobs] workers: [format %.1f [expr {([clock milliseconds] - $t0) / 60000.0}]] min"
set lim [spec::field C1 limit]
# the gap (p_k -> p_k+1) of the worst falling DNL, or -1
proc worst_gap {fg} {
    if {![dict exists $fg dnl_f_meas]} { return -1 }
    set l [dict get $fg dnl_f_meas]
    return [lsearch -exact $l [corebench::worst $l]]
}
dict for {name r} $res {
    set cond [expr {$name eq "layout_a" ? "pex-tt" : "tt"}]
    set key $cond/f433
    set fg [corebench::pass_figures $r fin [dict get [spec::condition_of $cond] vdd]]
    set w [expr {[dict exists $fg worst_dnl_f_meas] ? abs([dict get $fg worst_dnl_f_meas]) : "failed: [join [dict get $fg why] {; }]"}]
    set f433 [expr {[dict exists $fg f_MHz] ? [format %.2f [dict get $fg f_MHz]] : "-"}]
    set gap [worst_gap $fg]
    puts "  $name ($key): worst falling DNL $w deg[expr {$gap >= 0 ? " (gap p$gap-p[expr {($gap + 1) % 20}])" : ""}], f $f433 MHz, rising [expr {[dict exists $fg worst_dnl_r_meas] ? [format %.3f [dict get $fg worst_dnl_r_meas]] : "-"}], quadrature fall [expr {[dict exists $fg worst_quad_f_meas] ? [format %.3f [dict get $fg worst_quad_f_meas]] : "-"}]"
    set found [expr {[dict exists $r results search_found] && [dict get $r results search_found] == 1}]
    if {$name eq "weak"} {
        # judged on R5 below; its C1 printed above
        set figs(weak) $fg
        continue
    }
    if {$name eq "reference"} {
        result "reference: bias search reached 433 MHz" $found [dict get $r results]
        result "reference meets C1 ($w deg, limit $lim)" [spec::ok C1 $w $key] $w
        result "reference: C3 (meas vs Tcl) met" [expr {[dict exists $fg xdiff_deg] && [spec::ok C3 [dict get $fg xdiff_deg] $key]}] [dict get $fg xdiff_deg]
        continue
    }
    if {$name eq "layout_a"} {
        # the figure is C1's at pex-tt/f433 only when the final run is at 433 MHz
        set off [expr {[dict exists $fg f_MHz] ? abs([dict get $fg f_MHz] * 1e6 - $corebench::target) / $corebench::target : "-"}]
        result "layout fault a (extracted): bias search reached 433 MHz, final run within [expr {$corebench::tol * 100}] % ($f433 MHz, [expr {[dict exists $r results search_runs] ? [dict get $r results search_runs] : "?"}] runs)" \
            [expr {$found && [string is double -strict $off] && $off <= $corebench::tol}] "[dict get $r results] [join [dict get $fg why] {; }]"
    }
    result "fault $name: measured (a number, not a failed run)" [string is double -strict $w] $w
    set why [spec::judge C1 $key $w]
    result "fault $name: C1 fails at $key ($why)" [expr {[string is double -strict $w] && $why ne ""}] "C1 passed with $w deg"
    set figs($name) $fg
}
# layout_a for the right reason: the fault's share of the extracted DNL, DNL(k) - DNL(k+10),
# peaks where the schematic fault a's DNL peaks (same distance from the coupler, same sign)
if {[info exists figs(layout_a)] && [dict exists $figs(layout_a) dnl_f_meas] && [info exists figs(a)]
    && [dict exists $figs(a) dnl_f_meas] && $lcol >= 0} {
    set ga [worst_gap $figs(a)]
    set sg [expr {[lindex [dict get $figs(a) dnl_f_meas] $ga] < 0 ? -1 : 1}]
    set want [expr {($lcol + $ga - $acol + 20) % 20}]
    set d [dict get $figs(layout_a) dnl_f_meas]
    set asym [lmap k [lsearch -all $d *] {expr {[lindex $d $k] - [lindex $d [expr {($k + 10) % 20}]]}}]
    set best 0
    foreach k [lsearch -all $asym *] { if {$sg * [lindex $asym $k] > $sg * [lindex $asym $best]} { set best $k } }
    set a [lindex $asym $best]
    puts "  layout_a: DNL(k) - DNL(k+10) [join [lmap x $asym {format %+.3f $x}] { }]"
    result "layout fault a (extracted): the fault's share DNL(k) - DNL(k+10) peaks at gap p$want-p[expr {($want + 1) % 20}] as the schematic fault's (p$ga-p[expr {($ga + 1) % 20}] for XCU$acol; here XCU$lcol): gap p$best-p[expr {($best + 1) % 20}], [format %+.3f $a] deg" \
        [expr {$best == $want}] "peak at gap $best, expected $want"
    set why [spec::judge C1 pex-tt/f433 [expr {abs($a)}]]
    result "layout fault a (extracted): the fault's share at that gap fails C1's limit by itself ($why)" [expr {$why ne ""}] "[format %.3f [expr {abs($a)}]] deg is within C1"
} else {
    result "layout fault a (extracted): the fault's share read (both DNL profiles measured)" 0 "missing figures"
}
# ---- the weak-coupler copy at tt: R5's wrong-mode start states at its own bias for 433 MHz
set modes [dict keys [corebench::mode_states 0]]
# its bias: the search's, when the search ended within tolerance and the final run is there too
set ib ""
if {[info exists figs(weak)] && [dict exists $res weak results search_found] && [dict get $res weak results search_found] == 1
    && [dict exists $figs(weak) f_MHz] && [dict exists $figs(weak) ibias]
    && abs([dict get $figs(weak) f_MHz] * 1e6 - $corebench::target) <= $corebench::tol * $corebench::target} {
    set ib [dict get $figs(weak) ibias]
}
result "weak-coupler copy: bias search reached 433 MHz at tt, final run within [expr {$corebench::tol * 100}] % ([expr {$ib eq "" ? "-" : [format %.4g $ib]}] A)" [expr {$ib ne ""}] \
    [expr {[info exists figs(weak)] ? "[dict get $res weak results] [join [dict get $figs(weak) why] {; }]" : "no run"}]
if {$ib ne ""} {
    set t0 [clock milliseconds]
    set sres [sim::run [corebench::startup_decks $weak [file join $run weak] $ib $modes tt]]
    puts "  weak-coupler copy: [llength $modes] start-up decks at tt, [sim::jobs] workers: [format %.1f [expr {([clock milliseconds] - $t0) / 60000.0}]] min"
    set sts {}
    foreach s $modes {
        set fg [expr {[dict exists $sres $s] ? [corebench::startup_figures [dict get $sres $s] tt] : [dict create why [list "no run"]]}]
        dict set sts $s $fg
        puts "  weak tt $s: [expr {[dict exists $fg cycles] ? [format "%.2f periods" [dict get $fg cycles]] : [join [dict get $fg why] {; }]}] (Tcl: [expr {[dict exists $fg cycles_w] ? [format %.2f [dict get $fg cycles_w]] : [expr {[dict exists $fg why_w] ? [dict get $fg why_w] : "-"}]}])"
    }
    set r5 [dict get [corebench::rows {} {} [dict create tt $sts]] rows R5 tt]
    set why [spec::judge R5 tt $r5]
    # the mode states that never lock, by name, from the row's reason
    set named [lmap s $modes {expr {[string match "*$s: never locked*" $r5] ? $s : [continue]}}]
    result "weak-coupler copy: R5 fails at tt ($why)" [expr {$why ne ""}] "R5 tt $r5"
    result "weak-coupler copy: R5's reason names the mode states that never lock ([join $named {, }])" \
        [expr {[llength $named] > 0 && [string match "failed: *" $r5]}] $r5
    # every state the row names as failing is one the Tcl waveform method also finds unlocked
    set both [lmap s $named {expr {[dict exists $sts $s cycles_w] ? $s : [continue]}}]
    result "weak-coupler copy: the waveform (Tcl) method finds no lock either in [join $named {, }]" [expr {[llength $named] && ![llength $both]}] "locked by Tcl: $both"
}
finish
