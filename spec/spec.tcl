# spec/spec.tcl - THE specification table of udon-rings (one file; Tcl-readable): the
# conditions every bench and grader measures at, and the rows judged at them.
#
# Conditions (spec::condition name field value ...), one of four kinds:
#   simulation  section <model section of sky130.lib.spice>  vdd <V>  temp <C>
#               netlist schematic|extracted  ?seed <mismatch seed>?
#   group       group {members}  netlist <kind>      a figure over its members (e.g. spread over seeds)
#   tool        tool "<what is run>"  netlist layout  a sign-off tool's count on the layout
#   report      report <make target>  file <committed report>  seeds <first>..<last>
#               bias <condition whose bias for 433 MHz the seeds run at>
#               mismatch <the seeded condition whose section/VDD/temperature they run at>
#               netlist <kind>
#               the full Monte Carlo: the make target writes the committed report; CI runs the
#               same command again (the block's datasheet, every seed), takes the figures from
#               that run and fails when the committed report is not what it wrote (the run's
#               stamp aside) or its stamp is stale. No section: spec::sims and spec::sims_of
#               leave it out (the benches' decks never run it; its own command does)
# Every deck and script takes its section, VDD, temperature and seed from a condition here, by
# name: the benches (cells/*/bench), ring5's post-layout transients (cells/ring5/bench/
# signoff_sim.tcl: tt and ss), lab 1's parse check (labs/lab1-ring/config.tcl: tt) and the edge
# counter's test (tests/test_edgecount.tcl: tt); tests/test_conditions.tcl reads them back as
# ngspice applies them, not only as a deck states them (VDD as the supply every source applies; the
# temperature a control script's option or set applies over .temp; the kit's mismatch and process
# switches, which the section alone may set), at this table and with every VDD moved in memory. Not so: the design and analysis tools docs/milestone-1/kit.tcl, cells/core2/
# bench/explore.tcl and numerics.tcl write tt's 1.8 V as a number; CI does not run or read them.
# Modes (the part after "/" in a key): the bias a figure is taken at, see spec::modes.
# A row's key is a condition ("tt", "mc", "netgen") or a condition/mode ("tt/max", "mc/nom").
#
# Row fields:
#   brief   the brief's figure, as written in the brief
#   cmp     how a measured value is judged against limit: <= >= or "range" (limit {lo hi})
#   limit   the specification's limit: the brief's figure, as written, wherever the brief gives
#           one (never eased); a derived row (C*, G*) its own
#   unit    unit of limit and measurement
#   valid   what a figure must be before it is compared: nonneg (finite number >= 0),
#           positive (finite number > 0), count (whole number >= 0)
#   kind    binding (gates CI) or stretch (measured and printed, gates nothing)
#   cond    the conditions in words (printed by the report)
#   conds   the keys the row must be measured at, every one of them, and no other
#   block   the block the row belongs to
#   what    what is measured
#   (no row carries a reason field: a limit equal to the brief's needs none, and no other is
#   allowed - tests/test_milestone.tcl)
#
# More fields of a row (read by the benches with spec::field, never copied into a bench):
#   R4 reserve, target_MHz, tol_pct   the reserve for the on-chip reference; the bias search's
#               target and tolerance (mode f433)
# and the gating limits a bench applies outside the row's own figure, each a field of the row it
# serves, read when the bench judges (spec::gate: a number > 0, else a one-line error naming it);
# tests/test_conditions.tcl (section 6) holds every bench against them (a value just past each
# side; a bench that keeps a number of its own; the field removed or garbled):
#   R5 xcheck_periods 0.01   R5's start-up periods by meas's printed crossings and by Tcl's
#               waveform crossings must agree within this many periods (corebench::xcheck_misses).
#               Both methods read the same falling crossings of p0, so they find the same locking
#               period; a different one is >= 1 period apart, two orders of magnitude above 0.01.
#   C2 window_periods 0.1    the core's XSPICE counter window (maximum tuning) must start within
#               this many periods of meas's first edge (corebench::corner_figures), else C2 fails
#               for that key. The digital stamp lags its crossing by the bridge delay and a time
#               step (a few ps); a window one edge early or late is a whole period off: 0.1 lies an
#               order of magnitude from the second and far above the first.
#   G4 xcheck_pct 10         G4's sigma/mean by the XSPICE counter's frequencies must lie within
#               this many percent of the one by meas (bench::xcheck_misses, no row of its own):
#               the two were recorded 1.7 % apart at maximum tuning and 0.16 % at nominal bias
#               (cells/ring5/README.md's table of second methods): under a fifth of it.
#   G5 window_periods 0.1    ring5's counter window as C2's: its first stamp within this many
#               periods of meas's first edge (bench::xcheck; lib/edgecount.tcl also its last
#               stamp), and an edge at most this many periods before T0 (which meas skips, the
#               counter may stamp just after T0) may open it (bench::window_first); same reason.

