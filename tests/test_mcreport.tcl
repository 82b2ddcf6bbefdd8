#!/usr/bin/env tclsh
# test_mcreport: the committed Monte Carlo reports held against real runs of their commands (the
# datasheet's gate, mcrep::rows; issue 21: a hand-edited report turned R2/R3 MET). For each Monte
# Carlo block (mcrep::blocks: core, core2) a run of its report's command at today's inputs: the
# datasheet's own (build/datasheet/<block>/mc50, when its report reads and its stamp is current:
# the same command, the same inputs), else one this test makes (build/test_mcreport/<block>/mc50,
# ~4.5 min a block on 2 cores). Then:
#  1. the committed report (and spec/unmet.txt): no failure; R2/R3 at mc50 are the run's worst
#     values, which are the committed block's; a row the run misses is on the unmet list.
#  2. the case tests/fixtures/c-mc-report-doctored (issue 21's input: two figures of the core's
#     report edited by hand, the stamp kept, R2/R3 taken off the unmet list): its report as it is
#     fails; its edits applied to today's report fail, naming the edited lines; the figures stay
#     the run's (seed 23's DNL, seed 10's IQ), which miss R2/R3, and its unmet list lacks both:
#     the spec table fails too.
#  3. one edit each of a copy of the committed report (the histogram beside it): a seed's figure
#     in the table or the block, the worst and mean rows, C3's difference, a frequency, a sign, a
#     line taken out or added, a bar of the histogram, the stamp's commit: each fails. A number
#     moved by one unit of its last printed digit passes, by two fails, up and down, in the table
#     and in the block. The run's date and command in the stamp are not checked (they are
#     masked: a run made elsewhere has others); printed as such, a PASS that they are not.
#  4. core2: its committed report passes; one seed edited fails.
#  5. a run that cannot run or writes nothing usable (mcrep::remeasure on stand-ins of mc.tcl in
#     a scratch root: exit 1 after a Tcl error, exit 0 with no report, a report without its block;
#     and the real mc.tcl with ngspice off PATH): each gives a reason, and the datasheet's rows
#     then give failed figures at mc50 and a failure, never a pass or the committed figures.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $root cells core bench core.tcl]
source [file join $root cells core bench mc_report.tcl]
set tmp [file join $root build test_mcreport]
file mkdir $tmp
set rc mc50
proc spit {f t} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $t; close $h }
# a scratch folder dir (emptied) holding text as mc-report.md and a copy of the plots folder beside
# report (the histogram it links); returns the report's path there
proc scratch {dir report text} {
    file delete -force $dir
    file mkdir $dir
    file copy [file join [file dirname $report] plots] [file join $dir plots]
    spit [file join $dir mc-report.md] $text
    return [file join $dir mc-report.md]
}
# text with the block's worst fields made the worst |x| of its seeds again (an edited seed keeps
# the block readable, so the check that fails is the comparison with the run)
proc reworst {text} {
    foreach {w k} {worst_dnl_f_deg dnl_f_deg worst_quad_f_deg quad_f_deg} {
        if {[regexp -line "^$k (.*)\$" $text -> v]} {
            set text [regsub -line "^$w .*\$" $text "$w [format %.6f [mcrep::worst [split $v]]]"]
        }
    }
    return $text
}

# ---- the runs of the commands now
set fresh {}
foreach mb {core core2} {
    set ds [file join $root build datasheet $mb $rc [file tail [mcrep::report_file $mb $rc]]]
    set r [mcrep::read $rc $ds {} $mb]
    if {[dict get $r why] eq ""} {
        puts "== $mb: the datasheet's run of make [mcrep::target $mb $rc]'s command ($ds; its stamp: [dict get $r stamp command], [dict get $r stamp date])"
        dict set fresh $mb [dict create $rc [dict create why "" file $ds log none]]
    } else {
        puts "== $mb: no current run of the datasheet's ([dict get $r why]): running make [mcrep::target $mb $rc]'s command into [file join $tmp $mb $rc]"
        set t0 [clock seconds]
        dict set fresh $mb [dict create $rc [mcrep::remeasure $mb $rc [file join $tmp $mb $rc]]]
        puts "   [expr {[clock seconds] - $t0}] s[expr {[dict get $fresh $mb $rc why] ne "" ? ": [dict get $fresh $mb $rc why]" : ""}]"
    }
}
set run [dict get $fresh core $rc file]
result "make mc's command ran now and wrote its report" [expr {[dict get $fresh core $rc why] eq "" && [file isfile $run]}] [dict get $fresh core $rc why]

