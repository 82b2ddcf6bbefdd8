# cells/core2/bench/figures.tcl - the statistics core v2's design tools report (attempt.tcl, explore.tcl;
# docs/core-v2.md): one place, tested in tests/test_core2.tcl on unequal inputs in both orders.
#   core2fig::worst_of d      d: seed -> list of signed values; {value seed} of the largest |value|
#                             (signed, as measured; the first seed in d's order on a tie); {} when empty
#   core2fig::maxabs l        the largest |x| of a list ("" when empty)
#   core2fig::sigma l         the sample standard deviation (n - 1; "" for fewer than two values)
#   core2fig::pool d          every value of d's lists, in d's order
namespace eval core2fig {}
proc core2fig::worst_of {d} {
    set w ""; set ws ""
    dict for {s l} $d {
        foreach x $l { if {$w eq "" || abs($x) > abs($w)} { set w $x; set ws $s } }
    }
    return [expr {$w eq "" ? {} : [list $w $ws]}]
}
proc core2fig::maxabs {l} {
    set m ""
    foreach x $l { if {$m eq "" || abs($x) > $m} { set m [expr {abs($x)}] } }
    return $m
}
proc core2fig::sigma {l} {
    set n [llength $l]
    if {$n < 2} { return "" }
    set mu [expr {[tcl::mathop::+ {*}$l] / double($n)}]
    set q 0.0
    foreach x $l { set q [expr {$q + ($x - $mu) ** 2}] }
    return [expr {sqrt($q / ($n - 1))}]
}
proc core2fig::pool {d} {
    set l {}
    dict for {s v} $d { lappend l {*}$v }
    return $l
}
