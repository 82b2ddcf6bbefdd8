#!/usr/bin/env tclsh
# The physical sign-off fails closed (issue 16): a tool that crashes, exits non-zero or is not
# on PATH, a report that is missing, cut short or garbled, a line of an extracted netlist that
# is not understood: each FAILS with a one-line reason (asserted here), never a count of 0 or a
# pass.  Every failing case has a control beside it that passes through the same path, so a
# failure is the planted defect's, not the harness's.
# 1. layout::lvs_verdict on netgen's report and JSON of a clean ring5 run (tests/fixtures/
#    lvs_ring5, taken from a real run): they pass; an empty report, no JSON, the report without
#    its "Final result:" line or cut before its end, JSON cut short, JSON of the wrong shape,
#    JSON without the top cell, a top entry without pins/devices/nets: each fails.
# 2. Magic DRC (layout::drc) with a stand-in magic first on PATH: a complete output passes
#    (control, count 0); "RESULT count abc", no count line, exit 139 with no output, killed by
#    SIGSEGV, a complete output but exit 1, a log without the end marker; a rule style other
#    than drc(full) announced before the count or named after it, none announced, no style
#    line (issue 32: the style is read back from Magic's output): each fails.  Real
#    magic: a script that quits early, one killed by SIGSEGV, one with a Tcl error before its
#    RESULT lines: each fails; the same body run to its end passes.
# 3. KLayout (layout::klayout_drc) with a stand-in klayout: a report with 2 items gives 2
#    (control); no report (exit 0 and exit 1), a good report but exit 3, killed by SIGSEGV, a
#    report cut short: each gives a reason that is not a count.
# 4. Netgen (layout::netgen) with a stand-in netgen that copies the fixture's report and JSON:
#    exit 0 passes (control); exit 1, killed by SIGSEGV, nothing written: each fails.
# 5. A tool removed from PATH (a folder of symlinks to every program on PATH but that one):
#    lib/signoff.tcl on ring5 without magic, netgen, klayout (-klayout) in turn exits 1 with one
#    line naming the tool and writes nothing; with the full PATH the same command gets past the
#    check (control); layout::drc without magic, layout::lvs without netgen,
#    layout::klayout_drc without klayout fail naming the tool.
# 6. layout::parse_spice: the netlists Magic extracts from ring5 here pass, their X/R/C lines
#    all kept (counted again from the files); tests/cases/failclosed_parse_spice_ok.spice (a
#    .subckt continued on "+" lines, as the core's) passes; the real netlist with one line it
#    does not understand inserted (a diode, a MOSFET element, a source, .param, .include, a
#    short R line, a "+" after a comment) fails naming the file, the line number and the line.
# Stand-in tools are written into the run folder by this test; their first lines say they are
# deliberate test stand-ins.
#   tclsh tests/test_failclosed_layout.tcl        (output in build/tests/failclosed_layout/)
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $root lib layout.tcl]

set base [file join $root build tests failclosed_layout]
file delete -force $base
file mkdir $base
set fix [file join $root tests fixtures lvs_ring5]
set t0 [clock milliseconds]
set path0 $::env(PATH)

proc oneline {s} { return [string range [regsub -all {\s+} $s { }] 0 300] }

# script must raise an error: one line matching pattern
proc expect_error {name script pattern} {
    if {![catch {uplevel 1 $script} msg]} { result $name 0 "no error (returned [oneline $msg])"; return }
    result $name [expr {[regexp -- $pattern $msg] && [string first \n $msg] < 0}] "got: $msg"
}

# a stand-in program: dir/name, a shell script whose first lines say what it is
proc standin {dir name what body} {
    file mkdir $dir
    set f [file join $dir $name]
    layout::writefile $f "#!/bin/sh\n# DELIBERATE TEST STAND-IN for $name (tests/test_failclosed_layout.tcl), not the tool:\n# $what\n$body\n"
    file attributes $f -permissions 0755
    return $dir
}

# run script with dir first on PATH (PATH restored whatever happens)
proc with_path {path script} {
    set old $::env(PATH)
    set ::env(PATH) $path
    try { uplevel 1 $script } finally { set ::env(PATH) $old }
}

