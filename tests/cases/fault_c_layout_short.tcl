# Layout fault (c): an li patch across stage XS1 joins its in contact pad
# (ring node p1) to its out li line (p2), i.e. shorts two ring nodes.
set fault_block   ring5
set fault_desc    "local interconnect short between ring nodes p1 and p2"
set fault_expect  LVS
set fault_pattern {}
proc fault_post {} {
    set SW [set ::ring5lay::G(SW)]; set xi [set ::ring5lay::G(xinl)]
    set xo [set ::ring5lay::G(xo)]; set yh [set ::ring5lay::G(yin)]
    load ring5
    box values [expr {$SW + $xi}] $yh [expr {$SW + $xo + 34}] [expr {$yh + 34}]
    paint li
}
