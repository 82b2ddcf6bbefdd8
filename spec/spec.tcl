# spec/spec.tcl - THE specification table of udon-rings (one file; Tcl-readable).
# Every row of the brief is kept, the brief's figure printed beside ours.
# Fields:
#   brief   the brief's figure, as written in the brief
#   cmp     how a measured value is judged against limit: <= >= or "range" (limit {lo hi})
#   limit   our limit (the brief's until the hand-analysis milestone)
#   unit    unit of limit and measurement
#   kind    binding (gates CI) or stretch (measured and printed, gates nothing)
#   cond    conditions the row is checked over
#   block   the block the row belongs to
#   what    what is measured
#   reason  why our limit differs from the brief's (only when it does; once, by 2x at most)
# Measurement conditions for ring5 corners: tt 1.80 V 27 C; ss 1.62 V 100 C; ff 1.98 V -40 C;
# sf, fs 1.80 V 27 C; mc1..mc5 = tt_mm local mismatch, seeds 1..5;
# pex-<corner> = the R+C extracted netlist at that corner.

namespace eval spec { variable rows {} }
proc spec::row {id args} { variable rows; dict set rows $id $args }

# ---- the brief's rows (core: m=4 x n=5 TGPC oscillator) -------------------------
spec::row R1 brief ">= 400 MHz at typical" cmp >= limit 400 unit MHz kind binding \
    cond "tt" block core what "oscillation frequency at typical"
spec::row R2 brief "20-phase DNL <= 1.8 deg over Monte Carlo" cmp <= limit 1.8 unit deg kind binding \
    cond "tt_mm Monte Carlo" block core what "worst 20-phase DNL (falling edges)"
spec::row R3 brief "quadrature error <= 2 deg" cmp <= limit 2 unit deg kind binding \
    cond "tt_mm Monte Carlo" block core what "worst I/Q phase error"
spec::row R4 brief "<= 200 uA at 433 MHz" cmp <= limit 200 unit uA kind binding \
    cond "tt, 433 MHz" block core what "supply current of the core at 433 MHz"
spec::row R5 brief "start within 20 cycles from any power-up state" cmp <= limit 20 unit cycles kind binding \
    cond "random .ic, bias valid" block core what "cycles to phase lock"
spec::row R6 brief "<= 3000 um^2" cmp <= limit 3000 unit um^2 kind binding \
    cond "layout" block core what "core layout area"
spec::row S1 brief "rms period jitter (stretch)" cmp <= limit 2 unit ps kind stretch \
    cond "tt, trnoise from .noise" block core what "rms period jitter"

# ---- ring5: one chain of n=5 starved stages (the stage cell the core tiles) ------
# G1: the core's couplers load each node and slow it; ring5 alone must reach twice the
#     433 MHz operating point at every corner so the core keeps tuning headroom.
spec::row G1 brief "(derived from R1/R4: 2 x 433 MHz headroom)" cmp >= limit 866 unit MHz kind binding \
    cond "tt ss ff sf fs mc1-5 pex-tt pex-ss pex-ff" block ring5 what "frequency at maximum tuning (vbn=VDD, vbp=0)"
# G2: equation (1) of the reference, 2n x delay = T, with the delay of one stage measured
#     alone (driven by a ring of the same cell, loaded by one stage).
spec::row G2 brief "equation (1): 2n x delay = T" cmp <= limit 10 unit % kind binding \
    cond "tt ss ff sf fs mc1-5 pex-tt pex-ss pex-ff; max tuning and nominal bias" block ring5 \
    what "|T - 2n x stage delay| / T"
# G3: R4's 200 uA shared by four rings; measured at the nominal bias and scaled to 433 MHz
#     (a starved ring's current is proportional to its frequency).
spec::row G3 brief "(derived from R4: 200 uA / 4 rings)" cmp <= limit 50 unit uA kind binding \
    cond "tt ss ff sf fs mc1-5 pex-tt pex-ss pex-ff; nominal bias (bench mirror set for 433 MHz at tt)" block ring5 \
    what "supply current scaled to 433 MHz"
# G4: mismatch between rings of the core becomes phase error; ring5's frequency spread over
#     local mismatch must be small next to the couplers' pull-in range.
spec::row G4 brief "(derived from R2)" cmp <= limit 2 unit % kind binding \
    cond "mc1-5 (tt_mm), max tuning and nominal bias" block ring5 what "frequency sigma / mean over mismatch"
# G5: the XSPICE digital edge counter must agree with the analog measurement.
spec::row G5 brief "(lab tooling)" cmp <= limit 0.5 unit % kind binding \
    cond "tt" block ring5 what "|f(edge counter) - f(meas)| / f(meas)"
# G6/G7: physical sign-off of ring5.
spec::row G6 brief "(sign-off)" cmp <= limit 0 unit errors kind binding \
    cond "drc(full); klayout sky130A_mr.drc" block ring5 what "DRC error count (Magic full; KLayout second opinion)"
spec::row G7 brief "(sign-off)" cmp <= limit 0 unit errors kind binding \
    cond "Netgen vs schematic" block ring5 what "LVS: 0 = unique match, no property errors, pins equal"
