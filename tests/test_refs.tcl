#!/usr/bin/env tclsh
# tests/test_refs.tcl - the reference documents and how the project cites them:
#   1. docs/references/ is a copy made by `make refs`: its INDEX.md lists every document file
#      there and no other, each listed file exists, and its title (as INDEX.md states it) is a
#      line of the file;
#   2. no tracked file outside docs/references/ cites a document by file name or number (the
#      brief: cite by title and section), this test included: no name of a document file, no
#      numbered copy name (three digits, "_", a hex hash), no path to a file in that folder, no
#      "reference" followed by a number;
#   3. the same scanner on doctored texts: each way of citing by name or number is caught, a
#      citation by title and section passes.
# An unreadable INDEX.md or an empty folder fails (it is never a pass).
#   tclsh tests/test_refs.tcl     (PASS/FAIL lines, "N passed, M failed", exit 1 on a failure)
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set refdir [file join $root docs references]

# ---- 1. the copy and its index
set index [file join $refdir INDEX.md]
set docs [lsort [lmap f [glob -nocomplain -type f -directory $refdir *] {file tail $f}]]
set docs [lsearch -all -inline -not -exact $docs INDEX.md]
result "docs/references holds documents" [expr {[llength $docs] > 0}] "none in $refdir"
set listed {}
if {[catch {sim::slurp $index} itext]} {
    result "docs/references/INDEX.md readable" 0 [lindex [split $itext \n] 0]
    set itext ""
} else {
    # table rows: | file | title | source |
    foreach line [split $itext \n] {
        if {[regexp {^\|\s*([^|\s]+\.txt)\s*\|\s*([^|]+?)\s*\|} $line -> f title]} { lappend listed $f $title }
    }
    result "INDEX.md lists documents" [expr {[llength $listed] > 0}] "no | file | title | row"
}
set lfiles [lsort [dict keys $listed]]
result "INDEX.md lists exactly the files of docs/references" [expr {$lfiles eq $docs && [llength $docs]}] \
    "listed [list $lfiles], present [list $docs]"
dict for {f title} $listed {
    set p [file join $refdir $f]
    if {![file isfile $p]} { result "$f: listed file exists" 0 "missing"; continue }
    set lines [lmap l [split [sim::slurp $p] \n] {string trim [string trimleft [string trim $l] "#"]}]
    result "$f: its title is a line of the file" [expr {[lsearch -exact $lines $title] >= 0}] "no line '$title'"
    result "$f: not a numbered copy name" [expr {![regexp {^[0-9]{3}_[0-9a-f]+\.txt$} $f]}] $f
}

# ---- 2. citations by file name or number
# the patterns: names of the present documents, numbered copy names, paths into the folder
# other than the folder itself and its index, and "reference <number>"
# a path to a file of the references folder other than its index (the folder's name is joined
# here, so that this file, which is scanned too, holds no such path)
set pathpat "[file join docs references]/(?!INDEX\\.md)\[^\\s`'\")|\]+"
proc refs_scan {text names} {
    set hits {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set why ""
        foreach nm $names {
            if {[string first $nm $line] >= 0 || [string first [file rootname $nm] $line] >= 0} { set why "file name $nm" }
        }
        if {$why eq "" && [regexp {\m[0-9]{3}_[0-9a-f]{8,}(\.txt)?} $line m]} { set why "numbered copy name $m" }
        if {$why eq "" && [regexp $::pathpat $line m]} { set why "path $m" }
        if {$why eq "" && [regexp -nocase {\mreferences?\s+(no\.?\s*|#)?[0-9]{1,3}\M(?![.,][0-9]| *(um|ns|ps|mhz|ua|deg|%))} $line m]} { set why "number: '$m'" }
        if {$why ne ""} { lappend hits "$n: $why" }
    }
    return $hits
}
set names $docs
set bad {}
set scanned 0
if {[catch {exec git -C $root ls-files} tracked]} {
    result "git ls-files runs" 0 [lindex [split $tracked \n] 0]
    set tracked ""
}
foreach f [split $tracked \n] {
    if {$f eq "" || [string match [file join docs references]/* $f]} continue
    set p [file join $root $f]
    if {![file isfile $p] || ![regexp {\.(md|tcl|spice|in|v|py|txt)$|Makefile$|^\.ci/run$} $f]} continue
    incr scanned
    foreach h [refs_scan [sim::slurp $p] $names] { lappend bad "$f:$h" }
}
result "tracked files scanned" [expr {$scanned > 20}] "$scanned files"
result "no tracked file cites a reference document by file name or number" [expr {![llength $bad]}] [join $bad {; }]

# ---- 3. the scanner on doctored texts (built here, so that this file cites nothing itself)
foreach {what text} {
        "a citation by title and section" "as in the transfer-gate coupler paper, Sect. 2.3, Fig. 7"
        "a size after the word reference" "the reference stage is 2 um wide"} {
    result "scanner: $what passes" [expr {![llength [refs_scan $text $names]]}] [refs_scan $text $names]
}
set ref reference
set num [format %03d 0]
foreach {what text} [list \
        "a document's file name" "see [lindex $names 0] for the figure" \
        "a document's file name without .txt" "see [file rootname [lindex $names 0]]" \
        "a numbered copy name" "as in ${num}_72a3ba4d2fb5e6a3.txt, Fig. 4" \
        "a path into the references folder" "of `docs/${ref}s/${num}_*.txt`" \
        "$ref by number" "($ref $num, Fig. 4 and 6)" \
        "$ref no." "see $ref no. [expr {1 + 1}]" ] {
    result "scanner catches $what" [expr {[llength [refs_scan $text $names]] == 1}] "got [list [refs_scan $text $names]]"
}
finish
