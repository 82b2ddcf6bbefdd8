# core — the 4 x 5 TGPC multi-phase oscillator (schematic and layout)

The project's central block: m = 4 rings of n = 5 current-starved stages, coupled by 40 nMOS
transfer-gate phase couplers (TGPC) as in the transfer-gate coupler paper ("A Low-Power Multi-Phase Oscillator with Transfer Gate Phase Coupler Enabling Even-Numbered Phase Output", Sect. 2.3,
Fig. 4 and 6), giving
20 phases whose falling edges are 18 degrees apart, I/Q included (the edge the couplers lock; spec
rows R2 and R3 judge it). The rising edges are not locked: their worst DNL is 3.666 deg and their
worst quadrature error 4.104 deg over the 50 seeds of `make mc` (2.626 and 3.598 over CI's 5), past
the specification's limits of 1.8 and 2 deg, so a user of the rising edge gets 18 degrees on average
only ("Rising edges" below: every seed group, and why). Netlist `core.spice` (sky130_fd_pr__nfet_01v8 /
pfet_01v8 only, ad/as/pd/ps on every FET, no ideal element); layout generator `layout.tcl`
(Magic Tcl, below: "Layout"); benches `bench/`. Every row is judged on the schematic and on the
layout's R+C extracted netlist. Its resistors come from the extraction CI holds against a known
answer on straight wires of a test block; the core's own nets are not held against one
("Extracted resistances" below).
Hand analysis and the decisions on the brief's rows: `docs/milestone-1.md`.

## Pins

<!-- provenance: none, the pins and the supply the netlist is drawn for, not measured figures -->
| pin | what |
|---|---|
| p0 ... p19 | the 20 phases in order: p_k lags p0 by 18k degrees on the falling edge (the edge the couplers lock; the rising edges miss R2 and R3: "Rising edges" below) |
| vbn | nfet starving gate bias (VDD = maximum tuning) |
| vbp | pfet starving gate bias (0 V = maximum tuning) |
| vdd, vss | 1.8 V supply, ground (coupler bulks on vss) |

The core has no bias generator of its own: the benches feed vbn/vbp from a mirror (below); its
two branches are counted in R4, with 10 uA reserved for the on-chip reference (spec row R4,
field `reserve`).

## Devices

- 4 x `ring5` (from `cells/ring5/ring5.spice`: the project's one `stage` cell, five a ring):
  per stage MPS pfet 4/1 (gate vbp), MPI pfet 2/0.15, MNI nfet 1/0.15, MNS nfet 2/1 (gate vbn).
- 40 couplers, nfet W = 0.84 um, L = 0.35 um: for every phase k one between p_k and p_(k+1)
  (XCU k) and one between p_k and p_(k-1) (XCD k), both gated by p_(k+4) (72 degrees later,
  high around p_k's falling edge). Each pair p_k, p_(k+1) thus has two couplers, gated by
  p_(k+4) and p_(k+5). Source/drain as half of a diffusion shared with the neighbouring coupler
  of the same strip (ad/as = 0.145 W, pd/ps = W + 0.29): the layout must draw them so.
- 120 FETs. Why these sizes (the contradiction of DNL and current): `docs/milestone-1.md` and
  the design notes below.

## Phase map

Phase k sits on ring k mod 4 at ring node 2 (k div 4) mod 5; node j of a ring drives node j+1,
12 phases (216 degrees) later. Read from the netlist by `corebench::phase_map_md` (a test checks
this table against `core.spice`):

| phase | ring | node | driven by | couplers on it (drain-source, gate) |
|---|---|---|---|---|
| p0 | XR0 | 0 | XR0.XS4 | XCU0 (p0-p1, gate p4); XCD0 (p0-p19, gate p4); XCD1 (p1-p0, gate p5); XCU19 (p19-p0, gate p3) |
| p1 | XR1 | 0 | XR1.XS4 | XCU0 (p0-p1, gate p4); XCU1 (p1-p2, gate p5); XCD1 (p1-p0, gate p5); XCD2 (p2-p1, gate p6) |
| p2 | XR2 | 0 | XR2.XS4 | XCU1 (p1-p2, gate p5); XCU2 (p2-p3, gate p6); XCD2 (p2-p1, gate p6); XCD3 (p3-p2, gate p7) |
| p3 | XR3 | 0 | XR3.XS4 | XCU2 (p2-p3, gate p6); XCU3 (p3-p4, gate p7); XCD3 (p3-p2, gate p7); XCD4 (p4-p3, gate p8) |
| p4 | XR0 | 2 | XR0.XS1 | XCU3 (p3-p4, gate p7); XCU4 (p4-p5, gate p8); XCD4 (p4-p3, gate p8); XCD5 (p5-p4, gate p9) |
| p5 | XR1 | 2 | XR1.XS1 | XCU4 (p4-p5, gate p8); XCU5 (p5-p6, gate p9); XCD5 (p5-p4, gate p9); XCD6 (p6-p5, gate p10) |
| p6 | XR2 | 2 | XR2.XS1 | XCU5 (p5-p6, gate p9); XCU6 (p6-p7, gate p10); XCD6 (p6-p5, gate p10); XCD7 (p7-p6, gate p11) |
| p7 | XR3 | 2 | XR3.XS1 | XCU6 (p6-p7, gate p10); XCU7 (p7-p8, gate p11); XCD7 (p7-p6, gate p11); XCD8 (p8-p7, gate p12) |
| p8 | XR0 | 4 | XR0.XS3 | XCU7 (p7-p8, gate p11); XCU8 (p8-p9, gate p12); XCD8 (p8-p7, gate p12); XCD9 (p9-p8, gate p13) |
| p9 | XR1 | 4 | XR1.XS3 | XCU8 (p8-p9, gate p12); XCU9 (p9-p10, gate p13); XCD9 (p9-p8, gate p13); XCD10 (p10-p9, gate p14) |
| p10 | XR2 | 4 | XR2.XS3 | XCU9 (p9-p10, gate p13); XCU10 (p10-p11, gate p14); XCD10 (p10-p9, gate p14); XCD11 (p11-p10, gate p15) |
| p11 | XR3 | 4 | XR3.XS3 | XCU10 (p10-p11, gate p14); XCU11 (p11-p12, gate p15); XCD11 (p11-p10, gate p15); XCD12 (p12-p11, gate p16) |
| p12 | XR0 | 1 | XR0.XS0 | XCU11 (p11-p12, gate p15); XCU12 (p12-p13, gate p16); XCD12 (p12-p11, gate p16); XCD13 (p13-p12, gate p17) |
| p13 | XR1 | 1 | XR1.XS0 | XCU12 (p12-p13, gate p16); XCU13 (p13-p14, gate p17); XCD13 (p13-p12, gate p17); XCD14 (p14-p13, gate p18) |
| p14 | XR2 | 1 | XR2.XS0 | XCU13 (p13-p14, gate p17); XCU14 (p14-p15, gate p18); XCD14 (p14-p13, gate p18); XCD15 (p15-p14, gate p19) |
| p15 | XR3 | 1 | XR3.XS0 | XCU14 (p14-p15, gate p18); XCU15 (p15-p16, gate p19); XCD15 (p15-p14, gate p19); XCD16 (p16-p15, gate p0) |
| p16 | XR0 | 3 | XR0.XS2 | XCU15 (p15-p16, gate p19); XCU16 (p16-p17, gate p0); XCD16 (p16-p15, gate p0); XCD17 (p17-p16, gate p1) |
| p17 | XR1 | 3 | XR1.XS2 | XCU16 (p16-p17, gate p0); XCU17 (p17-p18, gate p1); XCD17 (p17-p16, gate p1); XCD18 (p18-p17, gate p2) |
| p18 | XR2 | 3 | XR2.XS2 | XCU17 (p17-p18, gate p1); XCU18 (p18-p19, gate p2); XCD18 (p18-p17, gate p2); XCD19 (p19-p18, gate p3) |
| p19 | XR3 | 3 | XR3.XS2 | XCD0 (p0-p19, gate p4); XCU18 (p18-p19, gate p2); XCU19 (p19-p0, gate p3); XCD19 (p19-p18, gate p3) |

## Specification rows (spec/spec.tcl) and measured figures

Every figure of this section, and of "Layout" below unless another run is named there, as printed
by `env UDON_JOBS=2 tclsh lib/datasheet.tcl build/dscore --only core` (the command of `make core`, in its own run folder) at commit b81add6 (the core's files as at b63e5a1), 2026-12-17 15:31-15:45 UTC, 2 workers, 14.7 min (the run named below as "the core run of b81add6"; R5's row and "Start-up (R5)" are the core run of 173eb8c, named there): the schematic and
the extracted layout (keys pex-tt/ss/ff, pex-mc; the same limits; C1 there is the layout's
systematic DNL; C5/C6/R6 on the layout); R2/R3's full form mc50 (spec condition of kind report:
the 50 seeds of `make mc`, schematic): the datasheet runs `make mc`'s command again (every seed,
into its own folder), judges R2/R3 at mc50 on that run and holds the committed `mc-report.md`
against it (a report that is missing, garbled, stale, names a commit that does not hold its inputs,
or is not, line for line and with its histogram, what that run writes, the run's stamp aside,
fails CI; issue 21). The figures of this section from mc50 are that report's. The limits are the specification's: the brief's figures, as written (the
milestone's proposed revisions of R2, R3, R4 were withdrawn: `docs/milestone-1.md`). R5's lock
criterion is R2's limit of 1.8 deg (tt's all-high state: 4.03 periods; `make core` at commit
20f2ff7 read 3.03 at the withdrawn 2.2 deg). A row on `spec/unmet.txt` is listed for the
conditions its reason names; its other
keys still gate (`corebench::listed_misses`). Falling edges bind R2/R3 (the nMOS couplers conduct
only around a node's falling edge: rising edges are each an unlocked pull-up delay after their
input's locked falling edge); rising figures are printed beside them.

| row | what | brief | limit | worst measured (condition) |
|---|---|---|---|---|
| R1 | f at maximum tuning | >= 400 MHz at typical | >= 400 MHz | schematic 673 MHz (ss), tt 1073; extracted tt 572, ff 878, **ss 371: misses** (unmet list) |
| R2 | worst 20-phase DNL, falling, over Monte Carlo | <= 1.8 deg | <= 1.8 deg | 1.21 deg (mc1-5); extracted 1.29 (pex-mc1-5); **mc50 (50 seeds, `make mc`, schematic): 1.823: misses** (unmet list) |
| R3 | worst quadrature error (pairs k, k+5), falling | <= 2 deg | <= 2 deg | 1.41 deg (mc1-5); extracted 1.52 (pex-mc1-5); **mc50: 2.134: misses** (unmet list) |
| R4 | supply current at 433 MHz (core + bias branches + 10 uA reserve) | <= 200 uA | <= 200 uA | schematic 189.0 uA (ff), tt 175.9; **extracted tt 298, ff 320, ss no 433 MHz: misses** (unmet list) |
| R5 | periods from t=0 to lock | start within 20 cycles | <= 20 cycles | schematic **10.98 (ss, mode288_o45)**, tt 9.42 (mode108_o90; 30 states in that run, 22 today: below), ff 9.54 (mode288_o45); extracted tt 4.96 (mode288_o90, 12 states), ff 4.48 (mode288_o45): the core run of 173eb8c ("Start-up (R5)" below); **pex-ss: no 433 MHz bias, no run** (unmet list) |
| R6 | layout area (bounding box) | <= 3000 um^2 | <= 3000 um^2 | 1546 um^2 (35.86 x 43.10 um) |
| C1 | systematic DNL, falling, no mismatch | (derived from R2) | <= 0.3 deg | schematic 0.0006 deg (ff); extracted 0.182 (tt), 0.217 (ff); pex-ss: no 433 MHz (unmet list) |
| C2 | XSPICE counter vs meas, f at max tuning | (lab tooling) | <= 0.5 % | 0.055 % (sf); extracted 0.016 % (pex-ss) |
| C3 | DNL/IQ by meas crossings vs Tcl on the waveform, both edges | (lab tooling) | <= 0.05 deg | 0.0006 deg (mc2, pex-ff, pex-mc3); pex-ss: no 433 MHz run (unmet list) |
| C4 | core current, meas avg vs charge integral (Tcl) | (lab tooling) | <= 1 % | 0.0007 % (mc3); extracted 0.0006 % (pex-mc5); pex-ss: no 433 MHz run (unmet list) |
| C5 | core DRC error count (Magic drc(full); KLayout sky130A_mr.drc) | (sign-off) | <= 0 errors | 0; 0 |
| C6 | core LVS: 0 = unique match, no property errors, pins equal (Netgen) | (sign-off) | <= 0 errors | 0 (24 pins) |

### Per corner (schematic; f433: the bench's bias search for 433 MHz within 0.5 %)

| cond | f max (MHz): meas / counter / Tcl | Ibias for 433 MHz (uA) | f (MHz) | I core (uA) | I bias branches (uA) | R4 (uA) | worst DNL fall / rise (deg) | worst IQ fall / rise (deg) |
|---|---|---|---|---|---|---|---|---|
| tt 1.80 V 27 C | 1073 / 1073 / 1073 | 2.372 | 434.9 | 161.2 | 4.69 | 175.9 | 0.000 / 0.000 | -0.001 / -0.001 |
| ss 1.62 V 100 C | 673.0 / 672.8 / 673.0 | 3.247 | 433.2 | 149.8 | 5.74 | 165.5 | 0.000 / 0.000 | 0.001 / 0.001 |
| ff 1.98 V -40 C | 1707 / 1706 / 1707 | 2.150 | 433.7 | 174.7 | 4.28 | 189.0 | -0.001 / -0.001 | 0.003 / 0.003 |
| sf 1.80 V 27 C | 1110 / 1110 / 1110 | 2.320 | 432.5 | 155.8 | 4.58 | 170.4 | -0.001 / 0.000 | -0.001 / -0.001 |
| fs 1.80 V 27 C | 1029 / 1030 / 1029 | 2.460 | 432.9 | 166.3 | 4.88 | 181.2 | 0.000 / 0.000 | -0.001 / 0.000 |

Tuning curve f(Ibias), schematic (which bias reaches 433 MHz: the table above; the search
starts inside the curve's bracket at tt and ss):

| Ibias (uA) | 0.8 | 1.2 | 1.6 | 2.2 | 3.0 | 4.0 |
|---|---|---|---|---|---|---|
| tt (MHz) | 172.2 | 246.4 | 316.0 | 410.5 | 514.9 | 614.1 |
| ss (MHz) | 167.9 | 232.5 | 289.0 | 356.2 | 418.4 | 468.8 |

![tuning curves](plots/tuning.svg)

### Local mismatch (tt_mm, bias of tt/f433, worst signed error in deg, meas crossings)

| seed | f (MHz) | I core (uA) | DNL fall | DNL rise | IQ fall | IQ rise |
|---|---|---|---|---|---|---|
| mc1 | 429.8 | 159.6 | -0.822 | -2.488 | -1.308 | -1.750 |
| mc2 | 429.7 | 159.4 | -0.743 | +2.027 | +1.241 | -2.012 |
| mc3 | 429.7 | 159.1 | +0.937 | +2.626 | +0.837 | +1.692 |
| mc4 | 432.8 | 160.3 | +1.177 | -2.416 | -1.408 | -3.598 |
| mc5 | 438.6 | 162.6 | -1.212 | -2.589 | -1.385 | -2.772 |
| worst / mean / sigma of abs | | | 1.212 / 0.978 / 0.210 | 2.626 / 2.429 / 0.240 | 1.408 / 1.236 / 0.232 | 3.598 / 2.365 / 0.812 |

Beside CI's 5 seeds, the full Monte Carlo (spec key mc50; `mc-report.md` as committed: its run line
reads commit 8f2de64, `make mc` (`tclsh cells/core/bench/mc.tcl 50 build/mc`, 3 workers), 2026-12-18
05:33:07 UTC, 3.9 min; written again after issue 22 changed `bench/core.tcl` (R5's start states), a
stamp input; every figure as in the runs at 7ff6a9b (3 workers, 03:38 UTC, the same issue), b168d80 (4 workers, 2026-12-18 00:15 UTC, after issue
21 changed the report's text in `bench/mc.tcl`), b9562c6 (6 workers, 2026-12-17 17:27 UTC, committed by
52f2c00 after issue 16's edits of `bench/core.tcl`), e7e0279 (6 workers, 16:30 UTC), 40634c4 (4
workers, 15:48 UTC), e95efba (committed by 5d0a2c1, which the core run of b81add6 read and checked),
2b6d25e and f3ec415 before it; and CI runs the same command again and fails unless the report is
what it writes):

| over | DNL fall worst / mean / sigma of abs | IQ fall worst / mean / sigma of abs | R2 (<= 1.8 deg) | R3 (<= 2 deg) |
|---|---|---|---|---|
| CI: mc1-5 | 1.212 / 0.978 / 0.210 | 1.408 / 1.236 / 0.232 | met | met |
| `make mc`: seeds 1-50 (mc50) | 1.823 (seed 23) / 1.015 / 0.241 | 2.134 (seed 10) / 1.286 / 0.272 | **misses** (unmet list) | **misses** (unmet list) |

Sigma of all 1000 falling gaps 0.476 deg (the hand analysis: 0.44-0.48), of all pairs 0.631
(hand: 0.61); rising DNL worst 3.666 (the same report's table).

![worst falling DNL over 50 seeds](plots/dnl_mc50_hist.svg)

### Rising edges

The brief's rows ("20-phase DNL within 1.8 degrees over Monte Carlo; quadrature error within 2
degrees") name no edge; spec rows R2 and R3 judge the falling edge, the one the couplers lock. Every
statement of the phase spacing in this project names that edge and gives, or points to, the rising
figures below (`tests/test_spacing.tcl` holds the documents against `mc-report.md`).
Figures: no mismatch and seeds mc1-5 / pex-mc1-5 from the core run of b81add6 (`env UDON_JOBS=2
tclsh lib/datasheet.tcl build/dscore --only core`, 2026-12-17; CI printed the same at c1ab54d);
seeds 1-50 from `mc-report.md` (`make mc` at commit b9562c6, 2026-12-17; the same at b168d80, 7ff6a9b and 8f2de64,
2026-12-18, the report as committed). Worst |error| in deg;
"met on" counts the seeds whose worst is within the specification's limit (1.8 deg for DNL, 2 deg
for quadrature), counted from the per-seed tables.

| over | DNL rise: worst / mean of the per-seed worst | IQ rise: worst / mean | rising met on (DNL, IQ) | falling, for comparison: DNL / IQ worst |
|---|---|---|---|---|
| tt, no mismatch (schematic) | 0.000 | 0.001 | - | 0.000 / 0.001 |
| pex-tt, no mismatch (extracted) | 1.325 | 0.939 | - | 0.182 / 0.141 |
| pex-ff, no mismatch (extracted) | 1.274 | 0.998 | - | 0.217 / 0.209 |
| CI: mc1-5 (schematic) | 2.626 / 2.429 | 3.598 / 2.365 | 0 and 2 of 5 | 1.212 / 1.408 |
| CI: pex-mc1-5 (extracted) | 3.100 / 2.179 | 2.600 / 2.187 | 1 and 2 of 5 | 1.288 / 1.515 |
| `make mc`: seeds 1-50 (mc50) | 3.666 / 2.437 | 4.104 / 2.429 | 8 and 12 of 50 | 1.823 / 2.134 |

Sigma over every gap of the 50 seeds: rising 1.165 deg, falling 0.476; over every pair: rising
1.158, falling 0.631 (`mc-report.md`).

Why: a coupler is an nMOS pass gate whose gate, the phase 72 degrees later, is high only around
its node's falling edge, so the couplers pull the falling edges into line and nothing acts on the
rising ones. Each rising edge is its own stage's pull-up delay (MPS, MPI) after its driver's locked
falling edge; that delay's mismatch reaches the output uncorrected (a rising gap's sigma is 2.4
times a falling one's). The layout adds its own systematic rising error (1.3 deg at
pex-tt and pex-ff, falling 0.2).

What a user of the rising edge gets: the 20 rising edges 18 degrees apart on average, in order
(every error above is far below 18 degrees), with the errors above - worst DNL 3.666 deg and worst
quadrature error 4.104 deg over the 50 seeds; R2's limit held on 8 of them, R3's on 12. A circuit that
needs the 18-degree spacing within R2 and R3 must time by the falling edges. Not tried here: an
inverting buffer would turn each falling edge into a rising one but adds its own mismatch (not
designed or measured); couplers that lock the rising edge (pMOS, gated by the complementary phase)
are not the paper's circuit and would add capacitance to every phase, where R4 already misses
after extraction.

### Start-up (R5)

From t = 0 with the bias valid (tt, bias of tt/f433), periods of p0 until every falling gap is
within R2's limit and in order, to the end of the run (24 periods): 8 random states over all 60
nodes (20 phases, each stage's sp and sn; a 31-bit LCG from seed 1), all-low, all-high, and the
wrong-order states reverse (p_k leading by 18k), 54 and 90 degrees a phase, the four rings in
phase, the alternating-index states alt-even and alt-odd (p_k high for even / odd k, the
internal nodes at rest), and the six wrong inter-ring mode states below: 22 states.

tt ran 16 random states until issue 22. The wrong-mode states added six start-up decks at each of
the core's five start-up conditions and core v2's three, and that took CI to 58.5 of its 60
minutes on 2 cores (the clean-clone run of 77d056e; 54.8 at 173eb8c, the same benches). So tt now
runs random states 1-8. The LCG draws them as before, so their figures are unchanged. Random
states 9-16 gave 1.77-2.91 periods in the core run of 173eb8c, never tt's worst, and are no longer
run.

**The wrong inter-ring modes (issue 22).** In any mode of the four coupled five-stage rings each
ring's nodes are 216 degrees apart and p_(k+4) follows p_k by 72 degrees on the same ring, so the
step d between neighbouring phases satisfies 4d = 72 and 12d = 216 (mod 360): d = 18 (the
intended mode), 108, 198 or 288 degrees. Until issue 22 R5 ran none of the other three, and its
worst was all-high's 4.03 periods (tt). R5 now runs each of them at two offsets, at every R5
condition, schematic and extracted: `mode<d>_o<o>`, p_k = VDD when (o - k d) mod 360 < 180, for d
= 108, 198, 288 and o = 90, 45 (`corebench::mode_states`), with only the 20 phases set (the
stages' internal nodes are left to the operating point ngspice finds with the phases held). These
are the states of issue 22's case `c-r5-modes` (`tests/fixtures/c-r5-modes/`; `core_math` checks
that R5 runs them at every condition). The d = 108 and d = 288 starts are the slowest everywhere:
9.04-10.98 periods on the schematic, 3.44-4.96 on the extracted netlist; d = 198 leaves in 2.0-2.4.
All lock within R5's limit. Why the extracted netlist leaves the wrong modes twice as fast was not
investigated.

A core whose couplers are too weak to pull it out of a wrong mode fails R5 by name: issue 22's
deliberate test copy with all 40 couplers at W 0.42 L 1 (`tests/fixtures/c-r5-modes/`; not a
design) stays in the d = 288 mode (about 670 MHz: 37-38 periods in the run) from the four mode108
and mode288 starts, and R5 at tt fails with "mode108_o90: never locked ...". `core_faults` runs it
in CI (its bias search at tt, then the six mode states; `tests/test_core_faults.tcl`). With the 24
states R5 ran before, the project's bench reported that copy "R5 tt 11.62 met" (issue 22).

A start-up deck measures 48 falling crossings a phase, twice the run's periods at 433 MHz
(`corebench::su_nmax`). It measured 28 before issue 22. A wrong-mode start runs faster than 433 MHz
before it locks (p0 fell 29 times in the run from some tt starts), and the cut lists then read as
"never locked" while the waveform showed a lock. A phase that reaches 48 now fails by name, and
`failclosed` holds one planted at 48 and one at 47.

**What R5 does not run.** The other offsets of the three wrong modes. The square pattern changes
every 36 degrees of offset for d = 108 and 288 and every 18 degrees for d = 198: 10, 20 and 10
distinct patterns, of which R5 runs two each. It also runs no other internal-node settings of
those states and no state that starts closer to a wrong mode's own waveform. R5's figure is the
worst over the states run, not over every power-up state.

At ss and ff (each at its own bias for 433 MHz) and the extracted corners 12 states run
(`corebench::su_states`): all-low, all-high, reverse and 90-degree steps (the four farthest from
the mode), the two alternating-index states, and the six wrong-mode states. In the core run of
b81add6 a schematic start-up deck took 13-20 s and an extracted one 26-34 s. Random states 1-2 ran
there too in `make core` at commit f51d00f (2026-12-17). They are the bracketed rows below,
recorded by 25a0d2b, which dropped them to keep CI within 60 minutes; they were never a corner's
worst. Today's command no longer runs them there.

| state | tt | ss | ff | pex-tt | pex-ff |
|---|---|---|---|---|---|
| random1 | 2.37 | (2.36) | (2.35) | (2.35) | (2.34) |
| random2 | 2.92 | (2.93) | (2.84) | (1.97) | (1.96) |
| all-low | 2.84 | 3.34 | 3.66 | 4.19 | 3.05 |
| all-high | 4.03 | 4.13 | 3.56 | 3.11 | 3.02 |
| reverse | 1.55 | 1.56 | 1.54 | 1.57 | 1.57 |
| step90 | 2.82 | 3.14 | 3.02 | 2.20 | 2.17 |
| alt-even | 3.33 | 2.53 | 2.64 | 3.65 | 2.74 |
| alt-odd | 2.52 | 2.74 | 3.17 | 3.78 | 3.47 |
| mode108_o90 | **9.42** | 9.10 | 9.27 | 4.51 | 3.44 |
| mode108_o45 | 9.38 | 10.80 | 9.52 | 4.86 | 3.80 |
| mode198_o90 | 2.37 | 2.37 | 2.38 | 2.43 | 2.44 |
| mode198_o45 | 2.02 | 2.02 | 2.03 | 2.08 | 2.08 |
| mode288_o90 | 9.08 | 10.31 | 9.04 | **4.96** | 3.78 |
| mode288_o45 | 9.17 | **10.98** | **9.54** | 4.86 | **4.48** |

The figures are periods from the core run of 173eb8c, except the bracketed ones: `env UDON_JOBS=4
tclsh lib/datasheet.tcl build/core --only core` (the command of `make core`), 4 workers,
2026-12-18 03:20-03:33 UTC, 12.7 min. Every state the core run of b81add6 also ran gave the same
figure in both runs. In the same run, the Tcl reading of each waveform agrees with meas's
crossings within 3.4e-5 periods (tt/mode108_o90). tt's other states are in the datasheet:
random3-8 1.64-2.89 (random9-16, in that run only, 1.77-2.91), step54 3.31, rings in phase 1.42. pex-ss has no bias for 433 MHz, so it has
no start-up run, and R5 is listed there.

### Plots

The plots in `plots/` are the files the datasheet drew in the runs that committed them:
`phases_tt.svg`, `dnl_tt.svg`, `tuning.svg` at cd9a6d8 (2026-12-16); `layout.png`, `dnl_pex-tt.svg`,
`dnl_pex-mc_hist.svg` at 9105baa (2026-12-17); `dnl_mc50_hist.svg` by `make mc` at 2b6d25e
(committed by 20f2ff7). The core run of b81add6 drew `phases_tt.svg` and `layout.png` byte for byte
the same; its `tuning.svg` has the same two curves' points (and the five biases found for 433 MHz
as a third series), its other plots differ in axes and style; they were not copied here.

The 20 phases over two periods (tt, 433 MHz) and the DNL per gap (tt, no mismatch):

![phases](plots/phases_tt.svg)

![DNL per gap](plots/dnl_tt.svg)

## Layout (`layout.tcl`, Magic Tcl; `tclsh lib/signoff.tcl core <dir>` signs it off)

![the core's layout](plots/layout.png)

### Floor plan, and why

The transfer-gate coupler paper (Sect. 3, Fig. 8-9) compares a coupler-centred plan (Method 1: couplers in the
middle, inverters outside beside the output buffers) with an inverter-centred one (Method 2) and
finds the DNL decided by how equal the phases' loads are. This core has no output buffers, so
the plan is chosen for one thing: **every phase net gets the same wire**. It is coupler-centred:

- **Two rows of ten `stage` cells** (ring5's stage cell, `cells/ring5/layout.tcl`, tiled at its
  1.85 um pitch), the bottom row the top row turned 180 degrees about the core's centre. Column c
  of the top row holds the stage that drives p_c (XR(c mod 4).XS((j-1) mod 5), j = 2 (c div 4)
  mod 5: the netlist's phase map), so the 20 columns form one loop in phase order: p9 -> p10 at
  the right end, p19 -> p0 at the left.
- **A coupler pair cell under each column**: XCU_c (p_c - p_(c+1), gate p_(c+4)) and XCD_(c+1)
  (p_(c+1) - p_c, gate p_(c+5)) on one diffusion strip p_c | g | p_(c+1) | g | p_c, the middle
  diffusion shared (the netlist's ad/as), both ends joined on metal1.
- **A rotating phase bus**: eleven metal2 tracks under each row (0.4 um pitch; the dimensions of
  this list are the generator's design values, `corelay`'s BUS_P 80 and BUS_D 56 in Magic's 5 nm
  units, not measurements). In column c track
  t carries p_(c+t); at each column boundary every net steps one track (a staircase, jogs 0.28 um
  apart). So every column is the same copy: its stage output and coupler ends land on track 0,
  the coupler middle on track 1, the gates on tracks 4 and 5, the stage input (p_(c+8), metal4
  from the stage's channel) on track 8 - all on the loop column's own segment, so no tap depends
  on where the column sits.
- **Two U-turns** join the halves. A net rides the bus for eleven columns and the turns are ten
  columns apart, so every net passes exactly one U-turn; path t of a U-turn lands on track t-1 of
  the other half, its metal1 vertical at x0 + t x 0.4 um, which makes every path the same length
  (the vertical loses 2 pitches per track as the two horizontals gain one each).
- Rails, bias buses and substrate/well taps are the stage cells'; each row's rails and buses run
  on to straps beside the U-turns (vss m1, vbn m2, vbp m2, vdd m1: nothing crosses on one layer).
  Ports: p0..p19 on the output taps (metal3), vbn, vbp, vdd, vss on the straps, in the schematic's
  order. Each stage's internal nodes are labelled in the extracted netlist (`xr<r>_xs<s>_sp/sn`,
  `corelay::pex_labels`), so the start-up states set `.ic` on all 60 nodes there too.

What symmetry cannot give is fixed by measurement: the U-turns' edge paths miss a neighbour, and
the bus's skewed ends (the staircase starts and stops diagonally) leave some wire without the
column around it. Three steps, each judged by the extracted DNL at pex-tt (worst falling gap):

| step | extracted C per phase, min-max (fF) | worst falling DNL, pex-tt |
|---|---|---|
| first symmetric layout (inputs on metal3; commit 27afb05) | 11.93-13.05 (p19 11.928, p4 13.045) | withdrawn (see below) |
| inputs on metal4 (less coupling to the anti-phase neighbours' taps), trim bases | withdrawn | withdrawn |
| track 0 run on as a dangling U-turn path 0 (p9/p19): p10/p0's outer path gets its neighbour | withdrawn | withdrawn |
| metal4 trim stubs on the outputs (lengths `CORE_TRIM`, below; commit 5b2c730, today's layout) | 13.14-14.30 | **0.182 deg** (pex-ff 0.217; pex-ss has no 433 MHz run) |

The first row's capacitances: `tclsh lib/signoff.tcl core build/so-old-core -nosim` run in an
export of commit 27afb05 (`git archive 27afb05`), 2026-12-17 15:47 UTC (35.860 x 35.690 um, DRC
0, LVS unique match, 1087 R, 740 C); the last row's: the core run of b81add6. The two middle
steps were generator states never committed (all three steps landed in 5b2c730), measured in
development runs; and no committed command gave the first layout's extracted DNL (the extracted
benches were wired later, 688e62c). Their figures - and the vss guards' (in place of the missing
neighbours, they made the DNL worse: a neighbour of the next phase loads a node less than a static
one) - named no run that can be repeated and are withdrawn. The trims come from a linear model of the DNL's
response to +1 fF on one phase, measured on the extracted core at pex-tt (+1 fF on p7; the
response of phase k is p7's turned by the ring's rotation): the least-squares non-negative
capacitance per phase that cancels the measured DNL, half of it applied (the model is not exact),
each stub's length found by extraction so that its phase's extracted capacitance hits the target
(within 0.003 fF). The generator's header records the procedure; `CORE_TRIM` holds the lengths.

### Sign-off (the core run of b81add6: its `lib/signoff.tcl core` step, 2026-12-17 15:31 UTC)

| check | result |
|---|---|
| bounding box (R6) | 35.860 x 43.100 um = 1546 um^2 (the trim stubs stand 3.7 um beyond each row: 35.690 um tall without them, commit 27afb05, above) |
| Magic `drc(full)`, whole hierarchy (C5) | 0 |
| KLayout `sky130A_mr.drc` (C5, second opinion, gating) | 0 items |
| Netgen LVS against `core.spice` (C6) | unique match, no property errors, 24 pins equal |
| R+C extraction (`core_pex.spice`, flat, R from `extresist`, C from the C-only pass) | 120 FETs, 1088 R, 760 C |
| time | 12.1 s |

Extracted capacitance of each phase net (fF; C-only extraction, every capacitor on the net; the
bottom half is the top half turned, so p_(k+10) = p_k):

| p0 | p1 | p2 | p3 | p4 | p5 | p6 | p7 | p8 | p9 |
|---|---|---|---|---|---|---|---|---|---|
| 13.14 | 14.09 | 14.08 | 13.63 | 13.56 | 13.40 | 14.10 | 14.30 | 13.46 | 13.64 |

The spread (1.16 fF, 13.14-14.30) is the trims': they equalise the phases' *loads*, and a phase's load is not its
total capacitance (coupling to the neighbouring phase costs less than to a static node).

### Extracted resistances (what is held against a known answer, and what is not)

The resistors of `core_pex.spice` come from Magic's `extresist`, which `layout::pex` writes into the
netlist (`lib/layout.tcl`). Issue 33 found that nothing checked them: with every resistor written
at 1/1000 of its value (the issue's deliberate bug, committed on a clone), the issue's CI run
passed, and its "R+C" figures were in effect the C-only ones.

Now `tests/test_layout_block.tcl` (section 4, in CI as `layout_block`) extracts the test block
`tests/cases/layout_blocks/rwire` through the same `layout::pex`. For each layer the blocks wire on,
the block has two straight wires of one width and two lengths, each from an nfet's drain to a
port. ngspice reads the block's R+C netlist (`tests/pexres.tcl`): with each wire's nfet on, it
drives 10 uA into each port. What lies between each wire and its source port (the via stack, the
stripes, the channel) is drawn alike for the two wires of a layer, so the two ports' difference is
the wires' alone. That difference must be within 1 % of the kit's
sheet resistance times the difference of their squares. The sheet resistance is read from the
kit's Magic tech file: the first extract style (the one Magic used, `ngspice()` in the extraction
file), in its default variant.

| layer | width (um) | lengths (um) | sheet (ohm/sq) | known answer (ohm) | extracted, ngspice (ohm) | ratio |
|---|---|---|---|---|---|---|
| li | 0.17 | 20, 60 | 12.8 | 3011.76 | 3011.77 | 1.00000 |
| poly | 0.15 | 20, 60 | 48.2 | 12853.33 | 12853.33 | 1.00000 |
| metal1 | 0.14 | 100, 400 | 0.125 | 267.86 | 267.86 | 1.00001 |
| metal2 | 0.14 | 100, 400 | 0.125 | 267.86 | 267.85 | 0.99997 |
| metal3 | 0.30 | 100, 400 | 0.047 | 47.00 | 47.00 | 1.00000 |
| metal4 | 0.30 | 100, 400 | 0.047 | 47.00 | 47.00 | 1.00000 |

Run: `tclsh tests/test_layout_block.tcl` at commit 67113e4, 2026-12-19 05:53 UTC.

In the same run, the issue's `r-scaled.diff` (`tests/fixtures/c-pex-resistance/`), applied to a
scratch copy of `lib/layout.tcl`, made every layer fail at ratio 0.001. An unpatched copy, run the
same way, passed every layer.

What this does not cover:
- **Contact and via resistances.** They are drawn alike for both wires of a layer, so they cancel
  in the difference. No known answer holds them.
- **The core's own nets.** These are its bends, its junctions and its diffusion stripes. None of
  them is held against a known answer of its own. What the same test does hold (its section 5) is
  that the R+C netlist of every block, ring5's and the core's, carries exactly the resistors
  Magic's `ext2spice` wrote for it: the same names, nodes and values. A resistor gone, added,
  moved to another node, written twice or 2e-9 of its value off is shown. The issue's bug, on a copy, is shown
  on both blocks, at 1/1000.
- **Process corners of the parasitics.** Magic extracts with the tech file's default variant, the
  typical resistances and capacitances, at every extracted condition. So pex-ss and pex-ff use
  typical parasitics. The tech file's hrhc and lrlc variants are not used (its li, for example, is
  17.0 ohm/sq in hrhc and 10.5 in lrlc).

The issue names a second known answer: the core's C-only netlist at maximum tuning, against which
the R+C figures must differ. The project does not run the C-only netlist through the core's
benches, so that comparison is not made here.

### Schematic beside extracted (f433: each netlist biased for 433 MHz by the bench search)

| corner | figure | schematic | extracted | change |
|---|---|---|---|---|
| tt | f max: meas / counter / Tcl (MHz) | 1073 / 1073 / 1073 | 571.7 / 571.6 / 571.7 | -46.7 % |
| tt | Ibias for 433 MHz (uA) | 2.372 | 8.053 | +239 % |
| tt | I core / R4 (uA) | 161.2 / 175.9 | 275.3 / 298.0 | +71 % / +69 % |
| tt | worst DNL fall / rise (deg) | 0.000 / 0.000 | -0.182 / -1.325 | |
| tt | worst IQ fall / rise (deg) | -0.001 / -0.001 | +0.141 / +0.939 | |
| ss | f max (MHz) | 673.0 | 371.0 | -44.9 % |
| ss | Ibias for 433 MHz, I core, R4, DNL | 3.247 uA, 149.8 uA, 165.5 uA, 0.000 | - (no bias reaches 433 MHz) | |
| ff | f max (MHz) | 1707 | 877.7 | -48.6 % |
| ff | Ibias for 433 MHz (uA) | 2.150 | 4.613 | +115 % |
| ff | I core / R4 (uA) | 174.7 / 189.0 | 300.8 / 319.9 | +72 % / +69 % |
| ff | worst DNL fall / rise (deg) | -0.001 / -0.001 | +0.217 / -1.274 | |
| ff | worst IQ fall / rise (deg) | +0.003 / +0.003 | +0.209 / +0.998 | |

![DNL per gap, extracted, tt](plots/dnl_pex-tt.svg)

Local mismatch on the extracted netlist (pex-mc1-5 = tt_mm seeds 1-5 at the pex-tt bias; the
extracted netlist lists its devices in another order than the schematic, so a seed draws other
samples there): falling DNL worst 1.288 deg (mean of the per-seed worst 1.196), rising 3.100;
falling IQ worst 1.515, rising 2.600. Schematic mc1-5: 1.212 / 2.626 / 1.408 / 3.598.

![worst falling DNL per seed, extracted](plots/dnl_pex-mc_hist.svg)

Start-up on the extracted netlist (pex-tt and pex-ff, each at its bias; the core run of 173eb8c,
12 states: all-low, all-high, reverse, 90-degree steps, alt-even, alt-odd and the six wrong
inter-ring mode states, where the schematic's tt ran 30 and runs 22 today): pex-tt 1.57 (reverse) to 4.96 periods (mode288_o90), pex-ff 1.57 to 4.48 (mode288_o45);
the schematic's worst is 10.98 (ss, mode288_o45).
pex-ss has no bias for 433 MHz (maximum tuning 371 MHz): R5 is listed there (unmet list).

### What the wiring costs (why R1 at pex-ss and R4 miss)

A typical phase (p4) carries 13.6 fF of wiring: 8.1 fF to its two neighbouring phases (the bus
tracks beside it for eleven columns and the U-turn, 0.26 um apart; 60 %), 1.3 fF to vss, 0.3-0.5
fF each to the phases 7, 8, 12 and 13 away (the stage taps), 0.5 fF to the stage's own sp/sn, the
rest spread. (Read from the C-only netlist of the core run of b81add6, the capacitors on p4 summed
by their other node: `awk '/^C/ {v=$4; sub(/f$/,"",v); if ($2=="p4") s[$3]+=v; else if ($3=="p4")
s[$2]+=v} END {for (k in s) print k, s[k]}' build/dscore/core/layout/core_pex_c.spice`: p3 4.111,
p5 3.969, vss 1.334, p17 0.537, p11 0.361, p12 0.344, p16 0.313, xr0_xs1_sp/sn 0.238 + 0.123,
xr0_xs2_sn/sp 0.067 + 0.056; 13.562 in all.) The schematic node switches ~10.3 fF of devices, so at 433 MHz the extracted core
draws 1.7x the schematic's core current (275 against 161 uA at tt, from 3.4x its bias current) and
at maximum tuning it reaches 0.53x the frequency: R4 = 298 uA at pex-tt (200 allowed) and R1 =
371 MHz at pex-ss (400 needed). The milestone's R4 budget
assumed 3 fF a node for the layout. A plan with less wire was looked for: a wider bus pitch
(0.56 um) saved little in a development run (the U-turn grows with the band; that generator state
was not committed and its figure, which stood here, is withdrawn), and a loop of 20 phases cannot
close without a turn or a seam; the stage cell's channel (in/out)
sits 4.6 um inside the cell, so every phase also pays two ~5-9 um taps. What would meet R1/R4
after extraction is a change of cells, not of wiring: a stage cell with its input and output at
the cell's edge (the bus beside the channel, short taps, a short U-turn), or smaller couplers
(their gate and diffusion are ~43 % of the schematic's node: 4.39 of 10.30 fF, docs/milestone-1.md,
section 1). Both are new issues; until then R1
(pex-ss) and R4 (pex-*) stand on the unmet list, with C1, C3, C4 at pex-ss (no 433 MHz run there).

### Layout faults (tests/test_layout_faults.tcl, tests/test_core_faults.tcl)

Every planted layout fault is a patch the TEST applies to a COPY (tests/faultcase.tcl): the
generators and schematics of cells/ are copied into the case's run folder, the case's text
patches applied to the copy, the copy built, then the case's Magic edit run on the built cells
there. `cells/core/layout.tcl` has no fault switch: it draws the netlist's core and nothing else.

| planted fault (tests/cases/fault_core_*_layout_*.tcl) | caught by |
|---|---|
| a: coupler XCU0 drawn at minimum size 0.42/0.15 (an edit: column 0 of half_t gets its own copy of the coupler pair cell, device 1 reshaped) | LVS property error (netgen's last line still says "match uniquely"); and the extracted DNL: C1 fails at pex-tt, the fault's share (DNL(k) - DNL(k+10): the fault is in one half) peaks at gap p3-p4 as in the schematic fault |
| b: one coupler's gate poly cut (XCD15) | LVS (25 vs 24 nets) |
| c: a metal2 tab 0.135 um from the next bus track | Magic DRC met2.2 |
| d: a metal2 bridge between two bus tracks (p10-p11) | LVS (23 vs 24 nets) |
| e: a bus track cut between two taps of p9 | LVS (25 vs 24 nets) |
| f: the tab of c, 0.135 um from the track | KLayout's `sky130A_mr.drc` run alone: 1 item, m2.2 |
| g: the tab of c, 0.14 um from the track (the rule itself; not a bug) | must pass: Magic drc(full) 0 and KLayout 0 (both pass) |
| h: an empty 3 x 3 um n-well beside the cell (no N+ tap) | Magic drc(full) nwell.4 only; drc(fast) counts 0 (checked) |
| i: an N-diffusion beside the cell 5 nm past a P-tap's latch-up reach | Magic drc(full) LU.2 only; drc(fast) counts 0 (checked) |
| j: the same at the reach (not a bug) | must pass: Magic drc(full) 0 and KLayout 0 (both pass) |
| k: a P-diffusion 5 nm past an N-tap's reach in one n-well | Magic drc(full) LU.3 only; drc(fast) counts 0 (checked) |
| l: the same at the reach (not a bug) | must pass: Magic drc(full) 0 and KLayout 0 (both pass) |

Cases h-l (and ring5's h-l, the same shapes, drawn by `tests/cases/full_only_island.tcl`) are
rules that the kit's Magic tech file puts in the (full) variant of its DRC style only. Magic
starts in drc(fast), its first style, so a DRC run that sets no style, or the wrong one, counts
0 on them. The latch-up reach is read from the tech file (the grows of `ptap_reach` and
`ntap_reach` in its `drc` CIF style: 14.915 um from the edge of the tap's contact, 15.0 um from
its centre). The step past it was measured in Magic 8.3 on 2026-12-18: 14.915 um passes and
14.920 um fails, for both rules. `layout::drc` does not assume the style. Every style Magic
announces in its log before the count, and the style `drc list style` names after the count,
must be drc(full); any other is an error. The sign-off writes that style (`drc_style`), and
rows C5 and G6 count a DRC figure only under drc(full).

KLayout's `sky130A_mr.drc` is no second opinion on these rules. It gave 0 items on cases h, i
and k of ring5 and on case i of the core (run 2026-12-18 at 86d7457 on the cells the test
built). The case's cell (an n-well holding a P-diffusion and no tap) gave 0 as well, by the
issue's account; that run was not repeated here. The kit's licon.16 ("All taps must be
contacted") flagged nothing in Magic's drc(full) on a P-tap drawn without a contact (measured
2026-12-18). In the tech file the rule's `tap_with_licon` layer is the tap itself, bloated into
the tap types, so no case for licon.16 stands. It is a finding in the kit's file, which this
project does not edit.

Cases a and b give the same cells (.mag files, timestamps aside) and the same LVS netlist as the
generator's former fault switch did (compared 2026-12-17 against commit 6784763's run).

LVS damages (tests/cases/lvs_core.tcl, on copies of the clean reference's LVS netlists; netgen's
tolerance 0.01 for W and L read from the kit's netgen setup file): XCU0's W 0.84 -> 0.84882 (just
past) and L 0.35 -> 0.353675 fail - netgen reports them NOT as property errors but as "Top level
cell failed pin matching" (8 bad nets: it resolves the core's symmetry by property value and
pairs the odd coupler elsewhere); 0.84798 and 0.353325 (just inside) pass; the ports p0/p1
swapped in the schematic's `.subckt core` line fail by the port order alone (netgen pairs pins
by name and matches); the port labels p0/p1 swapped in the layout fail (port order, and netgen:
"Netlists do not match").

## Every figure by two methods

The worst disagreements of the core run of b81add6 (`env UDON_JOBS=2 tclsh lib/datasheet.tcl
build/dscore --only core`, 2026-12-17; its cross-check lines, over every key: C2 at
sf/max, the f lines at ss/max, C3 at pex-ff/f433, C4 at mc3, the bias branches at ff/f433,
start-up at tt/step90):

| figure | method 1 | method 2 | worst disagreement |
|---|---|---|---|
| f at maximum tuning | meas (8 rising periods of p0) | XSPICE edge counter (hdl/edgecount.v via d_cosim) | 0.055 % (C2, limit 0.5 %) |
| f at maximum tuning, f at 433 MHz | meas | Tcl crossings of wave files | 0.0003 % |
| DNL, IQ (20 values each, both edges) | meas `when` crossings (printed at 13 digits) | Tcl crossings of the waveforms (lib/wave.tcl) | 0.0006 deg (C3, limit 0.05 deg) |
| core and bias currents | meas avg over 12 whole periods | charge integral in Tcl over the same periods | 0.003 % (C4, limit 1 %) |
| start-up periods | meas crossings | Tcl crossings | 1.1e-5 periods (limit 0.01) |

## Benches (`bench/core.tcl`, deck template `bench/core_bench.spice.in`)

- **Bias:** a bench mirror, 1:10 copies of the stage's starving devices (nfet diode 1/5 for vbn,
  a copy 1/5 into a pfet diode 2/5 for vbp), fed by an ideal current. The bias nodes are held at
  the mirror's operating point (an `op` before each run) through bench switches for the first
  5 ns, then released: without the hold the `.ic` start kicks the high-impedance bias nodes and
  f drifts for ~100 ns. (How far, with and without the hold, was measured in a development run of
  2026-12-16 that no committed command repeats; its figures are withdrawn.)
- **Per corner, two decks:** `<c>-max` (one analysis at vbn = VDD, vbp = 0, with the XSPICE
  counter: a d_cosim model runs once a session, and a transient after an `op` has hung in
  Icarus) and `<c>`: the tuning curve (tt, ss), the bias search for 433 MHz (secant steps, then
  Illinois regula falsi inside a bracket; within 0.5 %, at most 8 runs; 1-3 runs at the schematic
  corners and 4-6 at the extracted ones in the core run of b81add6), the
  final run at the bias found (12 periods after 10 ns).
- **Mismatch:** one session, a pass per seed (`setseed N` + `mc_source`, the same draw as
  `.option seed=N`), models loaded once.
- **Start-up:** one deck per state, 24 periods.
- Every analysis is bounded by `stop after 40000` time points; 5 ps step; one thread a run.
- **Extracted netlist:** `corebench::measure {schematic F1 extracted F2}` runs, per netlist kind,
  exactly the keys the core rows list for it (`corebench::plan`: corners, the seeds of mc /
  pex-mc at the bias of tt / pex-tt, R5's states at tt ss ff / pex-tt pex-ss pex-ff), in three steps: schematic
  corners with the extracted maximum-tuning decks; the extracted bias searches (no tuning curve,
  each from the bias its schematic twin found) with the schematic seeds and states; the extracted
  seeds and states. The extracted netlist is the sign-off's `core_pex.spice`: one flat subckt
  `core`, the schematic's ports, R and C; the stages' internal nodes carry the layout's labels
  `xr<r>_xs<s>_sp/sn`, which the start states' `.ic` name (`corebench::inode`, the one map;
  `tests/test_conditions.tcl` reads the nodes back from the netlist). Extracted decks use
  ngspice's KLU solver (faster than Sparse 1.3 there in a development comparison of 2026-12-17
  whose figures no committed command repeats; the schematic keeps the default).
  The datasheet gets the netlist from its sign-off hook (`core_sheet::signoff`: `lib/signoff.tcl
  core`); when the sign-off writes none, the schematic alone (the extracted keys then fail).
- **Cost** (one thread a deck; the core run of b81add6, each deck's log from its first to its
  last line): on the final layout's `core_pex.spice` (120 FETs, 1088 R, 760 C, KLU) a
  maximum-tuning deck 20-23 s, a bias search + final run 89-112 s (4-6 search runs from the
  schematic twin's bias), the 5-seed pex-mc session 106 s, a start-up deck 26-34 s; on the
  schematic a maximum-tuning deck 11-13 s, a corner deck (tuning curve, search, final run) 22-51 s,
  the mc1-5 session 43 s, a start-up deck 13-20 s. An extracted corner whose maximum tuning stays
  below 433 MHz (pex-ss, 371 MHz) gets no search: no bias reaches the target, and R4, C1, C3, C4
  say so at that key. The whole core part (sign-off, schematic and extracted): 14.7 min on 2
  workers (steps 2.6, 6.9 and 4.1 min), about 27 CPU-min of decks.
- CI runs all of it (`make core` alone: sign-off, five schematic corners, seeds 1-5, start states
  at tt ss ff; pex-tt pex-ss pex-ff, pex-mc1-5, start states at pex-tt pex-ff): the core's block
  took 20.5 min of the datasheet test on 2 cores in the CI run the top README names (`taskset -c
  0,1 bash .ci/run` on a fresh clone of 5d078e9, 2026-12-17 12:50-13:47 UTC); the planted faults
  (`tests/test_core_faults.tcl`; the extracted layout fault's search starts at 8 uA: 1 run) took
  3.2 min in the clean-clone run of 25a0d2b (commit 6784763's message), 1.4 min in the run
  below; `make mc` runs the 50 seeds (2.8 min on 6 workers, 194fa70, 2026-12-16; 4.5 min
  on 4 at 2b6d25e, 20f2ff7; 5.2 min on 3 at e95efba; 4.3 min on 4 at 40634c4; 3.7 min on 6 at
  e7e0279; 2.6 min on 6 at b9562c6; 2.9 min on 4 at b168d80; 3.4 min on 3 at 7ff6a9b; 3.9 min on 3 at 8f2de64, the committed report; 4.5 min on
  2 cores, `env UDON_JOBS=2 taskset -c 0,1 tclsh cells/core/bench/mc.tcl 50 /tmp/mcr/run
  /tmp/mcr/report.md` at a7587a2, 2026-12-18, whose report was the one then committed, b9562c6's
  run, byte for byte but for the stamp, its histogram byte for byte). CI runs it too, in the core's datasheet
  (`mc_report.tcl`: `mcrep::remeasure` runs the command, `mcrep::rows` takes R2/R3 at mc50 from
  that run and fails the datasheet unless the committed report reads, its stamp's sha1 of
  `core.spice`, `ring5.spice`, `bench/core.tcl`, `bench/core_bench.spice.in`, `bench/mc.tcl`,
  `lib/sim.tcl` and spec/'s conditions tt, mc1, mc50 and R4's target and tolerance are the files
  now, its stamp's commit holds those files, and every line of it and of its histogram is the
  run's, a number within one unit of its last printed digit; the run's commit, command and date
  are not checked).

## Faults the benches catch (tests/test_core_faults.tcl)

Figures as printed by `env UDON_JOBS=2 tclsh tests/test_core_faults.tcl build/test_core_faults` at
commit 1511569 (the core's files as at b63e5a1), 2026-12-17 15:47 UTC, 1.4 min, 19 passed (the
layout fault a, extracted at pex-tt: 0.473 deg, its share at gap p3-p4 -0.542 deg):

| planted fault | worst falling DNL at tt, 433 MHz | caught by |
|---|---|---|
| none (reference) | 0.0008 deg | - |
| coupler XCU7 at minimum width 0.42/0.15 | 1.19 deg | C1 (0.3 deg) |
| XCU7 gated by p10 (k+3) instead of p11 | 1.78 deg | C1; and the phase-map check of the netlist |
| ring XR2 stage XS2 with MNS 1/1 instead of 2/1 | 4.67 deg | C1 |

## Design notes

- The nodes are small: a bare ring node switches 5.9 fF (stage devices), the couplers add
  3.5-6 fF (docs/milestone-1.md, section 1: `make milestone-kit` at b81add6). At 1.8 V and
  433 MHz each fF a node costs 15.6 uA over the 20 nodes. Sized for the falling-gap sigma R2
  needs, the core switches 10.3 fF a node (161.2 uA at tt, the core run of b81add6): the couplers'
  L (0.35) buys matching more cheaply than width - the kit's sigma(Vt) is 10.9 mV at 0.84/0.35
  against 24.3 mV at 0.84/0.15 (the model formula; 10.8 and 27.0 mV over 50 seeds, the same
  run), i.e. sigma^2 x WL 35 against 74 mV^2 um^2. (A pre-study of six coupler sizes, 8 seeds
  each, chose 0.84/0.35; its decks were never committed, and its figures, which stood here,
  are withdrawn.)
- The largest mismatch term is the stage's switch MNI (1/0.15); a longer one would cut the
  falling sigma (docs/milestone-1.md estimates it at L = 0.25 from a core copy whose decks were
  never committed; this note's ~0.38 deg came from such a run and is withdrawn) but slow ring5
  (lab 1's ring, same stage cell).
- Extraction is not in the schematic's figures: on ring5 it cost 17-28 % of f and added 21-24 %
  to the current at 433 MHz (ring5's datasheet run, `cells/ring5/README.md`). R4 keeps 5.5 %
  margin at ff on the schematic (189.0 of 200 uA), less than that: after extraction R4 misses
  (unmet list). (This note said 24 % until now: the margin under the withdrawn 250 uA revision.)
