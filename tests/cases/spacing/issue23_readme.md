<!-- Issue 23's input: the first paragraph of README.md as committed at c1ab54d (before the fix). tests/test_spacing.tcl reads it as the project's README.md: it must fail. -->
# udon-rings

A graded lab set for a mixed-signal class on SKY130 (1.8 V, `sky130_fd_pr__nfet_01v8` /
`pfet_01v8` only), built around one circuit: the multi-phase ring oscillator with nMOS
transfer-gate phase couplers (TGPC) of the transfer-gate coupler paper, "A Low-Power Multi-Phase Oscillator with Transfer Gate Phase Coupler Enabling Even-Numbered Phase Output" (Konishi et al.; Sect. 2.3, Fig. 4 and 6) — m = 4 coupled chains of
n = 5 current-starved inverters, 20 phases 18 degrees apart including I/Q.
