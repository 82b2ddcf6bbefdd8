# core2: Monte Carlo over local mismatch (50 seeds)

Written by `make mc-core2` (the seeds and bias of spec/'s report condition mc50, on core2's netlist). CI runs the same command again (core2's datasheet, every seed); its R2/R3 at mc50 from that run are printed beside the core's, never judged in the spec table, and CI fails when this report is not what that run writes (its run's stamp aside).
Run: commit 8f2de64 (tree clean, the inputs as committed), `make mc-core2: tclsh cells/core/bench/mc.tcl -block core2 50 build/mc-core2 (3 workers)`, 2026-12-18 05:33:07 UTC; 4.0 min.
Schematic `cells/core2/core2.spice` with the bench-only elements of `cells/core2/bench/wiring.spice` in every deck, section `tt_mm` of `libs.tech/combined/sky130.lib.spice`, VDD 1.80 V, 27 C,
bias of the tt search: Ibias = 2.0464e-06 A (tt without mismatch: 434.94 MHz). Seeds: `setseed N` + `mc_source`
(the same draw as `.option seed=N`), N = 1 .. 50.
Worst signed errors in degrees over the 20 gaps (DNL) and the 20 pairs k, k+5 (IQ), by meas crossings;
each seed also by Tcl on its waveform (C3: worst difference 0.00069 deg).

| over 50 seeds | DNL fall | DNL rise | IQ fall | IQ rise |
|---|---|---|---|---|
| worst abs | 1.600 | 3.129 | 1.946 | 3.374 |
| mean abs | 0.898 | 1.907 | 1.110 | 1.913 |
| sigma of the per-seed worst | 0.204 | 0.485 | 0.249 | 0.549 |
| sigma of every gap / pair (1000 values) | 0.416 | 0.903 | 0.534 | 0.926 |

- R2 (worst |DNL| over the 20 gaps and the seeds, falling edges (the edge the nMOS couplers lock; rising printed)): worst 1.600 deg over 50 seeds, the specification's limit <= 1.8 deg: MET.
- R3 (worst |phase(k+5) - phase(k) - 90| over the 20 pairs and the seeds, falling edges (rising printed)): worst 1.946 deg over 50 seeds, the specification's limit <= 2 deg: MET.
- Rising edges are not locked by the nMOS couplers; they are printed, not judged.

![histogram](plots/dnl_mc50_hist.svg)

| seed | f (MHz) | I core (uA) | DNL fall | DNL rise | IQ fall | IQ rise |
|---|---|---|---|---|---|---|
| 1 | 429.19 | 189.02 | -0.706 | -2.034 | -1.193 | -1.524 |
| 2 | 429.75 | 189.25 | -0.676 | +1.531 | -0.914 | -1.510 |
| 3 | 429.55 | 188.88 | +0.905 | +2.268 | -0.655 | +1.356 |
| 4 | 432.89 | 190.37 | +0.915 | -1.843 | -1.179 | -2.744 |
| 5 | 438.63 | 193.05 | -1.038 | -1.644 | -1.240 | -1.858 |
| 6 | 430.86 | 189.56 | +0.935 | -1.378 | +1.141 | -2.115 |
| 7 | 440.42 | 193.88 | -1.109 | +1.583 | +0.877 | +1.846 |
| 8 | 433.23 | 190.53 | -0.859 | +1.905 | +1.512 | -1.398 |
| 9 | 431.09 | 189.68 | +0.578 | +1.610 | -0.928 | -1.287 |
| 10 | 432.95 | 190.56 | -0.988 | +1.718 | -1.946 | +3.279 |
| 11 | 431.57 | 189.95 | -0.977 | -3.090 | -0.999 | -2.422 |
| 12 | 431.62 | 189.90 | +0.821 | -2.430 | +0.832 | -1.776 |
| 13 | 430.43 | 189.73 | +0.889 | -2.258 | -0.998 | -1.603 |
| 14 | 438.19 | 192.89 | +0.876 | -1.927 | -1.039 | -2.178 |
| 15 | 446.57 | 196.57 | +1.062 | -2.421 | +1.342 | -2.073 |
| 16 | 425.83 | 187.60 | +0.864 | -1.247 | -1.059 | +0.809 |
| 17 | 434.95 | 191.56 | +0.828 | -1.860 | +1.034 | +1.528 |
| 18 | 434.18 | 191.12 | +1.045 | -1.577 | +1.053 | +1.689 |
| 19 | 436.49 | 192.22 | -0.991 | +2.034 | -0.796 | -2.004 |
| 20 | 436.29 | 191.84 | -0.803 | +1.603 | +0.919 | -1.883 |
| 21 | 433.01 | 190.57 | +0.869 | +1.824 | -1.106 | +1.947 |
| 22 | 437.35 | 192.45 | -0.948 | -2.374 | -1.171 | +2.018 |
| 23 | 429.61 | 189.01 | +1.600 | +3.129 | +0.847 | +2.924 |
| 24 | 439.97 | 193.73 | -0.849 | +2.214 | +1.365 | +3.162 |
| 25 | 435.58 | 191.88 | +1.032 | +2.399 | -1.137 | -1.519 |
| 26 | 437.55 | 192.51 | +1.405 | -2.457 | -1.126 | +2.051 |
| 27 | 434.77 | 191.38 | -0.899 | -2.295 | +1.439 | -1.823 |
| 28 | 436.41 | 192.04 | -1.038 | -1.762 | +1.565 | +2.121 |
| 29 | 431.85 | 189.92 | -0.902 | +2.561 | +1.028 | +2.223 |
| 30 | 431.81 | 189.92 | -0.829 | +2.785 | +1.129 | +3.374 |
| 31 | 436.08 | 191.98 | +0.957 | +1.623 | -1.143 | -1.566 |
| 32 | 438.08 | 192.94 | -0.604 | -1.460 | -0.758 | +2.103 |
| 33 | 433.74 | 190.82 | -0.647 | +1.076 | -0.996 | +1.196 |
| 34 | 436.30 | 192.21 | +0.722 | -1.856 | +1.107 | -1.612 |
| 35 | 435.38 | 191.53 | -0.810 | +1.895 | +0.735 | -2.210 |
| 36 | 424.40 | 186.58 | -0.606 | -1.343 | +0.989 | -1.556 |
| 37 | 434.63 | 191.14 | -1.383 | +1.621 | -1.403 | +2.078 |
| 38 | 433.85 | 190.94 | +0.773 | -1.440 | +0.765 | +1.793 |
| 39 | 432.19 | 190.25 | +0.658 | +1.528 | +1.293 | -1.142 |
| 40 | 440.90 | 194.15 | +0.861 | +1.411 | +1.577 | +2.066 |
| 41 | 441.89 | 194.54 | +0.677 | -1.606 | -1.068 | -1.529 |
| 42 | 437.17 | 192.41 | +0.935 | +1.397 | +0.880 | -1.306 |
| 43 | 433.71 | 190.78 | -0.978 | +2.577 | -1.360 | +2.633 |
| 44 | 430.74 | 189.36 | -0.918 | +1.555 | -1.209 | -2.128 |
| 45 | 429.69 | 189.16 | -1.206 | -2.372 | +1.169 | -1.685 |
| 46 | 436.70 | 192.16 | -0.937 | +2.431 | -1.090 | +2.615 |
| 47 | 436.12 | 191.83 | +0.666 | +1.974 | +1.071 | +1.655 |
| 48 | 433.12 | 190.41 | -0.937 | -1.852 | +1.432 | -1.714 |
| 49 | 434.32 | 190.95 | -0.800 | +1.251 | -0.902 | -1.860 |
| 50 | 432.06 | 190.17 | -0.586 | -1.300 | -1.005 | -1.144 |

## Machine-readable block

Checked by core2's datasheet in CI (`cells/core/bench/mc_report.tcl`): the stamp's sha1 of every input against
the files (a change makes the report stale: run `make mc-core2`), its commit against the repository, and the whole
report and its histogram against CI's own run of this command (the stamp aside); R2/R3 at mc50 are that run's worst values.

```text
mc-block 1
report_condition mc50
n 50
seeds 1..50
worst_dnl_f_deg 1.599794
worst_quad_f_deg 1.946072
dnl_f_deg -0.706209 -0.675931 +0.904816 +0.915319 -1.037927 +0.934619 -1.108988 -0.859049 +0.577967 -0.988141 -0.976873 +0.821111 +0.888568 +0.875517 +1.061802 +0.863787 +0.828442 +1.045168 -0.990660 -0.803492 +0.869420 -0.948468 +1.599794 -0.849129 +1.031976 +1.404629 -0.898849 -1.038452 -0.902400 -0.829310 +0.956616 -0.604412 -0.646514 +0.722483 -0.809655 -0.605637 -1.382511 +0.773028 +0.658027 +0.861296 +0.677440 +0.935461 -0.978483 -0.918136 -1.205693 -0.936772 +0.665603 -0.936738 -0.799998 -0.585987
quad_f_deg -1.192551 -0.914492 -0.655078 -1.179261 -1.240127 +1.141098 +0.877054 +1.511680 -0.928446 -1.946072 -0.999323 +0.831600 -0.997965 -1.039193 +1.342232 -1.059294 +1.033538 +1.052540 -0.795705 +0.919182 -1.106090 -1.171178 +0.847461 +1.364794 -1.137376 -1.125703 +1.438737 +1.565311 +1.027977 +1.128969 -1.142974 -0.758390 -0.995785 +1.107147 +0.735062 +0.988642 -1.402904 +0.764828 +1.292754 +1.577087 -1.067865 +0.880116 -1.360104 -1.208549 +1.169020 -1.089739 +1.071482 +1.431597 -0.902308 -1.004707
commit 8f2de64db8136da8a7b0b9bed3cb5c7636dd89d7
tree_dirty 0
inputs_dirty 0
command make mc-core2: tclsh cells/core/bench/mc.tcl -block core2 50 build/mc-core2 (3 workers)
date 2026-12-18 05:33:07 UTC
sha1 cells/core2/core2.spice 5ebeb50b8edb2c4855094dec961b9d57e2246d8f
sha1 cells/core2/bench/wiring.spice ecfcc402a5e09f900d651c53fea9958c51ce1d2c
sha1 cells/core/bench/core.tcl 045a546d32bc875490affb68cd2ff16bbe573b24
sha1 cells/core/bench/core_bench.spice.in 5ec6b481982af4cfd96251def9e12a0b2e5cdf18
sha1 cells/core/bench/mc.tcl 76bab7b90dbaafab654518d92b3a1ad699697759
sha1 lib/sim.tcl c7a1c03bf603c0084670766eb104deeffd9a38de
sha1 spec/ 4161066a34155d55d4eea8d884aa61470e0e9873
mc-block end
```
