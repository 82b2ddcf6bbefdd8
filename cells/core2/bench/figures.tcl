# cells/core2/bench/figures.tcl - what core v2's design tools (attempt.tcl, explore.tcl, numerics.tcl,
# vt_sigma.tcl; docs/core-v2.md) share: the statistics they report, on the core bench's own
# (corebench::worst, corebench::stats), how a figure prints, and the run's git state. Tested in
# tests/test_core2.tcl (the statistics on unequal inputs in both orders).
#   core2fig::worst_of d      d: seed -> list of signed values; {value seed} of the largest |value|
#                             (signed, as measured; the first seed in d's order on a tie); {} when empty
#   core2fig::maxabs l        the largest |x| of a list ("" when empty)
#   core2fig::sigma l         the sample standard deviation (n - 1; "" for fewer than two values)
#   core2fig::pool d          every value of d's lists, in d's order
#   core2fig::get d key ..    d's value at the key path, "" when it has none
#   core2fig::fmt v ?f?       v formatted by f (default %.1f), "-" when v is not a number
#   core2fig::cell rows id key ?f?  a row's figure at a key as a table cell: "-" (none), "failed"
#                             (a reason instead of a number), the number, bold with "(miss)" when it
#                             misses the specification's limit
#   core2fig::git args        git's output in the repository, "" when git fails
if {[info commands ::corebench::stats] eq ""} {
    source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] core bench core.tcl]
}
namespace eval core2fig {}
proc core2fig::worst_of {d} {
    set best {}
    dict for {s l} $d {
        set w [corebench::worst $l]
        if {$w ne "" && (![llength $best] || abs($w) > abs([lindex $best 0]))} { set best [list $w $s] }
    }
    return $best
}
proc core2fig::maxabs {l} {
    set w [corebench::worst $l]
    return [expr {$w eq "" ? "" : abs($w)}]
}
proc core2fig::sigma {l} {
    if {[llength $l] < 2} { return "" }
    return [lindex [corebench::stats $l] 2]
}
proc core2fig::pool {d} {
    set l {}
    dict for {s v} $d { lappend l {*}$v }
    return $l
}
# (if/return, not expr's ?: - expr would hand a numeric string back in its own form: "+0.915" as
# 0.915, "0.530" as 0.53)
proc core2fig::get {d args} {
    if {[dict exists $d {*}$args]} { return [dict get $d {*}$args] }
    return ""
}
proc core2fig::fmt {v {f %.1f}} {
    if {[string is double -strict $v]} { return [format $f $v] }
    return "-"
}
proc core2fig::cell {rows id key {f %.1f}} {
    if {![dict exists $rows $id $key]} { return "-" }
    set v [dict get $rows $id $key]
    if {![string is double -strict $v]} { return "failed" }
    set s [format $f $v]
    if {[spec::judge $id $key $v] eq ""} { return $s }
    return "**$s** (miss)"
}
proc core2fig::git {args} {
    if {[catch {exec git -C $sim::root {*}$args} r]} { return "" }
    return $r
}
