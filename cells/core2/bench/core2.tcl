# cells/core2/bench/core2.tcl - core v2 (issue 14), a candidate block: the core's topology and pins
# (subckt `core`, 4 rings x 5 starved stages, 40 nMOS couplers) with new sizes, cells/core2/core2.spice,
# measured by the core's benches (cells/core/bench/core.tcl) with a bench-only lumped wiring
# allowance (cells/core2/bench/wiring.spice, in every deck after the netlist). Today's core stays the
# signed-off block: the spec table judges the core rows on it alone. Core v2's figures are printed
# beside the core's, and the unmet list's entry core-v2 names, after its marker "v2 misses:", every
# core row core v2 misses at those keys (checked both ways here).
#   core2::dut                   -> {schematic <core2.spice> bench <wiring.spice>} (corebench::measure)
#   core2::rowids                -> the binding core rows with a key on the schematic (R1-R5, C1-C4)
#   core2::keys id               -> a row's keys on the schematic, mc50 (its report key) included
#   core2::misses measured ?undecided? -> dict id -> {key why ...}: the rows' keys that miss
#   core2::marker why            -> {ids {...}} or {error "..."}: the ids after "v2 misses:"
#   core2::v2_check measured unmet ?undecided? -> failures (one line each kind of mismatch)
#   core2::xcheck_fails rows     -> C2-C4 beyond the specification's limits, other cross-checks
#   core2::beside core core2     -> rows {id key limit core verdict core2 verdict} of the table
set _core2_root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $_core2_root cells core bench core.tcl]
source [file join $_core2_root cells core bench mc_report.tcl]
namespace eval core2 {
    variable netlist cells/core2/core2.spice
    variable bench cells/core2/bench/wiring.spice
    # the unmet list's entry and its marker
    variable part core-v2
    variable marker "v2 misses:"
}
unset _core2_root

proc core2::dut {} {
    variable netlist; variable bench
    return [dict create schematic [file join $sim::root $netlist] bench [file join $sim::root $bench]]
}
# The binding core rows with a key on the schematic, in table order.
proc core2::rowids {} {
    set ids {}
    dict for {id r} $spec::rows {
        if {[dict get $r block] ne "core" || [dict get $r kind] ne "binding"} continue
        if {[llength [spec::keys $id schematic]]} { lappend ids $id }
    }
    return $ids
}
# A row's keys on the schematic: simulated keys (tt/max, mc, mc1/nom ...) and the report key mc50.
proc core2::keys {id} { return [spec::keys $id schematic] }

# Every key of rowids that misses: dict id -> {key why key why ...} (a key without a figure misses
# as "not measured"). undecided: keys left out (mc50 when the run of make mc-core2's command gave
# no figure: that run fails the datasheet on its own line).
proc core2::misses {measured {undecided {}}} {
    set miss {}
    foreach id [rowids] {
        foreach k [keys $id] {
            if {$k in $undecided} continue
            if {![dict exists $measured $id $k]} {
                dict lappend miss $id $k "not measured"
                continue
            }
            set why [spec::judge $id $k [dict get $measured $id $k]]
            if {$why ne ""} { dict lappend miss $id $k $why }
        }
    }
    return $miss
}

# The row ids the reason names after the marker "v2 misses:" (up to the next ";" or the end):
# row ids of rowids separated by blanks or commas, or the word none. {ids {...}} or {error why}.
proc core2::marker {why} {
    variable marker
    set n [regexp -all -- $marker $why]
    if {$n != 1} { return [dict create error "its reason holds '$marker' $n times, once expected ('$marker R4 C1' or '$marker none')"] }
    regexp -- "${marker}(\[^;\]*)" $why -> seg
    set seg [string trim $seg]
    if {$seg eq "none"} { return [dict create ids {}] }
    set toks [lsearch -all -inline -not [split $seg " ,"] ""]
    if {![llength $toks]} { return [dict create error "nothing after '$marker' (row ids, or none)"] }
    set known [rowids]
    set bad [lmap t $toks {expr {$t in $known ? [continue] : $t}}]
    if {[llength $bad]} {
        return [dict create error "'$marker [spec::show $seg]' names [join [lmap b $bad {spec::show $b}] {, }], not a core row judged at core v2's keys ([join $known { }]) nor the word none"]
    }
    return [dict create ids [lsort -unique $toks]]
}

