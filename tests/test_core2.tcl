#!/usr/bin/env tclsh
# test_core2: core v2 (cells/core2, issue 14) and what the core's benches gained for it (no
# simulation; decks are rendered and read back as text, never run).
#  1. bench-only lines: every deck writer (maximum tuning, bias search, the seeds' session, the
#     start-up decks, and measure's own path through kind_decks) puts the lines of a dut's bench
#     file after the core's instance; without one the deck holds the comment line alone, and the
#     two decks differ by those lines only; a bench file that does not exist is an error.
#  2. the alternating-index start states alt-even / alt-odd: which phases are high, the internal
#     nodes at rest (both netlist kinds), both in su_few (12 states at ss, ff and the extracted
#     corners with the six wrong-mode states, 22 at tt), their rendered .ic lines.
#  3. phase_map on core2.spice (its ring cell core2_ring, not ring5): the core's map; a renamed
#     ring cell still maps; two ring cells, a stage output rewired, an undefined ring cell fail.
#  4. the unmet list's entry core-v2 against core v2's misses (core2::v2_check): a miss not named,
#     a named row that is met, a garbled, missing or doubled marker each fail with one line; the
#     names matching the misses, or "none" with no miss, pass; just past / inside a limit.
#  5. core v2's Monte Carlo report (mc_report.tcl, block core2): a good block reads; missing,
#     garbled and stale (wiring.spice or core2.spice edited, the core's report in its place) fail
#     with one line naming make mc-core2; the datasheet's rows turn each into one failure (as the
#     run's report, also failed figures at mc50; as the committed one, the run's figures), and a
#     committed report with one seed other than the run's into one failure.
#  6. the statistics the design tools report (cells/core2/bench/figures.tcl): worst, largest
#     magnitude, sample sigma on unequal inputs in both orders; attempt.tcl's table cells just
#     past and inside a limit, failed and missing figures.
#  7. corebench::seed_sessions: the seeds dealt to the sessions, each deck running exactly its own.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $root cells core2 bench core2.tcl]
set tmp [file join $root build test_core2]
file delete -force $tmp
file mkdir $tmp

set core2 [file join $root cells core2 core2.spice]
set wiring [file join $root cells core2 bench wiring.spice]
set coresch [file join $root cells core core.spice]
proc lines_of {f} { split [string trimright [sim::slurp $f] \n] \n }
# the element lines of the wiring file (every line that is not a comment)
set elems [lsearch -all -inline -not -regexp [lines_of $wiring] {^\s*(\*|$)}]
result "wiring.spice holds element lines (the test needs some)" [expr {[llength $elems] >= 20}] [llength $elems]

