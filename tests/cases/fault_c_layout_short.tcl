# Layout fault (c): a metal2 patch joins the p1 jumper to the p2 jumper, i.e.
# shorts input and output of stage XS1 (two ring nodes).
set fault_desc    "metal2 short between ring nodes p1 and p2"
set fault_expect  LVS
set fault_pattern {}
proc fault_post {} {
    set G [array get ::ring5lay::G]
    set SW [dict get $G SW]; set xb [dict get $G xb]; set xo [dict get $G xo]; set ym [dict get $G ymid]
    load ring5
    box values [expr {$SW + $xb}] [expr {$ym - 30}] [expr {$SW + $xo}] [expr {$ym + 30}]
    paint m2
}
