# cells/core2/bench/variants-sens.tcl - the variants whose threshold sensitivities docs/core-v2.md prints
# (cells/core2/bench/explore.tcl -sens 10): today's sizes, and the chosen design's sizes (attempt 5,
# cells/core2/core2.spice; variant.tcl's perimeters for the two-finger drains are approximate)
s01 {} {today's sizes}
s05 {wps 6 wns 3 wpi 1.8 lni 0.25 wc 0.7 ext_out 0.145} {attempt 5 (chosen), approximately}
