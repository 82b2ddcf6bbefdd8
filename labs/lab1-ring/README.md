# Lab 1 — a single starved ring and equation (1)

## Goal
Design the stage cell the 4 x 5 TGPC oscillator is tiled from — a current-starved inverter —
close five of them into a ring (`ring5`), and check equation (1) of the transfer-gate coupler paper
("A Low-Power Multi-Phase Oscillator with Transfer Gate Phase Coupler Enabling Even-Numbered Phase Output", Sect. 2.1),
`2n x delay = T`, against simulation over process corners and local mismatch.

## What you hand in
One SPICE file (start from `skeleton/ring5.spice`) that defines, with these pin orders:

    .subckt stage in out vbn vbp vdd vss
    .subckt ring5 p0 p1 p2 p3 p4 vbn vbp vdd vss     (stage k drives p(k+1 mod 5))

The file name is yours (spaces are fine). The grader never runs your file: it reads it, checks it
and simulates a checked copy (`student.spice` in the run folder). A file that breaks a rule below
scores 0 with a one-line reason that names the line, for example

    grade: ERROR: ring5.spice:14: ring5 holds 3 stage instances, needs 5
    SCORE 0 / 100

What a hand-in may hold:
- comments (`*` lines; `;`, `//` and ` $ ` inline), continuation lines (`+`), `.subckt` / `.ends`,
  `.param name=value` (numbers, or expressions of your own params with `+ - * / ( )` and
  `sqrt min max abs`), and a final `.end`;
