#!/usr/bin/env tclsh
# tests/test_failclosed.tcl - checks that cannot run fail (issue 16), without simulating:
#   1. tests/run.tcl's verdict (runtests::run_one, runtests::main) on the fake test
#      tests/cases/failclosed_h2_fake_test.tcl: a test that prints a check line and exits 0
#      passes (PASS lines, the datasheet's SPEC CHECK PASSED); one that prints no check line, only
#      look-alikes, a FAIL line, a count "1 passed, 1 failed" or SPEC CHECK FAILED and exits 0
#      fails, as do exit 1 and a Tcl error; a name of --only that is no test fails.
#   2. the core's final-run figures (corebench::pass_figures) on a stand-in run (triangle phases at
#      433 MHz, meas crossings printed): C3 and C4 met; with wave_fin.txt removed, its header,
#      a column, a value or a time garbled, or the file cut early or late, both miss and the
#      reason (one line) names the file. The core's plots (core_sheet::plots / plot_part, which
#      core2's datasheet calls too): whole figures draw 4 SVGs and fail nothing; the waveform
#      file removed/garbled/cut, tt's frequency or DNL missing, a DNL value "failed", a seed
#      without its worst DNL, no tuning curve, an unwritable plots folder, figures without
#      corners: each fails that plot (one line) and the datasheet part.
#   3. ring5: the sign-off report (ring5_sheet::signoff_rows) whole, with LVS failing, missing,
#      not a key-value list, empty, without the KLayout count or the LVS verdict, LVS verdict 2;
#      the bench's hardcopy plots (ring5_sheet::plot_fails) whole, removed, empty, cut, a folder
#      missing; the figures of a stand-in bench run (bench::ring5_rows: triangle rings, known
#      delays and currents): G8 and G9 met, and missed with a one-line reason naming wave.txt
#      when it is removed, its header / a column / a value / a time garbled, cut early, header
#      only; ngspice writing no RESULT line misses G1-G3, G8, G9.
# Output under build/test_failclosed/. PASS/FAIL lines and "N passed, M failed"; exit 1 on a failure.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $root tests run.tcl]
set run [file join $root build test_failclosed]
file delete -force $run
file mkdir $run
# one line, at most 200 characters (for details)
proc oneline {s} {
    set s [string map {\r\n " | " \n " | " \r " | "} [string trim $s]]
    if {[string length $s] > 200} { set s "[string range $s 0 196]..." }
    return $s
}

# ==== 1. tests/run.tcl's verdict on fake tests ==================================================
# the fake tests' output goes to the null device: its FAIL lines are not this test's
set runtests::echo [open /dev/null w]
set fake [file join $root tests cases failclosed_h2_fake_test.tcl]
set tclsh [info nameofexecutable]
set expect {
    passes     pass {}
    datasheet  pass {}
    silent     fail {no check line}
    nocheck    fail {no check line}
    lookalike  fail {no check line}
    failline   fail {1 failing check line(s), first: FAIL b: a planted failure}
    countfail  fail {count line says '1 passed, 1 failed'}
    specfailed fail {1 failing check line(s), first: SPEC CHECK FAILED:}
    exit1      fail {exit 1}
    crash      fail {exit 1}
}
foreach {mode want reason} $expect {
    set why [runtests::run_one [list $tclsh $fake $mode]]
    if {$want eq "pass"} {
        result "run.tcl: fake test '$mode' (a check line, exit 0) passes" [expr {$why eq ""}] $why
    } else {
        result "run.tcl: fake test '$mode' fails: $reason" \
            [expr {$why ne "" && [string first $reason $why] >= 0 && [llength [split $why \n]] == 1}] "verdict: '$why'"
    }
}
# the verdict alone, on the edges of a check line and of the count line
foreach {rc out want} {
    0 "PASS x\n"                        ""
    0 "PASS\n"                          "no check line"
    0 "PASS x\n0 passed, 0 failed\n"    ""
    0 "PASS x\n1 passed, 1 failed\n"    "count line"
    0 "PASS x\r\nFAIL y\r\n"            "failing check line"
    2 "PASS x\n"                        "exit 2"
} {
    set why [runtests::verdict $rc $out]
    result "run.tcl verdict: rc $rc, output [oneline $out] -> [expr {$want eq "" ? "pass" : $want}]" \
        [expr {$want eq "" ? $why eq "" : [string first $want $why] >= 0}] "verdict: '$why'"
}
# the loop: counts and names the failed, a name of --only that is no test fails
set list [list ok [list $tclsh $fake passes] empty [list $tclsh $fake nocheck] failed [list $tclsh $fake failline]]
set r [runtests::main $list {}]
result "run.tcl main: 1 passed, 2 failed (empty, failed)" \
    [expr {[dict get $r pass] == 1 && [dict get $r fail] == 2 && [dict get $r failed] eq {empty failed}}] $r
