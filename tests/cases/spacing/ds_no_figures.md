<!-- TEST INPUT (tests/test_spacing.tcl), read as a block's datasheet; must fail: the falling edge named, no rising figures. -->
# block

20 phases whose falling edges are 18 degrees apart, I/Q included.
