<!-- Issue 23's input: the first paragraph and the pin table of cells/core/README.md as committed at c1ab54d (before the fix). tests/test_spacing.tcl reads it as cells/core/README.md: it must fail. -->
# core — the 4 x 5 TGPC multi-phase oscillator (schematic and layout)

The project's central block: m = 4 rings of n = 5 current-starved stages, coupled by 40 nMOS
transfer-gate phase couplers (TGPC) as in the transfer-gate coupler paper ("A Low-Power Multi-Phase Oscillator with Transfer Gate Phase Coupler Enabling Even-Numbered Phase Output", Sect. 2.3,
Fig. 4 and 6), giving
20 phases 18 degrees apart, I/Q included. Netlist `core.spice` (sky130_fd_pr__nfet_01v8 /
pfet_01v8 only, ad/as/pd/ps on every FET, no ideal element); layout generator `layout.tcl`
(Magic Tcl, below: "Layout"); benches `bench/`. Every row is judged on the schematic and on the
layout's R+C extracted netlist.
Hand analysis and the decisions on the brief's rows: `docs/milestone-1.md`.

## Pins

<!-- provenance: none, the pins and the supply the netlist is drawn for, not measured figures -->
| pin | what |
|---|---|
| p0 ... p19 | the 20 phases in order: p_k lags p0 by 18k degrees on the falling edge (the edge the couplers lock) |
| vbn | nfet starving gate bias (VDD = maximum tuning) |
| vbp | pfet starving gate bias (0 V = maximum tuning) |
| vdd, vss | 1.8 V supply, ground (coupler bulks on vss) |

The core has no bias generator of its own: the benches feed vbn/vbp from a mirror (below); its