set r [runtests::main $list {ok nosuch}]
result "run.tcl main --only ok,nosuch: nosuch fails, ok passes" \
    [expr {[dict get $r pass] == 1 && [dict get $r fail] == 1 && [dict get $r failed] eq {nosuch}}] $r
# run.tcl itself: --only with no test of that name exits 1 (runs nothing)
set rc [catch {exec $tclsh [file join $root tests run.tcl] --only nosuch 2>@1} out]
result "tests/run.tcl --only nosuch exits 1, '0 passed, 1 failed'" \
    [expr {$rc && [regexp -line {^0 passed, 1 failed$} $out] && [lindex $::errorCode 0] eq "CHILDSTATUS" && [lindex $::errorCode 2] == 1}] [oneline $out]
close $runtests::echo

# ==== 2. the core's figures from a stand-in final run: a waveform file removed or garbled ======
# core_sheet (the core's datasheet part) sources the core benches, mc_report.tcl and plot.tcl; it
# registers itself with datasheet::block, recorded here
namespace eval datasheet { variable blocks {} }
proc datasheet::block {name cmd} { variable blocks; dict set blocks $name $cmd }
source [file join $root cells core bench datasheet.tcl]
source [file join $root cells ring5 bench datasheet.tcl]
result "the core's and ring5's datasheet parts register (core_sheet::run, ring5_sheet::run)" \
    [expr {[dict exists $datasheet::blocks core] && [dict exists $datasheet::blocks ring5]}] $datasheet::blocks

# A stand-in final run (tag fin) of the core at 433 MHz, no mismatch: every phase a triangle
# crossing VDD/2 falling at (n + k/20) T and rising half a period later (exact under linear
# interpolation), i(vdd) -160 uA, i(vbia) -4.6 uA; the meas crossings printed as `print` does.
# Writes dir/wave_fin.txt and dir/ngspice.out; returns the run's entry (as sim::run gives it).
# The stand-ins' waveform file: the 20 triangles from 0 to tend every 10 ps, then the columns
# named in extra (name value ...) held at their values.
proc fake_wave {file tend extra} {
    set T [expr {1.0 / 433e6}]; set vdd [dict get [spec::condition_of tt] vdd]
    set f [open $file w]
    puts $f [join [concat time [lmap k [corebench::names] {string cat v( $k )}] [dict keys $extra]] " "]
    for {set i 0} {$i * 10e-12 <= $tend * (1 + 1e-9)} {incr i} {
        set t [expr {$i * 10e-12}]
        set row [list [format %.6e $t]]
        for {set k 0} {$k < 20} {incr k} {
            set ph [expr {fmod($t / $T - $k / 20.0 + 100.0, 1.0)}]
            set tri [expr {$ph < 0.25 ? -4 * $ph : ($ph < 0.75 ? -1 + 4 * ($ph - 0.25) : 1 - 4 * ($ph - 0.75))}]
            lappend row [format %.6e [expr {$vdd / 2 * (1 + $tri)}]]
        }
        puts $f [join [concat $row [dict values $extra]] " "]
    }
    close $f
}
# The meas crossings as `print` writes them (<tag>_c<e><k>_<j>) into the open channel f: edge e
# of every phase at (n + base + k/20) T, those after t0 (strictly, when after is 1) up to tend.
proc fake_crossings {f tag e base t0 tend {after 0}} {
    set T [expr {1.0 / 433e6}]
    for {set k 0} {$k < 20} {incr k} {
        set j 1
        for {set n 0} {($n + $base + $k / 20.0) * $T <= $tend} {incr n} {
            set x [expr {($n + $base + $k / 20.0) * $T}]
            if {$x < $t0 || ($after && $x <= $t0)} continue
            puts $f "${tag}_c$e${k}_$j = [format %.12e $x]"
            incr j
        }
    }
}
proc core_fake {dir} {
    file mkdir $dir
    set T [expr {1.0 / 433e6}]
    set t0 [sim::seconds $corebench::t0_l]; set tend [sim::seconds $corebench::tstop_l]
    fake_wave [file join $dir wave_fin.txt] $tend {i(vdd) -1.6e-04 i(vbia) -4.6e-06}
    set log [file join $dir ngspice.out]
    set f [open $log w]
    foreach {e base} {f 0.0 r 0.5} { fake_crossings $f fin $e $base $t0 $tend }
    puts $f "RESULT fin_end $tend\nRESULT fin_span [expr {$corebench::ncyc_l * $T}]"
    puts $f "RESULT fin_icore -1.6e-04\nRESULT fin_ibias_branches -4.6e-06\nRESULT fin_ib 2.3e-06"
    close $f
    return [dict create rc 0 results [sim::parse [sim::slurp $log]] errors {} stopped 0 out $log]
}
# the file's text with line n (0 = header) changed by the script body (l: the line's words)
proc edit_line {file n body} {
    set lines [split [string trimright [sim::slurp $file] \n] \n]
    set l [lindex $lines $n]
    set l [apply [list l $body] $l]
    set f [open $file w]; puts $f [join [lreplace $lines $n $n $l] \n]; close $f
}
# the file ending after line n - 1 (0 = header), at a line's end (a run stopped between lines)
proc cut_lines {file n} {
    set lines [split [sim::slurp $file] \n]
    set f [open $file w]; puts $f [join [lrange $lines 0 [expr {$n - 1}]] \n]; close $f
}
# the file cut inside line n (as a run stopped while writing it)
proc cut_at {file n} {
    set lines [split [sim::slurp $file] \n]
    set f [open $file w]; puts -nonewline $f "[join [lrange $lines 0 [expr {$n - 1}]] \n]\n[string range [lindex $lines $n] 0 30]"; close $f
}
set cdir [file join $run core]
set fg [corebench::pass_figures [core_fake [file join $cdir good]] fin [dict get [spec::condition_of tt] vdd]]
result "core stand-in run: C3 (meas against Tcl) and C4 (charge) met, nothing missing" \
    [expr {[spec::ok C3 [dict get $fg xdiff_deg] tt/f433] && [spec::ok C4 [dict get $fg charge_pct] tt/f433] && ![llength [dict get $fg why]]}] \
    "xdiff [dict get $fg xdiff_deg], charge [dict get $fg charge_pct], why [dict get $fg why]"
