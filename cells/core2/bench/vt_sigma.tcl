#!/usr/bin/env tclsh
# cells/core2/bench/vt_sigma.tcl - the kit's local mismatch per device geometry (docs/core-v2.md):
# each geometry diode-connected at 200 nA x W/L (near threshold), tt_mm, seeds 1..N (setseed +
# mc_source, one op a seed, one ngspice session, one thread); sigma of the gate voltage over the seeds
# (~ sigma(Vt)), Pelgrom's A = sigma x sqrt(WL) and sigma^2 x WL (the cost of a given sigma in gate area).
#   tclsh cells/core2/bench/vt_sigma.tcl <rundir> ?N?
# Geometries: the list below (type W L, um). Prints a Markdown table and the run's stamp.
set here [file dirname [file normalize [info script]]]
source [file join $here figures.tcl]
sim::need_kit
set geoms {
    n 1 0.15  n 0.7 0.2  n 0.5 0.3  n 1 0.25  n 0.7 0.25  n 1.2 0.25  n 0.84 0.35  n 0.7 0.35  n 0.6 0.35
    n 1 0.35  n 0.42 0.5  n 0.6 0.5  n 1 0.5  n 1 1  n 2 1  n 3 1  n 4 1  n 0.42 0.15
    p 2 0.15  p 1.5 0.15  p 1.2 0.15  p 1 0.15  p 0.84 0.15  p 1 0.25  p 1 0.35  p 2 0.5  p 4 1  p 6 1  p 8 1
}
lassign $argv run n
if {$run eq ""} { puts "usage: tclsh cells/core2/bench/vt_sigma.tcl <rundir> ?N?"; exit 1 }
if {$n eq ""} { set n 200 }
if {![string is integer -strict $n] || $n < 10} { puts "vt_sigma: N must be a whole number >= 10"; exit 1 }
file mkdir $run
set t0 [clock seconds]
# the run's commit and tree state, read when the run starts
set commit [core2fig::git rev-parse --short HEAD]
set dirty [expr {[core2fig::git status --porcelain --untracked-files=no] ne ""}]
# at the section, VDD and temperature of spec/'s mismatch condition (mc50's: mc1, tt_mm)
set mm [spec::condition_of [dict get [spec::condition_of mc50] mismatch]]
set L [list "* vt_sigma: one diode-connected FET a geometry, local mismatch ([dict get $mm section])" \
    ".lib [sim::kit]/libs.tech/combined/sky130.lib.spice [dict get $mm section]" ".temp [dict get $mm temp]" "Vdd vdd 0 [dict get $mm vdd]"]
set i 0; set names {}
foreach {t w l} $geoms {
    set I [format %.4g [expr {200e-9 * $w / $l}]]
    if {$t eq "n"} {
        lappend L "Xd$i g$i g$i 0 0 sky130_fd_pr__nfet_01v8 W=$w L=$l nf=1" "I$i vdd g$i $I"
    } else {
        lappend L "Xd$i g$i g$i vdd vdd sky130_fd_pr__pfet_01v8 W=$w L=$l nf=1" "I$i g$i 0 $I"
    }
    lappend names "v(g$i)"; incr i
}
lappend L ".control" "set num_threads=1" "set numdgt=8" "let s = 1" "while s <= $n" "setseed \$&s" "mc_source" "op" \
    "print [join $names { }]" "let s = s + 1" "end" ".endc" ".end"
set f [open [file join $run vt.spice] w]; puts $f [join $L \n]; close $f
if {[catch {exec ngspice -b [file join $run vt.spice] 2>@1} out]} { }
set f [open [file join $run vt.out] w]; puts $f $out; close $f
set vals {}
foreach {- k v} [regexp -all -line -inline {^v\(g(\d+)\) = (\S+)$} $out] { dict lappend vals $k $v }
puts "| type | W (um) | L (um) | WL (um^2) | sigma (mV) | A (mV um) | sigma^2 WL (mV^2 um^2) |\n|---|---|---|---|---|---|---|"
set i 0; set bad 0
foreach {t w l} $geoms {
    if {![dict exists $vals $i] || [llength [dict get $vals $i]] != $n} { puts "| $t | $w | $l | - | not measured | | |"; incr bad; incr i; continue }
    set s [expr {[core2fig::sigma [dict get $vals $i]] * 1000}]
    puts [format "| %s | %s | %s | %.3f | %.2f | %.2f | %.1f |" [dict get {n nfet p pfet} $t] $w $l [expr {$w * $l}] $s [expr {$s * sqrt($w * $l)}] [expr {$s * $s * $w * $l}]]
    incr i
}
puts "\nRun: commit $commit[expr {$dirty ? " (tracked files changed)" : ""}], `tclsh cells/core2/bench/vt_sigma.tcl [join $argv { }]`, [clock format $t0 -format {%Y-%m-%d %H:%M UTC} -gmt 1], $n seeds, [format %.1f [expr {([clock seconds] - $t0) / 60.0}]] min."
exit [expr {$bad ? 1 : 0}]
