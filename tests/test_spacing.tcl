#!/usr/bin/env tclsh
#   tclsh tests/test_spacing.tcl
# test_spacing: the documents' statements of the phase spacing against the Monte Carlo report
# (issue 23: "20 phases 18 degrees apart including I/Q" held on the falling edges only; on the rising
# edges DNL and quadrature error miss R2 and R3 on most seeds).
#
# A statement of the spacing (a "claim") is a unit of text - a paragraph, list item, heading or table
# row of a Markdown file, a run of comment lines of a netlist, a line of a text file - that matches one
# of `claimres` below ("18 degrees apart", "18k degrees", "18-deg gaps", "evenly spaced", "I/Q
# included", "90 degrees apart", ...). Its block's report is cells/<block>/mc-report.md for a file
# under cells/<block>/ that has one, else the core's (cells/core/mc-report.md). The report's rising
# figures are its "over N seeds" table's "worst abs" row (columns "DNL rise", "IQ rise"), checked
# against the largest |x| of its per-seed table (N rows); anything missing, garbled or disagreeing is
# an error, never "no claim to check". When the rising worst DNL misses R2's limit or the rising
# worst quadrature error misses R3's (spec/spec.tcl, judged by lib/spec.tcl), every claim
#   - names the falling edge ("falling edge", "falling edges", "falling-edge"), and
#   - in a datasheet (the top README.md, cells/<block>/README.md) also says "rising" and gives both
#     rising figures as the report writes them (3 decimals) or to 2 decimals, or points by name to
#     the document's own section "Rising edges" (a heading), which holds the word and both figures.
# When both rising figures meet the limits the spacing holds on both edges and a claim needs neither.
#
# Sections: 1. the report's reader (fail-closed cases; unequal inputs in both orders; the deliberate
# test bug tests/cases/spacing/bug_maxabs_min.tcl applied to a copy of the reader must fail them);
# 2. the claim finder on tests/cases/spacing/sentences.txt (each caught, each passes with the edge
# named) and on netlists; 3. datasheets (tests/cases/spacing/ds_*.md, issue 23's two inputs); 4. the
# limits: rising figures at R2's and R3's limits pass an unqualified claim, just past either fails it;
# 5. the repository: every tracked-type document (*.md, *.txt, *.spice, *.spice.in outside build/,
# tests/, docs/references/ and .git) has no problem, README.md and cells/core/README.md state the
# spacing at least once each, and a missing or unreadable document or report fails.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $root lib spec.tcl]
set cases [file join $root tests cases spacing]
set tmp [file join $root build test_spacing]
file delete -force $tmp
file mkdir $tmp

# ---- what counts as a statement of the spacing (case-insensitive)
set claimres {
    {\m18[\s-]*(?:deg(?:ree)?s?|°)[\s-]+apart}
    {\m18[\s-]*(?:deg(?:ree)?s?|°)[\s-]+(?:steps?|spacing)}
    {\mspaced\s+(?:by\s+)?18\M}
    {\m18\s*k\s*(?:deg(?:ree)?s?|°)}
    {\m(?:evenly|equally|uniformly)\s+spaced}
    {\mequal(?:ly)?\s+(?:18[- ]?(?:deg(?:ree)?s?|°)[- ]+)?(?:spacing|gaps|steps)\M}
    {\mI/Q\s+included|\mincluding\s+I/Q}
    {\m90[\s-]*(?:deg(?:ree)?s?|°)[\s-]+apart}
}

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f text} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $text; close $h }

# the largest |x| of a list of numbers (-1 for an empty list)
proc maxabs {values} {
    set w -1
    foreach x $values { if {abs($x) > $w} { set w [expr {abs($x)}] } }
    return $w
}

# The cells of a Markdown table row, trimmed ("| a | b |" -> {a b})
proc cells {row} { lmap c [lrange [split [string trim $row] |] 1 end-1] {string trim $c} }