# ---- 1. bench-only lines in every deck of a dut with a bench file ------------------------------
# The problems of a deck: with bench, every element line of the wiring file after the XC line and
# before the start state, and no "no bench-only" comment; without, the comment and no wiring line.
proc bench_problems {deck withbench} {
    global elems
    set l [lines_of $deck]
    set xc [lsearch -regexp $l {^XC }]
    set st [lsearch -exact $l "* start state"]
    set bad {}
    if {$xc < 0 || $st < 0} { return [list "no XC line or no start state in [file tail [file dirname $deck]]"] }
    set part [lrange $l [expr {$xc + 1}] [expr {$st - 1}]]
    if {$withbench} {
        foreach e $elems { if {$e ni $part} { lappend bad "[file tail [file dirname $deck]]: no '$e' after XC" } }
        if {"* (no bench-only elements)" in $l} { lappend bad "the no-bench comment beside the bench lines" }
    } else {
        if {"* (no bench-only elements)" ni $part} { lappend bad "[file tail [file dirname $deck]]: no '* (no bench-only elements)' after XC" }
        foreach e $elems { if {$e in $l} { lappend bad "a wiring line '$e' without a bench file"; break } }
    }
    return $bad
}
foreach {what dut} [list "core2 with its wiring allowance" [dict create schematic $core2 bench $wiring] \
                         "the core without a bench file" [dict create schematic $coresch]] {
    set wb [dict exists $dut bench]
    set dir [file join $tmp decks[expr {$wb}]]
    set net [dict get $dut schematic]
    set b [corebench::bench_of $dut]
    set decks [concat [corebench::corner_decks $dut $dir tt 0] \
        [corebench::fixed_decks $net $dir mc mc1 2.2e-6 {1 2} $b] \
        [corebench::startup_decks $net $dir 2.2e-6 {all-low alt-even} ss $b]]
    # measure's own path: kind_decks with a plan of the schematic and a tt bias found
    set plan [corebench::plan schematic]
    set kd [corebench::kind_decks $dut [file join $dir measure] schematic $plan [dict create tt [dict create ibias 2.2e-6 f433_pct 0.1] ss [dict create ibias 2.0e-6 f433_pct 0.1] ff [dict create ibias 2.4e-6 f433_pct 0.1]]]
    lappend decks {*}[dict get $kd decks]
    set bad {}
    foreach {name d} $decks { lappend bad {*}[bench_problems $d $wb] }
    result "$what: [expr {[llength $decks] / 2}] decks (max, search, seeds, start-up, measure's seeds and [llength [lsearch -all [dict keys [dict get $kd decks]] su:*]] start-ups) [expr {$wb ? "hold the wiring lines after XC" : "hold the comment line alone"}]" \
        [expr {![llength $bad] && [llength $decks] >= 2 * 10}] [lrange $bad 0 3]
    result "$what: the seeds' session and a start-up deck of measure's path exist" \
        [expr {[dict exists [dict get $kd decks] mc] && [dict exists [dict get $kd decks] su:tt:alt-odd]}] [dict keys [dict get $kd decks]]
}
# the bench adds its lines only: the same deck with and without it differs by the bench block
set d1 [lindex [corebench::fixed_decks $core2 [file join $tmp diff1] mc mc1 2.2e-6 {1} $wiring] 1]
set d0 [lindex [corebench::fixed_decks $core2 [file join $tmp diff0] mc mc1 2.2e-6 {1}] 1]
set l1 [lines_of $d1]; set l0 [lines_of $d0]
set a [lsearch -glob $l1 "* ---- bench-only elements from *"]
set z [lsearch -glob $l1 "* ---- end of *"]
set rest1 [concat [lrange $l1 0 [expr {$a - 1}]] [lrange $l1 [expr {$z + 1}] end]]
set rest0 [lsearch -all -inline -not -exact $l0 "* (no bench-only elements)"]
result "with and without the bench file the deck differs by the bench block alone (cells/core2/bench/wiring.spice named)" \
    [expr {$a > 0 && $z > $a && $rest1 eq $rest0 && [llength $l0] == [llength $rest0] + 1 && [string match "*cells/core2/bench/wiring.spice*" [lindex $l1 $a]]}] "block at $a..$z"
# a control: the check sees a wiring line missing (a deck whose bench block lost one line)
set cut [file join $tmp cut deck.spice]
file mkdir [file dirname $cut]
set f [open $cut w]; puts $f [join [lsearch -all -inline -not -exact $l1 [lindex $elems 7]] \n]; close $f
result "control: a deck one wiring line short is caught" [expr {[llength [bench_problems $cut 1]] == 1}] [bench_problems $cut 1]
result "a bench file that does not exist is a one-line error naming it" \
    [expr {[catch {corebench::bench_lines [file join $tmp none.spice]} e] && [string match "*no bench file*none.spice" $e]}] $e

