<!-- TEST INPUT (tests/test_spacing.tcl), read as a block's datasheet; must fail: the rising figures stand but the claim names no edge. -->
# block

20 phases 18 degrees apart; rising edges: DNL @DNL@ and IQ @IQ@ deg worst.
