<!-- TEST INPUT (tests/test_spacing.tcl), read as a block's datasheet; must pass: the claim points to this document's own section, which holds the figures. -->
# block

| pin | what |
|---|---|
| p0 ... p19 | p_k lags p0 by 18k degrees on the falling edge ("Rising edges" below) |

## Rising edges

Worst rising DNL @DNL@ deg, worst rising quadrature error @IQ@ deg.

## Next
