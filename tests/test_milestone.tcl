#!/usr/bin/env tclsh
# The hand-analysis milestone (docs/milestone-1.md) against the specification table (spec/):
#   1. frozen limits: each row's limit in spec/ equals the value frozen here - the brief's figure
#      for R1-R6 (the specification keeps the brief's limits as written; the milestone's proposed
#      revisions of R2, R3, R4 were withdrawn) and the milestone's own C1 (the one deliberate
#      second copy of limits: it exists to catch a drift of spec/);
#   2. every binding row whose brief holds a figure (the first number after <=, >= or "within";
#      a brief in parentheses has none) has exactly that figure as its limit and carries no
#      reason (a limit of the brief is never eased, so no row has a reason to give);
#   3. docs/milestone-1.md names R1-R6 and C1 in its table with a decision, and the limit it
#      states for each equals spec/'s;
#   4. the same check procs on doctored copies (in memory) just past each rule: each is caught
#      (a limit 0.1 % eased or tightened, a reason on a row at the brief's figure), and the
#      controls at the brief's figure pass.
#   tclsh tests/test_milestone.tcl      (PASS/FAIL lines, "N passed, M failed", exit 1 on a failure)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib spec.tcl]
source [file join $root lib sim.tcl]
# like every test here: no kit, no pass
sim::need_kit

set frozen {R1 400 R2 1.8 R3 2 R4 200 R5 20 R6 3000 C1 0.3}
set docfile [file join $root docs milestone-1.md]
set pass 0; set fail 0

proc result {name ok detail} {
    if {$ok} { puts "PASS $name"; incr ::pass } else { puts "FAIL $name: $detail"; incr ::fail }
}
# problems must be empty
proc clean {name problems} { result $name [expr {[llength $problems] == 0}] "got [list $problems]" }
# problems must hold one matching the pattern (the rule that was broken, naming the row)
proc caught {name problems pattern} {
    result $name [expr {[llength [lsearch -all -regexp $problems $pattern]] > 0}] "not caught, got [list $problems]"
}

# ---- the checks (each takes the rows dict, so it runs on spec/'s and on doctored copies) -----
proc rowfield {rows id key} {
    if {[dict exists $rows $id $key]} { return [dict get $rows $id $key] }
    return ""
}
proc isnum {x} { string is double -strict $x }

# 1. each frozen row exists and its limit equals the frozen value
proc check_frozen {rows frozen} {
    set p {}
    dict for {id v} $frozen {
        if {![dict exists $rows $id]} { lappend p "$id: no such row in spec/"; continue }
        set lim [rowfield $rows $id limit]
        if {![isnum $lim] || $lim != $v} {
            lappend p "$id: limit $lim departs from the frozen value $v"
        }
    }
    return $p
}

# the brief's figure: the first number after <=, >= or "within"; "" for a brief in parentheses
# or one without such a figure
proc brief_figure {brief} {
    set b [string trim $brief]
    if {[string index $b 0] eq "("} { return "" }
    if {[regexp -nocase {(?:<=|>=|\mwithin\M)\s*([0-9]+(?:\.[0-9]+)?)} $b -> x]} { return $x }
    return ""
}
# binding rows whose brief holds a figure
proc figure_rows {rows} {
    set ids {}
    dict for {id r} $rows {
        if {[rowfield $rows $id kind] eq "binding" && [brief_figure [rowfield $rows $id brief]] ne ""} { lappend ids $id }
    }
    return $ids
}
# 2. the brief's figure is the limit, and no row carries a reason
proc check_brief {rows} {
    set p {}
    foreach id [figure_rows $rows] {
        set fig [brief_figure [rowfield $rows $id brief]]
        set lim [rowfield $rows $id limit]
        if {![isnum $lim]} { lappend p "$id: limit '$lim' is not a number"; continue }
        if {$lim != $fig} { lappend p "$id: limit $lim is not the brief's $fig (a limit of the brief is never eased)" }
    }
    dict for {id r} $rows {
        if {[dict exists $r reason]} { lappend p "$id: carries a reason ([string trim [dict get $r reason]]): no row may (its limit is the brief's)" }
    }
    return $p
}