- inside a subckt, only X instances: of `sky130_fd_pr__nfet_01v8` / `sky130_fd_pr__pfet_01v8`
  (four nodes d g s b; W, L, nf, ad, as, pd, ps each given and positive; nrd nrs sa sb sd mult m
  allowed; L 0.15-20.2 um and W per finger 0.42-1010 um, the kit's model range), or of your own
  subckts (no parameters on them, no recursion);
- `ring5` holds exactly five `stage` instances closing the ring, bias and supply pins passed
  straight through.

Refused: any other element (R, C, L, V, I, B, E, F, G, H, S, W, M, A, ...), anything but comments,
`.param` and `.end` outside a subckt, `.control`, `.include`, `.lib`, `.model`, `.option`,
`.global`, `.func`, `.ic`, `.nodeset`, `.temp`, analyses and outputs, parameters that name a kit
switch (`MC_MM_SWITCH`, `mismatch_factor`, ...) or start with `sky130_` / `sw_`, subckts named
`sky130*`, nodes `0` / `gnd` inside a subckt, and files over 64 KiB, 2,000 lines, 1,000
characters a line, 64 instances a subckt or 200 FETs in `ring5`.

## Steps
1. Size the starving FETs. Their gate-referred mismatch sets how far the five stages' delays
   (and later the four rings' frequencies) scatter. The kit's mismatch model gives sigma(Vt)
   about 56 mV for a 0.42/0.15 nfet, 20 mV at 1/0.15, 2.9 mV at 2/1 (56.1 / 20.3 / 2.93 mV over
   200 seeds: `tclsh cells/core2/bench/vt_sigma.tcl build/vts 200` at commit 6489b70, 2026-12-17
   16:00 UTC; the model's formula gives 20.4 mV at 1/0.15 and 2.80 mV at 2/1:
   `env UDON_JOBS=2 make milestone-kit` at commit 6489b70, 2026-12-17 16:01 UTC). Long L is
   cheap here: the starving FETs do not load the ring nodes.
2. Size the switch FETs: they and the next stage's gate load set the delay at maximum tuning.
3. Simulate: `tclsh labs/lab1-ring/grade.tcl my_ring5.spice` runs the benches of
   `bench/ring5_tran.spice.in` — read it: ring A at maximum tuning (vbn = VDD, vbp = 0),
   ring B biased from a current mirror, and two delay chains in which one stage is driven by a
   ring of the same cell and loaded by one stage. Every figure is read after 100 ns, when the
   bench mirror has settled, over 16 periods: a ring must complete them by 170 ns, i.e. run at
   about 243 MHz or faster, at nominal bias too (the reference runs at 433 MHz there); a
   slower ring's condition scores 0 with the reason "ran too slow for the window".
4. Equation (1): compare T with 2n x (tpLH + tpHL)/2. The grader reports the rise (output
   rising) and fall delays apart: at nominal bias they differ by ~60 % in the reference. Explain
   in your report why a stage's delay measured with a slow, full-swing input does NOT satisfy
   equation (1) in a starved ring at 433 MHz (try it: drive the chain from a pulse source with
   4 ns half period).

## How you are graded (100 points)
<!-- provenance: none, the specification's limits and points; 433 MHz is G3's scaling condition, not a measurement -->
| row | what | limit | points |
|---|---|---|---|
| G1 | frequency at maximum tuning | >= 866 MHz | 25 |
| G2 | equation (1) error, max tuning and nominal bias | <= 10 % | 25 |
| G3 | supply current at nominal bias, scaled to 433 MHz | <= 50 uA | 25 |
| G4 | frequency sigma/mean over 5 mismatch seeds | <= 2 % | 25 |

Limits come from `spec/spec.tcl` (a test checks this table against it). Conditions: tt 1.80 V
27 C, ss 1.62 V 100 C, ff 1.98 V -40 C, sf and fs 1.80 V 27 C, and tt_mm seeds 1-5 (mc1-mc5).

**Partial credit.** A row's points are split evenly over its conditions: G1 and G3 over the 10
conditions (2.5 points each), G2 over the 10 conditions x {max, nom} (1.25 each), G4 over
{max, nom} (12.5 each). A ring that fails only at ss keeps the rest.

**A figure counts only when a second method confirms it.** Every figure is measured twice: the
frequency by ngspice `meas` and by an XSPICE edge counter (spec row G5, within 0.5 %), the supply
current by `meas avg` and by integrating the supply's charge over whole periods (G8, 1 %), G3's
current at 433 MHz as `meas avg` x 433 MHz / f and as the charge of one period x 433 MHz (also
G8, 1 %: neither method uses the other's figures, so a scaling that divides where it should
multiply fails on any ring away from 433 MHz), the stage delays by `meas` and by reading the
waveforms in Tcl (G9, 2 %). A condition where a
cross-check fails earns none of its shares (a ring that double-toggles or glitches is not
graded on a figure nobody can trust); for G4, all five seeds must be confirmed.

**Bounded runs.** Each bench deck may take at most 100,000 time points (the reference needs
~34,000). A deck that needs more stops and its condition scores 0 with the reason "did not
converge / too slow"; the other conditions are still graded.

## What you get back
In the run folder (default `build/grade/lab1`, or the second argument; it must not be your own
folder): `results.json` (Gradescope's autograder format: score, one test per row with its
points and a line per condition), `report.md` (the table, every condition's verdict and reason,
the cross-checks, the plots) and the plots `bench/tt/ring_nominal.svg`,
`bench/tt/ring_max.svg` (every condition's folder has its own). The terminal shows the table and
the reasons. Exit status: 0 full marks, 1 below, 2 refused. The same file gives the same
results.json, byte for byte.

## Reference
`REFERENCE` points at the reference netlist (`cells/ring5/ring5.spice`); its datasheet is
`cells/ring5/README.md`. The reference's figures quoted above (433.2 MHz at nominal bias, rise
180.5 ps and fall 293.1 ps there, at tt; 34,011 time points in every deck) are from
`env UDON_JOBS=2 tclsh labs/lab1-ring/grade.tcl cells/ring5/ring5.spice build/g1` at commit
2cedaca, 2026-12-17 16:10 UTC (100 / 100, 4.5 min).

## The ring and the core
Your stage is the cell the core is tiled from, and the reference ring keeps today's core's stage:
MPS pfet 4/1, MPI pfet 2/0.15, MNI nfet 1/0.15, MNS nfet 2/1 (`cells/ring5/ring5.spice`).

The core v2 design (`cells/core2/core2.spice`, docs/core-v2.md) uses the same stage with the same
four FETs in the same places, at other sizes: MPS 6/1, MPI 1.8/0.15, MNI 1/0.25, MNS 3/1.

The reasons for the new sizes are lab 2's matter:
- In a starved ring, a switch's threshold offset shifts its edge by about offset / slew, and the
  slew at 433 MHz is fixed. So the core's phase errors come mostly from the switches, MNI first.
  The kit's short, narrow nFETs match worst per unit of gate area.
- Every femtofarad on a phase net costs ~17 uA at ff across the 20 phases.

Equation (1) holds for either stage. Lab 1 grades your ring against this lab's rows (G1-G9), not
against the core's.