# ---- 1. lvs_verdict on a real clean run's report and JSON, then cut or garbled
set rt [sim::slurp [file join $fix lvs_report.txt]]
set jt [sim::slurp [file join $fix lvs_report.json]]
set lp [layout::subckt_ports [sim::slurp [file join $fix ring5_lvs.spice]] ring5]
set sp [layout::subckt_ports [sim::slurp [file join $fix ring5_sch.spice]] ring5]
set v [layout::lvs_verdict ring5 $rt $jt $lp $sp]
result "verdict control: the fixture's report and JSON pass (9 pins)" \
    [expr {[dict get $v pass] && [string match "*pins equal (9)*" [dict get $v reason]]}] [dict get $v reason]
set nofinal [regsub -all -line {^Final result:.*$} $rt {}]
set lines [split [string trimright $rt] \n]
set cut [join [lrange $lines 0 end-3] \n]
set jcut [string range $jt 0 [expr {[string length $jt] / 2}]]
set jnotop [string map {{"ring5"} {"other"}} $jt]
foreach {what args pat} [list \
    "an empty report (none written)"      [list {} $jt $lp $sp]                 {no report from netgen} \
    "no JSON"                             [list $rt {} $lp $sp]                 {no JSON from netgen} \
    "the report without its 'Final result:' line" [list $nofinal $jt $lp $sp]  {no 'Circuits match uniquely' in report: it has no 'Final result:' line} \
    "the report cut before its last 3 lines"      [list $cut $jt $lp $sp]      {no 'Circuits match uniquely' in report: it has no 'Final result:' line} \
    "JSON cut short (garbled)"            [list $rt $jcut $lp $sp]              {unreadable JSON} \
    "JSON of the wrong shape (numbers)"   [list $rt {[1, 2, "x"]} $lp $sp]      {JSON has no entry for ring5} \
    "JSON an object, not a list"          [list $rt {{"name": 5}} $lp $sp]      {JSON has no entry for ring5} \
    "JSON without the top cell"           [list $rt $jnotop $lp $sp]            {JSON has no entry for ring5} \
    "JSON's top entry without pins, devices, nets" [list $rt {[{"name": ["ring5", "ring5"]}]} $lp $sp] \
        {JSON entry ring5 has no 'pins'; JSON entry ring5 has no 'devices'; JSON entry ring5 has no 'nets'}] {
    set v [layout::lvs_verdict ring5 {*}$args]
    result "verdict on $what fails" [expr {![dict get $v pass] && [regexp -- $pat [dict get $v reason]]
                                          && [string first \n [dict get $v reason]] < 0}] [oneline [dict get $v reason]]
}
result "the garbled texts differ from the fixture's (the cuts took something)" \
    [expr {$nofinal ne $rt && [string first "Final result:" $cut] < 0 && [string first "Final result:" $rt] >= 0
           && $jnotop ne $jt && [string length $jcut] < [string length $jt]}] ""

