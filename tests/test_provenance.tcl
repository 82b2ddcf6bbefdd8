#!/usr/bin/env tclsh
#   tclsh tests/test_provenance.tcl
# test_provenance: every table of figures in the documents below names the run that made it
# (issue 16: "every figure in a README or document names the run that made it - commit, command,
# date"). A table is a run of lines starting with "|" whose second line is a separator; it is a
# table of figures when a body cell (first column aside) holds a decimal number or a number with a
# unit (a limit, "<= 1.8 deg" or ">= 866 MHz", is not a figure). Near it - from the level-2 heading ("## ") above it (the file's start when none) to 8 lines
# after its last row - must stand all three of:
#   a commit git knows (7-40 hex digits, at least one letter and one digit; `git cat-file -e`),
#   a date (YYYY-MM-DD),
#   a command in backticks starting with tclsh, make, env, taskset, ngspice or git archive.
# A table of design values, not measurements, says so on the line above it:
#   <!-- provenance: none, <the reason> -->   (a reason is required)
# Checked documents: the list `docs` below (the files issue 16 named; a new document is added
# there). The checker runs on copies with a run line removed, garbled or moved just past the
# window, a table appended without a run, an exemption without a reason, and fails when git cannot
# read the repository or a document is missing: each must be caught, never passed.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set docs {cells/ring5/README.md cells/core/README.md docs/milestone-1.md docs/core-v2.md labs/lab1-ring/README.md README.md}
set after 8
set cmdre {`(?:env |taskset |make |tclsh |ngspice |git archive )[^`]*`}
set datere {\m20[0-9]{2}-[01][0-9]-[0-3][0-9]\M}
set figre {(?:\m[0-9]+\.[0-9]+)|(?:\m[0-9]+\s*(?:MHz|GHz|uA|mA|nA|fF|pF|ps|ns|deg|mV|um|um\^2|min)\M)|(?:[0-9]\s*%)}

# git's answer on one commit, cached; an error (one line) when git cannot read the repository
array set known {}
proc commit_known {git h} {
    global known root
    if {[info exists known($git,$h)]} { return $known($git,$h) }
    set known($git,$h) [expr {![catch {exec {*}$git -C $root cat-file -e "$h^{commit}" 2>@1}]}]
    return $known($git,$h)
}
proc git_ok {git} {
    global root
    if {[catch {exec {*}$git -C $root rev-parse --git-dir 2>@1} e]} {
        error "provenance: git cannot read the repository at $root ([lindex [split $e \n] 0]): the commits named cannot be checked"
    }
}
# the problems of one document's text: a list of one-line reasons
proc check_text {name text {git git}} {
    global after cmdre datere figre
    git_ok $git
    set lines [split $text \n]
    set n [llength $lines]
    set problems {}
    set sec 0
    for {set i 0} {$i < $n} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^## } $l]} { set sec $i }
        if {![regexp {^\s*\|} $l] || $i + 1 >= $n || ![regexp {^\s*\|(\s*:?-{3,}:?\s*\|)+\s*$} [lindex $lines [expr {$i + 1}]]]} continue
        # a table: rows i .. j
        set j [expr {$i + 1}]
        while {$j + 1 < $n && [regexp {^\s*\|} [lindex $lines [expr {$j + 1}]]]} { incr j }
        set fig 0
        foreach row [lrange $lines [expr {$i + 2}] $j] {
            set cells [lrange [split [string trim $row] |] 2 end-1]
            # a limit ("<= 1.8 deg", ">= 866 MHz") is the specification's, not a measurement
            foreach c $cells {
                regsub -all {(?:<=|>=|<|>)\s*[-+]?[0-9.]+(?:\s*[a-zA-Z%^0-9]+)?} $c "" c
                if {[regexp $figre $c]} { set fig 1; break }
            }
            if {$fig} break
        }
        # the line above (blank lines skipped): an exemption with its reason
        set k [expr {$i - 1}]
        while {$k >= 0 && [string trim [lindex $lines $k]] eq ""} { incr k -1 }
        set above [expr {$k >= 0 ? [lindex $lines $k] : ""}]
        if {[regexp {<!--\s*provenance:\s*none\M\s*,?\s*(.*?)\s*-->} $above -> why]} {
            if {$why eq ""} { lappend problems "$name:[expr {$i + 1}]: a table exempted from provenance without a reason" }
            set i $j; continue
        }
        if {$fig} {
            set win [join [lrange $lines $sec [expr {min($n - 1, $j + $after)}]] \n]
            set miss {}
            set commit 0
            foreach h [regexp -all -inline {\m[0-9a-f]{7,40}\M} $win] {
                if {[regexp {[a-f]} $h] && [regexp {[0-9]} $h] && [commit_known $git $h]} { set commit 1; break }
            }
            if {!$commit} { lappend miss "a commit git knows" }
            if {![regexp $datere $win]} { lappend miss "a date" }
            if {![regexp $cmdre $win]} { lappend miss "a command in backticks" }
            if {[llength $miss]} {
                lappend problems "$name:[expr {$i + 1}]: a table of figures ([string range [string trim [lindex $lines [expr {$i + 2}]]] 0 50]...) names no run near it: no [join $miss {, no }]"
            }
        }
        set i $j
    }
    return $problems
}
proc check_file {rel {git git}} {
    global root
    set f [file join $root $rel]
    if {![file isfile $f]} { error "provenance: no document $rel under $root" }
    return [check_text $rel [sim::slurp $f] $git]
}
proc caught {name problems pattern} {
    result $name [expr {[llength [lsearch -all -regexp $problems $pattern]] > 0}] "not caught, got [list $problems]"
}
# a copy of a document's text with `old` (exactly once) replaced by `new`
proc patched {rel old new} {
    global root
    set t [sim::slurp [file join $root $rel]]
    if {[set at [string first $old $t]] < 0 || [string first $old $t [expr {$at + 1}]] >= 0} {
        error "provenance test: the text to patch is not in $rel exactly once: [string range $old 0 60]"
    }
    return [string replace $t $at [expr {$at + [string length $old] - 1}] $new]
}

# ---- 1. the documents as committed ---------------------------------------------------------
foreach d $docs {
    if {[catch {check_file $d} p]} { result "$d: checked" 0 $p; continue }
    result "$d: every table of figures names its run (commit, command, date)" [expr {![llength $p]}] [join $p "; "]
}

# ---- 2. a run line removed, garbled, incomplete ----------------------------------------------
set r5 cells/ring5/README.md
set runline {window starting at 9 ns, as before, read 0.7 % high). Every figure of this section (the tables,
the notes and the two-method table below) as printed by `env UDON_JOBS=1 tclsh lib/datasheet.tcl
build/ds --only ring5` at commit b63e5a1, 2026-12-17 15:18 UTC (1 worker, 10.9 min; the ring5
block of `make datasheet`): the same figures as `make datasheet` had printed on 2026-12-16.
G8's term for G3 (below) was added after that run; `env UDON_JOBS=2 tclsh lib/datasheet.tcl
build/ds --only ring5` at commit 53c790b, 2026-12-18 15:07 UTC (2 workers, 3.9 min) printed
every figure of the two tables again unchanged, G8's worst still 0.011 % (fs/max), and the new
term's worst 0.0034 % (sf/nom).}
set cut {window starting at 9 ns, as before, read 0.7 % high).}
caught "ring5: the datasheet runs' sentences removed: the spec rows table is caught" \
    [check_text $r5 [patched $r5 $runline $cut]] {a table of figures \(\| G1}
caught "ring5: the runs' commits garbled (b63e5a1 -> b63e5a0, 53c790b -> 53c790c, unknown to git): caught" \
    [check_text $r5 [patched $r5 $runline [string map {b63e5a1 b63e5a0 53c790b 53c790c} $runline]]] {\| G1.*no a commit git knows}
caught "ring5: the runs' dates removed: caught" \
    [check_text $r5 [patched $r5 $runline [string map {{2026-12-17 15:18 UTC} {today} 2026-12-16 {yesterday} {2026-12-18 15:07 UTC} {today}} $runline]]] {\| G1.*no a date}
caught "ring5: the runs' commands unquoted: caught" \
    [check_text $r5 [patched $r5 $runline [string map {` ""} $runline]]] {\| G1.*no a command in backticks}