# ---- 1. the committed report and the unmet list
set committed [file join $root [mcrep::report_file core $rc]]
set rw [mcrep::rows core [dict get $fresh core] $committed]
set r0 [mcrep::read $rc $committed]
result "the committed report is what the run wrote: no failure" [expr {![llength [dict get $rw fails]]}] [dict get $rw fails]
foreach id {R2 R3} {
    set got [dict get $rw measured $id mc50]
    result "$id at mc50 is the run's worst ([spec::show $got]) and the committed block's" \
        [expr {[string is double -strict $got] && [dict get $r0 why] eq "" && abs($got - [dict get $r0 figures $id]) <= 1e-6}] "$got / $r0"
    if {[string is double -strict $got] && [spec::judge $id mc50 $got] ne ""} {
        result "$id misses at mc50 in the run ([spec::judge $id mc50 $got]): spec/unmet.txt lists it" [dict exists [spec::unmet] $id] [dict keys [spec::unmet]]
    }
}
foreach l [dict get $rw lines] { puts "   $l" }

# ---- 2. issue 21's case
set case [file join $root tests fixtures c-mc-report-doctored]
set rw [mcrep::rows core [dict get $fresh core] [file join $case mc-report.md]]
result "the case's report as it is fails the datasheet ([lindex [dict get $rw fails] 0])" [expr {[llength [dict get $rw fails]] == 1}] [dict get $rw fails]
# its edits (the diff's - and + lines of mc-report.md, pair by pair) applied to today's report
set pairs {}; set in 0; set minus {}; set plus {}
foreach l [split [sim::slurp [file join $case doctored.diff]] \n] {
    if {[regexp {^diff --git a/(\S+)} $l -> p]} { set in [expr {$p eq "cells/core/mc-report.md"}]; continue }
    if {!$in || [regexp {^(---|\+\+\+) } $l]} continue
    if {[string index $l 0] eq "-"} { lappend minus [string range $l 1 end] } elseif {[string index $l 0] eq "+"} { lappend plus [string range $l 1 end] } else {
        foreach a $minus b $plus { lappend pairs $a $b }
        set minus {}; set plus {}
    }
}
foreach a $minus b $plus { lappend pairs $a $b }
set text [sim::slurp $committed]
set lines [split $text \n]
set unapplied {}
foreach {a b} $pairs {
    set i [lsearch -all -exact $lines $a]
    if {[llength $i] != 1 || $b eq ""} { lappend unapplied $a; continue }
    lset lines [lindex $i 0] $b
}
result "the case's [expr {[llength $pairs] / 2}] edited lines are today's report's, once each (the edits apply)" [expr {[llength $pairs] == 10 && ![llength $unapplied]}] $unapplied
set doc [scratch [file join $tmp case] $committed [join $lines \n]]
set rw [mcrep::rows core [dict get $fresh core] $doc]
set fl [dict get $rw fails]
result "the case's edits on today's report: the datasheet fails, naming the worst row and the block's worst fields" \
    [expr {[llength $fl] == 1 && [string match "*is not what make mc's command writes now*worst abs | 1.703*worst_dnl_f_deg 1.702803*" [lindex $fl 0]]}] $fl
foreach {id seed k} {R2 23 dnl_f_deg R3 10 quad_f_deg} {
    set got [dict get $rw measured $id mc50]
    set want [expr {[file isfile $run] ? abs([lindex [split [lindex [regexp -inline -line "^$k (.*)$" [sim::slurp $run]] 1] " "] [expr {$seed - 1}]]) : "no run"}]
    result "$id at mc50 stays the run's worst ([spec::show $got], seed $seed's |$k| in the run: $want), and misses" \
        [expr {[string is double -strict $got] && [string is double -strict $want] && abs($got - $want) <= 1e-6 && [spec::judge $id mc50 $got] ne ""}] $got
    result "the case's unmet list lacks $id, which the run misses: the spec table fails it" \
        [expr {![dict exists [spec::unmet [file join $case unmet.txt]] $id] && [string is double -strict $got] && [spec::judge $id mc50 $got] ne ""}] [dict keys [spec::unmet [file join $case unmet.txt]]]
}

