# lib/spec.tcl - read the specification table and the unmet list, judge measurements, print.
namespace eval spec {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rows {}
    variable out stdout  ;# channel the report is printed on
}
source [file join $spec::root spec spec.tcl]

# The unmet list: dict id -> reason.
proc spec::unmet {{file {}}} {
    variable root
    if {$file eq ""} { set file [file join $root spec unmet.txt] }
    set d {}
    set f [open $file]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        regexp {^(\S+)\s*(.*)$} $line -> id why
        dict set d $id $why
    }
    close $f
    return $d
}

proc spec::field {id key} { variable rows; return [dict get $rows $id $key] }

# Is value within the row's limit?
proc spec::ok {id value} {
    set lim [field $id limit]
    switch -- [field $id cmp] {
        <=    { return [expr {$value <= $lim}] }
        >=    { return [expr {$value >= $lim}] }
        range { return [expr {$value >= [lindex $lim 0] && $value <= [lindex $lim 1]}] }
        default { error "spec row $id: unknown cmp [field $id cmp]" }
    }
}

# Has a release been cut (git tag v*)? From then on any miss fails.
proc spec::released {} {
    variable root
    if {[catch {exec git -C $root tag -l v*} tags]} { return 0 }
    return [expr {[string trim $tags] ne ""}]
}

# Print the datasheet and judge it.
#   measured: dict id -> dict condition -> value   (missing id = not measured)
#   unmetfile: the unmet list to judge against (default spec/unmet.txt)
#   released:  1/0 to state whether a release exists (default: ask git for a v* tag)
# Returns the list of failure messages (empty = CI green for the table).
proc spec::report {measured {unmetfile {}} {released {}}} {
    variable rows; variable out
    set unmet [unmet $unmetfile]
    if {$released eq ""} { set released [released] }
    set fails {}
    puts $out [format "%-4s %-6s %-8s %-46s %-10s %-7s %s" id block kind "brief's figure" "ours" unit verdict]
    puts $out "     measured (condition: value)"
    puts $out [string repeat - 100]
    dict for {id r} $rows {
        set lim [dict get $r limit]
        set ours "[dict get $r cmp] $lim"
        set meas {}
        set allok 1
        set n 0
        if {[dict exists $measured $id]} {
            dict for {c v} [dict get $measured $id] {
                incr n
                if {![string is double -strict $v]} {
                    set allok 0; lappend meas "$c: $v"
                    continue
                }
                set good [ok $id $v]
                if {!$good} { set allok 0 }
                lappend meas "$c: [format %.4g $v][expr {$good ? {} : { MISS}}]"
            }
        }
        if {$n == 0} { set allok 0; set meas [list "not measured"] }
        set kind [dict get $r kind]
        set listed [dict exists $unmet $id]
        if {$kind eq "stretch"} {
            set verdict stretch
        } elseif {$allok} {
            set verdict MET
            if {$listed} { lappend fails "$id meets its limit but is still on the unmet list: remove it" }
        } else {
            set verdict [expr {$listed ? "UNMET (listed)" : "MISS"}]
            if {!$listed} { lappend fails "$id misses ([join $meas {; }]) and is not on the unmet list" }
            if {$listed && $released} { lappend fails "$id misses after a release (git tag v*): no row may be unmet" }
        }
        puts $out [format "%-4s %-6s %-8s %-46s %-10s %-7s %s" $id [dict get $r block] $kind \
                  [dict get $r brief] $ours [dict get $r unit] $verdict]
        # measured figures wrapped under the row, 95 columns at most a line
        set line "    "
        foreach m $meas {
            if {[string length $line] + [string length $m] > 95 && [string trim $line] ne ""} {
                puts $out [string trimright $line " ;"]; set line "    "
            }
            append line " $m;"
        }
        puts $out [string trimright $line " ;"]
    }
    dict for {id why} $unmet {
        if {![dict exists $rows $id]} { lappend fails "unmet list names $id, which is not a row of spec/spec.tcl" }
        if {[dict exists $rows $id] && [dict get $rows $id kind] ne "binding"} {
            lappend fails "unmet list names $id, a stretch row (stretch rows gate nothing)"
        }
    }
    puts $out ""
    puts $out "UNMET LIST (spec/unmet.txt), [dict size $unmet] row(s):"
    dict for {id why} $unmet { puts $out "  $id  $why" }
    if {$released && [dict size $unmet]} { lappend fails "a release tag v* exists while the unmet list holds rows" }
    return $fails
}