# the same edits leave the other tables of the section without a run too; the untouched document passes
result "ring5: the untouched copy passes" [expr {![llength [check_text $r5 [sim::slurp [file join $root $r5]]]]}]

# the documents added later: core v2's mismatch budget without its run sentence, the top README's
# sign-off run with its commit garbled, lab 1's grading table without its exemption: each caught
set cv2 docs/core-v2.md
set budgetrun {This table is arithmetic: the limits are the specification's, and the multiples come from
`cells/core/mc-report.md`. That report's run is `make mc` (`tclsh cells/core/bench/mc.tcl 50
build/mc`, 3 workers) at commit 8f2de64, 2026-12-18 05:33 UTC (CI runs it again and fails unless the
report is what it writes). It has the same worsts and sigmas as the runs at 7ff6a9b (3 workers), b168d80 (4 workers) and b9562c6 (6 workers,
2026-12-17 17:27 UTC) and as the report this section was written from, which was `make mc` at
commit f3ec415, 2026-12-17 11:57 UTC.}
caught "core-v2: the mismatch budget's run sentence removed: caught" \
    [check_text $cv2 [patched $cv2 $budgetrun ""]] {a table of figures \(\| R2, falling DNL}
set top README.md
set sorun {`tclsh lib/signoff.tcl
core build/soc -klayout -nosim` at commit 6489b70, 2026-12-17 16:03 UTC}
caught "README: the sign-off run's commit garbled (6489b70 -> 6489b7z0, unknown to git): caught" \
    [check_text $top [patched $top $sorun [string map {6489b70 6489b7z0} $sorun]]] {README.md:[0-9]+: a table of figures.*no a commit git knows}
set l1 labs/lab1-ring/README.md
set l1ex "<!-- provenance: none, the specification's limits and points; 433 MHz is G3's scaling condition, not a measurement -->\n"
caught "lab 1: the grading table's exemption removed (its 433 MHz is a figure to the checker): caught" \
    [check_text $l1 [patched $l1 $l1ex ""]] {a table of figures \(\| G1}
caught "lab 1: the exemption's reason removed: caught" \
    [check_text $l1 [patched $l1 $l1ex "<!-- provenance: none -->\n"]] {without a reason}

# ---- 3. the window's edges: a run line 8 lines after a table counts, 9 lines after does not ---
set base "# doc\n\n## A section\n\n| a | b |\n|---|---|\n| x | 1.25 MHz |\n"
set run "Run: `tclsh lib/datasheet.tcl build/x --only ring5` at commit b63e5a1, 2026-12-17.\n"
set in "$base[string repeat "text\n" 7]$run"
set out "$base[string repeat "text\n" 8]$run"
result "a run line 8 lines after the table's last row counts (inside the window)" [expr {![llength [check_text in.md $in]]}] [check_text in.md $in]
caught "a run line 9 lines after the table's last row: caught (past the window)" [check_text out.md $out] {out.md:5: a table of figures}
set before "# doc\n\n## A section\n\n$run\ntext\n\n| a | b |\n|---|---|\n| x | 1.25 MHz |\n"
result "a run line above the table in the same section counts" [expr {![llength [check_text b.md $before]]}] [check_text b.md $before]
set other "# doc\n\n## A section\n\n$run\n## Another section\n\n| a | b |\n|---|---|\n| x | 1.25 MHz |\n"
caught "a run line in the previous level-2 section only: caught" [check_text o.md $other] {o.md:[0-9]+: a table of figures}

# ---- 4. what counts as a table of figures; exemptions ----------------------------------------
set nofig "# doc\n\n## A\n\n| pin | what |\n|---|---|\n| p0 | the first phase |\n| vbn | 2 fingers |\n"
result "a table without figures (names, plain integers) needs no run" [expr {![llength [check_text n.md $nofig]]}] [check_text n.md $nofig]
foreach {cell} {0.5 {12 uA} {3 %} {4 deg} {1546 um^2}} {
    set t "# doc\n\n## A\n\n| k | v |\n|---|---|\n| x | $cell |\n"
    caught "a table holding '$cell' is a table of figures: without a run, caught" [check_text f.md $t] {f.md:5: a table of figures}
}
set lim "# doc\n\n## A\n\n| row | limit | points |\n|---|---|---|\n| G1 | >= 866 MHz | 25 |\n| G2 | <= 10 % | 25 |\n"
result "a table of limits (>= 866 MHz, <= 10 %) and integers needs no run" [expr {![llength [check_text l.md $lim]]}] [check_text l.md $lim]
set limfig "# doc\n\n## A\n\n| row | limit | measured |\n|---|---|---|\n| G1 | >= 866 MHz | 948.9 MHz |\n"
caught "a table of limits with a measured figure beside them: without a run, caught" [check_text lf.md $limfig] {lf.md:5: a table of figures}
set ex "# doc\n\n## A\n\n<!-- provenance: none, design values of the netlist -->\n| k | v |\n|---|---|\n| W | 0.84 um |\n"
result "an exemption with its reason passes" [expr {![llength [check_text e.md $ex]]}] [check_text e.md $ex]
set ex0 "# doc\n\n## A\n\n<!-- provenance: none -->\n| k | v |\n|---|---|\n| W | 0.84 um |\n"
caught "an exemption without a reason: caught" [check_text e0.md $ex0] {without a reason}
set app "[sim::slurp [file join $root docs milestone-1.md]]\n## Appended\n\n| corner | f (MHz) |\n|---|---|\n| tt | 1073.3 |\n"
caught "milestone-1: a table of figures appended without a run: caught" [check_text docs/milestone-1.md $app] {a table of figures \(\| tt \| 1073.3}

# ---- 5. inputs that cannot be read fail, never pass -------------------------------------------
result "a missing document fails with one line" [expr {[catch {check_file docs/no-such-doc.md} e] && [string match "provenance: no document docs/no-such-doc.md*" $e] && [llength [split $e \n]] == 1}] $e
result "git absent (a command not on PATH) fails with one line, not a pass" \
    [expr {[catch {check_text x.md $in no-such-git-udon} e] && [string match "provenance: git cannot read*" $e] && [llength [split $e \n]] == 1}] $e
set notrepo [file join $root build test_provenance notrepo]
file delete -force $notrepo; file mkdir $notrepo
result "git on a folder that is no repository fails, not a pass" \
    [expr {[catch {check_text x.md $in [list git -C $notrepo --git-dir=[file join $notrepo .git]]} e] && [string match "provenance: git cannot read*" $e]}] $e
finish
