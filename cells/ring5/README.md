# ring5 — five current-starved inverters in a ring

The stage cell the 4 x 5 TGPC core will tile, closed into one ring of n = 5. Schematic
`ring5.spice`, layout generator `layout.tcl` (Magic Tcl), benches `bench/`.
Models: `libs.tech/combined/sky130.lib.spice` (continuous models).

## Pins

| cell | pins (in this order) |
|---|---|
| `stage` | `in out vbn vbp vdd vss` |
| `ring5` | `p0 p1 p2 p3 p4 vbn vbp vdd vss` — stage k drives p(k+1 mod 5) |

`vbn`/`vbp` gate the starving FETs: `vbn = vdd`, `vbp = 0` is maximum tuning; a mirror
(bench: `Ib` into a 20/10 nfet diode, copied to a 40/10 pfet diode) sets the nominal point.

## Devices (per stage, all nf = 1, ad/as/pd/ps given)

| name | device | W/L (um) | role | sigma(Vt), tt_mm: kit formula / 50 seeds (mV) |
|---|---|---|---|---|
| MPS | pfet_01v8 | 4 / 1 | starving, gate vbp | 2.93 / 3.04 |
| MPI | pfet_01v8 | 2 / 0.15 | switch | 10.7 / 10.5 |
| MNI | nfet_01v8 | 1 / 0.15 | switch | 20.4 / 22.6 |
| MNS | nfet_01v8 | 2 / 1 | starving, gate vbn | 2.80 / 2.62 |