namespace eval spec {
    variable rows {}
    variable conditions {}
    variable modes {
        max "maximum tuning (vbn=VDD, vbp=0)"
        nom "nominal bias (bench mirror set for 433 MHz at tt)"
        f433 "bias set for 433 MHz at this condition (bench search on the mirror current: secant steps, then Illinois regula falsi; within 0.5 %; R4 fields target_MHz, tol_pct)"
    }
}
proc spec::row {id args} { variable rows; dict set rows $id $args }
proc spec::condition {name args} { variable conditions; dict set conditions $name $args }

# ---- conditions --------------------------------------------------------------------
# ring5 corners on the schematic
spec::condition tt     section tt    vdd 1.80 temp 27  netlist schematic
spec::condition ss     section ss    vdd 1.62 temp 100 netlist schematic
spec::condition ff     section ff    vdd 1.98 temp -40 netlist schematic
spec::condition sf     section sf    vdd 1.80 temp 27  netlist schematic
spec::condition fs     section fs    vdd 1.80 temp 27  netlist schematic
# local mismatch (tt_mm), one seed each
spec::condition mc1    section tt_mm vdd 1.80 temp 27  netlist schematic seed 1
spec::condition mc2    section tt_mm vdd 1.80 temp 27  netlist schematic seed 2
spec::condition mc3    section tt_mm vdd 1.80 temp 27  netlist schematic seed 3
spec::condition mc4    section tt_mm vdd 1.80 temp 27  netlist schematic seed 4
spec::condition mc5    section tt_mm vdd 1.80 temp 27  netlist schematic seed 5
# the R+C extracted netlist at tt, ss, ff (same section/vdd/temp as the schematic corner)
spec::condition pex-tt section tt    vdd 1.80 temp 27  netlist extracted
spec::condition pex-ss section ss    vdd 1.62 temp 100 netlist extracted
spec::condition pex-ff section ff    vdd 1.98 temp -40 netlist extracted
# local mismatch on the extracted netlist (the core's R2/R3 after layout), one seed each
spec::condition pex-mc1 section tt_mm vdd 1.80 temp 27 netlist extracted seed 1
spec::condition pex-mc2 section tt_mm vdd 1.80 temp 27 netlist extracted seed 2
spec::condition pex-mc3 section tt_mm vdd 1.80 temp 27 netlist extracted seed 3
spec::condition pex-mc4 section tt_mm vdd 1.80 temp 27 netlist extracted seed 4
spec::condition pex-mc5 section tt_mm vdd 1.80 temp 27 netlist extracted seed 5
# a figure over the mismatch seeds (G4: sigma/mean of the frequency)
spec::condition mc     group {mc1 mc2 mc3 mc4 mc5} netlist schematic
spec::condition pex-mc group {pex-mc1 pex-mc2 pex-mc3 pex-mc4 pex-mc5} netlist extracted
# the full Monte Carlo of the core (R2/R3's full form): make mc runs tt_mm seeds 1-50 at tt's bias
# for 433 MHz into its committed report (2.6 min on 6 workers; 4.5 min on 2 cores); the core's
# datasheet runs the same command again in CI, judges the figures of that run and fails when the
# committed report is not what it wrote or its stamp is stale
spec::condition mc50   report mc file cells/core/mc-report.md seeds 1..50 bias tt mismatch mc1 netlist schematic
# physical sign-off
spec::condition drc(full) tool "Magic drc(full) on the generated layout" netlist layout
spec::condition klayout   tool "KLayout sky130A_mr.drc (second opinion)" netlist layout
spec::condition netgen    tool "Netgen LVS, layout vs schematic"        netlist layout
spec::condition layout    tool "Magic cell bounding box"                netlist layout