# ---- 3. one edit each of a copy of the committed report
# edit: {what file-in-copy regexp-line substitution pass?}: the first match of the pattern (one
# line, -line) replaced; a case whose pattern is not in the copy fails (it would test nothing)
set seed1 [lindex [regexp -inline -line {^dnl_f_deg (\S+)} $text] 1]
proc nudge {x d} {
    # x moved by d units of its last printed digit, printed the same way
    regexp {^([-+]?)([0-9]+)\.([0-9]+)$} $x -> s i f
    set u [expr {10.0 ** -[string length $f]}]
    set v [expr {double($x) + $d * $u}]
    return [format "%[expr {$s eq "+" ? "+" : ""}].[string length $f]f" $v]
}
set t1 [lindex [regexp -inline -line {^\| 1 \| [^|]+\| [^|]+\| (\S+) } $text] 1]
set cases [list \
    "seed 23's DNL in the table +1.823 -> +1.703" md {^(\| 23 \|[^|]+\|[^|]+\| )\+1\.823} {\1+1.703} 0 \
    "seed 10's IQ in the block and the worst field (-2.134389 -> -1.934389)" md {^(quad_f_deg( \S+){9}) -2\.134389} {\1 -1.934389} 0 \
    "the worst abs row's DNL fall 1.823 -> 1.703" md {^(\| worst abs \| )1\.823} {\11.703} 0 \
    "the mean abs row's IQ fall 1.286 -> 1.186" md {^(\| mean abs \|[^|]+\|[^|]+\| )1\.286} {\11.186} 0 \
    "C3's worst difference 0.00071 -> 0.00061" md {\(C3: worst difference 0\.00071 deg\)} {(C3: worst difference 0.00061 deg)} 0 \
    "seed 1's frequency 429.76 -> 429.86" md {^\| 1 \| 429\.76 } {| 1 | 429.86 } 0 \
    "seed 1's DNL sign flipped in the table ($t1)" md "^(\\| 1 \\|\[^|\]+\\|\[^|\]+\\| )[string map {+ \\+ . \\.} $t1]" "\\1[string map {+ - - +} [string index $t1 0]][string range $t1 1 end]" 0 \
    "seed 50's row taken out" md {^\| 50 \|[^\n]*\n} {} 0 \
    "a row added after seed 50's" md {^(\| 50 \|[^\n]*)$} "\\1\n| 51 | 431.56 | 160.01 | +0.678 | -1.391 | -1.139 | -1.253 |" 0 \
    "a bar of the histogram one count higher (plot:count)" svg {plot:count="([0-9]+)"} {plot:count="99"} 0 \
    "the stamp's commit: none of the repository" md {^commit [0-9a-f]{40}$} "commit [string repeat 1 40]" 0 \
    "seed 1's DNL in the block one unit (1e-6) up" md "^(dnl_f_deg )[string map {+ \\+ . \\.} $seed1]" "\\1[nudge $seed1 1]" 1 \
    "seed 1's DNL in the block one unit (1e-6) down" md "^(dnl_f_deg )[string map {+ \\+ . \\.} $seed1]" "\\1[nudge $seed1 -1]" 1 \
    "seed 1's DNL in the block two units (2e-6) up" md "^(dnl_f_deg )[string map {+ \\+ . \\.} $seed1]" "\\1[nudge $seed1 2]" 0 \
    "seed 1's DNL in the block two units (2e-6) down" md "^(dnl_f_deg )[string map {+ \\+ . \\.} $seed1]" "\\1[nudge $seed1 -2]" 0 \
    "seed 1's DNL in the table one unit (0.001) up" md "^(\\| 1 \\|\[^|\]+\\|\[^|\]+\\| )[string map {+ \\+ . \\.} $t1]" "\\1[nudge $t1 1]" 1 \
    "seed 1's DNL in the table one unit (0.001) down" md "^(\\| 1 \\|\[^|\]+\\|\[^|\]+\\| )[string map {+ \\+ . \\.} $t1]" "\\1[nudge $t1 -1]" 1 \
    "seed 1's DNL in the table two units (0.002) up" md "^(\\| 1 \\|\[^|\]+\\|\[^|\]+\\| )[string map {+ \\+ . \\.} $t1]" "\\1[nudge $t1 2]" 0 \
    "seed 1's DNL in the table two units (0.002) down" md "^(\\| 1 \\|\[^|\]+\\|\[^|\]+\\| )[string map {+ \\+ . \\.} $t1]" "\\1[nudge $t1 -2]" 0 \
    "the stamp's date another (not checked: masked)" md {^date .*$} {date 2020-01-01 00:00:00 UTC} 1 \
    "the stamp's command another (not checked: masked)" md {^command .*$} {command tclsh elsewhere.tcl} 1 \
]
set svgname [lindex [regexp -inline {!\[[^]]*\]\((plots/[^)]+\.svg)\)} $text] 1]
set i 0
foreach {what where pat sub ok} $cases {
    set md [scratch [file join $tmp edits [incr i]] $committed $text]
    set f [expr {$where eq "md" ? $md : [file join [file dirname $md] $svgname]}]
    set t [sim::slurp $f]
    if {![regexp -line -- $pat $t]} { result "edit '$what': its pattern is in the report" 0 $pat; continue }
    spit $f [reworst [regsub -line -- $pat $t $sub]]
    set rw [mcrep::rows core [dict get $fresh core] $md]
    set fl [dict get $rw fails]
    if {$ok} {
        result "edit '$what': passes" [expr {![llength $fl]}] $fl
    } else {
        result "edit '$what': the datasheet fails ([string range [lindex $fl 0] 0 160])" [expr {[llength $fl] == 1}] $fl
    }
}

