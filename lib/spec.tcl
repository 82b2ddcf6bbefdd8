# lib/spec.tcl - read the specification table and the unmet list, judge measurements, print.
#   spec::conditions ?netlist?     condition names (table order), optionally of one netlist kind
#   spec::condition_of name        the condition's dict (section vdd temp netlist ?seed? | group | tool |
#                                  report: a committed report, its command run again by the
#                                  block's datasheet; never in a bench's decks)
#   spec::keys id ?netlist?        the row's keys (field conds), optionally those whose base
#                                  condition (the part before "/") has that netlist kind
#   spec::sims_of block ?netlist?  the simulation conditions (table order) a block's binding rows
#                                  are judged at (a group's members for a group key; a report key
#                                  is none: CI reads its report), optionally of one netlist kind
#   spec::judge id key value       "" when the value at key meets the row, else a one-line reason
#   spec::ok id value ?key?        1/0 over judge (without key: the value alone)
#   spec::field id field           one field of a row
#   spec::unmet ?file?             the unmet list, dict id -> reason (rows and parts of the brief)
#   spec::part_status id ?dir?     a part of the brief (spec::part): dict built 0|1 missing {patterns
#                                  that match no file under dir, default the repository}
#   spec::parts_check unmet measured ?dir?   the list's rules for parts and stretch rows: failures
#   spec::released ?dir?          1/0: a v* tag exists; an error (one line) when git cannot tell
#   spec::signoff_figures so fields ?where?   row figures from a sign-off dict (lib/signoff.tcl's
#                                  signoff.txt): {id {key value}}, "failed: <why>" where it lacks one
#   spec::report measured ?unmetfile? ?released?   print the table on spec::out, return the failures
namespace eval spec {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rows {}
    variable conditions {}
    variable parts {}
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
# The figures of a block's sign-off rows from its sign-off dict so (lib/signoff.tcl's signoff.txt,
# read by the caller; where: how a message names it). fields {id key field what ...}: the value of
# field is the figure at id's key; field lvs_pass (1 = LVS passes) gives the LVS row's 0 (pass) or
# 1 (fail); field drc_count counts only when the dict's drc_style (the style read back from Magic)
# is the key itself (drc(full)). A field missing, an lvs_pass other than 0 or 1, a drc_style
# missing or another, or a dict that is no key-value list
# (every field) gives "failed: <why>" at the key, which the row misses. Returns {id {key value}}.
proc spec::signoff_figures {so fields {where "the sign-off"}} {
    if {[catch {dict size $so}]} { set so {} }
    set m {}
    foreach {id key f what} $fields {
        if {![dict exists $so $f]} {
            set v "failed: no $what ($f) in $where"
        } elseif {$f eq "drc_count" && (![dict exists $so drc_style] || [dict get $so drc_style] ne $key)} {
            # the count holds only under the rule style Magic read back (layout::drc), which
            # must be the condition's own, drc(full)
            set st [expr {[dict exists $so drc_style] ? [show [dict get $so drc_style]] : "not given (drc_style)"}]
            set v "failed: $what under Magic's rule style $st in $where, not $key"
        } elseif {$f eq "lvs_pass"} {
            set p [dict get $so $f]
            if {$p in {0 1}} { set v [expr {$p ? 0 : 1}] } else { set v "failed: $what $f = [show $p] in $where, not 0 or 1" }
        } else {
            set v [dict get $so $f]
        }
        dict set m $id $key $v
    }
    return $m
}
# A gating limit held in a field of row id (spec/spec.tcl's header lists them): a finite number
# > 0, else a one-line error naming the row and the field (a bench never judges without it).
proc spec::gate {id key} {
    variable rows
    if {![dict exists $rows $id $key]} { error "spec: row $id has no gating limit '$key' in spec/spec.tcl" }
    set v [dict get $rows $id $key]
    if {![decimal $v] || [scan $v %g x] != 1 || !($x > 0) || $x > 1e300} {
        error "spec: row $id's gating limit $key is [show $v] in spec/spec.tcl, not a number > 0"
    }
    return $v
}

# Condition names in table order; with netlist, only those of that netlist kind.
proc spec::conditions {{netlist {}}} {
    variable conditions
    set names {}
    dict for {name c} $conditions {
        if {$netlist eq "" || [dict get $c netlist] eq $netlist} { lappend names $name }
    }
    return $names
}

proc spec::condition_of {name} {
    variable conditions
    if {![dict exists $conditions $name]} { error "spec: no condition '$name' in spec/spec.tcl" }
    return [dict get $conditions $name]
}

# The base condition of a key: the part before "/" ("tt/max" -> tt).
proc spec::base {key} { return [lindex [split $key /] 0] }

# A row's keys; with netlist, only those whose base condition has that netlist kind.
proc spec::keys {id {netlist {}}} {
    variable rows; variable conditions
    if {![dict exists $rows $id]} { error "spec: no row '$id' in spec/spec.tcl" }
    set keys {}
    foreach k [dict get $rows $id conds] {
        set b [base $k]
        if {$netlist eq "" || ([dict exists $conditions $b netlist] && [dict get $conditions $b netlist] eq $netlist)} {
            lappend keys $k
        }
    }
    return $keys
}

# The simulation conditions a block's binding rows are judged at, in table order: the base of
# every key that is a simulation condition, and the members of every group key (a report
# condition has no section: never one of them).
proc spec::sims_of {block {netlist {}}} {
    variable rows; variable conditions
    set used {}
    dict for {id r} $rows {
        if {[dict get $r block] ne $block || [dict get $r kind] ne "binding"} continue
        foreach k [keys $id $netlist] {
            set c [dict get $conditions [base $k]]
            if {[dict exists $c group]} { lappend used {*}[dict get $c group] } else { lappend used [base $k] }
        }
    }
    set out {}
    dict for {name c} $conditions {
        if {[dict exists $c section] && $name in $used} { lappend out $name }
    }
    return $out
}

# A value shown on one line: control characters escaped, long strings cut.
proc spec::show {v} {
    set s [string map {\n \\n \r \\r \t \\t} $v]
    regsub -all {[\x00-\x1f\x7f]} $s ? s
    if {[string length $s] > 40} { set s "[string range $s 0 36]..." }
    # empty, or blanks at either end: quoted so they show
    if {$v eq "" || [string trim $v] ne $v} { set s "\"$s\"" }
    return $s
}

# A number as the report prints it; more digits when 4 would hide the difference to the limit.
proc spec::num {x lim} {
    set s [format %.4g $x]
    if {[string is double -strict $lim] && $s == $lim && $x != $lim} { set s [format %.10g $x] }
    return $s
}

# 1 when x is written as a finite decimal number (optional sign and exponent), else 0; x is only
# matched, never evaluated.
proc spec::decimal {x} { regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $x }

# The value alone against the row: "" or a one-line reason. Never a Tcl error: the value is
# only matched against a decimal pattern and scanned, never evaluated.
proc spec::judge_value {id value} {
    variable rows
    if {![dict exists $rows $id]} { return "no row [show $id] in spec/spec.tcl" }
    set r [dict get $rows $id]
    set v [show $value]
    if {[regexp -nocase {^[-+]?(inf|infinity)$} $value]} { return "not finite: $v" }
    if {![decimal $value]} { return "not a number: $v" }
    if {[scan $value %g x] != 1} { return "not a number: $v" }
    if {$x != $x || abs($x) > 1.7976931348623157e308} { return "not finite: $v" }
    if {$x < 0} { return "negative: $v" }
    switch -- [dict get $r valid] {
        nonneg   { }
        positive { if {$x <= 0} { return "not positive: $v" } }
        count    { if {$x != floor($x)} { return "not a count: $v" } }
        default  { return "row $id: unknown valid '[show [dict get $r valid]]'" }
    }
    set lim [dict get $r limit]
    set unit [dict get $r unit]
    switch -- [dict get $r cmp] {
        <= {
            if {![string is double -strict $lim]} { return "row $id: limit is not a number" }
            if {!($x <= $lim)} { return "[num $x $lim] > $lim $unit" }
        }
        >= {
            if {![string is double -strict $lim]} { return "row $id: limit is not a number" }
            if {!($x >= $lim)} { return "[num $x $lim] < $lim $unit" }
        }
        range {
            lassign $lim lo hi
            if {![string is double -strict $lo] || ![string is double -strict $hi]} {
                return "row $id: limit is not a range {lo hi}"
            }
            if {!($x >= $lo && $x <= $hi)} { return "[format %.4g $x] outside $lo..$hi $unit" }
        }
        default { return "row $id: unknown cmp '[show [dict get $r cmp]]'" }
    }
    return ""
}

# The value at key against the row: "" when it meets the row, else a one-line reason.
proc spec::judge {id key value} {
    variable rows
    if {![dict exists $rows $id]} { return "no row [show $id] in spec/spec.tcl" }
    if {$key ni [dict get $rows $id conds]} { return "[show $key] is not a condition of row $id" }
    return [judge_value $id $value]
}

# 1 when the value meets the row (at key, when given), else 0.
proc spec::ok {id value {key {}}} {
    if {$key eq ""} { return [expr {[judge_value $id $value] eq ""}] }
    return [expr {[judge $id $key $value] eq ""}]
}

# Has a release been cut (git tag v*) in the repository at dir (default the project's)? From then
# on any miss fails. Git that cannot answer (not on PATH, dir not a repository, any error) is a
# one-line error naming dir, never "not released": the after-release gate is never turned off.
proc spec::released {{dir {}}} {
    variable root
    if {$dir eq ""} { set dir $root }
    if {[auto_execok git] eq ""} { error "spec: git not on PATH: cannot read the release tags (git tag v*) of $dir" }
    if {[catch {exec git -C $dir tag -l v*} tags]} {
        error "spec: git cannot read the release tags (git -C $dir tag -l v*): [lindex [split [string trim $tags] \n] 0]"
    }
    return [expr {[string trim $tags] ne ""}]
}

# Judge one row's figures. Returns {allok problems lines}: problems are one-line messages
# (a value that fails, keys not measured, keys that are no condition of the row), lines the
# figures as printed under the row.
proc spec::judge_row {id figs} {
    variable rows
    set conds [dict get $rows $id conds]
    set problems {}; set lines {}
    if {[catch {dict size $figs}]} {
        lappend problems "measured figures are not a key -> value list: [show $figs]"
        lappend lines "not a key -> value list: [show $figs]"
        set figs {}
    }
    dict for {k v} $figs {
        if {$k ni $conds} {
            lappend problems "measured at [show $k], not a condition of the row"
            lappend lines "[show $k]: [show $v] NOT A CONDITION OF THE ROW"
            continue
        }
        set why [judge $id $k $v]
        if {$why eq ""} {
            scan $v %g x
            lappend lines "$k: [num $x {}]"
        } else {
            lappend problems "misses at $k: $why"
            lappend lines "$k: [show $v] MISS ($why)"
        }
    }
    set missing {}
    foreach k $conds { if {![dict exists $figs $k]} { lappend missing $k } }
    if {[llength $missing]} {
        lappend problems "not measured at [join $missing {, }]"
        if {[llength $missing] == [llength $conds]} {
            lappend lines "not measured"
        } else {
            lappend lines "not measured at: [join $missing { }]"
        }
    }
    return [list [expr {![llength $problems]}] $problems $lines]
}

# A part of the brief (spec::part in spec/spec.tcl): built when every pattern of its field
# `built` (a glob relative to dir, default the repository) matches at least one file.
# Returns dict built 0|1 missing {the patterns that match nothing}.
proc spec::part_status {id {dir {}}} {
    variable parts; variable root
    if {![dict exists $parts $id]} { error "spec: no part '$id' in spec/spec.tcl" }
    if {$dir eq ""} { set dir $root }
    set pats [dict get $parts $id built]
    if {![llength $pats]} { error "spec: part '$id' has no file patterns (field built)" }
    set missing {}
    foreach pat $pats {
        if {![llength [glob -nocomplain -types f -directory $dir $pat]]} { lappend missing $pat }
    }
    return [dict create built [expr {![llength $missing]}] missing $missing]
}

# The unmet list's rules for what is not a binding row (failures, each starting with the id):
#   a part of the brief not built must be listed; a listed part that is built fails (remove it);
#   a stretch row not measured must be listed (it is a row of the brief not built yet); a listed
#   stretch row that is measured fails (stretch rows gate nothing once measured);
#   an entry that is neither a row nor a part fails.
# unmet: dict id -> reason; measured: dict id -> {key value}; dir: where parts' files are looked for.
proc spec::parts_check {unmet measured {dir {}}} {
    variable parts; variable rows
    set fails {}
    dict for {id p} $parts {
        set st [part_status $id $dir]
        set listed [dict exists $unmet $id]
        if {[dict get $st built] && $listed} {
            lappend fails "$id is built ([join [dict get $p built] {, }]) but still on the unmet list: remove it"
        } elseif {![dict get $st built] && !$listed} {
            lappend fails "$id ([dict get $p what]) is not built (no [join [dict get $st missing] {, no }]) and not on the unmet list"
        }
    }
    dict for {id r} $rows {
        if {[dict get $r kind] ne "stretch"} continue
        set m [expr {[dict exists $measured $id] && [dict size [dict get $measured $id]] > 0}]
        set listed [dict exists $unmet $id]
        if {$m && $listed} { lappend fails "$id is measured but still on the unmet list: remove it (a stretch row gates nothing once measured)" }
        if {!$m && !$listed} { lappend fails "$id ([dict get $r what]) is not measured and not on the unmet list" }
    }
    dict for {id why} $unmet {
        if {![dict exists $rows $id] && ![dict exists $parts $id]} {
            lappend fails "unmet list names $id, which is neither a row nor a part of spec/spec.tcl"
        }
        if {[string trim $why] eq ""} { lappend fails "unmet list names $id without a reason" }
    }
    return $fails
}

# Print the datasheet and judge it.
#   measured: dict id -> dict key -> value, keys those of the row's conds (missing id = not measured)
#   unmetfile: the unmet list to judge against (default spec/unmet.txt)
#   released:  1/0 to state whether a release exists (default: ask git for a v* tag)
#   partsdir:  where the brief's parts are looked for (default the repository; spec::parts_check)
# A binding row not on the unmet list fails on any value that fails spec::judge, any key of
# its conds not measured, any measured key not of its conds. A stretch row gates nothing.
# Returns the list of failure messages (empty = CI green for the table), each starting with
# the row id when it is about one row.
proc spec::report {measured {unmetfile {}} {released {}} {partsdir {}}} {
    variable rows; variable out
    set unmet [unmet $unmetfile]
    if {$released eq ""} { set released [released] }
    set fails {}
    if {[catch {dict size $measured}]} {
        lappend fails "measured figures are not an id -> {key value} list"
        set measured {}
    }
    puts $out [format "%-4s %-6s %-8s %-46s %-10s %-7s %s" id block kind "brief's figure" "ours" unit verdict]
    puts $out "     at: conditions;  measured (key: value)"
    puts $out [string repeat - 100]
    dict for {id r} $rows {
        set ours "[dict get $r cmp] [dict get $r limit]"
        set figs [expr {[dict exists $measured $id] ? [dict get $measured $id] : {}}]
        lassign [judge_row $id $figs] allok problems meas
        set kind [dict get $r kind]
        set listed [dict exists $unmet $id]
        if {$kind eq "stretch"} {
            set verdict stretch
        } elseif {$allok} {
            set verdict MET
            if {$listed} { lappend fails "$id meets its limit but is still on the unmet list: remove it" }
        } else {
            set verdict [expr {$listed ? "UNMET (listed)" : "MISS"}]
            if {!$listed} {
                foreach p $problems { lappend fails "$id $p (not on the unmet list)" }
            }
            if {$listed && $released} { lappend fails "$id misses after a release (git tag v*): no row may be unmet" }
        }
        puts $out [format "%-4s %-6s %-8s %-46s %-10s %-7s %s" $id [dict get $r block] $kind \
                  [dict get $r brief] $ours [dict get $r unit] $verdict]
        puts $out "     at: [dict get $r cond]"
        if {[dict exists $r reason]} {
            # why our limit is not the brief's, wrapped at 100 columns
            set line "     limit != brief's:"
            foreach w [split [dict get $r reason] " "] {
                if {[string length $line] + [string length $w] > 99} { puts $out $line; set line "      " }
                append line " $w"
            }
            puts $out $line
        }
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
    dict for {id fg} $measured {
        if {![dict exists $rows $id]} {
            lappend fails "measured figures for [show $id], which is not a row of spec/spec.tcl"
        }
    }
    lappend fails {*}[parts_check $unmet $measured $partsdir]
    set nrows [llength [lmap id [dict keys $unmet] {expr {[dict exists $rows $id] ? $id : [continue]}}]]
    puts $out ""
    puts $out "UNMET LIST (spec/unmet.txt), [dict size $unmet] entries: $nrows row(s) of the table (binding rows not met, stretch rows not measured), [expr {[dict size $unmet] - $nrows}] part(s) of the brief not built:"
    dict for {id why} $unmet { puts $out "  $id  $why" }
    if {$released && [dict size $unmet]} { lappend fails "a release tag v* exists while the unmet list holds entries" }
    return $fails
}
