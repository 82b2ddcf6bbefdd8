#!/usr/bin/env tclsh
# tests/test_refs.tcl - the reference documents and how the project cites them:
#   1. docs/references/ is a copy made by `make refs`: its INDEX.md lists every document file
#      there and no other, each listed file exists, and its title (as INDEX.md states it) is a
#      line of the file;
#   2. no tracked file outside docs/references/ cites a document by file name or number (the
#      brief: cite by title and section; this test itself is not scanned: it holds the doctored
#      lines of 3.): no name of a document file, no numbered copy name
#      (000_<hash>.txt), no "docs/references/<file>", no "reference 000" / "reference no. 2";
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
        if {$why eq "" && [regexp {docs/references/(?!INDEX\.md)[^\s`'")|]+} $line m]} { set why "path $m" }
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
    # this test holds the patterns and its doctored lines itself: it is the one file not scanned
    if {$f eq "" || [string match docs/references/* $f] || $f eq "tests/test_refs.tcl"} continue
    set p [file join $root $f]
    if {![file isfile $p] || ![regexp {\.(md|tcl|spice|in|v|py|txt)$|Makefile$|^\.ci/run$} $f]} continue
    incr scanned
    foreach h [refs_scan [sim::slurp $p] $names] { lappend bad "$f:$h" }
}
result "tracked files scanned" [expr {$scanned > 20}] "$scanned files"
result "no tracked file cites a reference document by file name or number" [expr {![llength $bad]}] [join $bad {; }]

# ---- 3. the scanner on doctored texts
set good {the transfer-gate coupler paper (Sect. 2.3, Fig. 7); reference 2 um wide is a size, not a citation}
result "scanner: a citation by title and section passes" [expr {![llength [refs_scan "as in the transfer-gate coupler paper, Sect. 2.3, Fig. 7" $names]]}] \
    [refs_scan "as in the transfer-gate coupler paper, Sect. 2.3, Fig. 7" $names]
foreach {what text} [list \
        "a document's file name" "see [lindex $names 0] for the figure" \
        "a document's file name without .txt" "see [file rootname [lindex $names 0]]" \
        "a numbered copy name" "as in 000_72a3ba4d2fb5e6a3.txt, Fig. 4" \
        "a path into docs/references" "of `docs/references/000_*.txt`" \
        "reference by number" "(reference 000, Fig. 4 and 6)" \
        "reference no." "see reference no. 2" ] {
    result "scanner catches $what" [expr {[llength [refs_scan $text $names]] == 1}] "got [list [refs_scan $text $names]]"
}
finish