# ---- 2. the alternating-index start states ----------------------------------------------------
set vdd 1.8
foreach kind {schematic extracted} {
    set st [corebench::states $vdd $kind]
    result "$kind: 22 start states (8 random, all-low, all-high, 4 wrong-order, alt-even, alt-odd, 6 wrong inter-ring modes)" \
        [expr {[dict size $st] == 22 && [dict exists $st alt-even] && [dict exists $st alt-odd]}] [dict keys $st]
    foreach {name hi} {alt-even 0 alt-odd 1} {
        set s [dict get $st $name]
        set bad {}
        for {set k 0} {$k < 20} {incr k} {
            set want [expr {$k % 2 == $hi ? $vdd : 0.0}]
            if {![dict exists $s p$k] || [dict get $s p$k] != $want} { lappend bad "p$k=[expr {[dict exists $s p$k] ? [dict get $s p$k] : {-}}], want $want" }
        }
        for {set r 0} {$r < 4} {incr r} {
            for {set t 0} {$t < 5} {incr t} {
                foreach {n want} [list sp $vdd sn 0.0] {
                    set node [corebench::inode $kind $r $t $n]
                    if {![dict exists $s $node] || [dict get $s $node] != $want} { lappend bad "$node not $want" }
                }
            }
        }
        result "$kind $name: p_k high for [expr {$hi ? "odd" : "even"}] k, low for the others; sp at VDD, sn at 0 (60 nodes)" \
            [expr {![llength $bad] && [dict size $s] == 60}] [lrange $bad 0 3]
    }
    result "$kind: alt-odd is alt-even inverted on every phase" \
        [expr {[lmap k [lsearch -all [lrepeat 20 x] x] {expr {[dict get $st alt-even p$k] + [dict get $st alt-odd p$k]}}] eq [lrepeat 20 $vdd]}] ""
}
foreach su [lmap k [spec::keys R5] {spec::base $k}] {
    set only [corebench::su_states $su]
    if {$su in $corebench::su_every} {
        result "R5 at $su runs every start state (22)" [expr {$only eq {}}] $only
    } else {
        result "R5 at $su runs 12 states: all-low all-high reverse step90 alt-even alt-odd and the six wrong-mode ones" \
            [expr {[lsort $only] eq [lsort [concat {all-low all-high reverse step90 alt-even alt-odd} [dict keys [corebench::mode_states $vdd]]]]}] $only
    }
}
# rendered: the alt-even deck's .ic lines start p0 high, p1 low (its deck, read back)
set sd [corebench::startup_decks $coresch [file join $tmp su] 2.2e-6 {alt-even alt-odd} tt]
set ic [join [lsearch -all -inline -glob [lines_of [dict get $sd alt-even]] ".ic *"] " "]
set ico [join [lsearch -all -inline -glob [lines_of [dict get $sd alt-odd]] ".ic *"] " "]
result "the alt-even deck starts v(p0)=1.8 v(p1)=0 ... v(p19)=0, alt-odd v(p0)=0 v(p1)=1.8 ... v(p19)=1.8" \
    [expr {[string match "*v(p0)=1.8 v(p1)=0 *v(p18)=1.8*v(p19)=0 *" $ic] && [string match "*v(p0)=0 v(p1)=1.8 *v(p18)=0 *v(p19)=1.8 *" $ico]}] "$ic | $ico"

# ---- 3. phase_map on core2.spice -----------------------------------------------------------
set e2 [catch {corebench::phase_map $core2} m2]
set e1 [catch {corebench::phase_map $coresch} m1]
result "core2.spice's phase map (ring cell core2_ring) is the core's: 20 phases, same rings, nodes, drivers, couplers" \
    [expr {!$e1 && !$e2 && $m2 eq $m1 && [llength $m2] == 20}] [expr {$e2 ? $m2 : [lindex $m2 0]}]
result "core2's p4 sits on XR0 node 2, driven by XR0.XS1, four couplers" \
    [expr {[lrange [lindex $m2 4] 0 3] eq {p4 0 2 XR0.XS1} && [llength [lindex $m2 4 4]] == 4}] [lindex $m2 4]
proc variant {name text} {
    set f [file join $::tmp $name.spice]
    set h [open $f w]; puts -nonewline $h $text; close $h
    return $f
}
set text [sim::slurp $core2]
set f [variant renamed [string map {core2_ring ringq} $text]]
result "a ring cell renamed (ringq) maps the same" [expr {![catch {corebench::phase_map $f} m] && $m eq $m2}] $m
set f [variant tworings [regsub -line {^(XR3 .*) core2_ring$} "$text\n.subckt ringb p0 p1 p2 p3 p4 vbn vbp vdd vss\n.ends ringb\n" {\1 ringb}]]
result "two ring cells among the XR lines fail, naming both" \
    [expr {[catch {corebench::phase_map $f} e] && [string match "*2 ring cells*core2_ring*ringb*" $e]}] $e
