# Lab 1 — a single starved ring and equation (1)

## Goal
Design the stage cell the 4 x 5 TGPC oscillator is tiled from — a current-starved inverter —
close five of them into a ring (`ring5`), and check the reference paper's equation (1),
`2n x delay = T`, against simulation over process corners and local mismatch.

## What you hand in
One SPICE file (start from `skeleton/ring5.spice`) that defines, with these pin orders:

    .subckt stage in out vbn vbp vdd vss
    .subckt ring5 p0 p1 p2 p3 p4 vbn vbp vdd vss     (stage k drives p(k+1 mod 5))

Rules the grader checks before simulating: `sky130_fd_pr__nfet_01v8` / `pfet_01v8` only;
W, L, ad, as, pd, ps on every FET; no R, C, L, source or switch inside a subckt.

## Steps
1. Size the starving FETs. Their gate-referred mismatch sets how far the five stages' delays
   (and later the four rings' frequencies) scatter. The kit's mismatch model gives sigma(Vt)
   about 80 mV for a 0.42/0.15 nfet, 26 mV at 1/0.15, 3.7 mV at 2/1. Long L is cheap here:
   the starving FETs do not load the ring nodes.
2. Size the switch FETs: they and the next stage's gate load set the delay at maximum tuning.
3. Simulate: `tclsh labs/lab1-ring/grade.tcl my_ring5.spice` runs the benches of
   `bench/ring5_tran.spice.in` — read it: ring A at maximum tuning (vbn = VDD, vbp = 0),
   ring B biased from a current mirror, and two delay chains in which one stage is driven by a
   ring of the same cell and loaded by one stage.
4. Equation (1): compare T with 2n x (tpLH + tpHL)/2. Explain in your report why a stage's delay
   measured with a slow, full-swing input does NOT satisfy equation (1) in a starved ring at
   433 MHz (try it: drive the chain from a pulse source with 4 ns half period).

## How you are graded (100 points)
| row | what | limit | points |
|---|---|---|---|
| G1 | frequency at maximum tuning, every corner and seed | >= 866 MHz | 25 |
| G2 | equation (1) error, max tuning and nominal bias | <= 10 % | 25 |
| G3 | supply current at nominal bias, scaled to 433 MHz | <= 50 uA | 25 |
| G4 | frequency sigma/mean over 5 mismatch seeds | <= 2 % | 25 |

Limits come from `spec/spec.tcl`. Corners: tt 1.80 V 27 C, ss 1.62 V 100 C, ff 1.98 V -40 C,
sf and fs 1.80 V 27 C; mismatch: tt_mm, seeds 1-5. The grader prints, for every row, the
worst condition and the reason a row failed. A missing or unreadable file, or one ngspice
cannot parse, scores 0 with a one-line message.

## Reference
`REFERENCE` points at the reference netlist (`cells/ring5/ring5.spice`); its datasheet is
`cells/ring5/README.md`.