# The keys of a row: each condition, or each condition x each mode ("tt/max" "tt/nom" ...).
proc spec::at {conds {modes {}}} {
    if {![llength $modes]} { return $conds }
    set keys {}
    foreach c $conds { foreach m $modes { lappend keys $c/$m } }
    return $keys
}
# Every simulation condition (not a group, not a tool), in table order: tt ... pex-mc5.
proc spec::sims {} {
    variable conditions
    set names {}
    dict for {name c} $conditions { if {[dict exists $c section]} { lappend names $name } }
    return $names
}
# ring5's simulation conditions: the schematic corners and seeds and the extracted corners. The
# extracted seeds (pex-mc*) are the core's (R2/R3 after layout): ring5's rows are not judged on them.
set spec::ring5_sims {tt ss ff sf fs mc1 mc2 mc3 mc4 mc5 pex-tt pex-ss pex-ff}

# ---- the brief's rows (core: m=4 x n=5 TGPC oscillator) -------------------------
spec::row R1 brief ">= 400 MHz at typical" cmp >= limit 400 unit MHz valid positive kind binding \
    cond "tt (the brief's typical), and ss ff sf fs; extracted pex-tt pex-ss pex-ff; maximum tuning" \
    conds [spec::at {tt ss ff sf fs pex-tt pex-ss pex-ff} max] \
    block core what "oscillation frequency at maximum tuning (vbn=VDD, vbp=0)"
spec::row R2 brief "20-phase DNL <= 1.8 deg over Monte Carlo" cmp <= limit 1.8 unit deg valid nonneg kind binding \
    cond "tt_mm Monte Carlo: mc1-5 at the bias of tt/f433; extracted pex-mc1-5 at the bias of pex-tt/f433; the full form mc50: seeds 1-50 at the bias of tt/f433 (make mc's command, run again by CI; its committed report held against that run)" \
    conds [spec::at {mc pex-mc mc50}] block core \
    what "worst |DNL| over the 20 gaps and the seeds, falling edges (the edge the nMOS couplers lock; rising printed)"
spec::row R3 brief "quadrature error <= 2 deg" cmp <= limit 2 unit deg valid nonneg kind binding \
    cond "tt_mm Monte Carlo: mc1-5 at the bias of tt/f433; extracted pex-mc1-5 at the bias of pex-tt/f433; the full form mc50: seeds 1-50 at the bias of tt/f433 (make mc's command, run again by CI; its committed report held against that run)" \
    conds [spec::at {mc pex-mc mc50}] block core \
    what "worst |phase(k+5) - phase(k) - 90| over the 20 pairs and the seeds, falling edges (rising printed)"
spec::row R4 brief "<= 200 uA at 433 MHz" cmp <= limit 200 unit uA valid nonneg kind binding \
    cond "tt ss ff sf fs; extracted pex-tt pex-ss pex-ff; each biased for 433 MHz" \
    conds [spec::at {tt ss ff sf fs pex-tt pex-ss pex-ff} f433] block core \
    what "supply current at 433 MHz: core + bench bias branches + reserve (uA) for the on-chip reference" reserve 10 \
    target_MHz 433 tol_pct 0.5
spec::row R5 brief "start within 20 cycles from any power-up state" cmp <= limit 20 unit cycles valid nonneg kind binding \
    cond "each corner at its own bias for 433 MHz (valid from t=0): tt 8 seeded random states of all 60 nodes, all-low, all-high, wrong-order states, alternating index (even or odd phases high); ss ff and extracted pex-tt pex-ss pex-ff: all-low, all-high, reverse order, 90-degree steps, alternating index; at every one of them the other inter-ring modes (steps of 108, 198 and 288 deg between neighbouring phases, each at offsets 90 and 45 deg, the phases only set)" \
    conds [spec::at {tt ss ff pex-tt pex-ss pex-ff}] block core \
    what "worst over the states: periods of p0 from t=0 until every falling gap is within R2's limit, in order, to the end of the run" \
    xcheck_periods 0.01
spec::row R6 brief "<= 3000 um^2" cmp <= limit 3000 unit um^2 valid nonneg kind binding \
    cond "layout" conds [spec::at layout] block core what "core layout area"
spec::row S1 brief "rms period jitter (stretch)" cmp <= limit 2 unit ps valid nonneg kind stretch \
    cond "tt, trnoise from .noise" conds [spec::at tt] block core what "rms period jitter"