# ---- 4. core2
set c2 [file join $root [mcrep::report_file core2 $rc]]
set rw [mcrep::rows core2 [dict get $fresh core2] $c2]
result "core2: the committed report is what make mc-core2's command wrote now: no failure" [expr {[dict get $fresh core2 $rc why] eq "" && ![llength [dict get $rw fails]]}] "[dict get $fresh core2 $rc why] [dict get $rw fails]"
set t [sim::slurp $c2]
set s4 [lindex [regexp -inline -line {^dnl_f_deg (\S+ ){3}(\S+)} $t] 2]
set e [reworst [regsub -line "^(dnl_f_deg (\\S+ ){3})[string map {+ \\+ . \\.} $s4]" $t "\\1[nudge $s4 -100]"]]
set rw [mcrep::rows core2 [dict get $fresh core2] [scratch [file join $tmp edits core2] $c2 $e]]
result "core2: seed 4's DNL in the block $s4 -> [nudge $s4 -100]: the datasheet fails" \
    [expr {$e ne $t && [llength [dict get $rw fails]] == 1 && [string match "*not what make mc-core2's command writes now*" [lindex [dict get $rw fails] 0]]}] [dict get $rw fails]

# ---- 5. runs that fail
set sr [file join $tmp standin]
file delete -force $sr
file mkdir [file join $sr cells core bench]
set realroot $mcrep::root
foreach {what script pat} {
    "mc.tcl stops on a Tcl error (exit 1)" {error "boom: a deliberate stand-in crash"} {failed \(exit 1\): .*boom}
    "mc.tcl exits 0 and writes no report" {exit 0} {wrote no report}
    "mc.tcl writes a report without its block" {file mkdir [file dirname [lindex $argv end]]; set f [open [lindex $argv end] w]; puts $f "# a report with no block"; close $f} {no machine-readable block}
} {
    spit [file join $sr cells core bench mc.tcl] "# a stand-in of mc.tcl written by tests/test_mcreport.tcl\n$script\n"
    set mcrep::root $sr
    set fr [mcrep::remeasure core $rc [file join $tmp standin-run]]
    set mcrep::root $realroot
    set rw [mcrep::rows core [dict create $rc $fr]]
    set why [expr {[dict get $fr why] ne "" ? [dict get $fr why] : [lindex [dict get $rw fails] 0]}]
    result "$what: a reason ([string range $why 0 140]); R2/R3 at mc50 failed figures and a failure" \
        [expr {[regexp -- $pat $why] && [string match "failed:*" [dict get $rw measured R2 mc50]] && [string match "failed:*" [dict get $rw measured R3 mc50]] && [llength [dict get $rw fails]] >= 1}] "$fr / $rw"
}
# the real command with ngspice off PATH (tclsh and env only): no bias, no figures
set bin [file join $tmp nobin]
file delete -force $bin
file mkdir $bin
foreach t {tclsh env} { file link -symbolic [file join $bin $t] [auto_execok $t] }
set path $::env(PATH)
set ::env(PATH) $bin
set fr [mcrep::remeasure core $rc [file join $tmp nongspice]]
set ::env(PATH) $path
set rw [mcrep::rows core [dict create $rc $fr]]
result "make mc's command with ngspice off PATH: a reason ([string range [dict get $fr why] 0 140]); failed figures and a failure" \
    [expr {[dict get $fr why] ne "" && [string match "failed:*" [dict get $rw measured R2 mc50]] && [llength [dict get $rw fails]] >= 1}] "$fr / $rw"
finish
