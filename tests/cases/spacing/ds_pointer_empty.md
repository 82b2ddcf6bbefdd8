<!-- TEST INPUT (tests/test_spacing.tcl), read as a block's datasheet; must fail: the section pointed to does not hold the rising quadrature figure (it stands in the next section). -->
# block

| pin | what |
|---|---|
| p0 ... p19 | p_k lags p0 by 18k degrees on the falling edge ("Rising edges" below) |

## Rising edges

Worst rising DNL @DNL@ deg.

## Later

Worst rising quadrature error @IQ@ deg.