# each damage: the name, the change to the copy, the reason expected (glob)
set nwave [llength [split [string trim [sim::slurp [file join $cdir good wave_fin.txt]]] \n]]
set damages [list \
    removed   {file delete $wf}                                            "no waveform file $cdir/removed/wave_fin.txt" \
    header    {edit_line $wf 0 {string map {time tijd} $l}}               "*has no 'time ...' header*" \
    column    {edit_line $wf 0 {string map {{ v(p19)} {}} $l}}            "wave: $cdir/column/wave_fin.txt line 2 has 23 values, the header names 22" \
    value     {edit_line $wf 2000 {lreplace $l 4 4 [lindex $l 4]x}}     "wave: $cdir/value/wave_fin.txt line 2001: '*x' is not a number" \
    time      {edit_line $wf 2100 {lreplace $l 0 0 [lindex $l 0]x}}     "wave: $cdir/time/wave_fin.txt line 2101: '*x' is not a number" \
    cut       {cut_at $wf 2200}                                          "wave: $cdir/cut/wave_fin.txt line 2201 has * values, the header names 23" \
    cutlate   {cut_lines $wf 4200}                                       "*ends at * s, before the run's end $corebench::tstop_l" \
]
foreach {name damage why} $damages {
    set d [file join $cdir $name]
    set r [core_fake $d]
    set wf [file join $d wave_fin.txt]
    eval $damage
    if {[catch {corebench::pass_figures $r fin [dict get [spec::condition_of tt] vdd]} fg]} {
        result "core figures, waveform file $name: fail with a one-line reason" 0 "Tcl error: [oneline $fg]"
        continue
    }
    set w [join [dict get $fg why] "; "]
    result "core figures, waveform file $name: C3 and C4 fail, the reason names it" \
        [expr {![spec::ok C3 [dict get $fg xdiff_deg] tt/f433] && ![spec::ok C4 [dict get $fg charge_pct] tt/f433] && [string match $why $w] && [string first \n $w] < 0}] \
        "xdiff [dict get $fg xdiff_deg], charge [dict get $fg charge_pct], why '$w'"
}