set f [variant rewired [regsub -line {^XS2 p2 p3 } $text {XS2 p2 p4 }]]
result "a stage output rewired in the ring cell fails, naming the node" \
    [expr {[catch {corebench::phase_map $f} e] && [string match "*core2_ring*node p*" $e]}] $e
set f [variant undefined [regsub -all {\.subckt core2_ring } $text {.subckt core2_ringx }]]
result "a ring cell with no subckt fails" [expr {[catch {corebench::phase_map $f} e] && [string match "*no subckt core2_ring*" $e]}] $e

# ---- 4. the unmet list's core-v2 entry against core v2's misses -----------------------------
# figures that meet every row at every key of core v2: 0.5 x limit (<= rows), 1.25 x (>= rows)
proc good {} {
    set m {}
    foreach id [core2::rowids] {
        set lim [spec::field $id limit]
        set v [expr {[spec::field $id cmp] eq ">=" ? $lim * 1.25 : $lim * 0.5}]
        foreach k [core2::keys $id] { dict set m $id $k $v }
    }
    return $m
}
set good [good]
result "the good figures meet every row at core v2's keys (R1-R5, C1-C4, mc50 among them)" \
    [expr {![dict size [core2::misses $good]] && "mc50" in [core2::keys R2] && [core2::rowids] eq {R1 R2 R3 R4 R5 C1 C2 C3 C4}}] [core2::misses $good]
