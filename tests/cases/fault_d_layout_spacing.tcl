# Layout fault (d): a metal1 shape 0.10 um below the vss rail (min metal1
# spacing is 0.14 um).  Only DRC can see this.
set fault_block   ring5
set fault_desc    "metal1 shape 0.10 um from the vss rail (met1 spacing)"
set fault_expect  DRC
set fault_pattern {met1}
proc fault_post {} {
    load ring5
    # vss rail occupies y = 0 .. 100 (internal units, 5 nm); shape at y -80 .. -20
    box values 200 -80 400 -20
    paint m1
}