# ==== 2a. the core's start-up figures (R5) from a stand-in start-up run: its waveform removed or garbled
# A stand-in start-up run (tag su) at 433 MHz, locked from t = 0: the triangles of core_fake up to
# R5's stop time, the meas crossings printed; both methods find the same locking period, so R5's
# cross-check (meas crossings against Tcl on wave_su.txt) is met. Each damage of wave_su.txt must
# leave the meas figure and turn the cross-check into a failure naming the file, never a pass.
proc su_fake {dir} {
    file mkdir $dir
    set tend [sim::seconds [corebench::tstop_su]]
    fake_wave [file join $dir wave_su.txt] $tend {}
    set log [file join $dir ngspice.out]
    set f [open $log w]
    fake_crossings $f su f 0.0 0 $tend 1
    puts $f "RESULT su_end $tend"
    close $f
    return [dict create rc 0 results [sim::parse [sim::slurp $log]] errors {} stopped 0 out $log]
}
set sdir [file join $run core_su]
set fg [corebench::startup_figures [su_fake [file join $sdir good]] tt]
set r [corebench::rows {} {} [dict create tt [dict create good $fg]]]
set xm [corebench::xcheck_misses [dict get $r xcheck]]
result "core stand-in start-up run: locked by both methods, R5's cross-check met" \
    [expr {[dict exists $fg cycles] && [dict exists $fg cycles_w] && ![llength $xm] && [spec::ok R5 [dict get $r rows R5 tt] tt]}] \
    "figures $fg; R5 [dict get $r rows R5 tt]; misses $xm"
foreach {name damage why} [list \
    removed {file delete $wf}                                       "no waveform file $sdir/removed/wave_su.txt" \
    value   {edit_line $wf 3000 {lreplace $l 4 4 [lindex $l 4]x}}  "wave: $sdir/value/wave_su.txt line 3001: '*x' is not a number" \
    cut     {cut_at $wf 2000}                                       "wave: $sdir/cut/wave_su.txt line 2001 has * values, the header names 21" \
    header  {edit_line $wf 0 {string map {time tijd} $l}}          "wave: $sdir/header/wave_su.txt has no 'time ...' header*"] {
    set d [file join $sdir $name]
    set rr [su_fake $d]
    set wf [file join $d wave_su.txt]
    eval $damage
    if {[catch {corebench::startup_figures $rr tt} fg]} {
        result "core start-up figures, waveform file $name: fail with a one-line reason" 0 "Tcl error: [oneline $fg]"
        continue
    }
    set r [corebench::rows {} {} [dict create tt [dict create $name $fg]]]
    set xm [corebench::xcheck_misses [dict get $r xcheck]]
    result "core start-up figures, waveform file $name: the meas figure kept, R5's cross-check fails naming the file" \
        [expr {[dict exists $fg cycles] && ![dict exists $fg cycles_w] && [string match $why [dict get $fg why_w]] \
               && [llength $xm] == 1 && [string match "*failed: $why*" [lindex $xm 0]] && [string first \n [lindex $xm 0]] < 0}] \
        "figures $fg; misses $xm"
}

# a stand-in start-up run whose phases run 3.5 times faster than 433 MHz: each crosses falling as
# often as the deck measures (corebench::su_nmax), so edges after the last measured one are
# unknown and no figure may be judged on the lists (issue 22: 28 crossings once cut a wrong-mode
# start's lists short of its last period); one crossing fewer on every phase is judged (locked)
foreach {name n} [list capped [corebench::su_nmax] below [expr {[corebench::su_nmax] - 1}]] {
    set d [file join $sdir $name]
    set rr [su_fake $d]
    set f [open [dict get $rr out] w]
    set T [expr {1.0 / 433e6 / 3.5}]
    for {set k 0} {$k < 20} {incr k} {
        for {set j 1} {$j <= $n} {incr j} { puts $f "su_cf${k}_$j = [format %.12e [expr {($j - 0.7 + $k / 20.0) * $T}]]" }
    }
    puts $f "RESULT su_end [sim::seconds [corebench::tstop_su]]"
    close $f
    set rr [dict replace $rr results [sim::parse [sim::slurp [dict get $rr out]]]]
    set fg [corebench::startup_figures $rr tt]
    if {$name eq "capped"} {
        set r [corebench::rows {} {} [dict create tt [dict create $name $fg]]]
        result "core start-up run whose phases each cross falling su_nmax ($n) times: no figure, R5 fails naming the phases and the count" \
            [expr {![dict exists $fg cycles] && [string match "*p0, p1, *p19 crossed falling $n times*" [join [dict get $fg why]]] \
                   && ![spec::ok R5 [dict get $r rows R5 tt] tt] && [string match "failed: capped: *" [dict get $r rows R5 tt]]}] "figures $fg; R5 [dict get $r rows R5 tt]"
    } else {
        result "core start-up run whose phases each cross falling su_nmax - 1 ($n) times: judged (locked in the first period)" \
            [expr {[dict exists $fg cycles] && ![llength [dict get $fg why]]}] "figures $fg"
    }
}