# ---- core: rows the milestone (docs/milestone-1.md) derives from R1-R5
# C1: systematic DNL (mismatch off): a symmetric core is ~0; the Monte Carlo part of R2's 1.8 deg
#     is the worst of 20 gaps x the seeds (~3.4-3.8 sigma at 50 samples), so the systematic part
#     must stay a small share of it. A planted minimum-width coupler (XCU7 at 0.42/0.15,
#     tests/test_core_faults.tcl) measures 1.19 deg here at tt: below R2's limit on its own, so
#     R2 is no test for it; C1 catches it.
spec::row C1 brief "(derived from R2)" cmp <= limit 0.3 unit deg valid nonneg kind binding \
    cond "tt ss ff sf fs; extracted pex-tt pex-ss pex-ff (the layout's systematic DNL); mismatch off, each biased for 433 MHz" \
    conds [spec::at {tt ss ff sf fs pex-tt pex-ss pex-ff} f433] \
    block core what "worst |DNL| over the 20 gaps, falling edges, no mismatch"
# C2-C4: the core's figures by a second method (lab tooling, as G5/G8/G9 for ring5)
spec::row C2 brief "(lab tooling)" cmp <= limit 0.5 unit % valid nonneg kind binding \
    cond "tt ss ff sf fs; extracted pex-tt pex-ss pex-ff; maximum tuning" \
    conds [spec::at {tt ss ff sf fs pex-tt pex-ss pex-ff} max] \
    block core what "|f(XSPICE edge counter on p0) - f(meas)| / f(meas)" window_periods 0.1
spec::row C3 brief "(lab tooling)" cmp <= limit 0.05 unit deg valid nonneg kind binding \
    cond "tt ss ff sf fs, pex-tt pex-ss pex-ff at f433; mc1-5 at the tt bias, pex-mc1-5 at the pex-tt bias" \
    conds [concat [spec::at {tt ss ff sf fs pex-tt pex-ss pex-ff} f433] [spec::at {mc1 mc2 mc3 mc4 mc5 pex-mc1 pex-mc2 pex-mc3 pex-mc4 pex-mc5} nom]] \
    block core what "worst |DNL or quadrature error by meas - the same from the waveform in Tcl|, both edges"
spec::row C4 brief "(lab tooling)" cmp <= limit 1 unit % valid nonneg kind binding \
    cond "tt ss ff sf fs, pex-tt pex-ss pex-ff at f433; mc1-5 at the tt bias, pex-mc1-5 at the pex-tt bias" \
    conds [concat [spec::at {tt ss ff sf fs pex-tt pex-ss pex-ff} f433] [spec::at {mc1 mc2 mc3 mc4 mc5 pex-mc1 pex-mc2 pex-mc3 pex-mc4 pex-mc5} nom]] \
    block core what "|I_q - I_meas| / I_meas: core supply charge over whole periods (Tcl) vs meas avg"
# C5/C6: physical sign-off of the core layout (cells/core/layout.tcl), as G6/G7 for ring5.
spec::row C5 brief "(sign-off)" cmp <= limit 0 unit errors valid count kind binding \
    cond "drc(full); klayout sky130A_mr.drc" conds [spec::at {drc(full) klayout}] \
    block core what "core DRC error count (Magic full; KLayout second opinion)"
spec::row C6 brief "(sign-off)" cmp <= limit 0 unit errors valid count kind binding \
    cond "Netgen vs schematic" conds [spec::at netgen] \
    block core what "core LVS: 0 = unique match, no property errors, pins equal"

# ---- ring5: one chain of n=5 starved stages (the stage cell the core tiles) ------
# G1: the core's couplers load each node and slow it; ring5 alone must reach twice the
#     433 MHz operating point at every corner so the core keeps tuning headroom.
spec::row G1 brief "(derived from R1/R4: 2 x 433 MHz headroom)" cmp >= limit 866 unit MHz valid positive kind binding \
    cond "tt ss ff sf fs mc1-5 pex-tt pex-ss pex-ff" conds [spec::at $spec::ring5_sims] \
    block ring5 what "frequency at maximum tuning (vbn=VDD, vbp=0)"
