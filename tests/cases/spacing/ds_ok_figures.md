<!-- TEST INPUT (tests/test_spacing.tcl), read as a block's datasheet; must pass. @DNL@ and @IQ@ are the report's rising worst DNL and quadrature error as it writes them. -->
# block

20 phases whose falling edges are 18 degrees apart, I/Q included; the rising edges miss R2 and R3:
worst rising DNL @DNL@ deg and quadrature error @IQ@ deg over the report's seeds.