# ==== 2b. the core's plots (core_sheet::plots, core_sheet::plot_part) on stand-in figures ========
# the figures a measured core holds for the plots: tt and ss corners (tuning curve, bias found,
# tt's DNL per gap), the seeds of the schematic plan's Monte Carlo group (spec/'s R2 group), and
# tt's final run on disk (core_fake's waveform file, 433 MHz)
set plan [corebench::plan schematic]
set dnl {}
for {set k 0} {$k < 20} {incr k} { lappend dnl [expr {0.01 * ($k - 10)}] }
set mcs {}; set i 0
foreach c [dict get $plan members] { dict set mcs $c [dict create why {} worst_dnl_f_meas [expr {0.5 + 0.1 * [incr i]}]] }
set m0 [dict create \
    corners [dict create \
        tt [dict create why {} f_MHz 433.0 ibias 2.2e-6 tune {{1e-6 3e8} {2e-6 4.2e8} {3e-6 5e8}} dnl_f_meas $dnl dnl_r_meas $dnl] \
        ss [dict create why {} f_MHz 433.0 ibias 2.9e-6 tune {{1e-6 2.5e8} {3e-6 4.4e8}}]] \
    mcs $mcs plans [dict create schematic $plan]]
set pr [file join $run core_plots]
proc plots_case {name m {damage {}}} {
    set d [file join $::pr $name]
    core_fake [file join $d tt]
    set wf [file join $d tt wave_fin.txt]
    set n [llength [split [string trim [sim::slurp $wf]] \n]]
    eval $damage
    return [list [core_sheet::plots $m $d [file join $d plots] core] [core_sheet::plot_part $m $d core]]
}
lassign [plots_case good $m0] p pf
set files [dict get $p files]
result "core plots from whole figures: phases_tt, dnl_tt, tuning, dnl_mc_hist drawn, no failure" \
    [expr {[lmap f $files {file tail $f}] eq {phases_tt.svg dnl_tt.svg tuning.svg dnl_mc_hist.svg} && ![llength [dict get $p fails]] && ![llength $pf] \
           && [llength [lmap f $files {expr {[file size $f] > 0 ? $f : [continue]}}]] == 4}] "plots $p; plot_part $pf"
# each damage: the figures or the waveform file changed; the failure expected (glob), the only one
set cases [list \
    wave_removed  {}  {file delete $wf}                                   "phases_tt.svg: no waveform file $pr/wave_removed/tt/wave_fin.txt" \
    wave_header   {}  {edit_line $wf 0 {string map {time tijd} $l}}      "phases_tt.svg: wave: *has no 'time ...' header*" \
    wave_column   {}  {edit_line $wf 0 {string map {{ v(p19)} {}} $l}}   "phases_tt.svg: wave: $pr/wave_column/tt/wave_fin.txt line 2 has 23 values, the header names 22" \
    wave_value    {}  {edit_line $wf [expr {$n - 20}] {lreplace $l 4 4 [lindex $l 4]x}} "phases_tt.svg: wave: $pr/wave_value/tt/wave_fin.txt line *: '*x' is not a number" \
    wave_time     {}  {edit_line $wf 30 {lreplace $l 0 0 [lindex $l 0]x}} "phases_tt.svg: wave: $pr/wave_time/tt/wave_fin.txt line 31: '*x' is not a number" \
    wave_cut      {}  {cut_at $wf 3}                                      "phases_tt.svg: wave: $pr/wave_cut/tt/wave_fin.txt line 4 has 3 values, the header names 23" \
    wave_short    {}  {cut_lines $wf 3}                                   "phases_tt.svg: * covers 2 time points, 0.01 ns: two periods (* ns) needed" \
    no_f          {dict unset m corners tt f_MHz}  {}                     "phases_tt.svg: no tt frequency at 433 MHz*" \
    no_dnl_r      {dict unset m corners tt dnl_r_meas}  {}                "dnl_tt.svg: no DNL per gap at tt*" \
    dnl_failed    {dict set m corners tt dnl_f_meas [lreplace $dnl 7 7 failed]}  {}  "dnl_tt.svg: plot: *" \
    seed_missing  {dict unset m mcs [lindex [dict get $plan members] 2] worst_dnl_f_meas}  {}  "dnl_mc_hist.svg: no worst falling DNL at [lindex [dict get $plan members] 2] of group [dict get $plan group]" \
    no_tuning     {foreach c {tt ss} { dict set m corners $c tune {}; dict unset m corners $c ibias }}  {}  "tuning.svg: no tuning curve and no bias found for 433 MHz at any corner" \
]
foreach {name change damage want} $cases {
    set m $m0
    eval $change
    lassign [plots_case $name $m $damage] p pf
    set fails [dict get $p fails]
    # a seed missing: its histogram is drawn with the other seeds, and fails
    set nfiles [expr {$name eq "seed_missing" ? 4 : 3}]
    result "core plots, $name: the plot fails ('[lindex [split $want :] 0]'), [expr {$nfiles == 4 ? "all" : "the others"}] drawn, the datasheet part fails" \
        [expr {[llength $fails] == 1 && [string match $want [lindex $fails 0]] && [llength [dict get $p files]] == $nfiles \
               && $pf eq [list "core plots: [lindex $fails 0]"]}] "fails $fails; files [lmap f [dict get $p files] {file tail $f}]; plot_part $pf"
}
# the plot writer cannot write (the plots folder is a file): every plot fails
set d [file join $pr unwritable]
core_fake [file join $d tt]
close [open [file join $d plots] w]
set p [core_sheet::plots $m0 $d [file join $d plots] core]
result "core plots into a folder that is a file: all 4 fail with the writer's error, none drawn" \
    [expr {[llength [dict get $p fails]] == 4 && ![llength [dict get $p files]]}] $p