sigma(Vt): `make milestone-kit` (`tclsh docs/milestone-1/kit.tcl build/milestone-kit`, its part
sigma: the kit's mismatch formula, and op `[vth]` over tt_mm seeds 1-50 at |Vgs| = |Vds| = 0.9 V)
at commit b81add6, 2026-12-17 15:28 UTC; docs/milestone-1.md prints its whole table. (This table
said ~3-4 mV for MPS and ~3.7 mV for MNS until then, from no run that can be named; the kit gives
2.6-3.1 mV for both.)

## Specification rows (spec/spec.tcl) and measured figures

Conditions (from `spec/spec.tcl`): tt 1.80 V 27 C; ss 1.62 V 100 C; ff 1.98 V -40 C; sf, fs
1.80 V 27 C; mc1-5 = tt_mm local mismatch seeds 1-5; pex-* = R+C extracted netlist at tt, ss,
ff. Nominal bias: 18.77 uA into the bench mirror (433.2 MHz at tt on the schematic). Every
figure is read after T0 = 100 ns, when the mirror has settled: the nominal frequency of the
window's second half differs from its first half by 0.012 % at most (`drift_nom_pct`; a
window starting at 9 ns, as before, read 0.7 % high). Every figure of this section (the tables,
the notes and the two-method table below) as printed by `env UDON_JOBS=1 tclsh lib/datasheet.tcl
build/ds --only ring5` at commit b63e5a1, 2026-12-17 15:18 UTC (1 worker, 10.9 min; the ring5
block of `make datasheet`): the same figures as `make datasheet` had printed on 2026-12-16.
G8's term for G3 (below) was added after that run; `env UDON_JOBS=2 tclsh lib/datasheet.tcl
build/ds --only ring5` at commit 53c790b, 2026-12-18 15:07 UTC (2 workers, 3.9 min) printed
every figure of the two tables again unchanged, G8's worst still 0.011 % (fs/max), and the new
term's worst 0.0034 % (sf/nom).

| row | what | limit | worst measured (condition) |
|---|---|---|---|
| G1 | frequency at maximum tuning | >= 866 MHz | 948.9 MHz (pex-ss); schematic 1251 MHz (ss) |
| G2 | equation (1) error: abs(T - 2n x delay) / T | <= 10 % | 8.0 % (pex-ff/nom); schematic 7.5 % (mc3/max) |
| G3 | supply current scaled to 433 MHz | <= 50 uA | 38.2 uA (pex-ff); schematic 31.6 uA (ff) |
| G4 | frequency sigma/mean over mismatch | <= 2 % | 0.855 % (mc/nom); 0.699 % (mc/max) |
| G5 | edge counter vs meas (frequency) | <= 0.5 % | 0.037 % (tt/max) |
| G6 | DRC errors (Magic full; KLayout) | <= 0 errors | 0; 0 |
| G7 | LVS (0 = unique match, no property errors, pins equal) | <= 0 errors | 0 (9 pins) |
| G8 | supply current: charge integral (Tcl) vs meas avg; at nominal bias also G3's current at 433 MHz | <= 1 % | 0.011 % (fs/max) |
| G9 | stage delay: waveform (Tcl) vs meas, worse of rise/fall | <= 2 % | 0.0003 % (mc4/nom) |

Figures per condition (ngspice meas; td = one stage's delay in the chain, rise = output rising,
fall = output falling; eq. (1) uses their mean):

| cond | f max (MHz) | f nom (MHz) | I max (uA) | I nom (uA) | I @433 MHz (uA) | td max rise / fall (ps) | td nom rise / fall (ps) | eq. (1) error max / nom (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 1982 | 433.2 | 101.1 | 25.51 | 25.50 | 54.5 / 49.8 | 180.5 / 293.1 | 3.4 / 2.6 |
| ss | 1251 | 453.0 | 59.6 | 22.84 | 21.82 | 79.1 / 85.7 | 178.4 / 278.4 | 3.1 / 3.5 |
| ff | 3056 | 384.2 | 166.6 | 28.00 | 31.55 | 38.1 / 29.5 | 191.0 / 340.8 | 3.4 / 2.2 |
| sf | 2013 | 400.2 | 99.4 | 23.70 | 25.64 | 60.2 / 42.7 | 229.4 / 269.6 | 3.5 / 0.2 |
| fs | 1912 | 475.7 | 100.7 | 27.21 | 24.77 | 49.7 / 58.1 | 132.4 / 315.5 | 3.1 / 6.5 |
| mc1-5 | 1955-1994 | 430.8-439.1 | 99.8-101.7 | 25.42-25.98 | 25.37-25.62 | 53.5-54.5 / 47.8-55.0 | 172.2-180.2 / 285.8-302.3 | 0.4-7.5 / 0.4-3.5 |
| pex-tt | 1466 | 345.4 | 93.5 | 25.01 | 31.35 | 69.9 / 61.9 | 212.2 / 321.9 | 3.4 / 7.7 |
| pex-ss | 948.9 | 351.5 | 56.2 | 22.01 | 27.12 | 98.8 / 103.8 | 213.4 / 319.2 | 3.9 / 6.4 |
| pex-ff | 2200 | 318.0 | 151.0 | 28.08 | 38.23 | 50.2 / 37.9 | 220.1 / 358.5 | 3.1 / 8.0 |

At nominal bias the stage's output falls ~60 % slower than it rises at tt (293 vs 181 ps): the
nfet starving device (2/1) at vbn ~0.80 V sinks less than the pfet (4/1) sources at vbp. At
maximum tuning the two are within 10 %.

### Every figure by two methods

Each bench deck measures each figure twice, and three spec rows judge the pairs at every
condition and both biases (26 keys each):

| figure | method 1 | method 2 | worst disagreement (spec row, limit) |
|---|---|---|---|
| frequency, max and nominal | ngspice `meas` (trig/targ over 16 periods after T0) | XSPICE `adc_bridge` + `d_cosim`/Icarus edge counter (`hdl/edgecount.v`, the same 16 periods), its window checked against the waveform's crossings | 0.037 % (G5, 0.5 %) |
| supply current | `meas avg` over the window | charge: `lib/wave.tcl` integrates the saved supply current over the same whole periods, / time | 0.011 % (G8, 1 %) |
| G3's current at 433 MHz (nominal bias) | `meas avg` x 433 MHz / the `meas` frequency | the charge of one period (the same whole periods' charge / 16) x R4's 433 MHz: no `meas` figure enters it | 0.0034 % (G8, 1 %; the key keeps the worse of its two terms) |
| stage delay, rise and fall apart | `meas` trig/targ | `lib/wave.tcl`: the first input edge after T0 and the first output edge after it, from the saved waveforms | 0.0003 % (G9, 2 %) |
| G4 sigma/mean | from the meas frequencies | from the counter frequencies | 1.7 % (max: 0.699 against 0.711 %), 0.16 % (nom: 0.8547 against 0.8561 %) of sigma (the datasheet's cross-check lines `G4 mc/max`, `G4 mc/nom`) |

`tests/test_crosscheck.tcl` feeds the same readers waveforms whose answers are known and
checks that each pair FAILS when a figure is off by 2x, off by just over the row's limit, rise
and fall are swapped, the counter's window is one edge late or counts one edge more, or a
falling edge is read as the rising one. It also runs G3 on rings far from 433 MHz: a known
waveform at 916 MHz, and issue 31's lab 1 hand-in (`tests/fixtures/c-g3-scaling/`, the ring with
starving FETs 6/1 and 3/1, 761-1094 MHz at nominal bias) at tt ss ff sf fs against the case's
known answers; the case's scaling inverted, applied to a copy, must fail there.

Plots (tt, from the bench; every condition's run folder has its own; the two committed files are
byte for byte the tt plots of the datasheet run named above, first committed by e9120fb):
`plots/ring_nominal_tt.svg` (the five ring nodes at nominal bias) and `plots/ring_max_tt.svg`
(maximum tuning).

![ring5 at tt, nominal bias](plots/ring_nominal_tt.svg)

Notes:
- Equation (1) holds within 3.5 % at max tuning at the five schematic corners (3.1-3.5 %; the
  mismatch seeds reach 7.5 %, mc3, and the extracted corners 3.9 %) when the stage delay is
  measured with the stage driven by a ring of the same cell (ring-like edges at the ring's
  rate). A first bench version, never committed (before 14489ee, 2026-12-16), measured it with a
  slow full-swing pulse input instead (4 ns half period) and found the nominal-bias delay
  over-predicting T by far: in a starved ring the nodes never settle between edges. Its
  figures named no run that can be repeated and are withdrawn here; no committed bench drives
  the stage from a slow pulse (lab 1's handout asks the student to try it).
- Extraction costs 24-28 % of f max and 17-22 % of f nom; wiring between stages (li hops,
  p0 return) is not in the stage-alone extraction used by the delay chains, which is why
  the extracted nominal eq. (1) error rises to 6.4-8.0 %.
- The nominal frequency moves with corner at a fixed bias current (384-476 MHz): bias and
  tuning are lab 3.

## Layout

Source: `cells/ring5/layout.tcl` (Magic Tcl, sky130A). It draws cell `stage`
(4 FETs from the kit generators `sky130_fd_pr__pfet_01v8` / `nfet_01v8`,
nf=1, no guard ring, no generator gate contacts) and cell `ring5` (5 stages
side by side, abutted, pitch 1.850 um). Device W/L are the table
`ring5lay::size` at the top of the script (`W_PS L_PS W_PI L_PI W_NI L_NI
W_NS L_NS`), equal to `ring5.spice`; `ring5lay::plan` computes the stage's
floor plan from them without drawing (a session that edits built cells uses
it). The generator has no fault switch.

The stage is one column. Bottom to top:

- vss rail (metal1) over a p-tap strip; vbn bus (metal2) above it;
- MNS (2/1, gate vbn), its gate contact (licon, mcon, via1) down on the vbn bus;
- MNI (1/0.15), then the channel, then MPI (2/0.15);
- MPS (4/1, gate vbp), its gate contact up on the vbp bus (metal2);
- n-tap strip in the n-well, vdd rail (metal1).

The left S/D stripes of all four FETs line up, so `sn` (MNS-MNI) and `sp`
(MPI-MPS) are straight li+m1 lines. The right stripes of MNS/MPS are the
sources, strapped in m1 to the rails. The channel holds the ring node wiring,
in poly and li only:

- `in` is one poly line from the MNI gate to the MPI gate, with a poly
  contact (li pad) to the left of the line;
- `out` is an li line from the MNI drain stripe to the MPI drain stripe. The
  drain stripes of MNI/MPI are bare li (no m1), which lowers their
  drain-to-source coupling;
- in `ring5`, an li hop on one track joins out(k) to in(k+1) (1.6 um per
  hop). The p0 return, out(4) to in(0), runs in metal2 above the hop track,
  with mcon+via1 stacks at both ends.

Ports: stage `in out vbn vbp vdd vss`; ring5 `p0 p1 p2 p3 p4 vbn vbp vdd vss`
(set with `port make <index>`). The extracted subckts use these same orders.

Measured with `env UDON_JOBS=1 tclsh lib/signoff.tcl ring5 build/so5 -klayout`
at commit b63e5a1, 2026-12-17 15:18 UTC (Magic 8.3.629, Netgen 1.5.321, ngspice 45,
combined sky130 lib, max tuning vbn=vdd, vbp=0; tt = 1.8 V 27 C, ss = 1.62 V 100 C).
Run time 89.7 s (six transients, one at a time); every figure of the table is the
same as this README has printed since this layout landed (6480182, 2026-12-16, when
the run took 91 s with three transients at a time):

| item | value |
|---|---|
| stage cell | pitch 1.850 um (drawn bbox 1.940 with well overhang) x 13.295 um |
| ring5 cell | 9.340 x 13.295 um = 124.18 um^2 |
| DRC, Magic `drc(full)` | 0 errors (ring5, whole hierarchy; stage alone also 0) |
| DRC, KLayout sky130A_mr.drc (second opinion) | 0 items |
| LVS, netgen vs `ring5.spice` | pass: unique match, no property errors, 9 pins equal |
| PEX netlist `ring5_pex.spice` (run folder) | subckt ring5: 20 FETs, 161 R, 107 C; subckt stage: 4 FETs, 17 R, 28 C |
| extracted C per ring node (C-only extraction, all caps on the node) | p0 1.851, p1 1.086, p2 1.041, p3 1.040, p4 1.033 fF; stage alone: in 0.379, out 0.528 fF |
| ring frequency, tt | schematic 1.983 GHz; extracted C-only 1.562 GHz; extracted R+C 1.466 GHz |
| ring frequency, ss | schematic 1.252 GHz; extracted C-only 0.989 GHz; extracted R+C 0.949 GHz |
| stage delay in a chain, R+C (mean of both edges) | tt 66.2 ps, ss 101.7 ps (schematic 52.4 / 82.7 ps) |

The benches' own deck (`bench/ring5_tran.spice.in`, which also instantiates
`stage` in its delay chains) loads this `ring5_pex.spice` and gave f_max =
1466 MHz (pex-tt), 948.9 MHz (pex-ss), 2200 MHz (pex-ff) in the datasheet run
above (b63e5a1, `--only ring5`). (Figures for the extracted netlist at sf and fs,
1481.7 and 1423.5 MHz, stood here from a run that no committed command repeats -
the benches run the extracted netlist at tt, ss and ff only - and are withdrawn.)

Before this layout (first version: two-column stage 3.510 x 9.660 um,
ring5 169.53 um^2, m2 out lines, m1 on every S/D stripe, a 15 um m3 p0
return), its sign-off (`tclsh lib/signoff.tcl build/so-old-ring5 -nosim
-klayout`, run in an export of commit 4e84b80, `git archive 4e84b80`,
2026-12-17 15:47 UTC) measured: 17.550 x 9.660 um, DRC 0, LVS unique match,
150 R / 98 C; per-node C p0 4.331, p1 2.446, p2 2.448, p3 2.448, p4 2.437 fF
(stage alone: in 0.598, out 1.190 fF). Its extracted R+C ring ran at
1.122 GHz (tt) and 0.726 GHz (ss), below the 866 MHz of spec row G1: the
figures of that commit's sign-off with transients, as the messages of
4bf3b56 and cfe8194 record them (2026-12-16; not re-run here: that version of
the sign-off starts three transients at once). Most of the extra capacitance
was the p0 return (p0 carries 1.9 fF more than p1-p4, part of it over the
vbn/vbp gate straps), the m1 over the S/D stripes (MPI drain to source
0.34 fF: `out` to the stage's sp node, 0.337 fF in `stage_flat_c.spice` of
the same run), the m2 out line and the 3.5 um stage pitch of every hop.

How the PEX netlist is built: each of the two cells (ring5 and stage) is
flattened and extracted twice in Magic. The devices and the resistors come
from `extresist`. The capacitors come from the plain C extraction
(`cthresh 0`) and are attached to the root node of each net's resistor
network. The netlist is put together this way because Magic's extresist
output counts coupling capacitance twice (Magic issue #550). It adds each
coupling capacitor to the substrate capacitance of both nodes and still
writes the coupling capacitor. Used directly, that netlist ran slower at tt
than the one built here (a run on 2026-12-16 whose deck was not committed;
its figures, which stood here, are withdrawn: no committed command simulates
extresist's netlist as it comes). Device lines keep the kit model names, so
`.lib .../combined/sky130.lib.spice tt` simulates the netlist directly. The sign-off checks that both subckts have
the port order of `ring5.spice`; its transients instantiate `ring5` and a
chain of three `stage` cells from the same file. The extraction's resistances are held
against a known answer in CI (the kit's sheet resistances, on straight wires of the test block
`tests/cases/layout_blocks/rwire`); ring5's own nets are not (`cells/core/README.md`, "Extracted
resistances").

The extracted ring is still 26 % slower than the schematic at tt (24 % at
ss). C-only loses 21 %; the resistors lose another 6 % (the sign-off run
above: 1.983, 1.562 and 1.466 GHz at tt; 1.252, 0.989, 0.949 at ss). That
the resistors' share sits mostly in the starved series path (sp/sn lines),
and that the m1 on the sp/sn lines won part of it back, was measured on an
uncommitted intermediate version of this layout (2026-12-16; the sp/sn
resistors set to zero in its R+C netlist); those figures named no run that
can be repeated and are withdrawn.

Fault tests: `tclsh tests/test_layout_faults.tcl` checks that the clean
layout passes. Each `tests/cases/fault_*_layout*.tcl` is then applied to a
COPY (tests/faultcase.tcl: cells/ copied into the case's run folder, the
case's text patch applied to the copy, the copy built, the case's Magic edit
run on the built cells) and the named check must catch it:

- W_NS 2->1 (a patch of the copied generator's size table): LVS property
  error, even though netgen's last line says "match uniquely";
- poly cut between the MNI gate and the in poly contact (an edit): LVS fail;
- li short between ring nodes p1 and p2 (in pad to out line of XS1; an edit):
  LVS fail;
- metal1 0.10 um from the rail (an edit): DRC met1.2;
- h-l, rules only Magic's drc(full) has, drawn beside the cell by
  `tests/cases/full_only_island.tcl`:
  - h, an empty n-well: nwell.4;
  - i, an N-diffusion 5 nm past a P-tap's latch-up reach: LU.2;
  - k, a P-diffusion 5 nm past an N-tap's reach in one n-well: LU.3;
  - Magic's drc(fast) must count 0 on each of h, i and k;
  - j and l, the same at the reach, must pass Magic drc(full) and KLayout (not bugs).
  `cells/core/README.md` ("Layout faults") says why, and what `layout::drc` reads back.

LVS damages (`tests/cases/lvs_ring5.tcl`, on copies of the clean reference's
LVS netlists, netgen alone; tolerance 0.01 read from the kit's netgen setup
file): XMNS W 2 -> 2.021 and XMPS L 1 -> 1.0105 (just past) fail with
netgen's property errors ("delta=1.04%, cutoff=1%"); 2.019 and 1.0095 (just
inside) pass; p0/p1 swapped in the schematic's `.subckt ring5` line fail by
the port order alone (netgen pairs pins by name and matches); the port labels
p0/p1 swapped in the layout fail (port order, and netgen: "Netlists do not
match").
