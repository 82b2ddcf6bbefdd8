# udon-rings

A graded lab set for a mixed-signal class on SKY130 (1.8 V, `sky130_fd_pr__nfet_01v8` /
`pfet_01v8` only), built around one circuit: the multi-phase ring oscillator with nMOS
transfer-gate phase couplers (TGPC) of the transfer-gate coupler paper, "A Low-Power Multi-Phase Oscillator with Transfer Gate Phase Coupler Enabling Even-Numbered Phase Output" (Konishi et al.; Sect. 2.3, Fig. 4 and 6) — m = 4 coupled chains of
n = 5 current-starved inverters, 20 phases whose falling edges are 18 degrees apart, I/Q included
(the edge the nMOS couplers lock, and the edge spec rows R2 and R3 judge). The rising edges are not
locked: over the 50 seeds of `make mc` (`cells/core/mc-report.md`, run at commit 8f2de64, 2026-12-18, the same figures as at 7ff6a9b, b168d80 and b9562c6; CI runs the 50 seeds again and fails unless the report is what that run writes)
the worst rising DNL is 3.666 deg and the worst rising quadrature error 4.104 deg, past the
specification's limits of 1.8 and 2 deg (met on 8 and 12 of the 50 seeds). A user who times by the
rising edge gets 18 degrees on average only; the core's datasheet (`cells/core/README.md`, "Rising
edges") gives the figures of every seed group and says why.

Each lab ships a reference design, a student skeleton and an automatic grader (Tcl driving
ngspice control scripts, Magic and Netgen). Every block carries a datasheet and is checked
against ONE specification table (`spec/spec.tcl`) over corners and mismatch, in DRC and LVS,
and again after extraction; every limit the brief gives is the specification's limit, as written.
What is not met or not built yet is in ONE list, `spec/unmet.txt`, printed on every run: every
binding row that misses, every stretch row not measured, and every part of the brief (block, lab,
XSPICE readout, planted fault; `spec::part` in `spec/spec.tcl` names the files that make it
built) not built yet. A listed entry that is met or built fails CI until it is removed; no
release while the list holds an entry.

## On a fresh machine

The machine must carry (the `chip` machine does; these are not Debian's versions and nothing
installs them): on PATH ngspice 45 or newer with XSPICE whose `d_cosim` runs Icarus models
through `ivlng`, Magic 8.3, Netgen 1.5, KLayout with its Python module (`klayout.db`,
`klayout.lay` in `$PYTHON_EXE`, else `python3`) and Icarus Verilog (`iverilog`); and the kit
`$PDK_ROOT/$PDK` (`PDK` defaults to `sky130A`) with `libs.tech/combined/sky130.lib.spice`,
`libs.tech/magic/$PDK.magicrc`, `libs.tech/netgen/${PDK}_setup.tcl`,
`libs.tech/klayout/drc/${PDK}_mr.drc` and `libs.tech/klayout/tech/$PDK.lyp`.