# G2: equation (1) of the transfer-gate coupler paper (Sect. 2.1), 2n x delay = T, with the delay of one stage measured
#     alone (driven by a ring of the same cell, loaded by one stage).
spec::row G2 brief "equation (1): 2n x delay = T" cmp <= limit 10 unit % valid nonneg kind binding \
    cond "tt ss ff sf fs mc1-5 pex-tt pex-ss pex-ff; max tuning and nominal bias" \
    conds [spec::at $spec::ring5_sims {max nom}] block ring5 what "|T - 2n x stage delay| / T"
# G3: R4's 200 uA shared by four rings; measured at the nominal bias and scaled to 433 MHz
#     (a starved ring's current is proportional to its frequency).
spec::row G3 brief "(derived from R4: 200 uA / 4 rings)" cmp <= limit 50 unit uA valid nonneg kind binding \
    cond "tt ss ff sf fs mc1-5 pex-tt pex-ss pex-ff; nominal bias (bench mirror set for 433 MHz at tt)" \
    conds [spec::at $spec::ring5_sims] block ring5 what "supply current scaled to 433 MHz"
# G4: mismatch between rings of the core becomes phase error; ring5's frequency spread over
#     local mismatch must be small next to the couplers' pull-in range.
spec::row G4 brief "(derived from R2)" cmp <= limit 2 unit % valid nonneg kind binding \
    cond "mc1-5 (tt_mm), max tuning and nominal bias" conds [spec::at mc {max nom}] \
    block ring5 what "frequency sigma / mean over mismatch" xcheck_pct 10
# G5: the XSPICE digital edge counter must agree with the analog measurement, at every
#     condition, on both rings.
spec::row G5 brief "(lab tooling)" cmp <= limit 0.5 unit % valid nonneg kind binding \
    cond "tt ss ff sf fs mc1-5 pex-tt pex-ss pex-ff; max tuning and nominal bias" \
    conds [spec::at $spec::ring5_sims {max nom}] block ring5 what "|f(edge counter) - f(meas)| / f(meas)" \
    window_periods 0.1
# G6/G7: physical sign-off of ring5.
spec::row G6 brief "(sign-off)" cmp <= limit 0 unit errors valid count kind binding \
    cond "drc(full); klayout sky130A_mr.drc" conds [spec::at {drc(full) klayout}] \
    block ring5 what "DRC error count (Magic full; KLayout second opinion)"
spec::row G7 brief "(sign-off)" cmp <= limit 0 unit errors valid count kind binding \
    cond "Netgen vs schematic" conds [spec::at netgen] \
    block ring5 what "LVS: 0 = unique match, no property errors, pins equal"
# G8/G9: the lab's Tcl waveform readers must agree with ngspice's own measurements (the
#     students' figures come from the readers).
# G8: supply charge integrated over whole periods of the supply current waveform, / time; at
#     nominal bias also G3's figure: the charge of one period x 433 MHz against meas avg x 433 MHz /
#     f(meas) (the key keeps the worse of the two).
spec::row G8 brief "(lab tooling)" cmp <= limit 1 unit % valid nonneg kind binding \
    cond "tt ss ff sf fs mc1-5 pex-tt pex-ss pex-ff; max tuning and nominal bias" \
    conds [spec::at $spec::ring5_sims {max nom}] \
    block ring5 what "|I_q - I_meas| / I_meas: supply charge over whole periods (Tcl) vs meas avg; at nominal bias also G3's current at 433 MHz (charge per period x 433 MHz)"
# G9: stage delay read from the chain waveforms in Tcl, worst of rise and fall.
spec::row G9 brief "(lab tooling)" cmp <= limit 2 unit % valid nonneg kind binding \
    cond "tt ss ff sf fs mc1-5 pex-tt pex-ss pex-ff; max tuning and nominal bias" \
    conds [spec::at $spec::ring5_sims {max nom}] \
    block ring5 what "|td_wave - td_meas| / td_meas, worst of rise and fall (Tcl vs meas)"

# ---- the brief's parts: every block, lab, readout and planted fault the brief asks for -------
# spec::part id what "<the part>" built {<file patterns>}: the part is built when every pattern
# (a glob from the repository's top folder) matches at least one file. A part not built is on
# the unmet list (spec/unmet.txt) with its reason; a listed part that is built fails CI until it
# is removed (lib/spec.tcl spec::parts_check). The patterns name the house style's files: one
# folder a block (cells/<block>/: netlist, layout generator, bench/datasheet.tcl, README), one
# folder a lab (labs/labN-<topic>/: handout, skeleton, REFERENCE, grader).
proc spec::part {id args} { variable parts; dict set parts $id $args }
# blocks
spec::part ring5 what "block ring5: one chain of 5 starved stages (the core's stage cell)" \
    built {cells/ring5/ring5.spice cells/ring5/layout.tcl cells/ring5/bench/datasheet.tcl cells/ring5/README.md}