set r4lim [spec::field R4 limit]
set past [dict replace $good R4 [dict replace [dict get $good R4] ss/f433 [expr {$r4lim * 1.001}]]]
set inside [dict replace $good R4 [dict replace [dict get $good R4] ss/f433 [expr {$r4lim * 0.999}]]]
set r2met [dict replace $good R2 [dict create mc 1.0 mc50 1.0]]
set nomc50 [dict replace $good R2 [dict create mc 1.0]]
proc entry {why} { dict create core-v2 "not built: no layout (issue \"Core v2 layout\"); $why" }
set cases [list \
    "R4 just past its limit at ss/f433, named"          $past   [entry "v2 misses: R4"]        {} "" \
    "R4 just past, named among others with commas"      [dict replace $past C1 [dict create tt/f433 1.0]] [entry "v2 misses: C1, R4"] {} "" \
    "R4 just past, not named (none)"                    $past   [entry "v2 misses: none"]      {} {^core2 misses R4 \(ss/f433: .*not named after 'v2 misses:'} \
    "R4 just past, another row named"                   [dict replace $past R1 [dict create tt/max 100]] [entry "v2 misses: R1"] {} {^core2 misses R4 .*not named} \
    "R4 just inside its limit, none named"              $inside [entry "v2 misses: none"]      {} "" \
    "R4 just inside its limit but named"                $inside [entry "v2 misses: R4"]        {} {names R4 after 'v2 misses:', but core2 meets it} \
    "all met, none"                                     $good   [entry "v2 misses: none; more text"] {} "" \
    "a key not measured (R5 at ff) counts as a miss"    [dict replace $good R5 [dict create tt 3 ss 3]] [entry "v2 misses: none"] {} {^core2 misses R5 \(ff: not measured\)} \
    "a failed figure (no run at 433 MHz) is a miss"     [dict replace $good C1 [dict replace [dict get $good C1] ss/f433 "failed: no run at 433 MHz"]] [entry "v2 misses: none"] {} {^core2 misses C1 \(ss/f433: not a number: failed: no run at 433 MHz\): not named} \
    "a garbled marker (R4x)"                            $past   [entry "v2 misses: R4x"]       {} {entry core-v2: 'v2 misses: R4x' names R4x, not a core row} \
    "a marker naming a layout row (R6)"                 $past   [entry "v2 misses: R4 R6"]     {} {names R6, not a core row} \
    "no marker"                                         $past   [entry "misses R4"]            {} {holds 'v2 misses:' 0 times} \
    "the marker twice"                                  $past   [entry "v2 misses: R4; v2 misses: R4"] {} {holds 'v2 misses:' 2 times} \
    "nothing after the marker"                          $past   [entry "v2 misses: ; the rest"] {} {nothing after 'v2 misses:'} \
    "no core-v2 entry, a miss"                          $past   {}                             {} {^core2 misses R4 .*no core-v2 entry} \
    "no core-v2 entry, no miss"                         $good   {}                             {} "" \
    "R2 met at mc and mc50, named"                      $r2met  [entry "v2 misses: R2"]        {} {names R2 .*meets it} \
    "R2 met at mc, mc50 undecided (no report), named"   $nomc50 [entry "v2 misses: R2"]        {mc50} "" \
    "mc50 undecided, none named"                        $nomc50 [entry "v2 misses: none"]      {mc50} "" \
    "R2 missed at mc50 (1.823), named"                  [dict replace $good R2 [dict create mc 1.0 mc50 1.823]] [entry "v2 misses: R2"] {} "" \
    "R2 missed at mc50 (1.823), none named"             [dict replace $good R2 [dict create mc 1.0 mc50 1.823]] [entry "v2 misses: none"] {} {^core2 misses R2 \(mc50: 1.823 > 1.8} \
]
foreach {what measured unmet undecided pat} $cases {
    set f [core2::v2_check $measured $unmet $undecided]
    if {$pat eq ""} {
        result "v2 check: $what -> passes" [expr {![llength $f]}] $f
    } else {
        result "v2 check: $what -> fails with one line" [expr {[llength $f] == 1 && [regexp -- $pat [lindex $f 0]] && ![string match "*\n*" [lindex $f 0]]}] $f
    }
}
# both mismatches at once: one line each
set f [core2::v2_check $past [entry "v2 misses: C1"]]
result "v2 check: R4 missed unnamed and C1 named but met -> two lines, one of each kind" \
    [expr {[llength $f] == 2 && [string match "core2 misses R4*" [lindex $f 0]] && [string match "*names C1*meets it*" [lindex $f 1]]}] $f
# the real entry: on the list (core v2 is not built), its marker reads
set u [spec::unmet]
set mk [expr {[dict exists $u core-v2] ? [core2::marker [dict get $u core-v2]] : {error "no entry"}}]
result "spec/unmet.txt lists core-v2 (no cells/core2/layout.tcl), naming issue \"Core v2 layout\", and its marker reads" \
    [expr {![dict get [spec::part_status core-v2] built] && [dict exists $u core-v2] && [string match {*issue "Core v2 layout"*} [dict get $u core-v2]] && ![dict exists $mk error]}] $mk

# ---- 5. core v2's Monte Carlo report -----------------------------------------------------------
set rc mc50
result "report paths and targets: core cells/core/mc-report.md (make mc), core2 cells/core2/mc-report.md (make mc-core2)" \
    [expr {[mcrep::report_file core $rc] eq "cells/core/mc-report.md" && [mcrep::target core $rc] eq "mc" \
        && [mcrep::report_file core2 $rc] eq "cells/core2/mc-report.md" && [mcrep::target core2 $rc] eq "mc-core2"}] ""
result "core2's stamp inputs: core2.spice, wiring.spice, the core's bench files, lib/sim.tcl (not core.spice)" \
    [expr {{cells/core2/core2.spice} in [mcrep::inputs core2] && {cells/core2/bench/wiring.spice} in [mcrep::inputs core2] \
        && {cells/core/bench/core.tcl} in [mcrep::inputs core2] && {lib/sim.tcl} in [mcrep::inputs core2] && {cells/core/core.spice} ni [mcrep::inputs core2]}] [mcrep::inputs core2]
result "make mc's stamp inputs are the core's six files, as before" \
    [expr {[lrange [mcrep::inputs] 0 end] eq {cells/core/core.spice cells/ring5/ring5.spice cells/core/bench/core.tcl cells/core/bench/core_bench.spice.in cells/core/bench/mc.tcl lib/sim.tcl}}] [mcrep::inputs]
set mcdir [file join $tmp mc]
file mkdir $mcdir
# a report: a heading, the histogram link (plots/h.svg, written here) and the block
proc mcwrite {name text} {
    set f [open [file join $::mcdir $name] w]; puts $f "# a report written by tests/test_core2.tcl\n\n!\[histogram\](plots/h.svg)\n\n```text\n$text\n```"; close $f
    return [file join $::mcdir $name]
}
file mkdir [file join $mcdir plots]
set f [open [file join $mcdir plots h.svg] w]; puts $f "<svg xmlns='http://www.w3.org/2000/svg'/>"; close $f
# what mcrep::remeasure returns for a run of make mc-core2's command that wrote file
proc ran {file} { dict create mc50 [dict create why "" file $file log none] }
set seeds [mcrep::seeds $rc]
set figs [dict create dnl_f_deg [lreplace [lrepeat 50 0.5] 3 3 -1.2] quad_f_deg [lreplace [lrepeat 50 -0.6] 7 7 1.4]]
set stamp2 [mcrep::stamp $rc "tests/test_core2.tcl" core2]
set good2 [mcrep::block $rc $seeds $figs $stamp2]
set r [mcrep::read $rc [mcwrite good.md $good2] {} core2]
result "a good core2 block reads: R2 1.2, R3 1.4" [expr {[dict get $r why] eq "" && [dict get $r figures R2] == 1.2 && [dict get $r figures R3] == 1.4}] $r
set stamp1 [mcrep::stamp $rc "tests/test_core2.tcl"]
set wsha [dict get $stamp2 sha1 cells/core2/bench/wiring.spice]
set bad [list \
    "a missing core2 report"          [file join $mcdir none.md] {is missing.*make mc-core2} \
    "a core2 report without a block"  [mcwrite noblock.md "| seed |"] {no machine-readable block .*; run make mc-core2$} \
    "a garbled core2 worst"           [mcwrite garbled.md [regsub -line {^worst_quad_f_deg .*$} $good2 {worst_quad_f_deg 1.4.0}]] {worst_quad_f_deg '1.4.0' is not a number} \
    "a stale hash of wiring.spice"    [mcwrite stale.md [string map [list $wsha [string repeat 0 40]] $good2]] {stale: wiring.spice changed since make mc-core2; run make mc-core2} \
    "the core's block as core2's"     [mcwrite corer.md [mcrep::block $rc $seeds $figs $stamp1]] {stale: its stamp has no hash of cells/core2/core2.spice, cells/core2/bench/wiring.spice} \
]
foreach {what file pat} $bad {
    set r [mcrep::read $rc $file {} core2]
    result "$what fails the read with one line" [expr {[regexp -- $pat [dict get $r why]] && ![string match "*\n*" [dict get $r why]] && ![dict exists $r figures]}] [dict get $r why]
    # from the run: failed figures; committed (the run good): the run's figures; one failure each
    set rw [mcrep::rows core2 [ran $file] [file join $mcdir good.md]]
    result "$what, from the run: R2/R3 at mc50 failed figures, one failure line" \
        [expr {![spec::ok R2 [dict get $rw measured R2 mc50] mc50] && ![spec::ok R3 [dict get $rw measured R3 mc50] mc50] && [llength [dict get $rw fails]] == 1}] [dict get $rw fails]
    set rw [mcrep::rows core2 [ran [file join $mcdir good.md]] $file]
    result "$what, committed: R2/R3 at mc50 the run's (1.2, 1.4), one failure line naming make mc-core2" \
        [expr {[dict get $rw measured R2 mc50] == 1.2 && [dict get $rw measured R3 mc50] == 1.4 && [llength [dict get $rw fails]] == 1 && [string match "*make mc-core2*" [lindex [dict get $rw fails] 0]]}] [dict get $rw fails]
}
# a core2 report whose seed 4 is not the run's: one failure, naming make mc-core2's command
set rw [mcrep::rows core2 [ran [file join $mcdir good.md]] [mcwrite doctored.md [mcrep::block $rc $seeds [dict replace $figs dnl_f_deg [lreplace [dict get $figs dnl_f_deg] 3 3 -1.1]] $stamp2]]]
result "a core2 report with seed 4's DNL -1.1 where the run has -1.2: the run's R2 1.2, one failure (not what make mc-core2's command writes)" \
    [expr {[dict get $rw measured R2 mc50] == 1.2 && [llength [dict get $rw fails]] == 1 && [string match "doctored.md is not what make mc-core2's command writes now*" [lindex [dict get $rw fails] 0]]}] [dict get $rw fails]
# an input edited on disk (a copy of core2's inputs): wiring.spice, then core2.spice
set cp [file join $mcdir inputs]
foreach p [mcrep::inputs core2] { file mkdir [file dirname [file join $cp $p]]; file copy -force [file join $root $p] [file join $cp $p] }
set r [mcrep::read $rc [mcwrite copy.md $good2] $cp core2]
result "core2's inputs copied elsewhere: the block reads" [expr {[dict get $r why] eq ""}] $r
set f [open [file join $cp cells core2 bench wiring.spice] a]; puts $f "Cwx p0 0 0.1f"; close $f
set r [mcrep::read $rc [file join $mcdir copy.md] $cp core2]
result "wiring.spice edited after the run: stale, naming it and make mc-core2" [string match "copy.md is stale: wiring.spice changed since make mc-core2; run make mc-core2" [dict get $r why]] [dict get $r why]
set f [open [file join $cp cells core2 core2.spice] a]; puts $f "* one comment more"; close $f
set r [mcrep::read $rc [file join $mcdir copy.md] $cp core2]
result "core2.spice edited too: stale, naming both" [string match "*stale: core2.spice, wiring.spice changed*" [dict get $r why]] [dict get $r why]
result "an unknown Monte Carlo block is an error" [catch {mcrep::inputs core3}] ""

# ---- 6. the statistics the design tools report (cells/core2/bench/figures.tcl, used by attempt.tcl
# and explore.tcl for docs/core-v2.md): unequal inputs in both orders; the worst keeps its sign and
# its seed, and is the largest magnitude, not the largest or smallest value
source [file join $root cells core2 bench figures.tcl]
foreach {name d want} {
    "negative worst in the first seed" {1 {0.5 -1.2} 2 {0.9 0.1}} {-1.2 1}
    "negative worst, seeds in the other order" {2 {0.9 0.1} 1 {0.5 -1.2}} {-1.2 1}
    "positive worst, values reversed" {1 {-1.2 0.5} 2 {0.1 1.3}} {1.3 2}
    "positive worst, seeds in the other order" {2 {0.1 1.3} 1 {-1.2 0.5}} {1.3 2}
} {
    set got [core2fig::worst_of $d]
    result "worst_of, $name: $want" [expr {[llength $got] == 2 && [lindex $got 0] == [lindex $want 0] && [lindex $got 1] == [lindex $want 1]}] $got
}
result "worst_of on a tie keeps the first seed in d's order" [expr {[core2fig::worst_of {1 {1.0} 2 {-1.0}}] eq {1.0 1} && [core2fig::worst_of {2 {-1.0} 1 {1.0}}] eq {-1.0 2}}] ""
result "worst_of of nothing is empty" [expr {[core2fig::worst_of {}] eq {}}] [core2fig::worst_of {}]
# a worst of plain max (0.9) or min (-1.2 read as 1.2 unsigned) must not pass: the signed largest magnitude
result "worst_of is not max (0.9) nor |min| unsigned" [expr {[lindex [core2fig::worst_of {1 {0.9 -1.2}}] 0] == -1.2}] [core2fig::worst_of {1 {0.9 -1.2}}]
foreach l {{-3 2 1} {1 2 -3}} { result "maxabs {$l} = 3" [expr {[core2fig::maxabs $l] == 3}] [core2fig::maxabs $l] }
foreach l {{3 -2 1} {1 -2 3}} { result "maxabs {$l} = 3 (not 2, not -2)" [expr {[core2fig::maxabs $l] == 3}] [core2fig::maxabs $l] }
result "maxabs of nothing is empty" [expr {[core2fig::maxabs {}] eq ""}] ""
# sample sigma (n - 1): {1 2 3 4} -> sqrt(5/3); order does not matter; population sigma (sqrt(1.25)) fails
foreach l {{1 2 3 4} {4 3 2 1} {2 4 1 3}} {
    set s [core2fig::sigma $l]
    result "sigma {$l} = sqrt(5/3)" [expr {abs($s - sqrt(5.0 / 3)) < 1e-12}] $s
}
result "sigma of one value is empty" [expr {[core2fig::sigma {1.0}] eq ""}] ""
# a table cell of attempt.tcl: just past R4's limit bold with (miss), just inside plain, a failed
# figure "failed", none "-"; fmt: a number or "-"; get: a key path or ""
set lim4 [spec::field R4 limit]
set crow [dict create R4 [dict create tt/f433 [expr {$lim4 + 0.2}] ss/f433 [expr {$lim4 - 0.2}] ff/f433 "failed: no run at 433 MHz"]]
result "cell: R4 just past its limit is bold with (miss)" [expr {[core2fig::cell $crow R4 tt/f433] eq "**[format %.1f [expr {$lim4 + 0.2}]]** (miss)"}] [core2fig::cell $crow R4 tt/f433]
result "cell: R4 just inside its limit is plain" [expr {[core2fig::cell $crow R4 ss/f433] eq [format %.1f [expr {$lim4 - 0.2}]]}] [core2fig::cell $crow R4 ss/f433]
result "cell: a failed figure reads failed, a missing key -" [expr {[core2fig::cell $crow R4 ff/f433] eq "failed" && [core2fig::cell $crow R4 sf/f433] eq "-" && [core2fig::cell $crow R1 tt/max] eq "-"}] ""
result "cell: the format as written (C1 0.0004 at %.3f reads 0.000)" [expr {[core2fig::cell {C1 {tt/f433 0.0004}} C1 tt/f433 %.3f] eq "0.000"}] [core2fig::cell {C1 {tt/f433 0.0004}} C1 tt/f433 %.3f]
result "fmt: a number formatted, anything else -" [expr {[core2fig::fmt 1.23456 %.3f] eq "1.235" && [core2fig::fmt "" %.3f] eq "-" && [core2fig::fmt failed] eq "-"}] ""
result "fmt: the format as written (a + sign, trailing zeros)" [expr {[core2fig::fmt 0.915 %+.3f] eq "+0.915" && [core2fig::fmt 0.53 %.3f] eq "0.530" && [core2fig::fmt 0.0004 %.3f] eq "0.000"}] "[core2fig::fmt 0.915 %+.3f] [core2fig::fmt 0.53 %.3f]"
result "get: a key path's value, else empty" [expr {[core2fig::get {a {b 2}} a b] == 2 && [core2fig::get {a {b 2}} a c] eq "" && [core2fig::get {} a] eq ""}] ""
result "pool keeps every value in order" [expr {[core2fig::pool {1 {0.5 -1.2} 2 {0.9}}] eq {0.5 -1.2 0.9}}] [core2fig::pool {1 {0.5 -1.2} 2 {0.9}}]

# ---- 7. the Monte Carlo sessions (corebench::seed_sessions: make mc, make mc-core2, attempt.tcl and
# explore.tcl deal their seeds with it): round-robin, only sessions that hold a seed, each deck runs
# exactly its seeds
set ssdir [file join $tmp sessions]
set ms [corebench::seed_sessions $core2 $ssdir mc mc1 2e-6 {1 2 3 4 5} 2 $wiring]
result "5 seeds over 2 jobs: mc0 {1 3 5}, mc1 {2 4}" [expr {[dict get $ms sessions] eq {mc0 {1 3 5} mc1 {2 4}}}] [dict get $ms sessions]
set ok 1
dict for {sess grp} [dict get $ms sessions] {
    set t [sim::slurp [dict get [dict get $ms decks] $sess]]
    set got [lmap {- n} [regexp -all -inline -line {^setseed (\d+)$} $t] {set n}]
    if {$got ne $grp} { set ok 0; set why "$sess runs seeds $got, not $grp" }
}
result "each session's deck runs exactly its seeds" $ok [expr {$ok ? "" : $why}]
set ms [corebench::seed_sessions $core2 $ssdir mc mc1 2e-6 {7} 4 $wiring]
result "1 seed over 4 jobs: one session mc0 {7}" [expr {[dict get $ms sessions] eq {mc0 7}}] [dict get $ms sessions]
result "0 jobs is an error" [catch {corebench::seed_sessions $core2 $ssdir mc mc1 2e-6 {1} 0}] ""

finish
