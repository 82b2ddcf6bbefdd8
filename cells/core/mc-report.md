# core: Monte Carlo over local mismatch (50 seeds)

Written by `make mc` (spec/'s report condition mc50). CI runs the same command again (the core's datasheet, every seed), judges R2/R3 at mc50 on that run's figures and fails when this report is not what that run writes (its run's stamp aside).
Run: commit 8f2de64 (tree clean, the inputs as committed), `make mc: tclsh cells/core/bench/mc.tcl 50 build/mc (3 workers)`, 2026-12-18 05:33:07 UTC; 3.9 min.
Schematic `cells/core/core.spice`, section `tt_mm` of `libs.tech/combined/sky130.lib.spice`, VDD 1.80 V, 27 C,
bias of the tt search: Ibias = 2.3725e-06 A (tt without mismatch: 434.87 MHz). Seeds: `setseed N` + `mc_source`
(the same draw as `.option seed=N`), N = 1 .. 50.
Worst signed errors in degrees over the 20 gaps (DNL) and the 20 pairs k, k+5 (IQ), by meas crossings;
each seed also by Tcl on its waveform (C3: worst difference 0.00071 deg).

| over 50 seeds | DNL fall | DNL rise | IQ fall | IQ rise |
|---|---|---|---|---|
| worst abs | 1.823 | 3.666 | 2.134 | 4.104 |
| mean abs | 1.015 | 2.437 | 1.286 | 2.429 |
| sigma of the per-seed worst | 0.241 | 0.608 | 0.272 | 0.633 |
| sigma of every gap / pair (1000 values) | 0.476 | 1.165 | 0.631 | 1.158 |

- R2 (worst |DNL| over the 20 gaps and the seeds, falling edges (the edge the nMOS couplers lock; rising printed)): worst 1.823 deg over 50 seeds, the specification's limit <= 1.8 deg: MISSED (1.823 > 1.8 deg).
- R3 (worst |phase(k+5) - phase(k) - 90| over the 20 pairs and the seeds, falling edges (rising printed)): worst 2.134 deg over 50 seeds, the specification's limit <= 2 deg: MISSED (2.134 > 2 deg).
- Rising edges are not locked by the nMOS couplers; they are printed, not judged.

![histogram](plots/dnl_mc50_hist.svg)

| seed | f (MHz) | I core (uA) | DNL fall | DNL rise | IQ fall | IQ rise |
|---|---|---|---|---|---|---|
| 1 | 429.76 | 159.59 | -0.822 | -2.488 | -1.308 | -1.750 |
| 2 | 429.69 | 159.43 | -0.743 | +2.027 | +1.241 | -2.012 |
| 3 | 429.67 | 159.11 | +0.937 | +2.626 | +0.837 | +1.692 |
| 4 | 432.77 | 160.30 | +1.177 | -2.416 | -1.408 | -3.598 |
| 5 | 438.59 | 162.65 | -1.212 | -2.589 | -1.385 | -2.772 |
| 6 | 430.90 | 159.73 | +1.121 | -1.786 | +1.356 | -2.296 |
| 7 | 440.75 | 163.50 | -1.238 | +2.466 | +1.314 | +2.818 |
| 8 | 433.51 | 160.55 | -1.022 | +2.796 | +1.704 | +2.222 |
| 9 | 431.48 | 159.94 | +0.759 | +1.836 | -1.037 | +1.749 |
| 10 | 432.91 | 160.61 | -0.999 | +2.292 | -2.134 | +3.495 |
| 11 | 431.89 | 160.20 | -0.989 | -3.540 | -1.183 | +2.968 |
| 12 | 431.46 | 159.85 | +0.784 | -3.071 | +0.927 | -2.385 |
| 13 | 429.93 | 159.87 | +1.086 | -3.001 | -1.110 | -2.301 |
| 14 | 437.46 | 162.27 | +1.151 | -1.982 | +1.084 | -2.584 |
| 15 | 446.79 | 165.64 | +1.157 | -3.281 | +1.481 | -2.839 |
| 16 | 425.42 | 158.16 | +0.990 | -1.965 | -1.370 | -1.182 |
| 17 | 434.63 | 161.33 | +0.872 | -2.180 | +1.272 | +2.096 |
| 18 | 433.28 | 160.68 | +1.189 | -2.206 | -1.206 | +2.132 |
| 19 | 436.59 | 162.13 | -1.200 | +2.968 | +0.930 | -2.656 |
| 20 | 436.39 | 161.55 | -0.853 | +1.605 | -1.139 | -2.551 |
| 21 | 432.64 | 160.38 | +1.029 | +2.383 | -1.283 | +2.370 |
| 22 | 437.44 | 162.07 | -1.141 | -3.123 | -1.517 | +2.626 |
| 23 | 429.29 | 159.13 | +1.823 | +3.666 | +1.019 | +3.245 |
| 24 | 439.97 | 163.27 | -0.895 | +2.915 | +1.445 | +3.732 |
| 25 | 435.21 | 161.57 | +1.061 | -3.277 | -1.183 | -1.936 |
| 26 | 437.36 | 162.03 | +1.696 | -3.635 | -1.346 | +2.808 |
| 27 | 434.53 | 161.16 | +1.087 | -3.108 | +1.633 | -2.619 |
| 28 | 435.93 | 161.62 | -1.238 | +2.345 | +1.651 | +2.718 |
| 29 | 431.74 | 159.94 | -1.035 | -3.302 | -1.141 | -2.847 |
| 30 | 431.51 | 159.78 | -0.898 | +3.045 | -1.395 | +4.104 |
| 31 | 436.37 | 161.92 | +1.074 | +2.284 | -1.323 | +2.100 |
| 32 | 437.94 | 162.58 | -0.733 | -1.930 | +0.760 | +2.653 |
| 33 | 433.61 | 160.65 | -0.757 | +1.673 | +1.138 | +1.566 |
| 34 | 435.97 | 161.95 | +0.889 | -2.109 | -1.194 | -1.788 |
| 35 | 435.07 | 161.15 | -1.039 | -1.875 | +1.012 | -2.424 |
| 36 | 424.11 | 157.01 | -0.722 | -1.818 | +1.243 | -2.041 |
| 37 | 434.59 | 160.94 | -1.469 | +2.427 | -1.729 | +2.950 |
| 38 | 432.99 | 160.47 | +0.948 | +2.183 | +0.908 | +2.278 |
| 39 | 432.04 | 160.26 | +0.647 | +1.641 | +1.305 | -1.296 |
| 40 | 440.24 | 163.26 | -0.930 | +1.939 | +1.865 | +2.486 |
| 41 | 441.25 | 163.62 | +0.768 | -1.956 | -1.170 | -1.991 |
| 42 | 437.22 | 162.16 | +1.052 | +1.500 | -0.988 | +1.752 |
| 43 | 433.23 | 160.45 | -0.922 | +3.178 | -1.620 | +3.122 |
| 44 | 430.59 | 159.38 | -1.106 | -1.797 | -1.429 | -2.775 |
| 45 | 429.54 | 159.32 | -1.380 | -2.931 | +1.458 | -2.028 |
| 46 | 436.69 | 161.87 | +0.880 | +2.951 | -1.302 | +3.248 |
| 47 | 435.02 | 161.07 | +0.662 | +2.374 | +1.104 | +2.069 |
| 48 | 432.86 | 160.18 | -1.074 | -2.277 | -1.603 | -1.913 |
| 49 | 434.57 | 160.84 | +0.809 | +1.721 | -0.987 | -2.587 |
| 50 | 431.56 | 160.01 | +0.678 | -1.391 | -1.139 | -1.253 |