spec::part core what "block core: 4 rings x 5 starved stages, 40 nMOS transfer-gate couplers, 20 phases" \
    built {cells/core/core.spice cells/core/layout.tcl cells/core/bench/datasheet.tcl cells/core/README.md}
# core v2 (issue 14): a candidate block with the core's topology and pins and new sizes
# (cells/core2: netlist, bench-only wiring allowance, benches at the core rows' schematic keys and
# mc50, printed beside today's core); the part counts as built once its layout generator
# cells/core2/layout.tcl exists (the sign-off runs from it).
# Its unmet-list entry's reason names, after "v2 misses:", every core row it misses at those keys
# (row ids separated by blanks or commas, up to the next ";" or the end), or "none"; core2's
# datasheet checks the list both ways (cells/core2/bench/core2.tcl, core2::v2_check).
spec::part core-v2 what "the core v2 design (cells/core2) signed off: layout, DRC, LVS, extraction, every core row judged on it" \
    built {cells/core2/layout.tcl}
spec::part bias what "block: the current reference and bias distribution that starves the core (no ideal source)" \
    built {cells/bias*/*.spice cells/bias*/layout.tcl cells/bias*/bench/datasheet.tcl cells/bias*/README.md}
spec::part interp what "block: phase interpolator on the core's phases" \
    built {cells/*interp*/*.spice cells/*interp*/layout.tcl cells/*interp*/bench/datasheet.tcl cells/*interp*/README.md}
spec::part ihp what "the core on IHP sg13g2 (the kit's ihp-sg13g2 under PDK_ROOT)" \
    built {cells/*sg13g2*/*.spice cells/*sg13g2*/bench/datasheet.tcl cells/*sg13g2*/README.md}
# labs: handout, skeleton, reference pointer, grader
spec::part lab1 what "lab 1: single ring and equation (1)" \
    built {labs/lab1-*/README.md labs/lab1-*/skeleton/* labs/lab1-*/REFERENCE labs/lab1-*/grade.tcl}
spec::part lab2 what "lab 2: coupler and even-m start-up" \
    built {labs/lab2-*/README.md labs/lab2-*/skeleton/* labs/lab2-*/REFERENCE labs/lab2-*/grade.tcl}
spec::part lab3 what "lab 3: bias and tuning" \
    built {labs/lab3-*/README.md labs/lab3-*/skeleton/* labs/lab3-*/REFERENCE labs/lab3-*/grade.tcl}
spec::part lab4 what "lab 4: jitter (trnoise sized from .noise)" \
    built {labs/lab4-*/README.md labs/lab4-*/skeleton/* labs/lab4-*/REFERENCE labs/lab4-*/grade.tcl}
spec::part lab5 what "lab 5: Magic layout of the core, DRC, LVS, extraction, re-grading" \
    built {labs/lab5-*/README.md labs/lab5-*/skeleton/* labs/lab5-*/REFERENCE labs/lab5-*/grade.tcl}
# readouts by XSPICE digital models (d_cosim + Icarus)
spec::part readout-edges what "XSPICE edge counter (edge counts)" built {hdl/edgecount.v lib/edgecount.tcl}
spec::part readout-order what "XSPICE phase-order readout of the 20 phases" built {hdl/*order*.v}
spec::part readout-dnl what "XSPICE DNL readout of the 20 phases" built {hdl/*dnl*.v}
# the brief's planted faults (tests/cases/, applied by tests to copies)
spec::part fault-mincoupler what "planted fault: a coupler at minimum width (caught by LVS and the DNL rows)" \
    built {tests/cases/fault_core_a_layout_mincoupler.tcl}
spec::part fault-gateopen what "planted fault: a coupler gate opened in layout (caught by LVS)" \
    built {tests/cases/fault_core_b_layout_gate_open.tcl}
spec::part fault-spacing what "planted fault: a spacing cut (caught by DRC)" \
    built {tests/cases/fault_core_c_layout_spacing.tcl}
