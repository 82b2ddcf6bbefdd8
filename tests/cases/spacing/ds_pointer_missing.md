<!-- TEST INPUT (tests/test_spacing.tcl), read as a block's datasheet; must fail: the claim points to a section "Rising edges" the document does not have. -->
# block

| pin | what |
|---|---|
| p0 ... p19 | p_k lags p0 by 18k degrees on the falling edge ("Rising edges" below) |

## Rising

Worst rising DNL @DNL@ deg, worst rising quadrature error @IQ@ deg.