# ---- the milestone document: its markdown tables ---------------------------------------------
proc cells {line} {
    set c [split [string trim $line] |]
    # a table line starts and ends with |: drop the empty ends
    if {[string trim [lindex $c 0]] eq ""} { set c [lrange $c 1 end] }
    if {[llength $c] && [string trim [lindex $c end]] eq ""} { set c [lrange $c 0 end-1] }
    return [lmap x $c {string trim $x}]
}
proc issep {line} { regexp {^\s*\|(\s*:?-{3,}:?\s*\|)+\s*$} $line }
# dict id -> {limit <cell> decision <cell>} from every table whose header has a "limit" and a
# "decision" column; problems: a row listed twice
proc doc_rows {text} {
    set lines [split $text \n]
    set out {}; set p {}
    set li -1; set di -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {![regexp {^\s*\|} $line]} { set li -1; set di -1; continue }
        if {[issep $line]} continue
        set c [cells $line]
        # a header: the next line is the separator
        if {[issep [lindex $lines [expr {$i+1}]]]} {
            set li -1; set di -1
            for {set k 0} {$k < [llength $c]} {incr k} {
                set h [string tolower [lindex $c $k]]
                if {$li < 0 && [string match *limit* $h]} { set li $k }
                if {$di < 0 && [string match *decision* $h]} { set di $k }
            }
            continue
        }
        if {$li < 0 || $di < 0} continue
        set id [string map {* "" ` ""} [lindex $c 0]]
        if {![regexp {^[A-Z][0-9]+$} $id]} continue
        if {[dict exists $out $id]} { lappend p "$id: listed twice in the milestone's tables"; continue }
        dict set out $id [list limit [lindex $c $li] decision [lindex $c $di]]
    }
    return [list $out $p]
}
# 3. every id named with a decision (confirm / revise), its stated limit equal to spec/'s
proc check_doc {text rows ids} {
    lassign [doc_rows $text] d p
    foreach id $ids {
        if {![dict exists $d $id]} { lappend p "$id: not named in a milestone table with limit and decision columns"; continue }
        set dec [dict get $d $id decision]
        if {![regexp -nocase {^(confirm|revise)\M} $dec]} { lappend p "$id: no decision (confirm / revise), got '$dec'" }
        set cell [dict get $d $id limit]
        if {![regexp {[0-9]+(?:\.[0-9]+)?} $cell num]} { lappend p "$id: no limit stated, got '$cell'"; continue }
        set lim [rowfield $rows $id limit]
        if {![isnum $lim] || $num != $lim} { lappend p "$id: the milestone states $num, spec/ has $lim" }
    }
    return $p
}

set ids [dict keys $frozen]
set rows $spec::rows
set f [open $docfile]; set doc [read $f]; close $f

# ---- the real table and document ---------------------------------------------------------
clean "spec/ limits equal the frozen milestone values ([join $ids { }])" [check_frozen $rows $frozen]
set fr [figure_rows $rows]
result "binding rows with a figure in their brief are R1-R6" [expr {$fr eq {R1 R2 R3 R4 R5 R6}}] "got $fr"
clean "brief rows: limit equal to the brief's figure, no row with a reason" [check_brief $rows]
clean "docs/milestone-1.md names [join $ids { }] with a decision and spec/'s limits" [check_doc $doc $rows $ids]

# ---- the parsers on known text ----------------------------------------------------------
foreach {brief want} {
    ">= 400 MHz at typical" 400
    "20-phase DNL <= 1.8 deg over Monte Carlo" 1.8
    "start within 20 cycles from any power-up state" 20
    "<= 3000 um^2" 3000
    "(derived from R2)" ""
    "(lab tooling)" ""
    "equation (1): 2n x delay = T" ""
} {
    set got [brief_figure $brief]
    result "brief figure of '$brief' is '$want'" [expr {$got eq $want}] "got '$got'"
}

# ---- doctored tables: just past each rule is caught; just inside passes ---------------------
proc with {rows args} { dict set rows {*}$args; return $rows }
proc without {rows id key} { if {[dict exists $rows $id $key]} { dict unset rows $id $key }; return $rows }

# each row with a brief figure: 0.1 % eased and 0.1 % tightened are caught, the brief's value
# passes; a reason on it is caught (also a blank one, and on a row without a brief figure)
foreach id [figure_rows $rows] {
    set fig [brief_figure [rowfield $rows $id brief]]
    set eased [expr {[rowfield $rows $id cmp] eq ">=" ? $fig * 0.999 : $fig * 1.001}]
    set tight [expr {[rowfield $rows $id cmp] eq ">=" ? $fig * 1.001 : $fig * 0.999}]
    caught "$id limit [format %.6g $eased] (0.1 % eased from the brief's $fig) is caught" [check_brief [with $rows $id limit $eased]] "^$id: limit \\S+ is not the brief's"
    caught "$id limit [format %.6g $tight] (0.1 % tightened) is caught" [check_brief [with $rows $id limit $tight]] "^$id: limit \\S+ is not the brief's"
    clean "$id limit $fig (the brief's) passes" [check_brief [with $rows $id limit $fig]]
    caught "$id at the brief's $fig with a reason is caught" [check_brief [with $rows $id reason "doctored"]] "^$id: carries a reason"
}
caught "an eased R2 (2.2, the withdrawn revision) with its old reason is caught" \
    [check_brief [with [with $rows R2 limit 2.2] R2 reason "milestone 1: doctored"]] {^R2: limit 2.2 is not the brief's 1.8}
caught "R2 at 2.2 departs from the frozen 1.8" [check_frozen [with $rows R2 limit 2.2] $frozen] {^R2: .*frozen value 1.8}
caught "R4 at 250 departs from the frozen 200" [check_frozen [with $rows R4 limit 250] $frozen] {^R4: .*frozen value 200}
caught "R2 with a blank reason is caught" [check_brief [with $rows R2 reason "   "]] {^R2: carries a reason}
caught "C1 (no brief figure) with a reason is caught" [check_brief [with $rows C1 reason "doctored"]] {^C1: carries a reason}
caught "R5 limit 21 departs from the frozen 20" [check_frozen [with $rows R5 limit 21] $frozen] {^R5: .*frozen}
set r [with $rows C1 limit 0.31]
caught "C1 limit 0.31 (no brief figure) departs from the frozen 0.3" [check_frozen $r $frozen] {^C1: .*frozen}
set r [dict remove $rows R6]
caught "a frozen row missing from spec/ is caught" [check_frozen $r $frozen] {^R6: no such row}
caught "a frozen value changed in the test (R3 2.5) is caught" [check_frozen $rows [dict replace $frozen R3 2.5]] {^R3: .*frozen}

# ---- doctored documents -------------------------------------------------------------------
# the summary table's header: column indices of "limit" and "decision"
proc header_cols {text} {
    set lines [split $text \n]
    for {set i 0} {$i < [llength $lines]-1} {incr i} {
        if {[issep [lindex $lines [expr {$i+1}]]]} {
            set c [string tolower [cells [lindex $lines $i]]]
            set li [lsearch -glob $c *limit*]; set di [lsearch -glob $c *decision*]
            if {$li >= 0 && $di >= 0} { return [list $li $di] }
        }
    }
    return {-1 -1}
}
# the document with one cell of row id's line replaced (col: "limit" or "decision")
proc doc_cell {text id col value} {
    lassign [header_cols $text] li di
    set k [expr {$col eq "limit" ? $li : $di}]
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\|} $line] && [string map {* "" ` ""} [lindex [cells $line] 0]] eq $id} {
            set c [cells $line]
            lset c $k $value
            set line "| [join $c { | }] |"
        }
        lappend out $line
    }
    return [join $out \n]
}
proc doc_drop {text id} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\|} $line] && [string map {* "" ` ""} [lindex [cells $line] 0]] eq $id} continue
        lappend out $line
    }
    return [join $out \n]
}
lassign [header_cols $doc] li di
result "the milestone's table has limit and decision columns" [expr {$li >= 0 && $di >= 0}] "none found"
set d [doc_cell $doc R3 limit "<= 2.5 deg"]
caught "the milestone stating R3 <= 2.5 (spec/ 2) is caught" [check_doc $d $rows $ids] {^R3: the milestone states 2.5}
set d [doc_cell $doc R4 limit "<= 200.2 uA"]
caught "the milestone stating R4 <= 200.2 (spec/ 200) is caught" [check_doc $d $rows $ids] {^R4: the milestone states 200\.2}
caught "spec/ R6 at 3001 against the milestone's 3000 is caught" [check_doc $doc [with $rows R6 limit 3001] $ids] {^R6: the milestone states 3000, spec/ has 3001}
caught "the milestone without its C1 row is caught" [check_doc [doc_drop $doc C1] $rows $ids] {^C1: not named}
caught "R5 with an empty decision is caught" [check_doc [doc_cell $doc R5 decision ""] $rows $ids] {^R5: no decision}
caught "R2 with a decision that is neither confirm nor revise is caught" [check_doc [doc_cell $doc R2 decision "tbd"] $rows $ids] {^R2: no decision}
caught "R1 with no number in its limit cell is caught" [check_doc [doc_cell $doc R1 limit "see text"] $rows $ids] {^R1: no limit stated}
set line [lsearch -inline -regexp [split $doc \n] {^\|\s*R1\s*\|}]
set d [string map [list $line "$line\n$line"] $doc]
caught "R1 listed twice is caught" [check_doc $d $rows $ids] {^R1: listed twice}
set d [regsub -line {^(\|\s*row\s*\|.*)\|\s*decision\s*\|\s*$} $doc {\1| remark |}]
caught "a table without a decision column names no row" [check_doc $d $rows $ids] {^R1: not named}

puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
