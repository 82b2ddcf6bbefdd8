<!-- TEST INPUT (tests/test_spacing.tcl), read as a block's datasheet; must fail: the rising DNL is not the report's (@DNLX@ is 0.01 deg off). -->
# block

20 phases whose falling edges are 18 degrees apart; rising edges: DNL @DNLX@ and IQ @IQ@ deg worst.
