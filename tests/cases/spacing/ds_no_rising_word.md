<!-- TEST INPUT (tests/test_spacing.tcl), read as a block's datasheet; must fail: the numbers stand but nothing says they are the rising edges'. -->
# block

20 phases whose falling edges are 18 degrees apart (worst @DNL@ and @IQ@ deg).
