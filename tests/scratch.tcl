# tests/scratch.tcl - a deliberate test bug applied to a scratch copy of the repository (test
# side; lib/sim.tcl sourced first). Nothing here is in cells/ or lib/: the product has no bug switch.
# Used by tests/test_conditions.tcl (section 6) and tests/test_crosscheck.tcl (issue 31's case).
#   scratch::copy ROOT COPYDIR NAME FILE ?EDITS?  -> the copy's path of FILE (see below)
#   scratch::diff_edits DIFFFILE                  -> {file {from to ...}} of a one-file unified diff
namespace eval scratch {}

# A scratch copy for one case: <copydir>/<name>/ shadows the repository: every entry (but build/
# and .git) a link to the repository's, except the folders on the way to the file under test,
# which are real folders of links, and the file itself, copied there with the bug's edits
# {from to ...} applied in order (each from exactly once: a bug that does not apply is an error,
# never a pass). A file that
# sources its neighbours by their path finds the copy's (lib/x.tcl the linked ones, cells/core2/
# bench/figures.tcl the linked cells/core/). Returns the copy's path of the file.
proc scratch::copy {root copydir name file {edits {}}} {
    set cr [file join $copydir $name]
    file delete -force $cr
    set src $root; set dst $cr
    foreach part [file split $file] {
        file mkdir $dst
        foreach e [glob -nocomplain -directory $src -tails * .?*] {
            if {$e in {. .. .git build} || $e eq $part} continue
            file link -symbolic [file join $dst $e] [file join $src $e]
        }
        set src [file join $src $part]; set dst [file join $dst $part]
    }
    set text [sim::slurp [file join $root $file]]
    foreach {from to} $edits {
        set n 0; set i -1
        while {[set i [string first $from $text [expr {$i + 1}]]] >= 0} { incr n }
        if {$n != 1} { error "case $name: the bug's from text occurs $n times in $file (once wanted)" }
        set i [string first $from $text]
        set text "[string range $text 0 [expr {$i - 1}]]$to[string range $text [expr {$i + [string length $from]}] end]"
    }
    set f [open $dst w]; puts -nonewline $f $text; close $f
    return $dst
}
# A unified diff of one file (git diff's form; prose before its first "diff " or "--- " line is
# skipped): {file {from to ...}}, each hunk's old text (context and - lines) and new text (context
# and + lines), as many lines as its @@ header counts (a blank line is an empty context line). A
# diff of no hunk, of more than one file, with a hunk cut short or a line it does not follow is an
# error.
proc scratch::diff_edits {difffile} {
    set file ""; set edits {}; set ro 0; set rn 0; set inhunk 0
    foreach l [split [sim::slurp $difffile] \n] {
        if {$inhunk && ($ro > 0 || $rn > 0)} {
            set k [string index $l 0]
            set body [string range $l 1 end]
            if {$k in {" " ""} && $ro > 0 && $rn > 0} {
                append old "$body\n"; append new "$body\n"; incr ro -1; incr rn -1
            } elseif {$k eq "-" && $ro > 0} {
                append old "$body\n"; incr ro -1
            } elseif {$k eq "+" && $rn > 0} {
                append new "$body\n"; incr rn -1
            } elseif {$k eq "\\"} {
            } else { error "$difffile: a hunk line the reader does not follow: '$l'" }
            if {$ro == 0 && $rn == 0} { lappend edits $old $new; set inhunk 0 }
            continue
        }
        if {[regexp {^\+\+\+ (?:b/)?(\S+)} $l -> f]} {
            if {$file ne "" && $f ne $file} { error "$difffile: a diff of more than one file" }
            set file $f; continue
        }
        if {[regexp {^@@ -\d+(?:,(\d+))? \+\d+(?:,(\d+))? @@} $l -> a b]} {
            if {$file eq ""} { error "$difffile: a hunk before its file" }
            set ro [expr {$a eq "" ? 1 : $a}]; set rn [expr {$b eq "" ? 1 : $b}]
            set old ""; set new ""; set inhunk 1
            continue
        }
    }
    if {$inhunk} { error "$difffile: a hunk cut short ($ro old and $rn new lines missing)" }
    if {$file eq "" || ![llength $edits]} { error "$difffile: no file or no hunk" }
    return [list $file $edits]
}
