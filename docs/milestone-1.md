# Milestone 1 — hand analysis of the 4 x 5 TGPC core

What the brief's rows should come out at for the core in `cells/core/core.spice` (4 rings of the
ring5 stage, 40 nMOS couplers 0.84/0.35 on shared diffusion), worked out from formulas (no simulation of the core) and kit
numbers. The kit numbers come from small ngspice decks (sky130A, `combined/sky130.lib.spice`,
tt 27 C, schematic), committed as `docs/milestone-1/kit.tcl` and run by `make milestone-kit`
(section 1 prints their figures with the run; the appendix says what each deck does). The "check" figures are either the
owner's pre-measurements or runs of a bench copy of the core: they test the hand figures and
do not replace them. The "simulated" column is from the benches (`make datasheet`, `make mc`). The
"decision" column is the owner's call on the recommendations of the hand analysis.

| row | brief | limit (spec/) | hand estimate | simulated | decision |
|---|---|---|---|---|---|
| R1 | >= 400 MHz at typical | >= 400 MHz | max tuning: tt 966-1120 MHz, worst corner ss 671-778 MHz (core copy: tt 1074, ss 673) | max tuning: tt 1073, ss 673, ff 1707, sf 1110, fs 1029 MHz | confirm 400 MHz |
| R2 | 20-phase DNL <= 1.8 deg over Monte Carlo | <= 1.8 deg | sigma 0.48 deg per falling gap; worst over 5 seeds 1.30 deg (median), over 50 seeds 1.63 deg (median; 16 % chance above 1.8) | falling: mc1-5 worst 1.21 deg; 50 seeds (`make mc`) worst 1.823 deg (seed 23), mean of the per-seed worst 1.02, sigma of all 1000 gaps 0.476; rising 3.67 worst | confirm 1.8 deg (the brief's; the proposed revision to 2.2 withdrawn): misses at 50 seeds |
| R3 | quadrature error <= 2 deg | <= 2 deg | sigma 0.61 deg; worst over 5 seeds 1.65 deg (median, 10 % miss), over 50 seeds 2.07 deg | falling: mc1-5 worst 1.41 deg; 50 seeds worst 2.13 deg, mean 1.29, sigma of all 1000 pairs 0.631; rising 4.10 worst | confirm 2 deg (the brief's; the proposed revision to 2.5 withdrawn): misses at 50 seeds |
| R4 | <= 200 uA at 433 MHz | <= 200 uA | tt: core 147-186 + bias 4.7 + reserve 10 = 162-201 uA (core copy 160.5: 175 uA); ff about 1.06-1.10 x; extracted about 220-240 uA | core + bias branches + 10 uA reserve at 433 MHz: tt 175.9, ss 165.5, ff 189.0, sf 170.4, fs 181.2 uA (extracted, after the layout: pex-tt 298.0, pex-ff 319.9) | confirm 200 uA (the brief's; the proposed revision to 250 withdrawn): misses after extraction |
| R5 | start within 20 cycles from any power-up state | <= 20 cycles | 3-5 cycles (bias valid from t = 0); the wrong inter-ring modes not estimated | 30 states at tt in that run (16 random over all 60 nodes, all-low, all-high, reverse, 54 deg, 90 deg, rings in phase, alt-even, alt-odd, and the wrong inter-ring modes d = 108, 198, 288 at two offsets each): 1.4-9.4 periods, worst 9.42 (mode108_o90); ss 10.98, ff 9.54 (12 states); extracted pex-tt 4.96, pex-ff 4.48; the core run of 173eb8c (below) | confirm 20 cycles |
| R6 | <= 3000 um^2 | <= 3000 um^2 | about 1200 um^2 | the layout: 35.86 x 43.10 um = 1546 um^2 | confirm 3000 um^2 |
| C1 | (derived from R2) | <= 0.3 deg | 0.000 deg on the symmetric schematic; 1.3 deg per fF of extra C on one node | 0.0003-0.0006 deg at the five corners; planted faults 1.19 (minimum coupler), 1.78 (gate k+3), 4.67 deg (MNS 1/1) | confirm 0.3 deg |

The simulated figures are those of `env UDON_JOBS=2 tclsh lib/datasheet.tcl build/dscore --only core`
(the command of `make core`) at commit b81add6 (the core's files as at b63e5a1), 2026-12-17
15:31-15:45 UTC, schematic and extracted (`cells/core/README.md` prints them); of `make mc` as its
committed report `cells/core/mc-report.md` names its run (commit e95efba, 3 workers, 2026-12-17
12:21 UTC; rerun at 40634c4, 4 workers, 2026-12-17 15:48 UTC, at e7e0279, 6 workers, 16:30 UTC, at b9562c6,
6 workers, 17:27 UTC, after issue 16's edits of the bench, at b168d80, 4 workers, 2026-12-18
00:15 UTC, after issue 21's edit of the report's text, at 7ff6a9b, 3 workers, 03:38 UTC, after issue
22's edit of the bench, and at 8f2de64, 3 workers, 05:33 UTC, the committed one, after its second
edit, with every figure the same; CI runs it again and fails unless the report is what it writes); and C1's planted faults those of `tclsh tests/test_core_faults.tcl` at commit 1511569,
2026-12-17 15:47 UTC. The first version of this table cited `make datasheet` of 2026-12-16 with no
commit; the figures are the same, but R5 (22 states at tt now, 30 in the run of 173eb8c, and a different 22 then) and R6 (the layout since drawn).
R5's simulated figures are those of the core run of 173eb8c (`env UDON_JOBS=4 tclsh lib/datasheet.tcl
build/core --only core`, 4 workers, 2026-12-18 03:20-03:33 UTC), which added the wrong inter-ring
mode states (issue 22); its other states gave the figures of b81add6's run. tt now runs random
states 1-8 of those 16 (`cells/core/README.md`, "Start-up (R5)").
The "core copy" figures of the hand-estimate column come from a deck that was never committed
(the appendix says which; not re-run): the committed core bench measures the same quantities
beside them.

**The specification keeps the brief's limits as written; no row is eased.** This milestone
first proposed three revisions (below, kept as the analysis that led to them): R2 to 2.2 deg, R3
to 2.5 deg, R4 to 250 uA. They were withdrawn: `spec/spec.tcl` holds R2 <= 1.8 deg, R3 <= 2 deg,
R4 <= 200 uA, the brief's figures, and `tests/test_milestone.tcl` freezes them (a row whose brief
holds a figure has that figure as its limit and carries no reason). With the brief's limits these
rows miss, and stand on the unmet list (`spec/unmet.txt`) with their measured figures:
- **R2** at its full form mc50 (`make mc`, 50 tt_mm seeds, schematic, `cells/core/mc-report.md`):
  worst falling DNL 1.823 deg (seed 23) > 1.8 deg. CI's 5 seeds (mc1-5: 1.21 deg) and the
  extracted 5 seeds (pex-mc1-5: 1.29 deg) meet it.
- **R3** at mc50: worst falling quadrature error 2.134 deg (seed 10) > 2 deg. mc1-5 (1.41 deg) and
  pex-mc1-5 (1.52 deg) meet it.
- **R4** after extraction: 298.0 uA at pex-tt and 319.9 uA at pex-ff > 200 uA; at pex-ss no bias
  reaches 433 MHz. The schematic meets it at every corner (165.5-189.0 uA): the layout's wiring
  (about 13.6 fF a phase, `cells/core/README.md`, "What the wiring costs") is what misses, not
  the budget below, which assumed 3-4 fF.

The proposed revisions (withdrawn), and the analysis behind them - what meeting the brief's
limits costs:
- **R2, proposed 2.2 deg (1.22 x).** The row is the worst |DNL| of 20 gaps over every Monte
  Carlo sample: about 3.8 sigma at 50 samples. The falling-gap sigma is 0.48 deg, set mostly by
  the stage's minimum-length switch MNI (1/0.15, 23 mV sigma(Vt)); at a fixed topology sigma^2 x I
  is constant, so holding 1.8 deg over 50 samples costs about 25 % more current, which R4 cannot
  pay. Measured: 1.82 deg worst over 50 samples (one seed above 1.8), mean of the per-sample worst
  1.0 deg — better than the reference's one measured chip (-1.30 .. +1.50 deg). A longer MNI
  (the stage is ring5's too) would also slow ring5, whose G1 keeps only 9.6 % margin at pex-ss;
  not tried.
- **R3, proposed 2.5 deg (1.25 x).** An I/Q pair spans five gaps, so its error is the difference
  of two phases: the pair sigma is 0.61 deg at the switch sizes above, and 2 deg is 3.3 sigma: the
  5-seed CI misses about 1 run in 10, and 50 seeds about 2 in 3. L = 0.25 switches would add about
  2 fF of gate per node, about 30 uA. Measured: 2.13 deg worst over 50 samples.
- **R4, proposed 250 uA (1.25 x).** 200 uA is 12.8 fF switched per node at 1.8 V and 433 MHz
  (with the bias branches and the 10 uA reserved for the on-chip reference). The stage cell and the
  coupler area R2/R3 need take 10.3 fF on the schematic (core 160 uA at tt, 175 uA at ff), and
  extraction adds 17-26 % of a starved ring's current (measured on ring5): the extracted core would
  land at 220-240 uA (the layout measured 298 uA at pex-tt). The reference's own 180-nm core drew
  920 uW at 581 MHz, 381 uA at 433 MHz-equivalent.
- R1, R5, R6, C1 confirmed; S1 (jitter, stretch) is not estimated here.

## 1. Kit numbers

Every figure of this section is printed by one run: `env UDON_JOBS=2 make milestone-kit` (`tclsh
docs/milestone-1/kit.tcl build/milestone-kit`: at most two decks at a time, one thread a deck) at
commit 915301f, 2026-12-17 15:50 UTC, 1.7 min (its tables of section 1 the same, digit for digit,
as those of the run at b81add6, 15:28 UTC, one deck at a time). The tables below are its output. The
decks of the first version of this section were never committed; where this run disagrees with
the figures they gave by more than rounding, the old figure is named beside the new one.

**sigma(Vt), tt_mm.** The model draws `delvto` with sigma = 3.356 mV / sqrt(WL) x
(0.064/L + 0.992)(0.245/W + 0.965)(0.056/WL + 0.999) for the nfet and 5.856 mV / sqrt(WL) for the
pfet (`continuous/models_fet.spice`, `models_global.spice`; the script reads these coefficients
from the kit's files). For the 50-seed runs the 90 % interval of sigma is +-17 %.

| device (W/L um) | MNI n 1/0.15 | MNS n 2/1 | coupler n 0.84/0.35 | MPI p 2/0.15 | MPS p 4/1 | bias n 1/5 | bias p 2/5 | n 1/0.25 | p 2/0.25 | n 0.84/0.25 | n 0.84/0.15 | n 1.2/0.25 | n 0.6/0.35 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| model formula (mV) | 20.4 | 2.80 | 10.9 | 10.7 | 2.93 | 1.84 | 1.85 | 12.4 | 8.28 | 14.5 | 24.3 | 10.6 | 15.0 |
| 50 seeds, op `[vth]` (mV) | 22.6 | 2.62 | 10.8 | 10.5 | 3.04 | 1.78 | 1.74 | 14.7 | 10.4 | 14.7 | 27.0 | 12.5 | 14.1 |

The 50-seed row **disagrees with the first version's** from the fourth device on (it read 10.8,
3.26, 1.82, 2.20, 12.8, 7.84, 14.0, 22.8, 12.6, 18.8): the first three devices, the same in
both decks' first places, give the same figures, and a seed's draw for a device depends on its
place in the deck, which the uncommitted deck's order does not tell. Both rows are 50-sample
estimates of the formula's sigma; three of the new ones lie outside its 90 % interval (n 1/0.25
+19 %, p 2/0.25 +26 %, n 1.2/0.25 +18 %), and three of the old ones did (bias p 2/5 +19 %, n
1.2/0.25 +19 %, n 0.6/0.35 +26 %) - more than the one in ten such an interval leaves out; over 200
seeds (docs/core-v2.md's vt_sigma.tcl run, another bias point) n 1/0.25, 1.2/0.25 and 0.6/0.35 come
within 7 % of the formula (12.74, 9.88, 15.52 mV). The hand analysis below uses the formula row.

**Switched C per ring node** (op capacitances along the swing, Simpson over V = 0..1.8 V; the
gate-drain overlap counts twice between nodes that switch in opposite directions):

| part | fF | from |
|---|---|---|
| fanout MNI gate | 1.46 | cgg 0.67 + intrinsic Miller 0.05 + cgso 0.25 + 2 cgdo 0.49 |
| fanout MPI gate | 2.32 | cgg 1.75 + intrinsic Miller 0.14 + cgso 0.15 + 2 cgdo 0.29 |
| driver MNI drain | 0.99 | junction (capbd) 0.49 + 2 cgdo 0.49 |
| driver MPI drain | 1.14 | junction (capbd) 0.86 + 2 cgdo 0.29 |
| **stage devices** | **5.91** | the four above; check: ring5 at maximum tuning draws 101.1 uA at 1982 MHz (tt), 5.67 fF a node (I / (5 VDD f); ring5's datasheet run, `cells/ring5/README.md`) |
| 4 coupler S/D terminals | 1.85 | 4 x (junction 0.256 + cgdo 0.207), gate at 1.8 V |
| 2 coupler gates | 4.16 | 2 x 3.74 fC / 1.8 V: qg(gate up, S/D high) - qg(gate 0, S/D 0) 0.86 + channel formed while S/D fall 2.13 + overlap (cgso + cgdo) x 1.8 V 0.74 fC |
| couplers, charge method | 3.51 | one coupler driven by ideal phases with the core's edges (0 / 18 / 72 deg; 0-100 % fall 782 ps, rise 665 ps, i.e. 20-80 % 469 / 399 ps): 3.16 fC from the pull-ups a cycle (source 0.50, drain 0.46, gate 2.20 fC), 2 couplers a node |
| **couplers** | **3.5-6.0** | check: the core bench draws 161.2 uA (I core) at 434.9 MHz at tt (`make core`, `cells/core/README.md`) = 10.30 fF a node, couplers 10.30 - 5.91 = 4.39 |
| wiring (layout only) | 3-4 | in-ring 1.04 (ring5's sign-off, p1-p4: 1.033-1.086 fF) + inter-ring routing 20-30 um of m2 at ~0.08-0.1 fF/um (the kit's `libs.tech/magic/sky130A.tech`, metal2: 17.5 aF/um^2 area, 37.76 aF/um perimeter; read, not simulated) |

Within rounding of the first version's table (2.33, 1.15, 5.92: the same parts, rounded
before they were summed there). Its stage-devices check (four bare rings, 0.211 uA/MHz = 5.86 fF)
and the core copy's 160.5 uA came from decks that were never committed; they are replaced by
the committed benches' figures named in the table. The op capacitances behind these sums (Simpson
means over the swing, fF; the driver at V is the fanout at 1.8 - V, so the two share their means):

| device | cgg | abs(cgd) | cgso | cgdo | capbd |
|---|---|---|---|---|---|
| fanout MNI (gate V, drain 1.8 - V) | 0.668 | 0.053 | 0.246 | 0.246 | 0.493 |
| fanout MPI | 1.746 | 0.145 | 0.148 | 0.143 | 0.856 |
| coupler, S = D = V, gate 1.8 | 1.377 | 0.655 | 0.207 | 0.207 | 0.256 |
| coupler, S = D = V, gate 0 | 0.673 | 0.005 | 0.207 | 0.207 | 0.256 |
| coupler, gate V, S = D = 0 | 1.646 | 0.823 | 0.207 | 0.207 | 0.375 |

The internal nodes sp/sn add no supply charge: they refill only through their own starving
device and empty into the output node.

**Stage current at maximum tuning** (vbn = VDD, vbp = 0, input at the rail). In is the mean
pull-down current over out = 0.9..0.5 VDD, Ip the mean pull-up current over out = 0.1..0.5 VDD:

| corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| In / Ip (uA) | 176 / 74 | 98 / 49 | 304 / 113 | 191 / 65 | 161 / 83 |

(The first version read In 175, 97 and 190 uA at tt, ss and sf: 1 uA, 0.5-1 %, below this run,
which averages a DC sweep of 200 steps; the uncommitted deck held the output at fixed voltages,
0.1..0.9 VDD, by its appendix. The
figures of section 2 were worked out from the first version's; a 1 uA change of In moves R1's
hand estimate by about 0.2 %, and they are left as they were.)

**Stage delay sensitivity at 433 MHz.** A source in series with one gate of the middle stage of
a chain shifts that device's Vt by +-10/20 mV. The chain is driven by a 433 MHz pulse and loaded
like a core node (2 coupler gates + 4 coupler S/D, core.spice's 0.84/0.35 nfets). The bias
(60 uA into ring5's bench mirror) is set so that the delays are about T/10 (fall 254 ps, rise
208 ps): `d(td_fall)/dVt`: MNI 0.277, MNS 0.649 ps/mV; `d(td_rise)/dVt`: MPI 0.274, MPS 0.159,
MNI -0.058 ps/mV. For the switches this is 1 / (input slope) (3.6 mV/ps). The same chain
unloaded, at ring5's 433 MHz bias (18.77 uA), gives MNI 0.199, MNS 2.06, MPI 0.461, MPS 0.219
ps/mV (there the starving FETs run at a lower overdrive: vbn 0.806 V against 1.036 V).

| chain | vbn / vbp (V) | td fall / rise (ps) | d(td_fall)/dVt MNI / MNS / MPI / MPS (ps/mV) | d(td_rise)/dVt MNI / MNS / MPI / MPS (ps/mV) |
|---|---|---|---|---|
| loaded like a core node, 60 uA | 1.036 / 0.194 | 254.1 / 208.1 | 0.277 / 0.649 / -0.064 / -0.035 | -0.058 / -0.002 / 0.274 / 0.159 |
| unloaded, 18.77 uA | 0.806 / 0.378 | 260.8 / 206.8 | 0.199 / 2.061 / -0.188 / -0.132 | -0.205 / -0.192 / 0.461 / 0.219 |

**This run disagrees with the first version by up to 3 %**, more than rounding: it read fall
256 / rise 209 ps, MNI 0.285, MNS 0.655, MPI 0.278, MPS 0.157, MNI (rise) -0.06; unloaded MNI
0.205, MNS 2.12, MPI 0.475, MPS 0.227 ps/mV, vbn 0.80 / 1.03 V. Its deck was not committed, and
what it does not say (the shift of each device, +-10 or +-20 mV; the load FETs' diffusion) may
account for the difference. Section 2 worked with the first version's figures: with this run's,
sigma_td,fall is 5.9 ps instead of 6.1 (-3 %), and the R2 estimates built on it move by the same
-3 % or less; they are left as they were.

**Coupler conductance** at its node's falling edge: gate 1.8 V, S = D = 0.9 V gives gds = 45 uS
(at 0.45 V: 329 uS; the first version read 330).

## 2. Rows

The hand estimates below are arithmetic on section 1's figures (as the first version had them:
the changes of section 1's re-run move them by 3 % or less, said there). Their "checks" name the
owner's pre-measurements and a core copy, decks never committed and not re-run (the appendix); where
a committed bench measures the same quantity it is named beside them: ring5's datasheet
(`cells/ring5/README.md`), the core run of b81add6, `make mc`'s report (the table above).

**R4 (current).** `I = 20 C V f = 15.6 uA/fF x C` at 1.8 V and 433 MHz. (C = 5.92 fF is section
1's first version; its re-run gives 5.91.)
- Stage devices alone (C = 5.92 fF): 92 uA; the owner measured 91.
- With the couplers (C = 9.4-11.9 fF): 147-186 uA; the core copy draws 160.5.
- Bias branches: 2 x Ibias. The 1:10 mirror op at Ibias = 2.37 uA (433 MHz in the core copy)
  draws 4.7 uA (the core bench: 4.694 uA at Ibias 2.372 uA, tt).
- Total at tt: 162-201 uA with the reserve, 175 with the copy's core. This leaves 25 uA,
  i.e. 1.6 fF per node.
- ff: C V f scales with VDD, x1.10 at most; the owner's 1.2/0.25 data gave 1.06. Total about
  186-192 uA.
- After layout: +3-4 fF per node gives about 222-237 uA at tt.

**R1 (f at maximum tuning).** `f = 1/(2n td)`, `td = (C VDD/2)(1/In + 1/Ip)/2`.
- Check on ring5 (C = 5.92 fF): tt 1948 MHz against 1982 from the bench. The ratio bench/hand
  over the five corners is 0.92-1.11.
- Core with C = 10.3-11.9 fF: tt 966-1120, ss 671-778, ff 1390-1612, sf 900-1043, fs 1018-1180
  MHz. The core copy gives tt 1074, ss 673 (the core bench: 1073, 673.0).
- Worst corner (ss) is 68 % above 400 MHz. The extraction cost seen on ring5 (-24 %) leaves
  about 510 MHz at ss, still above the 433 MHz that R4 biases for.

**R2 (DNL).**
- Open loop (one stage, sigma(Vt) x the chain sensitivities): `sigma_td,fall = sqrt((0.285 x
  20.4)^2 + (0.655 x 2.80)^2) = 6.1 ps` and `sigma_td,rise = 3.2 ps`.
- A falling edge of p_k follows the driver's fall and the previous stage's rise: 6.9 ps, which
  at 0.156 deg/ps (T = 2309 ps) is 1.08 deg. An unlocked gap would be `sqrt(2) x 1.08 = 1.52 deg`.
- **Couplers:** 4 couplers (4 g_c = 178 uS) hold p_k to its neighbours. A delay error leaves the
  residual `A = tau_c / td`, with `tau_c = C / (4 g_c) = 10.3 fF / 178 uS = 58 ps` and
  `td = T/10 = 231 ps`, so A = 0.25 and the stage part is 0.38 deg.
- The couplers' own Vt adds 0.22 deg (below), in quadrature: **0.44 deg**.
- Check 1: the owner's 8 seeds give 0.47-0.49 deg (`make mc`, 50 seeds: 0.476).
- Check 2: the core copy, one device at a time shifted by +-10/20 mV, summed over the 20 circulant
  copies, `var(gap) = sum_type sigma_Vt^2 x sum_j (d gap_j / d Vt)^2`, gives **0.477 deg** (0.50
  with the MC sigmas): MNI 0.30, MPI 0.25, coupler XCU 0.16, XCD 0.15, MPS 0.13, MNS 0.11.
  Rising gaps come out at 1.29 deg; the owner measured ~1.2.
- In the same runs p0's own falling edge moves 0.061 ps/mV for MNI against 0.285 open loop, so
  A = 0.21. MNI at L = 0.25 (12.4 mV, same sensitivity) gives 0.41 here; the owner measured 0.38.
- **Worst case**, extreme values of |N(0,1)| over N independent samples (arithmetic, printed by
  section 1's run, part extreme, with the P(miss) figures below; the same figures as the first
  version, whose script was not committed):
  - N = 100 (20 gaps x 5 seeds): mean 2.75, median 2.70, 95 % 3.47.
  - N = 1000 (x 50 seeds): mean 3.44, median 3.39, 95 % 4.05.
  - This gives 1.30 deg (5 seeds) and 1.63 deg (50 seeds, 95 %: 1.94). 1.8 deg is 3.75 sigma:
    P(miss) is 1.8 % for the CI and 16 % for `make mc`.

**C1 (systematic DNL).**
- The schematic is circulant: every node carries 1 driver, 1 fanout, 4 coupler S/D and 2
  coupler gates. The core copy gives 0.000 deg.
- 0.8 fF added on p0 (the bench copy; ring5's p0 return carries 0.8 fF more than p1-p4) gives a
  worst gap of 1.07 deg, i.e. **1.3 deg/fF**. The unlocked rising edge of p0 delays p12's fall.
- So C1 = 0.3 deg allows about 0.2 fF of C imbalance between nodes, and ring5's p0 return
  cannot be tiled unchanged.
- Budget: 1.30 + 0.3 = 1.6 deg fits R2 at 5 seeds.

**R3 (quadrature).**
- `q_k = phi(k+5) - phi(k) - 90 = sum of gaps k..k+4`. If the phase errors were independent,
  sigma_q would equal sigma_gap (0.48). They are not: MNS/MPS move a whole stretch of phases, and
  the superposition above gives **sigma_q = 0.61 deg**.
- Check: the owner's mean over seeds of the worst of 20 pairs is ~1.3 deg (`make mc`'s report:
  1.286 over 50 seeds), and 0.61 x 2.17 (mean max over N = 20, section 1's kit run) = 1.32 deg.
- Worst case: 5 seeds 1.65 deg (median, P(miss 2 deg) 10 %); 50 seeds 2.07 deg (P(miss) 65 %).
  This treats the 20 pairs as independent, which is slightly pessimistic: the four pairs k, k+5,
  k+10, k+15 sum to zero.

**R5 (start-up).**
- Why an even m works: the nMOS TGPC does not invert, so m carries no parity constraint. Each
  ring (n = 5, odd) oscillates on its own. A coupler conducts only while its gate, the phase
  72 deg later (two stages on, 432 deg), is high, and in the 20-phase order that window is
  exactly its node's falling edge.
- Every 4 consecutive gaps sum to 72 deg, fixed by the rings. The couplers pull neighbours
  together, so equal 18-deg gaps between falling edges is the state they hold (the rising edges are not
  locked: `cells/core/README.md`, "Rising edges"). In a wrong-order state the coupler
  gates are high at the wrong times, so nothing sustains it.
- That last claim holds only as far as the simulations go. The rings also allow three other
  inter-ring modes: each ring's nodes are 216 deg apart and p_(k+4) follows p_k by 72 deg, so the
  step d between neighbouring phases satisfies 4d = 72 and 12d = 216 (mod 360), which gives 18,
  108, 198 or 288 deg. This analysis did not consider them, and its lock time below does not cover
  them (issue 22). A deliberate test copy with all 40 couplers at W 0.42 L 1 stays in the
  d = 288 mode (`cells/core/README.md`, "Start-up (R5)"). Today's core leaves every wrong-mode
  state that R5 runs, but slowly: 9.0-11.0 periods on the schematic, 3.4-5.0 extracted.
- Lock time: each falling edge leaves a fraction A = 0.25 of a gap error. From a 90-deg
  wrong-order error to R2's 1.8 deg takes `ln(50)/ln(4) = 2.8` cycles, plus ~1 for the rings to
  start: **3-5 cycles**. The owner measured 1.6-3.5 over 16 states (the core bench, 16 random
  states at tt: 1.64-2.92; the 24 states R5 ran before issue 22: 1.42-4.03). The wrong
  inter-ring modes fall outside this estimate: tt 2.02-9.42 periods, ss up to 10.98.
- Outside R5 (bias valid from t = 0): vbn carries 0.34 pF (20 MNS at 12.9 + 1.0 fF, two 1/5
  gates) and vbp carries 0.61 pF. At about 2.4 uA they charge in 125-370 ns, i.e. 50-160
  cycles. The on-chip reference must settle before the core is enabled.

**R6 (area).**
- Rings: ring5 is 9.34 x 13.295 um = 124.18 um^2 (stage pitch 1.85 um; its sign-off, `tclsh
  lib/signoff.tcl ring5 build/so5 -klayout` at b63e5a1, 2026-12-17, `cells/ring5/README.md`), so
  4 rings take 497 um^2. (The core's layout measures 1546 um^2: `cells/core/README.md`.)
- Couplers: 2 strips of 20 at a pitch of L + 0.29 = 0.64 um make 12.8 um x ~2.5 um each, 64 um^2.
- Routing channel: 20 phase tracks at 0.46 um over ~37 um, 340 um^2.
- Total 900 um^2, +30 % for bias lines, taps and spacing: **~1200 um^2**, 2.5 x inside
  3000. The binding layout constraint is wiring C (R4, C1), not area.

## Appendix: the decks (`docs/milestone-1/kit.tcl`, committed)

`make milestone-kit` (`tclsh docs/milestone-1/kit.tcl build/milestone-kit ?part ...?`) writes each
deck into the run folder and runs it there (`lib/sim.tcl`: `ngspice -n deck.spice </dev/null`,
`set num_threads=1`, at most `UDON_JOBS` at once), with `.lib
$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` and spec/'s conditions (tt, ss, ff, sf, fs;
mc1's section `tt_mm` for sigma). The stage is `cells/ring5/ring5.spice`'s, the coupler
`cells/core/core.spice`'s line XCU0. It prints section 1's tables and its run line (commit,
command, date, minutes) and exits 1, naming the figure, when one is not measured. Parts:

- sigma: one session, 13 devices at |Vgs| = |Vds| = 0.9 V (ad/as 0.29 W), `setseed` +
  `mc_source` + `op` for seeds 1-50, `[vth]` of each printed a seed; the sample sigma (n - 1).
  The formula row from the kit's coefficients (`models_global.spice`'s `sw_mm_vth0`,
  `models_fet.spice`'s nfet_01v8 factors), read by the script.
- imax: per corner, the stage with its input at the rail and its output held by a source,
  `dc` over 0..VDD in 200 steps, `meas dc avg` over out = 0.5..0.9 VDD (pull-down, input high)
  and 0.1..0.5 VDD (pull-up, input low).
- cap: five `op` decks (V = 0, 0.45, 0.9, 1.35, 1.8 V): fanout (gate V, drain 1.8 - V), driver
  (drain V, gate 1.8 - V), coupler with S = D = V at gate 1.8 V or 0, gate V with S = D = 0;
  `[cgg] [cgd] [cgso] [cgdo] [capbd] [qg]`; Simpson weights 1 4 2 4 1 / 12 (cgd by its magnitude
  at each point). The gate charge: `[qg]` at gate 1.8 V with S = D = 0 and with S = D = 1.8 V,
  against gate 0, S = D = 0.
- charge: the coupler between `pwl` trapezoids at 0 / 18 / 72 deg (T = 2309.5 ps, 0-100 % edges
  rise 665 / fall 782 ps, 50 % crossings half a period apart), six periods; `meas tran integ` of
  each source's current from its rise start to its next fall start in period 4.
- gds: `op`, gate 1.8 V, S = D = 0.9 V and 0.45 V, `[gds]`.
- sens: `.subckt stagedv ... dni=0 dns=0 dpi=0 dps=0`, ring5's stage with `Vni in gni {dni}`,
  `Vns vbn gns {dns}`, `Vpi gpi in {dpi}`, `Vps gps vbp {dps}` on the four gates. Nine chains a
  deck (nominal; MNI and MPI +-20 mV, MNS and MPS +-10 mV), `stage, stagedv, stage, stage`, fed by
  `pulse(0 1.8 1n 300p 300p 854.7p 2309.5p)`; loaded: every chain node carries 2 coupler gates
  and 2 x 2 coupler S/D terminals, 60 uA; unloaded: 18.77 uA; the bias from ring5's bench mirror
  (nfet diode 20/10, copy 20/10 into a pfet diode 40/10); `tran 1p 22n 0 2p`; `meas tran trig
  v(n1) val=0.9 rise=5 targ v(n2) val=0.9 fall=5` and the rising twin.

Not committed, and so not re-run: the core bench copy of section 2 (the 20 stages written out,
its shift runs of one device at a time - MNI/MPI +-20 mV, MNS/MPS +10 mV, XCU0/XCD0 +20 mV - the
0.8 fF on p0, its maximum-tuning runs) and the owner's pre-measurements (8 seeds a coupler size,
16 start states). Their figures in section 2 are the hand analysis's checks as they were
computed; where the committed benches measure the same quantity the section names them
(`make core`: f = 434.9 MHz, I core 161.2 uA at tt, maximum tuning tt 1073, ss 673.0 MHz;
`make mc`: falling-gap sigma 0.476 deg; `tests/test_core_faults.tcl`: the planted faults of
row C1).

- extreme (no deck): `math::special::erfc` (tcllib); `P(max_N |X| < x) = (1 - 2Q(x))^N`, median and
  95 % by bisection, the mean as the integral of `1 - (1 - 2Q(x))^N` (Simpson); N = 20, 100, 1000;
  R2's and R3's chance of a miss at the hand analysis's sigmas (0.48, 0.61 deg) and spec/'s limits.