# ---- 2. Magic DRC with stand-ins, and real magic stopped early, crashed, erring
set run [file join $base run]
if {[catch {layout::build ring5 $run} e]} { result "ring5 built for the tool checks" 0 [oneline $e]; finish }
result "ring5 built for the tool checks" [file isfile [file join $run ring5.mag]] ""
set sd [file join $base standins]
set out {echo 'DRC style is now "drc(full)"'; echo "RESULT count 0"; echo "RESULT style drc(full)"; echo "RESULT udon_end 1"}
foreach {case what body pat} [list \
    control  "prints a complete output, exits 0"  "$out\nexit 0"   {} \
    abc      "prints an unreadable count"         {echo "RESULT count abc"; echo "RESULT udon_end 1"} {^drc: unreadable count 'abc' \(see drc.log\)$} \
    nocount  "prints no count"                    {echo "RESULT udon_end 1"} {^magic \(drc\) printed no 'RESULT count'} \
    e139     "exits 139, prints nothing"          {exit 139}       {^magic \(drc\): magic exited 139 \(see } \
    segv     "prints a complete output, then kills itself with SIGSEGV" "$out\nkill -SEGV \$\$" {^magic \(drc\): magic killed by SIGSEGV} \
    exit1    "prints a complete output, exits 1"  "$out\nexit 1"   {^magic \(drc\): magic exited 1 \(see } \
    nomark   "prints a count, no end marker, exits 0" {echo "RESULT count 0"} {^magic \(drc\): no end marker 'RESULT udon_end'} \
    fast     "announces and names drc(fast)"      {echo 'DRC style is now "drc(fast)"'; echo "RESULT count 0"; echo "RESULT style drc(fast)"; echo "RESULT udon_end 1"} \
             {^drc: Magic checked with rule style 'drc\(fast\)', 'drc\(fast\)' after the count, not drc\(full\) throughout \(see drc.log\)$} \
    routing  "announces drc(full), names drc(routing) after the count" {echo 'DRC style is now "drc(full)"'; echo "RESULT count 0"; echo "RESULT style drc(routing)"; echo "RESULT udon_end 1"} \
             {^drc: Magic checked with rule style 'drc\(full\)', 'drc\(routing\)' after the count} \
    switched "announces drc(fast) then drc(full) before the count" {echo 'DRC style is now "drc(fast)"'; echo 'DRC style is now "drc(full)"'; echo "RESULT count 0"; echo "RESULT style drc(full)"; echo "RESULT udon_end 1"} \
             {^drc: Magic checked with rule style 'drc\(fast\)' then 'drc\(full\)', 'drc\(full\)' after} \
    unannounced "announces no style, names drc(full) after the count" {echo "RESULT count 0"; echo "RESULT style drc(full)"; echo "RESULT udon_end 1"} \
             {^drc: Magic checked with rule style \(none announced\), 'drc\(full\)' after} \
    late     "announces drc(fast) only after the count" {echo 'DRC style is now "drc(full)"'; echo "RESULT count 0"; echo 'DRC style is now "drc(fast)"'; echo "RESULT style drc(fast)"; echo "RESULT udon_end 1"} \
             {^drc: Magic checked with rule style 'drc\(full\)', 'drc\(fast\)' after} \
    nostyle  "announces drc(full), prints no RESULT style" {echo 'DRC style is now "drc(full)"'; echo "RESULT count 0"; echo "RESULT udon_end 1"} \
             {^magic \(drc\) printed no 'RESULT style'}] {
    set dir [standin [file join $sd magic_$case] magic $what $body]
    with_path "$dir:$path0" {
        if {$case eq "control"} {
            if {[catch {layout::drc ring5 $run} d]} {
                result "DRC control: a stand-in magic with a complete output gives count 0" 0 [oneline $d]
            } else {
                result "DRC control: a stand-in magic with a complete output gives count 0" [expr {[dict get $d count] == 0 && [dict get $d style] eq "drc(full)"}] $d
            }
        } else {
            expect_error "DRC with a magic that $what fails" {layout::drc ring5 $run} $pat
        }
    }
}
# real magic: the same body run to its end, quit early, killed, erring before its RESULT lines
set b {load ring5
puts "RESULT count 7"
}
set r [layout::magic $run real_ok $b]
result "real magic control: the body run to its end gives its RESULT (count 7)" [expr {[dict get $r count] eq {7}}] $r
expect_error "real magic quitting before the end of its script fails" \
    {layout::magic $run real_quit "$b\nquit -noprompt\n"} {^magic \(real_quit\): no end marker 'RESULT udon_end'}
expect_error "real magic killed by SIGSEGV fails" \
    {layout::magic $run real_segv "$b\nexec kill -SEGV \[pid\]\n"} {^magic \(real_segv\): magic killed by SIGSEGV}
expect_error "real magic with a Tcl error before its RESULT lines fails" \
    {layout::magic $run real_err "load ring5\nerror {planted error}\n$b"} {^magic \(real_err\): planted error \(see }

# ---- 3. KLayout with stand-ins (Magic writes the GDS each time)
set report {<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <items>
  <item>
   <category>'m1.1'</category>
  </item>
  <item>
   <category>'m1.2'</category>
  </item>
 </items>
</report-database>
}
layout::writefile [file join $base report2.xml] $report
layout::writefile [file join $base report_cut.xml] [string range $report 0 [string first </items> $report]-1]
set getrep {rep=; for a in "$@"; do case "$a" in report=*) rep="${a#report=}";; esac; done}
foreach {case what body expect} [list \
    control "writes a report of 2 items, exits 0" "$getrep\ncp [list [file join $base report2.xml]] \"\$rep\"\nexit 0" 2 \
    none0   "writes no report, exits 0"           {exit 0}                                                      {no report} \
    none1   "writes no report, exits 1"           {exit 1}                                                      {no report} \
    exit3   "writes a report of 2 items, exits 3" "$getrep\ncp [list [file join $base report2.xml]] \"\$rep\"\nexit 3" {klayout exited 3} \
    segv    "writes a report of 2 items, then kills itself with SIGSEGV" "$getrep\ncp [list [file join $base report2.xml]] \"\$rep\"\nkill -SEGV \$\$" {klayout killed by SIGSEGV (segmentation violation)} \
    cut     "writes a report cut short, exits 0"  "$getrep\ncp [list [file join $base report_cut.xml]] \"\$rep\"\nexit 0" {unreadable report}] {
    set dir [standin [file join $sd klayout_$case] klayout $what $body]
    with_path "$dir:$path0" {
        if {[catch {layout::klayout_drc ring5 $run} k]} { set k "error: [oneline $k]" }
    }
    if {$case eq "control"} {
        result "KLayout control: a stand-in klayout's report of 2 items gives 2" [expr {$k eq "2"}] "got '$k'"
    } else {
        result "KLayout that $what: '$expect', not a count" [expr {$k eq $expect && ![string is integer -strict $k]}] "got '$k'"
    }
}

# ---- 4. Netgen with stand-ins that copy the fixture's report and JSON
set nd [file join $base netgen]
file mkdir $nd
foreach f {ring5_lvs.spice ring5_sch.spice} { file copy -force [file join $fix $f] $nd }
set copy "cp [list [file join $fix lvs_report.txt]] lvs_report.txt\ncp [list [file join $fix lvs_report.json]] lvs_report.json"
foreach {case what body wantpass pat} [list \
    control "writes the clean report and JSON, exits 0" "$copy\nexit 0" 1 {^unique match} \
    exit1   "writes the clean report and JSON, exits 1" "$copy\nexit 1" 0 {^netgen exited 1 \(see netgen.log\)$} \
    segv    "writes the clean report and JSON, then kills itself with SIGSEGV" "$copy\nkill -SEGV \$\$" 0 {^netgen killed by SIGSEGV \(segmentation violation\) \(see netgen.log\)$} \
    none    "writes nothing, exits 0" {exit 0} 0 {no report from netgen; no JSON from netgen}] {
    set dir [standin [file join $sd netgen_$case] netgen $what $body]
    with_path "$dir:$path0" {
        if {[catch {layout::netgen ring5 $nd [file join $nd ring5_lvs.spice] [file join $nd ring5_sch.spice]} v]} {
            set v [dict create pass error reason [oneline $v]]
        }
    }
    result "LVS with a netgen that $what: [expr {$wantpass ? "passes" : "fails"}]" \
        [expr {[dict get $v pass] eq $wantpass && [regexp -- $pat [dict get $v reason]]}] "pass [dict get $v pass]: [dict get $v reason]"
}

# ---- 5. a tool removed from PATH
# a folder of symlinks to every program on PATH but tool (the first of each name, as PATH finds it)
proc path_without {dir tool} {
    file mkdir $dir
    foreach d [split $::env(PATH) :] {
        foreach f [glob -nocomplain -directory $d *] {
            set n [file tail $f]
            if {$n eq $tool || [file exists [file join $dir $n]] || ![file isfile $f] || ![file executable $f]} continue
            file link -symbolic [file join $dir $n] $f
        }
    }
    return $dir
}
set tclsh [info nameofexecutable]
foreach {tool opts} {magic {} netgen {} klayout -klayout} {
    set np [path_without [file join $base nopath_$tool] $tool]
    set others [expr {[llength [glob -nocomplain -directory $np *]] > 100 && [file exists [file join $np tclsh]]}]
    result "PATH without $tool: no $tool in it, the other programs are" \
        [expr {$others && ![file exists [file join $np $tool]] && [catch {exec env PATH=$np sh -c "command -v $tool"}]
               && ![catch {exec env PATH=$np sh -c "command -v tclsh"}]}] ""
    set rd [file join $base so_no_$tool]
    set rc [catch {exec env PATH=$np $tclsh [file join $root lib signoff.tcl] ring5 $rd -nosim {*}$opts 2>@1} out opts_]
    set code [expr {$rc ? [lindex [dict get $opts_ -errorcode] end] : 0}]
    regsub {\n?child process exited abnormally$} $out "" out
    result "signoff.tcl ring5 without $tool on PATH: exit 1, one line naming $tool, nothing written" \
        [expr {$code == 1 && [llength [split [string trim $out] \n]] == 1
               && [regexp "^signoff: $tool is not on PATH" [string trim $out]] && ![file exists $rd]}] "exit $code: [oneline $out]"
}
# control: with the full PATH the same command gets past the check (a missing block folder
# argument would stop it sooner: this one stops at usage, after the tools were found)
set rc [catch {exec env PATH=$path0 $tclsh [file join $root lib signoff.tcl] ring5 [file join $base so_ctl] -nosim -klayout -bogus 2>@1} out opts_]
result "control: with every tool on PATH signoff.tcl is not stopped by the tool check" \
    [expr {$rc && ![regexp {is not on PATH} $out] && [regexp {^usage:} [string trim $out]]}] [oneline $out]
with_path [file join $base nopath_magic] {
    expect_error "layout::drc without magic on PATH" {layout::drc ring5 $run} {^magic \(drc\) did not run: magic is not on PATH$}
}
with_path [file join $base nopath_netgen] {
    expect_error "layout::lvs without netgen on PATH" {layout::lvs ring5 $run} {^lvs: netgen is not on PATH$}
}
with_path [file join $base nopath_klayout] {
    if {[catch {layout::klayout_drc ring5 $run} k]} { set k "error: [oneline $k]" }
}
result "layout::klayout_drc without klayout on PATH: 'klayout is not on PATH', not a count" \
    [expr {$k eq "klayout is not on PATH"}] "got '$k'"

# ---- 6. parse_spice: real extracted netlists pass, a line it does not understand fails
if {[catch {layout::pex ring5 $run} p]} {
    result "ring5 extracted (layout::pex)" 0 [oneline $p]
} else {
    set pexcells [dict keys [dict get $p cells]]
    result "ring5 extracted (layout::pex): cells ring5 and stage" [expr {$pexcells eq {ring5 stage}}] $pexcells
    foreach cell $pexcells {
        foreach k {c rc} {
            set f [file join $run ${cell}_flat_$k.spice]
            set text [sim::slurp $f]
            if {[catch {layout::parse_spice $text [file tail $f]} d]} {
                result "parse_spice on Magic's [file tail $f] passes" 0 [oneline $d]
                continue
            }
            set n {}
            foreach x {X R C} { lappend n [llength [regexp -all -line -inline "^$x\[^\n\]*" $text]] }
            set got [lmap x {X R C} {llength [dict get $d $x]}]
            result "parse_spice on Magic's [file tail $f] passes, every X/R/C line kept ($got)" \
                [expr {$got eq $n && [lindex $n 0] > 0 && [lindex $n 2] > 0 && ($k eq "c" || [lindex $n 1] > 0)
                       && [dict get $d ports] eq [dict get $p cells $cell ports]}] "kept $got of $n; ports [dict get $d ports]"
        }
    }
    # one line it does not understand, inserted after the first X line of the real netlist
    set f [file join $run ring5_flat_rc.spice]
    set real [split [sim::slurp $f] \n]
    set at [expr {[lsearch -regexp $real {^X}] + 1}]
    foreach {what line} {
        "a diode"             {D1 p0 vss sky130_fd_pr__diode_pw2nd_05v5 area=1}
        "a MOSFET element"    {M1 p0 p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15}
        "a voltage source"    {V1 p0 0 1.8}
        "a .param line"       {.param w=1}
        "an .include line"    {.include other.spice}
        "an R line without a value" {R999 p0 p1}
        "a '+' after a comment"     {* a comment
+ p0 p1}
    } {
        set text [join [linsert $real $at {*}[split $line \n]] \n]
        set l1 [lindex [split $line \n] end]
        set no [expr {$at + [llength [split $line \n]]}]
        set want [expr {[string match +* $l1] ? "pex: ring5_flat_rc.spice line $no: a continuation with no line before it: '$l1'"
                        : "pex: ring5_flat_rc.spice line $no not understood: '$l1'"}]
        set rc [catch {layout::parse_spice $text ring5_flat_rc.spice} msg]
        result "parse_spice on the real netlist with $what (line $no) fails naming the file, line number and line" \
            [expr {$rc && $msg eq $want}] "got: [oneline $msg]; want: $want"
    }
}
set ok [file join $root tests cases failclosed_parse_spice_ok.spice]
if {[catch {layout::parse_spice [sim::slurp $ok] [file tail $ok]} d]} {
    result "parse_spice on [file tail $ok] (a .subckt continued on '+' lines) passes" 0 [oneline $d]
} else {
    result "parse_spice on [file tail $ok] (a .subckt continued on '+' lines) passes: ports joined, 2 X, 1 R, 2 C" \
        [expr {[dict get $d ports] eq {a b c d vdd vss} && [lmap x {X R C} {llength [dict get $d $x]}] eq {2 1 2}}] $d
}
expect_error "parse_spice on a '+' line first fails" {layout::parse_spice "+ a b\n" first.spice} \
    {^pex: first\.spice line 1: a continuation with no line before it: '\+ a b'$}

puts "# run time [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
finish