# A table of a report's lines: the index of its header (the first line matching re) and the
# columns "DNL rise" and "IQ rise" in it; errors naming what (the table) when either is missing
proc rise_table {file lines re what} {
    set i [lsearch -regexp $lines $re]
    if {$i < 0} { error "$file: no $what" }
    set head [cells [lindex $lines $i]]
    set idx {}
    foreach col {{DNL rise} {IQ rise}} {
        set k [lsearch -exact $head $col]
        if {$k < 0} { error "$file: the $what has no column \"$col\" (columns: [join $head {, }])" }
        lappend idx $k
    }
    return [list $i $idx]
}

# A report's rising worst figures: dict dnl <text> iq <text>, as its "worst abs" row writes them.
# Errors (one line) on anything it cannot read or that does not agree with the per-seed table.
proc rising_worst {file} {
    if {![file isfile $file]} { error "no report $file" }
    set lines [split [slurp $file] \n]
    # the summary table: header "| over N seeds | ... |", row "| worst abs | ... |"
    lassign [rise_table $file $lines {^\|\s*over\s+[0-9]+\s+seeds\s*\|} "\"| over N seeds |\" table"] i idx
    regexp {over\s+([0-9]+)} [lindex $lines $i] -> n
    set worst ""
    for {set j [expr {$i + 2}]} {$j < [llength $lines] && [regexp {^\|} [lindex $lines $j]]} {incr j} {
        set c [cells [lindex $lines $j]]
        if {[lindex $c 0] eq "worst abs"} { set worst $c; break }
    }
    if {$worst eq ""} { error "$file: the \"over $n seeds\" table has no \"worst abs\" row" }
    set out {}
    foreach key {dnl iq} k $idx {
        set v [lindex $worst $k]
        if {![spec::decimal $v] || $v < 0} { error "$file: worst abs [string toupper $key] rise is not a number >= 0: '$v'" }
        dict set out $key $v
    }
    # the per-seed table: header "| seed | ... |", one row a seed
    lassign [rise_table $file $lines {^\|\s*seed\s*\|} "per-seed table (\"| seed |\")"] sh sidx
    set vals {dnl {} iq {}}; set seeds 0
    for {set j [expr {$sh + 2}]} {$j < [llength $lines] && [regexp {^\|} [lindex $lines $j]]} {incr j} {
        set c [cells [lindex $lines $j]]
        if {![regexp {^[0-9]+$} [lindex $c 0]]} { error "$file:[expr {$j + 1}]: a per-seed row without a seed number" }
        incr seeds
        foreach key {dnl iq} k $sidx {
            set v [lindex $c $k]
            if {![spec::decimal $v]} { error "$file:[expr {$j + 1}]: [string toupper $key] rise is not a number: '$v'" }
            dict lappend vals $key $v
        }
    }
    if {$seeds != $n} { error "$file: the per-seed table has $seeds rows, its summary says $n seeds" }
    foreach key {dnl iq} {
        set m [maxabs [dict get $vals $key]]
        if {abs($m - [dict get $out $key]) > 0.0005} {
            error "$file: worst abs [string toupper $key] rise [dict get $out $key] is not the largest |x| of the per-seed table ([format %.3f $m])"
        }
    }
    return $out
}

# 1 when the rising figures fig (dict dnl iq) miss R2's or R3's limit; error when spec/ has no row
# (both are judged before the answer: a figure that cannot be judged is an error whatever the other)
proc rising_misses {fig} {
    set miss 0
    foreach {row key} {R2 dnl R3 iq} {
        if {![dict exists $spec::rows $row]} { error "spec/spec.tcl has no row $row" }
        set j [spec::judge_value $row [dict get $fig $key]]
        if {[regexp {^(no row|row |not a number|not finite|negative)} $j]} { error "$row: $j" }
        if {$j ne ""} { set miss 1 }
    }
    return $miss
}