## Machine-readable block

Checked by the core's datasheet in CI (`cells/core/bench/mc_report.tcl`): the stamp's sha1 of every input against
the files (a change makes the report stale: run `make mc`), its commit against the repository, and the whole
report and its histogram against CI's own run of this command (the stamp aside); R2/R3 at mc50 are that run's worst values.

```text
mc-block 1
report_condition mc50
n 50
seeds 1..50
worst_dnl_f_deg 1.822803
worst_quad_f_deg 2.134389
dnl_f_deg -0.821657 -0.743323 +0.936975 +1.177478 -1.212143 +1.121100 -1.238480 -1.022247 +0.759325 -0.998784 -0.988926 +0.783622 +1.085783 +1.151030 +1.156958 +0.990398 +0.871564 +1.188969 -1.200213 -0.853084 +1.029466 -1.141318 +1.822803 -0.895074 +1.061321 +1.695550 +1.087211 -1.237699 -1.034568 -0.897890 +1.074498 -0.733244 -0.756824 +0.888664 -1.038815 -0.721895 -1.469494 +0.947984 +0.647280 -0.930091 +0.768279 +1.052440 -0.922455 -1.106055 -1.379790 +0.880072 +0.661545 -1.074154 +0.809367 +0.678366
quad_f_deg -1.307586 +1.241063 +0.837411 -1.407606 -1.385008 +1.356010 +1.313756 +1.704005 -1.036985 -2.134389 -1.183277 +0.927299 -1.110444 +1.083574 +1.481299 -1.370441 +1.272017 -1.205997 +0.930324 -1.138720 -1.283393 -1.517247 +1.018578 +1.445330 -1.183083 -1.346343 +1.632664 +1.650833 -1.141242 -1.395358 -1.323429 +0.760269 +1.137708 -1.193800 +1.011928 +1.243025 -1.729438 +0.907923 +1.304781 +1.864706 -1.169667 -0.988404 -1.620129 -1.429025 +1.458060 -1.301629 +1.104119 -1.603197 -0.987467 -1.139068
commit 8f2de64db8136da8a7b0b9bed3cb5c7636dd89d7
tree_dirty 0
inputs_dirty 0
command make mc: tclsh cells/core/bench/mc.tcl 50 build/mc (3 workers)
date 2026-12-18 05:33:07 UTC
sha1 cells/core/core.spice 57dc78743c453fdd2c84f5ea966ed3c0efc341d7
sha1 cells/ring5/ring5.spice 4842456bda06866f2d8993e3b54daedec4af6034
sha1 cells/core/bench/core.tcl 045a546d32bc875490affb68cd2ff16bbe573b24
sha1 cells/core/bench/core_bench.spice.in 5ec6b481982af4cfd96251def9e12a0b2e5cdf18
sha1 cells/core/bench/mc.tcl 76bab7b90dbaafab654518d92b3a1ad699697759
sha1 lib/sim.tcl c7a1c03bf603c0084670766eb104deeffd9a38de
sha1 spec/ 4161066a34155d55d4eea8d884aa61470e0e9873
mc-block end
```
