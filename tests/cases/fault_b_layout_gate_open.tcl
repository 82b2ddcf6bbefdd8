# Layout fault (b): the poly neck between the MNI gate and its poly contact is
# cut, so the MNI gate no longer reaches the `in` net (floating gate).
# Edits the MNI device cell of the scratch copy (all five stages share it).
set fault_desc    "poly cut between the MNI gate and its contact (gate open)"
set fault_expect  LVS
set fault_pattern {}
proc fault_post {} {
    array set dev $::ring5lay::G(devcells)
    load $dev(MNI)
    select clear
    box values -100000 -100000 100000 100000
    select area nmos
    lassign [select bbox] x1 y1 x2 y2
    select clear
    # nfet gate contact is above the channel: remove a 50 nm slice of poly
    box values [expr {$x1 - 40}] [expr {$y2 + 4}] [expr {$x2 + 40}] [expr {$y2 + 14}]
    erase poly
}