`bash .ci/run` (what CI runs) installs from Debian, with `apt-get update` and
`apt-get install --no-install-recommends` (as root, else through `sudo`; without either it
only checks they are there), `tcl` (tclsh 8.6), `tcllib` (json), `make`, `git` (release tags:
without it the spec table is not judged), `coreutils` (`env -C`) and `libxml2-utils` (`xmllint`:
the plot test reads every SVG with it and fails without it); then checks each carried tool and prints its version line (a missing
one is a one-line error, exit 1), checks that ngspice runs a one-gate Icarus model through
`d_cosim`/`ivlng`, checks the kit's files, and runs `make test` with `HOME` an empty folder.
No run depends on `HOME`: Magic (given the kit's rc file), Netgen, KLayout and its Python run
with `HOME` an empty folder of their run folder, ngspice with `-n` (no `.spiceinit`; it only looks for
`~/.terminfo` and its readline `~/.ngspice_history`), and `.ci/run` gives `make test` an empty
`HOME` besides.

    make grade     # main job: grade the reference labs, print the datasheet and spec table
    make test      # the tests (what CI runs)

`make test` took 57.2 min on 2 cores, the whole `.ci/run` 57.3 min (`taskset -c 0,1 bash .ci/run` on a
fresh clone of commit 5d078e9 with an empty HOME, 2026-12-17 12:50-13:47 UTC, no other run on the
machine, rc 0, 17 tests passed): the datasheet step 38.0 min (ring5 6.6, the core 20.5, core v2 10.9),
the lab 1 grader test 13.8 min, the core's planted faults 2.3 min, the layout faults and LVS damage
cases 1.0 min, the rest ~2 min. That leaves under 3 minutes of CI's 60. Before issue 14 (commit
09c5cdd, same command, same day) it took 36.4 min: the datasheet step 20.3 min (ring5 5.3, the core
14.9), the grader test 12.0. Issue 14 added core v2's block and two start states at every R5
condition. Ring5's block and the grader test, which it did not change, also took longer: 6.6 and 13.8
min against 5.3 and 12.0. The machine's speed varies between runs, and the 3 minutes left are within
that variation. The same machine ran 25a0d2b in 61.5 min on a day it ran ~1.6-2x slower (the kit's `.lib`
loaded in 8.2 s, ~5 s in `../shared/notes/toolchain.md`).
Issue 22 added six wrong inter-ring mode start states at every R5 condition (the core and core v2)
and the weak-coupler copy to the core's planted faults. The same command on a fresh clone of commit
173eb8c (2026-12-18 03:36-04:31 UTC, rc 0, 23 tests passed) took 54.8 min: the datasheet step 38.1
min (ring5 4.1, the core 20.9, core v2 13.0), the planted faults 2.7 min, the grader test 10.8 min.
The run of d5c3242 just before it (02:45-03:33 UTC, the same day) took 47.9 min: the datasheet step
34.7 min (the core 17.7, core v2 12.3), the planted faults 1.3 min, the grader test 8.7 min. Other
runs shared the machine during the 173eb8c run: the grader test, which issue 22 did not change, took
10.8 min against 8.7. A second clean-clone run with the same benches, at 77d056e (04:33-05:31 UTC,
nothing else on the machine, rc 0, 23 passed), took 58.5 min: the datasheet step 43.5 min (ring5
4.2, the core 24.2, core v2 15.1), the planted faults 2.6 min, the grader test 9.2 min. To leave CI
some margin, R5 at tt then went from 16 random start states to 8 (`cells/core/README.md`,
"Start-up (R5)"), 16 start-up decks fewer in all.
Issue 30 added ~18 s to the conditions test (its known-answer ngspice runs and the applied
conditions' reader). Two clean-clone runs of the same command on 2026-12-18 differ by the machine's
speed alone. a60517c (11:33-12:37 UTC, rc 0, 23 passed) took 63.8 min, past CI's 60: datasheet step
45.6 min (ring5 5.3, the core 25.8, core v2 14.5), planted faults 3.1, grader test 11.3. The kit's
`.lib` loaded in 6.4-7.3 s that hour, against ~5. b754278, whose change from a60517c is the test's
reading of ngspice's output, ran 12:41-13:39 UTC (rc 0, 23 passed) and took 57.5 min: datasheet step
42.4 min (ring5 4.5, the core 24.2, core v2 13.7), planted faults 2.5, grader test 8.7. CI's margin
under 60 minutes is within the machine's variation.
Issue 31 added ~1.9 min to the crosscheck test (lab 1's hand-in h4 run at five corners): 2.6 min
against 0.7. 98ee47a (2026-12-18 15:12-16:03 UTC, nothing else heavy on the machine, rc 0, 23
passed) took 50.4 min: datasheet step 35.4 min (ring5 4.0, the core 19.5, core v2 11.9), planted
faults 2.2, grader test 8.0.
One lab 1 grade of the reference (2026-12-16): 2.8 min on 2 cores
(`taskset -c 2,3`, 10 conditions), 1.1 min on 6. `make mc` (50 seeds): 2.6 min on 6 workers
(2026-12-16), 4.5 min on 4 (`taskset -c 0-3 env UDON_JOBS=4 make mc`, commit 2b6d25e, 2026-12-17),
4.5 min on 2 cores (`env UDON_JOBS=2 taskset -c 0,1 tclsh cells/core/bench/mc.tcl 50 /tmp/mcr/run
/tmp/mcr/report.md`, commit a7587a2, 2026-12-18). Since issue 21 CI runs it in the datasheet test,
for the core and again for core v2 (`make mc-core2`'s command): about 9 of the datasheet's minutes
on 2 cores.

Other steps: `make sim` (every block's benches and sign-off, the spec table), `make core` (the
core alone: its sign-off, five corners, seeds 1-5, start states at tt ss ff; extracted pex-tt pex-ss pex-ff and pex-mc1-5), `make mc` (the core's 50-seed Monte Carlo,
report `cells/core/mc-report.md`), `make core2` and `make mc-core2` (core v2, below), `make drc lvs pex` (layout sign-off of every block with a
`cells/<block>/layout.tcl`, into `build/signoff/<block>/`, with KLayout's DRC and a picture
`<block>.png`; `make signoff-<block>` for one), `make faults` (planted faults), `make refs` (copy
the reference documents again), `make clean`. All output goes to `build/`; set `UDON_JOBS=N` to cap parallel ngspice runs
(default: `nproc`). Without the kit (`PDK=nokit`, an empty or unset `PDK_ROOT`) every command
prints one line with `nokit` and fails before it simulates or writes anything.

Core v2 (issue 14, "Core v2 design") is a candidate block in `cells/core2/`: the core's topology
and pins (subckt `core`: four rings of five per-stage starved inverters, 40 nMOS couplers, pins
p0..p19 vbn vbp vdd vss) with new device sizes, `core2.spice`, measured by the core's benches with
a bench-only lumped wiring allowance, `bench/wiring.spice` (C to ground and to the neighbouring
phases on each phase net, in every deck after the core's instance, never part of the netlist).
Today's core stays the signed-off block: the spec table judges the core rows on it alone.
`make core2` (`lib/datasheet.tcl --only core2`) runs core v2 at the core rows' schematic keys
(tt ss ff sf fs at maximum tuning and at 433 MHz, seeds mc1-5, R5's start states at tt ss ff),
prints its phase map, its tables and plots, and its figures beside today's core's with the
specification's limits and a met/miss each (today's simulated figures print "-" unless the core
runs in the same datasheet, as in `make sim` and CI, mc50 among them; both mc50 figures come from
runs of the reports' commands in that datasheet); `make mc-core2` runs mc50's 50 seeds at its tt
bias into `cells/core2/mc-report.md` (committed; core2's datasheet runs the same command again and
fails when the report is missing, garbled, stale, or not what that run writes, as the core's does). What core v2
lacks is the unmet list's entry `core-v2`: no layout (`cells/core2/layout.tcl`), so no DRC, LVS or
extraction, and R6, C5, C6 and the extracted keys not measured on it; after "v2 misses:" the entry
names every core row core v2 misses at its keys, and core2's datasheet fails when a miss is not
named there or a named row is met. Its block took 10.8 min on 2 cores (`taskset -c 6,7 env
UDON_JOBS=2 tclsh lib/datasheet.tcl build/helper-core2/ds --only core2`, commit c174da0,
2026-12-17); the alternating-index start states (alt-even, alt-odd: issue 14) that every R5
condition now runs took the core's block from 15.7 to 18.4 min (`--only core` at 2f8de01 and
`--only core,core2` at b0f2b5b, same cores, same day). The measured CI run above (commit 5d078e9) took 57.3 min on 2 cores.

## Layout of the repository

| path | what |
|---|---|
| `cells/core/` | block core, the 4 x 5 TGPC oscillator: netlist `core.spice` (four ring5, 40 couplers; phase map in its header), Magic layout generator `layout.tcl` (whole core, 35.9 x 43.1 um: four chains, the coupler bus, metal4 phase taps, per-phase trim stubs), benches `bench/` (`core.tcl`: corner decks with the bias search for 433 MHz, a session of mismatch passes, start-up decks, figures by two methods, spec rows; `datasheet.tcl`; `mc.tcl` for `make mc`), datasheet `README.md`, `mc-report.md`, `plots/` |
| `cells/core2/` | core v2 (issue 14), a candidate block (above): netlist `core2.spice` (the core's topology and pins, new sizes), `attempts/` (earlier design attempts), benches `bench/` (`wiring.spice`: the bench-only wiring allowance; `core2.tcl`: the rows and keys core v2 is measured at, its figures beside the core's, the unmet list's v2 misses; `datasheet.tcl`; the design's exploration tools), `mc-report.md` (`make mc-core2`); hand analysis `docs/core-v2.md` |
| `cells/ring5/` | block ring5: netlist `ring5.spice`, Magic layout generator `layout.tcl` (the block contract of `lib/layout.tcl`), benches `bench/` (deck template `ring5_tran.spice.in`, `ring5.tcl`: decks per spec condition, figures by two methods each, cross-checks, spec rows; `signoff_sim.tcl`: the post-layout transients `lib/signoff.tcl` runs without `-nosim`), datasheet `README.md` |
| `labs/lab1-ring/` | lab 1: handout `README.md`, `skeleton/`, `REFERENCE` pointer, `bench` (the ring5 benches), `config.tcl` (rows, points, reader rules), `grade.tcl` |
| `lib/` | block-generic Tcl: `sim.tcl` (run ngspice in parallel from argument lists, bounded runs, parse), `spec.tcl` (conditions, keys, judge, spec check), `netlist.tcl` (the hardened reader of student netlists: whitelist check and a regenerated copy, the only thing ngspice sees), `grade.tcl` (the grader: run folder, reader, benches, partial credit, results.json / report.md), `wave.tcl` (waveforms read in Tcl: crossings, charge), `edgecount.tcl` (XSPICE counter), `layout.tcl` (physical sign-off of any block: the contract a `cells/<block>/layout.tcl` follows, build, Magic DRC, Netgen LVS, R+C extraction, KLayout's DRC deck, a PNG by `layout_png.py`), `signoff.tcl` (`tclsh lib/signoff.tcl <block> <rundir> [-nosim] [-klayout] [-png F]`), `plot.tcl` (SVG line, bar and histogram charts), `datasheet.tcl` (runs every `cells/<block>/bench/datasheet.tcl`, prints the spec table) |
| `hdl/` | Verilog for XSPICE `d_cosim` (edge counter, several channels, window after T0) |
| `spec/` | `spec.tcl` the one specification table (conditions, rows, the brief's parts), `unmet.txt` the one unmet list (rows not met, stretch rows not measured, parts not built) |
| `docs/milestone-1.md` | hand analysis of the brief's rows for the core and the decisions that fixed the table (frozen in `tests/test_milestone.tcl`) |
| `tests/` | `run.tcl` (the test command; a test passes only when it exits 0, prints a check line - `PASS name`, or the datasheet's `SPEC CHECK PASSED` - and no `FAIL` line, `SPEC CHECK FAILED` or failing count; a `--only` name that is no test fails): nokit, spec (every row just past/inside its limit; the unmet list's rules for rows, stretch rows and the brief's parts; git absent, crashed or outside a repository is an error, never "not released"), milestone (every limit the brief gives is the row's limit, as written, no row carries a reason; the document agrees), refs (the reference documents and how they are cited), reader (hostile hand-ins), crosscheck (second methods on known waveforms; doctored figures fail; G3's current scaled to 433 MHz on a ring at 916 MHz, and G8's term for it - the charge of one period x 433 MHz - just past and inside its limit; issue 31's lab 1 hand-in h4, `fixtures/c-g3-scaling/`, run at tt ss ff sf fs against the case's known answers, and its inverted scaling applied to a copy must fail), core_math (the core's phase, lock and charge readers on known inputs, the phase map), core2 (core v2: a dut's bench-only lines in every deck, the alternating-index start states, the phase map of its netlist, the unmet list's v2 misses both ways, its Monte Carlo report missing, garbled, stale or not the run's), plot (every SVG read back through its axis transform and by `xmllint`), failclosed (`run.tcl`'s verdict on fake tests; the core's plots with their waveform file or figures removed or garbled; ring5's sign-off report, hardcopy plots and `wave.txt`, the core's `wave_fin.txt`, each removed, garbled or cut, and a run with no RESULT line: each fails with one line), order (every worst / least / greatest value the benches and graders judge or report, on unequal inputs in both orders, with its sign and the item it names; each target's deliberate-bug copies, `cases/order_*.tcl`, a min/max swap or a dropped abs or sign, must fail the checks), provenance (every table of figures in `cells/ring5/README.md`, `cells/core/README.md`, `docs/milestone-1.md`, `docs/core-v2.md`, `labs/lab1-ring/README.md` and this README has a commit git knows, a date and a command in backticks near it; copies with the run removed, garbled or too far fail), spacing (every statement of the phase spacing, in the phrasings `test_spacing.tcl` lists, in the documents and netlist comments outside `tests/` and `build/` names the falling edge while the block's `mc-report.md` gives a rising worst DNL or quadrature error past R2's or R3's limit, and in a datasheet, this README or `cells/<block>/README.md`, also gives both rising figures or points by name to its own section on the rising edges; the report read fail-closed, its worst row held against its seeds in both orders, with a deliberate-bug copy; issue 23's two inputs, `cases/spacing/`, must fail), conditions (rendered decks read back against spec/ as ngspice applies them, not only as a deck states them: section (one `.lib` line), seed, temperature - every `.temp` value, an `.option` and a control script's `option` or `set` of temp (ngspice applies these over `.temp`); a device's or model's own temp or dtemp, tnom and a sweep of temperature are problems - the kit's condition parameters (`mc_mm_switch`, `mc_pr_switch` and the others the section sets: a line of the deck or its netlist that sets one is a problem), and VDD as its sources apply it - every voltage source's value over the deck's parameters, the control script's alters, each instance's vdd and vss pins; a dot line, control command, option or `set` variable the reader does not know is a problem; the reader's rules held against ngspice on issue 30's known-answer decks `fixtures/c-applied-conditions/` and variants of them - for ring5's bench decks, the core's corner, search, Monte Carlo, start-up, extracted and core v2 decks, lab 1's parse check, the post-layout transients, the edge counter's deck and `vt_sigma.tcl`'s, each at spec/'s table and with every VDD moved to 0.95 x it; planted supply and condition bugs, issue 24's patch `fixtures/c-supply-lines/` and issue 30's two patches `fixtures/c-applied-conditions/` among them, must be caught; the reader reads a deck and the netlist given with it (the post-layout transients' decks with ring5's schematic netlist: the test extracts no layout), not other files a deck includes; not read back: the design and analysis tools `docs/milestone-1/kit.tcl`, `cells/core2/bench/explore.tcl` and `numerics.tcl`, not run by CI, which write tt's 1.8 V as a number; documents' limits), paths (tools in a run folder named like shell code), datasheet (every block: sign-off + benches + spec table; the Monte Carlo reports' commands run again, each committed report held against its run), mcreport (the committed Monte Carlo reports against the datasheet's runs of their commands, or runs of its own: no failure; issue 21's doctored report, `fixtures/c-mc-report-doctored/`, as it is and its edits applied to today's report, must fail, with R2/R3 still the run's figures; one edit each - a seed's figure in the table or the block, a worst or mean row, C3's difference, a frequency, a sign, a row out or in, a histogram bar, the stamp's commit - must fail; a number one unit of its last digit off passes, two units fail, both ways; the run's date and command are not checked), edgecount, layout (planted layout faults of every block with a case, `fault_block`, each applied to a copy by `tests/faultcase.tcl`: ring5 a-d; core a-e, a coupler at minimum size, a gate open, a metal2 spacing, a phase short, a phase open; core f-g, the spacing just past (KLayout alone) and at the rule; h-l of ring5 and the core, rules only Magic's drc(full) has (an n-well without a tap, nwell.4; a diffusion 5 nm past a tap's latch-up reach, LU.2 and LU.3, drc(fast) counting 0 on each; and at the reach, passing both decks); Magic's rule style read back: the case `fixtures/c-drc-full-only`'s script run in Magic, its `drc-fast.diff` and `cases/drc_style_{unset,back}.diff` on scratch copies of `lib/layout.tcl` must fail; LVS damages `cases/lvs_*.tcl` of ring5 and the core: W/L just past and inside netgen's tolerance on both sides (larger and smaller), swapped ports, swapped port labels; netgen or KLayout output missing or garbled fails), layout_block (the block contract's errors, a second block end to end, the PNG writer; the extracted resistances against a known answer: the test block `cases/layout_blocks/rwire`'s two straight wires per layer - li, poly, metal1-4 - through `layout::pex`, read by ngspice, their difference within 1 % of the kit's sheet resistance (its Magic tech file) times their squares; the 1 % gate just past and inside on both sides, garbled netlists and tech files; issue 33's `fixtures/c-pex-resistance/r-scaled.diff` on a copy of `lib/layout.tcl` must fail every layer; every block's R+C netlist read back against the resistors Magic's `ext2spice` wrote - names, nodes, values - with a resistor gone, added, moved, written twice or 2e-9 off shown, and the same diff shown on ring5 and the core), failclosed_layout (Magic, Netgen and KLayout crashed, exiting non-zero or off PATH - stand-in tools - and `signoff.tcl` without each of them; netgen's report and JSON missing, cut or garbled, `fixtures/lvs_ring5/`; an extracted netlist with a line the parser does not understand), core_faults (netlist faults of the core; the core's layout fault a extracted and run at pex-tt, row C1, its share of the DNL read apart from the layout's own), grader (lab 1 end to end); `cases/` (inputs we wrote: `hostile/` hand-ins, planted faults, `layout_blocks/` test blocks) |
| `docs/references/` | reference documents, copied by `make refs` (the folder emptied, then `../shared/references/` copied; cite a document by title and section, never by file name: `tests/test_refs.tcl`) |

The core's size in this table (35.9 x 43.1 um) is as printed by `tclsh lib/signoff.tcl
core build/soc -klayout -nosim` at commit 6489b70, 2026-12-17 16:03 UTC (DRC 0, LVS pass, KLayout 0
items; 11.8 s).

## Labs

1. Single ring and equation (1) — `labs/lab1-ring/` (first form).
2. Coupler and even-m start-up; 3. bias and tuning; 4. jitter; 5. layout of the core: to come
   (the core they stand on is `cells/core/`: schematic, layout, sign-off, extracted figures).

Models: `libs.tech/combined/sky130.lib.spice` (continuous models) throughout.