# figures that are no figures at all (no corners): the plots step fails, one line
set pf [core_sheet::plot_part [dict create mcs {}] $d core]
result "core plots of figures without corners: the datasheet part fails with one line" \
    [expr {[llength $pf] == 1 && [string match "core plots: not drawn: *" [lindex $pf 0]] && [string first \n [lindex $pf 0]] < 0}] $pf

# ==== 3. ring5: the sign-off report, the bench's plots, the figures of a stand-in run ===========
set rdir [file join $run ring5]
# ---- the sign-off report (ring5_sheet::signoff_rows): G6 drc(full) and klayout, G7 netgen
proc signoff_case {name text} {
    set d [file join $::rdir signoff $name]
    file mkdir $d
    if {$text ne "-"} { set f [open [file join $d signoff.txt] w]; puts -nonewline $f $text; close $f }
    return [ring5_sheet::signoff_rows $d]
}
set sr [signoff_case good "block ring5 drc_count 0 drc_style drc(full) klayout_drc_items 0 lvs_pass 1 lvs_reason ok\n"]
result "ring5 sign-off report whole: G6 0 0, G7 0 (LVS passes), no failure" \
    [expr {[dict get $sr measured] eq {G6 {drc(full) 0 klayout 0} G7 {netgen 0}} && ![llength [dict get $sr fails]]}] $sr
set sr [signoff_case lvsfails "drc_count 0 drc_style drc(full) klayout_drc_items 0 lvs_pass 0\n"]
result "ring5 sign-off report, LVS fails: G7 netgen 1 (the spec table misses it), no read failure" \
    [expr {[dict get $sr measured G7 netgen] == 1 && ![spec::ok G7 1 netgen] && ![llength [dict get $sr fails]]}] $sr
foreach {name text want} [list \
    missing  -                                                  "ring5 sign-off: no sign-off report $rdir/signoff/missing/signoff.txt" \
    garbled  "drc_count 0 {klayout_drc_items\n"                 "ring5 sign-off: sign-off report $rdir/signoff/garbled/signoff.txt is not a key-value list" \
    empty    ""                                                 "ring5 sign-off G6 drc(full): no Magic DRC count (drc_count) in *" \
    noklay   "drc_count 0 drc_style drc(full) lvs_pass 1\n"                       "ring5 sign-off G6 klayout: no KLayout DRC count (klayout_drc_items) in *" \
    nolvs    "drc_count 0 drc_style drc(full) klayout_drc_items 0\n"              "ring5 sign-off G7 netgen: no LVS verdict (lvs_pass) in *" \
    lvs2     "drc_count 0 drc_style drc(full) klayout_drc_items 0 lvs_pass 2\n" "ring5 sign-off G7 netgen: LVS verdict lvs_pass = 2 in *, not 0 or 1" \
    fast     "drc_count 0 drc_style drc(fast) klayout_drc_items 0 lvs_pass 1\n" "ring5 sign-off G6 drc(full): Magic DRC count under Magic's rule style drc(fast) in *, not drc(full)" \
    nostyle  "drc_count 0 klayout_drc_items 0 lvs_pass 1\n"     "ring5 sign-off G6 drc(full): Magic DRC count under Magic's rule style not given (drc_style) in *, not drc(full)" \
] {
    set sr [signoff_case $name $text]
    set m [dict get $sr measured]
    # every key the report could not give fails the spec row too
    set judged [lmap {id key} {G6 drc(full) G6 klayout G7 netgen} {expr {[spec::ok $id [dict get $m $id $key] $key] ? [continue] : "$id $key"}}]
    result "ring5 sign-off report $name: one datasheet failure line naming it, the row misses" \
        [expr {[llength [dict get $sr fails]] >= 1 && [string match $want [lindex [dict get $sr fails] 0]] && [llength $judged] >= 1 \
               && [llength [lsearch -all [dict get $sr fails] *\n*]] == 0}] "fails [dict get $sr fails]; measured $m"
}

