<!-- TEST INPUT (tests/test_spacing.tcl), read as a block's datasheet; must pass. @DNL2@ and @IQ2@ are the report's rising figures to 2 decimals. -->
# block

20 phases whose falling edges are 18 degrees apart; rising: DNL @DNL2@ and IQ @IQ2@ deg worst.