# The unmet list against core v2's figures: every row that misses must be named after the marker
# of the entry core-v2, and every row named there must miss. Failures: one line for misses not
# named, one for rows named that core v2 meets, one for an entry or marker that cannot be read.
# measured: id -> {key value} at core v2's keys; unmet: dict id -> reason (spec::unmet).
proc core2::v2_check {measured unmet {undecided {}}} {
    variable part; variable marker
    set miss [misses $measured $undecided]
    # each missed row as "R4 (tt/f433: 263 > 200 uA and 2 key(s) more)"
    set show {}
    dict for {id l} $miss {
        dict set show $id "$id ([lindex $l 0]: [lindex $l 1][expr {[llength $l] > 2 ? " and [expr {[llength $l] / 2 - 1}] key(s) more" : ""}])"
    }
    if {![dict exists $unmet $part]} {
        if {![dict size $miss]} { return {} }
        return [list "core2 misses [join [dict values $show] {, }], and spec/unmet.txt has no $part entry to name them ('$marker ...')"]
    }
    set m [marker [dict get $unmet $part]]
    if {[dict exists $m error]} { return [list "spec/unmet.txt, entry $part: [dict get $m error]"] }
    set named [dict get $m ids]
    set fails {}
    set unnamed [lmap id [dict keys $miss] {expr {$id in $named ? [continue] : $id}}]
    if {[llength $unnamed]} {
        lappend fails "core2 misses [join [lmap id $unnamed {dict get $show $id}] {, }]: not named after '$marker' in spec/unmet.txt's $part entry"
    }
    # a named row met at every key decided (a row whose only undecided key is mc50 cannot be met
    # or missed here: left to the report's own failure)
    set met {}
    foreach id $named {
        if {[dict exists $miss $id]} continue
        if {[llength [lmap k [keys $id] {expr {$k in $undecided ? $k : [continue]}}]]} continue
        lappend met $id
    }
    if {[llength $met]} {
        lappend fails "spec/unmet.txt's $part entry names [join $met {, }] after '$marker', but core2 meets [expr {[llength $met] > 1 ? "them" : "it"}] at every key: remove [expr {[llength $met] > 1 ? "them" : "it"}]"
    }
    return $fails
}

# Cross-checks of core v2's figures (a second method against the first): C2-C4 at the
# specification's limits (a number beyond them; a key without a figure is a miss of the row,
# for the unmet list) and the cross-checks no row judges (corebench::xcheck_misses).
proc core2::xcheck_fails {rows} {
    set bad {}
    foreach id {C2 C3 C4} {
        if {![dict exists $rows rows $id]} continue
        dict for {k v} [dict get $rows rows $id] {
            if {![spec::decimal $v]} continue
            set why [spec::judge $id $k $v]
            if {$why ne ""} { lappend bad "core2 $id at $k: $why ([spec::field $id what])" }
        }
    }
    foreach b [corebench::xcheck_misses [dict get $rows xcheck]] { lappend bad "core2 $b" }
    return $bad
}

# A figure as printed: a number (4 digits), "failed" (a reason instead of a number), "-" (none).
proc core2::show {v} {
    if {$v eq ""} { return - }
    if {[spec::decimal $v]} { return [format %.4g $v] }
    return failed
}
# The table of core v2 beside today's core: {id key limit core verdict core2 verdict} per key of
# rowids; core/core2: id -> {key value} (a key absent: "-", no verdict).
proc core2::beside {core core2} {
    set out {}
    foreach id [rowids] {
        set lim "[spec::field $id cmp] [spec::field $id limit] [spec::field $id unit]"
        foreach k [keys $id] {
            set row [list $id $k $lim]
            foreach d [list $core $core2] {
                if {[dict exists $d $id $k]} {
                    set v [dict get $d $id $k]
                    lappend row [show $v] [expr {[spec::judge $id $k $v] eq "" ? "met" : "MISS"}]
                } else { lappend row - - }
            }
            lappend out $row
        }
    }
    return $out
}