# ---- the bench's plots (ring5_sheet::plot_fails): two per condition, whole SVG files
set pdir [file join $rdir plots]
set svg "<?xml version=\"1.0\"?>\n<svg xmlns=\"http://www.w3.org/2000/svg\"><path d=\"M 0 0 L 1 1\"/></svg>\n"
foreach c {tt ss} {
    file mkdir [file join $pdir $c]
    foreach n {ring_nominal.svg ring_max.svg} { set f [open [file join $pdir $c $n] w]; puts -nonewline $f $svg; close $f }
}
set pf [ring5_sheet::plot_fails $pdir {tt ss}]
result "ring5 plots: 2 conditions x 2 whole SVG files, no failure" [expr {![llength $pf]}] $pf
foreach {name damage want} [list \
    removed {file delete [file join $pdir ss ring_max.svg]}         "ring5 plots: ss: no $pdir/ss/ring_max.svg (ngspice hardcopy)" \
    empty   {close [open [file join $pdir ss ring_max.svg] w]}      "ring5 plots: ss: $pdir/ss/ring_max.svg is not a whole SVG (0 bytes)" \
    cut     {set f [open [file join $pdir ss ring_max.svg] w]; puts -nonewline $f [string range $svg 0 60]; close $f} "ring5 plots: ss: $pdir/ss/ring_max.svg is not a whole SVG (61 bytes)" \
    nofolder {file delete -force [file join $pdir ss]}              "ring5 plots: ss: no $pdir/ss/ring_nominal.svg (ngspice hardcopy)" \
] {
    foreach c {tt ss} { file mkdir [file join $pdir $c]; foreach n {ring_nominal.svg ring_max.svg} { set f [open [file join $pdir $c $n] w]; puts -nonewline $f $svg; close $f } }
    eval $damage
    set pf [ring5_sheet::plot_fails $pdir {tt ss}]
    result "ring5 plots, ss ring_max.svg $name: fails, the other condition's pass" \
        [expr {[lindex $pf 0] eq $want && [llength [lsearch -all $pf "*: tt: *"]] == 0}] $pf
}

# ---- the figures of a stand-in bench run (bench::figures, bench::ring5_rows) at tt
# Ring A (maximum tuning) at 2 GHz, ring B (nominal) at 433 MHz: a0, b0 and the chains' inputs
# ca1, cb1 triangles crossing VDD/2 falling at n T and rising at (n + 1/2) T; the chains'
# outputs ca2, cb2 the inverted input 50 ps / 200 ps later (rise and fall delay alike, exact
# under linear interpolation); i(vdda) -100 uA, i(vddb) -25 uA; ngspice.out with the RESULT
# lines meas prints for the same (no counter lines: G5 is not looked at here).
set vdd [dict get [spec::condition_of tt] vdd]
proc tri {t T} {
    set ph [expr {fmod($t / $T + 100.0, 1.0)}]
    expr {$ph < 0.25 ? -4 * $ph : ($ph < 0.75 ? -1 + 4 * ($ph - 0.25) : 1 - 4 * ($ph - 0.75))}
}
proc ring5_fake {dir} {
    global vdd
    file mkdir $dir
    set TA 0.5e-9; set TB [expr {1 / 433e6}]; set dA 50e-12; set dB 200e-12
    set tend [sim::seconds $bench::tstop]
    set f [open [file join $dir wave.txt] w]
    puts $f "time v(a0) v(b0) v(ca1) v(ca2) v(cb1) v(cb2) i(Vdda) i(Vddb)"
    for {set i 0} {$i * 10e-12 <= $tend * (1 + 1e-9)} {incr i} {
        set t [expr {$i * 10e-12}]
        set a [expr {$vdd / 2 * (1 + [tri $t $TA])}]; set b [expr {$vdd / 2 * (1 + [tri $t $TB])}]
        set a2 [expr {$vdd / 2 * (1 - [tri [expr {$t - $dA}] $TA])}]; set b2 [expr {$vdd / 2 * (1 - [tri [expr {$t - $dB}] $TB])}]
        puts $f [join [lmap v [list $t $a $b $a $a2 $b $b2 -1e-4 -2.5e-5] {format %.8e $v}] " "]
    }
    close $f
    set log [file join $dir ngspice.out]
    set f [open $log w]
    foreach {k v} [list tran_end $tend f_max [expr {1 / $TA}] f_nom [expr {1 / $TB}] i_max -1e-4 i_nom -2.5e-5 \
                       td_max_r $dA td_max_f $dA td_nom_r $dB td_nom_f $dB] { puts $f "RESULT $k $v" }
    close $f
    return [dict create rc 0 results [sim::parse [sim::slurp $log]] errors {} stopped 0 out $log]
}
# G8 (supply current, meas against the charge integral) and G9 (stage delay, meas against the
# waveform) at tt/max and tt/nom: the keys that miss their row
proc ring5_missed {rows} {
    set missed {}
    foreach id {G8 G9} {
        foreach key {tt/max tt/nom} {
            if {![dict exists $rows $id $key] || ![spec::ok $id [dict get $rows $id $key] $key]} { lappend missed $id:$key }
        }
    }
    return $missed
}
set good [ring5_fake [file join $rdir bench good]]
set x [bench::ring5_rows [dict create tt $good]]
result "ring5 stand-in run: G8 and G9 met at tt/max and tt/nom, no reason" \
    [expr {![llength [ring5_missed [dict get $x rows]]] && ![dict exists $x errors tt]}] "rows [dict get $x rows]; errors [dict get $x errors]"