# The units of a text: {line text} each. Markdown: paragraphs, with list items, headings, table
# rows, fences and HTML comments apart; netlists: runs of comment lines; other text: lines.
proc units {name text} {
    set kind [expr {[string match *.md $name] ? "md" : ([regexp {\.spice(\.in)?$} $name] ? "spice" : "txt")}]
    set units {}; set cur ""; set start 0; set n 0
    foreach l [split $text \n] {
        incr n
        set t [string trim $l]
        switch $kind {
            md {
                set sep [expr {$t eq "" || [regexp {^(#|\||[-*+]\s|[0-9]+\.\s|```|<!--)} $t]}]
                if {$sep && $cur ne ""} { lappend units [list $start $cur]; set cur "" }
                if {$t eq ""} continue
                if {$cur eq ""} { set start $n; set cur $t } else { append cur " " $t }
                if {[regexp {^(#|\||```)} $t]} { lappend units [list $start $cur]; set cur "" }
            }
            spice {
                if {[regexp {^\*\s*(.*)$} $t -> body] && $body ne ""} {
                    if {$cur eq ""} { set start $n; set cur $body } else { append cur " " $body }
                } elseif {$cur ne ""} { lappend units [list $start $cur]; set cur "" }
            }
            default { if {$t ne ""} { lappend units [list $n $t] } }
        }
    }
    if {$cur ne ""} { lappend units [list $start $cur] }
    return $units
}

# the decimal numbers written in a text
proc numbers {text} { regexp -all -inline {[0-9]+\.[0-9]+} $text }

# 1 when text gives both rising figures of fig (the report's text, or to 2 decimals) and "rising"
proc gives_rising {text fig} {
    if {![regexp -nocase {\mrising\M} $text]} { return 0 }
    set nums [numbers $text]
    foreach key {dnl iq} {
        set v [dict get $fig $key]
        if {[lsearch -exact $nums $v] < 0 && [lsearch -exact $nums [format %.2f $v]] < 0} { return 0 }
    }
    return 1
}

# The text of a document's section "Rising edges" (heading to the next heading of its level or
# higher), "" when there is none
proc rising_section {text} {
    set out ""; set lvl 0
    foreach l [split $text \n] {
        if {[regexp {^(#+)\s+(.*?)\s*$} $l -> h title]} {
            if {$lvl && [string length $h] <= $lvl} break
            if {!$lvl && $title eq "Rising edges"} { set lvl [string length $h]; continue }
        }
        if {$lvl} { append out $l \n }
    }
    return $out
}

# The problems of one document's text: a list of one-line reasons. name: its path in the
# repository (decides its kind); fig: its report's rising figures; datasheet: 1 for a datasheet.
# Returns {problems claims}.
proc claim_problems {name text fig datasheet} {
    global claimres
    set miss [rising_misses $fig]
    set problems {}; set claims 0
    set section ""
    if {$datasheet} { set section [rising_section $text] }
    foreach u [units $name $text] {
        lassign $u line t
        set hit ""
        foreach re $claimres { if {[regexp -nocase -- $re $t m]} { set hit $m; break } }
        if {$hit eq ""} continue
        incr claims
        if {!$miss} continue
        set why "rising worst DNL [dict get $fig dnl] / quadrature error [dict get $fig iq] deg miss R2/R3"
        if {![regexp -nocase {\mfalling[- ]edges?\M} $t]} {
            lappend problems "$name:$line: states the spacing (\"$hit\") without naming the falling edge ($why)"
            continue
        }
        if {!$datasheet || [gives_rising $t $fig]} continue
        if {[regexp {"Rising edges"} $t]} {
            if {$section eq ""} {
                lappend problems "$name:$line: points to a section \"Rising edges\" the document does not have"
            } elseif {![gives_rising $section $fig]} {
                lappend problems "$name:$line: its section \"Rising edges\" does not give the rising figures [dict get $fig dnl] and [dict get $fig iq] deg"
            }
            continue
        }
        lappend problems "$name:$line: a datasheet's statement of the spacing (\"$hit\") without the rising figures [dict get $fig dnl] and [dict get $fig iq] deg or a pointer to its section \"Rising edges\""
    }
    return [list $problems $claims]
}

# The documents of a tree (relative paths): *.md, *.txt, *.spice, *.spice.in outside build/, tests/,
# docs/references/ and .git
proc tree_docs {dir {rel ""}} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory [file join $dir $rel] *]] {
        set r [string trimleft [file join $rel [file tail $f]] /]
        if {[file isdirectory $f]} {
            if {$r in {build tests docs/references .git}} continue
            lappend out {*}[tree_docs $dir $r]
        } elseif {[regexp {\.(md|txt|spice|spice\.in)$} $r]} {
            lappend out $r
        }
    }
    return $out
}

# a document's report (relative path) and whether it is a datasheet
proc report_of {dir r} {
    if {[regexp {^cells/([^/]+)/} $r -> b] && [file isfile [file join $dir cells $b mc-report.md]]} {
        return cells/$b/mc-report.md
    }
    return cells/core/mc-report.md
}
proc is_datasheet {r} { expr {$r eq "README.md" || [regexp {^cells/[^/]+/README\.md$} $r]} }

# Every document of a tree: dict problems {...} claims {file count ...}. Errors when a document
# or a report cannot be read, or the tree has no README.md.
proc tree_problems {dir} {
    if {![file isfile [file join $dir README.md]]} { error "$dir: no README.md" }
    set problems {}; set claims {}; set figs {}
    foreach r [tree_docs $dir] {
        set rep [report_of $dir $r]
        if {![dict exists $figs $rep]} { dict set figs $rep [rising_worst [file join $dir $rep]] }
        lassign [claim_problems $r [slurp [file join $dir $r]] [dict get $figs $rep] [is_datasheet $r]] p n
        lappend problems {*}$p
        dict set claims $r $n
    }
    return [dict create problems $problems claims $claims]
}

# ---- helpers of the cases
# a case document with the report's figures in place of @DNL@ @IQ@ (3 decimals), @DNL2@ @IQ2@
# (2 decimals) and @DNLX@ (0.01 deg off)
proc case_text {f fig} {
    string map [list @DNLX@ [format %.3f [expr {[dict get $fig dnl] + 0.01}]] @DNL2@ [format %.2f [dict get $fig dnl]] \
        @IQ2@ [format %.2f [dict get $fig iq]] @DNL@ [dict get $fig dnl] @IQ@ [dict get $fig iq]] [slurp $f]
}
# a report in mc-report.md's form with the given rising figures per seed (falling ones 0.5)
proc fake_report {dnl iq {worst {}}} {
    set n [llength $dnl]
    if {$worst eq ""} { set worst [list [format %.3f [maxabs $dnl]] [format %.3f [maxabs $iq]]] }
    set t "# a test's report\n\n| over $n seeds | DNL fall | DNL rise | IQ fall | IQ rise |\n|---|---|---|---|---|\n"
    append t "| worst abs | 0.500 | [lindex $worst 0] | 0.500 | [lindex $worst 1] |\n| mean abs | 0.5 | 0.5 | 0.5 | 0.5 |\n\n"
    append t "| seed | f (MHz) | I core (uA) | DNL fall | DNL rise | IQ fall | IQ rise |\n|---|---|---|---|---|---|---|\n"
    set s 0
    foreach d $dnl q $iq { incr s; append t "| $s | 433.00 | 160.00 | +0.500 | [format %+.3f $d] | -0.500 | [format %+.3f $q] |\n" }
    return $t
}
proc errs {script} { expr {[catch {uplevel 1 $script} e] ? $e : ""} }

# ======== 1. the report's reader
set core_report [file join $root cells core mc-report.md]
set fig [rising_worst $core_report]
result "core report: rising worst DNL [dict get $fig dnl], quadrature [dict get $fig iq] (its worst abs row, = the largest |x| of its 50 seeds)" \
    [expr {[spec::decimal [dict get $fig dnl]] && [spec::decimal [dict get $fig iq]]}] $fig
set base [slurp $core_report]
foreach {label from to} {
    "removed"                        ALL ""
    "no summary table"               "| over 50 seeds |" "| across 50 seeds |"
    "the DNL rise column renamed"    "| DNL fall | DNL rise | IQ fall | IQ rise |\n|---|---|---|---|---|" "| DNL fall | DNL up | IQ fall | IQ rise |\n|---|---|---|---|---|"
    "no worst abs row"               "| worst abs |" "| worst |"
    "worst abs garbled"              "| worst abs | 1.823 | 3.666 |" "| worst abs | 1.823 | 3.6x6 |"
    "worst abs 0.1 below the seeds'" "| worst abs | 1.823 | 3.666 |" "| worst abs | 1.823 | 3.566 |"
    "worst abs IQ 0.1 above"         "| 2.134 | 4.104 |" "| 2.134 | 4.204 |"
    "a seed row garbled"             "| 11 | 431.89 | 160.20 | -0.989 | -3.540 |" "| 11 | 431.89 | 160.20 | -0.989 | -3.5#0 |"
    "a seed row cut"                 "| 11 | 431.89 | 160.20 | -0.989 | -3.540 | -1.183 | +2.968 |\n" ""
    "no per-seed table"              "| seed | f (MHz) |" "| run | f (MHz) |"
} {
    set f [file join $tmp reader report.md]
    if {$from eq "ALL"} { file delete -force $f } else {
        lassign [lmap x [list $from $to] {subst -nocommands -novariables $x}] from to
        if {[string first $from $base] < 0} { result "reader: case '$label' applies to the report" 0 "its text is not in cells/core/mc-report.md"; continue }
        spit $f [string map [list $from $to] $base]
    }
    set e [errs { rising_worst $f }]
    result "reader: report $label -> error" [expr {$e ne ""}] "read as [expr {$e eq "" ? [rising_worst $f] : ""}]"
    if {$e ne ""} { puts "      $e" }
}
# unequal inputs in both orders; the worst abs row must be the largest |x|, not the least
set orderchecks {
    set r {}
    foreach {label dnl iq want} {
        "largest last"  {+1.000 -3.000} {-0.500 +2.500} {3.000 2.500}
        "largest first" {-3.000 +1.000} {+2.500 -0.500} {3.000 2.500}
    } {
        set f [file join $::tmp reader order.md]
        spit $f [fake_report $dnl $iq]
        set got [expr {[catch {rising_worst $f} v] ? "error: $v" : [list [dict get $v dnl] [dict get $v iq]]}]
        lappend r [list "order: rising DNL {$dnl}, IQ {$iq} ($label) -> $want" [expr {$got eq $want}] "got $got"]
        # the same seeds with the worst abs row at the least |x|: must not read
        spit $f [fake_report $dnl $iq {1.000 0.500}]
        lappend r [list "order: ($label) a worst abs row at the least |x| -> error" [catch {rising_worst $f}] "read"]
    }
    set r
}
foreach c [eval $orderchecks] { result {*}$c }
# the deliberate test bug: a copy of maxabs that keeps the least |x|; the order checks must fail on it
set bugf [file join $cases bug_maxabs_min.tcl]
set bug [slurp $bugf]
set body [join [lsearch -all -inline -not -regexp [split $bug \n] {^#}] \n]
if {![regexp {^# DELIBERATE TEST BUG} $bug] || [catch {dict get $body from} bfrom] || [catch {dict get $body to} bto]} {
    result "order: deliberate bug $bugf reads (its first line says it is one; from and to given)" 0 "not in that form"
} else {
    set src "proc maxabs {[info args maxabs]} {[info body maxabs]}"
    set k 0; set at 0
    while {[set at [string first $bfrom $src $at]] >= 0} { incr k; incr at }
    if {$k != 1} {
        result "order: deliberate bug bug_maxabs_min.tcl's text is in maxabs once" 0 "found $k times (stale case)"
    } else {
        interp create child
        foreach p {maxabs cells rise_table rising_worst fake_report slurp spit} {
            # the arguments with their defaults (info args alone drops them)
            set al [lmap a [info args $p] {expr {[info default $p $a d] ? [list $a $d] : $a}}]
            child eval [list proc $p $al [info body $p]]
        }
        child eval [string map [list $bfrom $bto] $src]
        child eval [list set ::tmp $tmp]
        child eval [list source [file join $root lib spec.tcl]]
        set got [child eval $orderchecks]
        interp delete child
        set failed [llength [lmap c $got {expr {[lindex $c 1] ? [continue] : 1}}]]
        result "order: deliberate bug bug_maxabs_min.tcl (maxabs keeps the least |x|): $failed of [llength $got] order checks fail on the copy" [expr {$failed > 0}] "all passed"
    }
}

# ======== 2. the claim finder
set sent {}
foreach l [split [slurp [file join $cases sentences.txt]] \n] {
    if {[string trim $l] ne "" && ![string match #* $l]} { lappend sent $l }
}
result "sentences.txt holds sentences ([llength $sent])" [expr {[llength $sent] >= 10}] "too few"
foreach s $sent {
    lassign [claim_problems docs/case.md "# doc\n\n$s\n" $fig 0] p n
    result "claim caught: '$s'" [expr {$n == 1 && [llength $p] == 1}] "claims $n, problems [list $p]"
    set q "[string trimright $s .], on the falling edges."
    lassign [claim_problems docs/case.md "# doc\n\n$q\n" $fig 0] p n
    result "claim with the edge named passes: '$q'" [expr {$n == 1 && [llength $p] == 0}] "claims $n, problems [list $p]"
}
foreach {f want} {netlist_unqualified.spice 1 netlist_ok.spice 0} {
    lassign [claim_problems cells/core/case.spice [slurp [file join $cases $f]] $fig 0] p n
    result "netlist $f: [expr {$want ? "caught" : "passes"}]" [expr {$n == 1 && [llength $p] == $want}] "claims $n, problems [list $p]"
}
lassign [claim_problems docs/case.md "# doc\n\nThe rings are 216 degrees apart and the stage delay is 18 ps.\n" $fig 0] p n
result "no claim in a sentence on other figures (216 degrees apart, 18 ps)" [expr {$n == 0}] "claims $n"

# ======== 3. datasheets
foreach {f want} {
    ds_ok_figures.md 0 ds_ok_rounded.md 0 ds_ok_pointer.md 0
    ds_no_figures.md 1 ds_wrong_figure.md 1 ds_no_rising_word.md 1 ds_pointer_missing.md 1
    ds_pointer_empty.md 1 ds_unqualified_figures.md 1
} {
    lassign [claim_problems cells/blk/README.md [case_text [file join $cases $f] $fig] $fig 1] p n
    result "datasheet $f: [expr {$want ? "caught" : "passes"}]" [expr {$n >= 1 && (([llength $p] > 0) == $want)}] "claims $n, problems [list $p]"
    # the same text outside the datasheets needs the edge named only
    if {$f in {ds_no_figures.md ds_wrong_figure.md ds_no_rising_word.md ds_pointer_missing.md ds_pointer_empty.md}} {
        lassign [claim_problems docs/case.md [case_text [file join $cases $f] $fig] $fig 0] p n
        result "$f outside a datasheet (docs/): the edge named is enough" [expr {$n >= 1 && ![llength $p]}] "problems [list $p]"
    }
}
foreach {f as} {issue23_readme.md README.md issue23_core_readme.md cells/core/README.md} {
    lassign [claim_problems $as [slurp [file join $cases $f]] $fig 1] p n
    result "issue 23's input $f read as $as: caught" [expr {$n >= 1 && [llength $p] >= 1}] "claims $n, problems [list $p]"
    puts "      [join $p "\n      "]"
}

# ======== 4. the limits: rising figures at R2's and R3's limits, and just past each
set l2 [spec::field R2 limit]; set l3 [spec::field R3 limit]
set claim "# doc\n\n20 phases 18 degrees apart, I/Q included.\n"
foreach {label dnl iq want} [list \
    "at both limits" [list 1.000 -$l2] [list $l3 0.500] 0 \
    "DNL just past R2's limit" [list 1.000 [format %.3f [expr {$l2 + 0.001}]]] [list $l3 0.500] 1 \
    "DNL just past, negative" [list [format %.3f [expr {-$l2 - 0.001}]] 1.000] [list $l3 0.500] 1 \
    "IQ just past R3's limit" [list 1.000 $l2] [list -[format %.3f [expr {$l3 + 0.001}]] 0.500] 1 \
    "IQ just past, last seed" [list 1.000 $l2] [list 0.500 [format %.3f [expr {$l3 + 0.001}]]] 1 \
] {
    set f [file join $tmp limits report.md]
    spit $f [fake_report $dnl $iq]
    set rf [rising_worst $f]
    foreach {as ds} {README.md 1 docs/case.md 0} {
        lassign [claim_problems $as $claim $rf $ds] p n
        result "limits: rising $label ([dict get $rf dnl] / [dict get $rf iq]): an unqualified claim in $as [expr {$want ? "caught" : "passes"}]" \
            [expr {$n == 1 && ([llength $p] > 0) == $want}] "problems [list $p]"
    }
}
foreach v {garbled -1.0} {
    foreach {what f} [list "DNL" [dict create dnl $v iq 1.0] "IQ (the DNL past its limit)" [dict create dnl 3.0 iq $v]] {
        set e [errs { rising_misses $f }]
        result "limits: rising $what '$v' -> error" [expr {$e ne ""}] "judged"
    }
}

# ======== 5. the repository
set r [tree_problems $root]
set claims [dict get $r claims]
set found [dict filter $claims value {[1-9]*}]
result "repository: every statement of the spacing names the falling edge and, in a datasheet, gives the rising figures ([llength [dict keys $found]] documents state it: [join [lmap {k v} $found {set x "$k $v"}] {, }])" \
    [expr {![llength [dict get $r problems]]}] [join [dict get $r problems] "; "]
foreach d {README.md cells/core/README.md} {
    result "repository: $d states the spacing (the check has something to read)" [expr {[dict exists $claims $d] && [dict get $claims $d] > 0}] "no statement found"
}
# a copy of the documents and reports: one claim planted in a new document and in the lab's
# handout, the datasheet's section renamed; a missing README or report, an unreadable document
set copy [file join $tmp tree]
foreach r [concat [tree_docs $root] {cells/core/mc-report.md cells/core2/mc-report.md}] {
    file mkdir [file dirname [file join $copy $r]]; file copy -force [file join $root $r] [file join $copy $r]
}
result "copy of the documents: no problem" [expr {[catch {tree_problems $copy} e] == 0 && ![llength [dict get $e problems]]}] $e
# text written as the copy's file rel, the tree checked, the file put back (removed when it was
# not there): rel must have problems, exactly want of them when given
proc planted {copy rel text label {want {}}} {
    set f [file join $copy $rel]
    set had [file exists $f]
    if {$had} { set keep [slurp $f] }
    spit $f $text
    set e [errs { set r [tree_problems $copy] }]
    if {$had} { spit $f $keep } else { file delete $f }
    if {$e ne ""} { result "copy: $label -> caught" 0 "error: $e"; return }
    set n [llength [lsearch -all -inline [dict get $r problems] $rel:*]]
    result "copy: $label -> caught" [expr {$want eq "" ? $n >= 1 : $n == $want}] "$n problem(s) in $rel: [dict get $r problems]"
}
# the copy's file rel moved away, the tree checked (it must be an error), the file put back
proc without {copy rel label} {
    set f [file join $copy $rel]
    file rename $f $f.away
    set e [errs { tree_problems $copy }]
    file rename $f.away $f
    result "copy: $label missing -> error" [expr {$e ne ""}] "read"
}
planted $copy docs/new.md "# new\n\nThe 20 phases are evenly spaced.\n" "a new document docs/new.md with an unqualified claim" 1
set lab labs/lab1-ring/README.md
planted $copy $lab "[slurp [file join $copy $lab]]\nThe ring's stages are 36 deg apart; the core's 20 phases are 18 deg apart.\n" \
    "the lab's handout with an unqualified claim" 1
set ds cells/core/README.md
planted $copy $ds [regsub -line {^### Rising edges$} [slurp [file join $copy $ds]] {### Rising}] \
    "the core's datasheet with its section \"Rising edges\" renamed (the pin table points to it)"
without $copy cells/core/mc-report.md "the core's report"
without $copy README.md "README.md"
# a document that cannot be read: a dangling link in its place (root reads a file whatever its mode)
exec ln -s no-such-file [file join $copy docs gone.md]
result "copy: a document that cannot be read (docs/gone.md, a dangling link) -> error" [expr {[errs { tree_problems $copy }] ne ""}] "read"
file delete [file join $copy docs gone.md]
finish