set nwave [llength [split [string trim [sim::slurp [file join $rdir bench good wave.txt]]] \n]]
set damages [list \
    removed {file delete $wf}                                        "*no waveform file $rdir/bench/removed/wave.txt*" \
    header  {edit_line $wf 0 {string map {time tijd} $l}}           "*has no 'time ...' header*" \
    column  {edit_line $wf 0 {string map {{ i(Vddb)} {}} $l}}       "*wave: $rdir/bench/column/wave.txt line 2 has 9 values, the header names 8*" \
    value   {edit_line $wf 12000 {lreplace $l 5 5 [lindex $l 5]x}}  "*wave: $rdir/bench/value/wave.txt line 12001: '*x' is not a number*" \
    time    {edit_line $wf 13000 {lreplace $l 0 0 [lindex $l 0]x}}  "*wave: $rdir/bench/time/wave.txt line 13001: '*x' is not a number*" \
    cut     {cut_lines $wf 11000}                                    "*ends at * s, before the run's end $bench::tstop" \
    cutmid  {cut_at $wf 11000}                                       "*wave: $rdir/bench/cutmid/wave.txt line 11001 has 3 values, the header names 9*" \
    headeronly {cut_lines $wf 1}                                     "*wave: $rdir/bench/headeronly/wave.txt has a header and no values*" \
]
foreach {name damage why} $damages {
    set d [file join $rdir bench $name]
    file mkdir $d
    file copy -force {*}[glob [file join $rdir bench good *]] $d
    set r [dict replace $good out [file join $d ngspice.out]]
    set wf [file join $d wave.txt]
    eval $damage
    if {[catch {bench::ring5_rows [dict create tt $r]} x]} {
        result "ring5 figures, waveform file $name: fail with a one-line reason" 0 "Tcl error: [oneline $x]"
        continue
    }
    set w [expr {[dict exists $x errors tt] ? [dict get $x errors tt] : ""}]
    set missed [ring5_missed [dict get $x rows]]
    result "ring5 figures, waveform file $name: G8 and G9 miss at tt/max and tt/nom, the reason names it" \
        [expr {[llength $missed] == 4 && [string match $why $w] && [string first \n $w] < 0}] "missed $missed; why '$w'"
}
# ngspice wrote no result: no RESULT line at all (a crash before the control block's echo)
set d [file join $rdir bench noresult]
file mkdir $d
file copy -force [file join $rdir bench good wave.txt] $d
set f [open [file join $d ngspice.out] w]; puts $f "Error: stand-in crash before any RESULT line"; close $f
set r [sim::result_of [file join $d ngspice.out] 1]
set x [bench::ring5_rows [dict create tt $r]]
set judged [lmap {id key} {G1 tt G2 tt/max G2 tt/nom G3 tt G8 tt/max G9 tt/nom} {expr {[spec::ok $id [dict get $x rows $id $key] $key] ? [continue] : "$id $key"}}]
result "ring5: ngspice wrote no RESULT line: G1, G2, G3, G8, G9 miss at tt, the reason says the run ended early" \
    [expr {[llength $judged] == 6 && [string match "did not converge / too slow: the transient ended early*" [dict get $x errors tt]]}] "missed $judged; why [dict get $x errors tt]"

finish
