#!/usr/bin/env tclsh
# cells/core2/bench/explore.tcl - the quick figures of core v2 design variants (docs/core-v2.md,
# "Exploration"): per variant, with the bench-only wiring allowance (cells/core2/bench/wiring.spice),
#   R4 at tt and ff (bias search for 433 MHz, core + bias branches + reserve), f at maximum tuning at ss,
#   and over N mismatch seeds (1..N, tt_mm at tt's bias): the sample sigma over all gaps x seeds of the
#   falling and rising DNL and quadrature error, and the worst falling figures;
# or with -sens: the DNL's sensitivity to one device's threshold (a series gate source of dv mV on one
#   device of each class in ring 0, stage 0 - exploration decks only; the signed-off netlist has
#   no such source), at tt's bias without mismatch: rss over the 20 gaps / pairs of the change.
#   tclsh cells/core2/bench/explore.tcl <variants.tcl> <rundir> ?-seeds N? ?-only a,b? ?-sens dv? ?-par P?
# variants.tcl: lines "name {params} {what}" (params: cells/core2/bench/variant.tcl). -par: variants
# run at once (each with UDON_JOBS / P workers). Prints a Markdown table and the run's stamp.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] core bench core.tcl]
source [file join $here variant.tcl]
source [file join $here figures.tcl]
package require sha1
sim::need_kit
proc usage {m} { puts "explore: $m"; exit 1 }
set o [dict create -seeds 10 -only "" -sens "" -par 1 -bench [file join $here wiring.spice]]
set pos {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[dict exists $o $a]} { dict set o $a [lindex $argv [incr i]] } elseif {[string match -* $a]} { usage "unknown option $a" } else { lappend pos $a }
}
lassign $pos vfile run
if {![file isfile $vfile]} { usage "no variants file '$vfile'" }
if {$run eq ""} { usage "no run folder" }
set run [file normalize $run]
set bench [dict get $o -bench]
if {$bench eq "none"} { set bench "" } else { set bench [file normalize $bench] }
set variants {}
foreach line [split [sim::slurp $vfile] \n] {
    if {[string trim $line] eq "" || [string match #* [string trim $line]]} continue
    if {[catch {llength $line} n] || $n != 3} { usage "variants file: not 'name {params} {what}': $line" }
    lassign $line name params what
    if {[llength [dict get $o -only]] && $name ni [split [dict get $o -only] ,]} continue
    dict set variants $name [list $params $what]
}
if {![dict size $variants]} { usage "no variant to run" }
file mkdir $run
set t0 [clock seconds]
# the run's commit and tree state, read when the run starts
set commit [core2fig::git rev-parse --short HEAD]
set dirty [expr {[core2fig::git status --porcelain --untracked-files=no] ne ""}]
set par [dict get $o -par]
set jobs [expr {max(1, [sim::jobs] / $par)}]

# ---- one variant, in a child process (its own sim:: queue): prints one RESULT dict line
if {[info exists ::env(EXPLORE_CHILD)]} {
    set name $::env(EXPLORE_CHILD)
    lassign [dict get $variants $name] params what
    set dir [file join $run $name]
    file delete -force $dir; file mkdir $dir
    set net [variant::netlist $params [file join $dir core.spice]]
    set dut [dict create schematic $net]
    if {$bench ne ""} { dict set dut bench $bench }
    set r [dict create]
    set sens [dict get $o -sens]
    if {$sens eq ""} {
        set decks [concat [corebench::search_deck $dut $dir tt 0] [corebench::search_deck $dut $dir ff 0] [corebench::max_deck $dut $dir ss]]
        set res [sim::run $decks]
        foreach c {tt ff} {
            set fg [corebench::corner_figures [dict get $res $c] [dict get $res ss-max] $c]
            dict set r R4_$c [corebench::val $fg itotal_uA]
            dict set r ib_$c [corebench::val $fg ibias]
        }
        dict set r fmax_ss [corebench::val [corebench::corner_figures "" [dict get $res ss-max] ss] fmax_MHz]
        set ib [dict get $r ib_tt]
        set n [dict get $o -seeds]
        if {[string is double -strict $ib] && $n > 0} {
            set seeds {}
            for {set s 1} {$s <= $n} {incr s} { lappend seeds $s }
            set ms [corebench::seed_sessions $net $dir mc mc1 $ib $seeds $jobs $bench]
            set res [sim::run [dict get $ms decks]]
            set pool {}; set nok 0
            dict for {sess grp} [dict get $ms sessions] {
                foreach s $grp {
                    set fg [corebench::pass_figures [dict get $res $sess] s$s 1.8]
                    if {[llength [dict get $fg why]]} { dict lappend r why "seed $s: [lindex [dict get $fg why] 0]"; continue }
                    incr nok
                    foreach k {dnl_f_meas dnl_r_meas quad_f_meas quad_r_meas} { dict lappend pool $k {*}[dict get $fg $k] }
                }
            }
            dict set r nseeds $nok
            dict for {k l} $pool {
                dict set r sd_$k [core2fig::sigma $l]
                dict set r max_$k [core2fig::maxabs $l]
            }
        }
    } else {
        # sensitivity: tt bias of the variant, then one deck per class, each with one shifted device
        set res [sim::run [corebench::search_deck $dut $dir tt 0]]
        set fg [corebench::pass_figures [dict get $res tt] fin 1.8]
        set ib [corebench::val $fg ibias]
        if {![string is double -strict $ib] || ![dict exists $fg f_MHz] || abs([dict get $fg f_MHz] * 1e6 / $corebench::target - 1) > $corebench::tol} {
            puts "RESULT [list [list why [list "no tt bias for 433 MHz"]]]"; exit 0
        }
        set text [sim::slurp $net]
        set decks [corebench::fixed_decks $net $dir nom tt $ib {} $bench]
        set classes [expr {[dict get [dict merge [variant::defaults] $params] kind] eq "stage" ? {MPS MPI MNI MNS CU} : {MPI MNI CU}}]
        foreach cl $classes {
            set t $text
            if {$cl eq "CU"} {
                set g [lindex [regexp -inline {XCU0 p0 (\S+) p1} $t] 1]
                regsub {XCU0 p0 (\S+) p1} $t "Vpert cgx $g -${sens}m\nXCU0 p0 cgx p1" t
            } else {
                # a copy of the stage cell with the class's gate shifted, used by ring 0's stage 0
                regexp {\.subckt vstage (.*?)\n(.*?)\.ends vstage} $t -> ports body
                set sgn [expr {$cl in {MPS MPI} ? "+" : "-"}]
                regsub "(?n)^X$cl (\\S+) (\\S+) " $body "Vpert gx \\2 $sgn${sens}m\nX$cl \\1 gx " body
                regexp {\.subckt vring (.*?)\n(.*?)\.ends vring} $t -> rports rbody
                regsub {(?n)^(XS0 .*) vstage$} $rbody {\1 vstage_p} rbody
                set extra ".subckt vstage_p $ports\n$body.ends vstage_p\n.subckt vring_p $rports\n$rbody.ends vring_p\n"
                set t [string map [list ".subckt core " "$extra.subckt core "] $t]
                regsub {(?n)^(XR0 .*) vring$} $t {\1 vring_p} t
            }
            set f [open [file join $dir $cl.spice] w]; puts $f $t; close $f
            lappend decks {*}[corebench::fixed_decks [file join $dir $cl.spice] $dir d$cl tt $ib {} $bench]
        }
        set res [sim::run $decks]
        set n0 [corebench::pass_figures [dict get $res nom] fix 1.8]
        foreach cl $classes {
            set fg [corebench::pass_figures [dict get $res d$cl] fix 1.8]
            if {[llength [dict get $fg why]] || [llength [dict get $n0 why]]} { dict set r $cl failed; continue }
            foreach k {dnl_f_meas quad_f_meas dnl_r_meas quad_r_meas} {
                set s2 0.0
                foreach a [dict get $fg $k] b [dict get $n0 $k] { set s2 [expr {$s2 + ($a - $b) ** 2}] }
                dict set r $cl $k [expr {sqrt($s2)}]
            }
        }
    }
    puts "RESULT [list $r]"
    exit 0
}

# ---- the parent: variants P at a time, each a child process
set names [dict keys $variants]
set results {}
set queue $names
set running {}
proc launch {name} {
    global run jobs argv running
    set ch [open "|[list env EXPLORE_CHILD=$name UDON_JOBS=$jobs [info nameofexecutable] [info script] {*}$argv] 2>@1" r]
    fconfigure $ch -blocking 0
    fileevent $ch readable [list collect $ch $name]
    dict set running $name ""
}
proc collect {ch name} {
    global running results
    set l [gets $ch]
    if {[regexp {^RESULT (.*)$} $l -> d]} { dict set results $name [lindex $d 0] }
    if {[eof $ch]} { catch {close $ch}; dict unset running $name; set ::tick 1 }
}
while {[llength $queue] || [dict size $running]} {
    while {[llength $queue] && [dict size $running] < $par} { launch [lindex $queue 0]; set queue [lrange $queue 1 end] }
    vwait ::tick
}
proc f {d k {fmt %.3f}} { core2fig::fmt [core2fig::get $d $k] $fmt }
set out {}
if {[dict get $o -sens] eq ""} {
    lappend out "| variant | what | R4 tt (uA) | R4 ff (uA) | fmax ss (MHz) | seeds | sigma DNL fall | sigma IQ fall | worst DNL fall | worst IQ fall | sigma DNL rise | sigma IQ rise |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach n $names {
        set d [expr {[dict exists $results $n] ? [dict get $results $n] : {why {no result}}}]
        lappend out "| $n | [lindex [dict get $variants $n] 1] | [f $d R4_tt %.1f] | [f $d R4_ff %.1f] | [f $d fmax_ss %.0f] | [f $d nseeds %.0f] | [f $d sd_dnl_f_meas] | [f $d sd_quad_f_meas] | [f $d max_dnl_f_meas] | [f $d max_quad_f_meas] | [f $d sd_dnl_r_meas] | [f $d sd_quad_r_meas] |"
        if {[dict exists $d why]} { lappend out "|  | not measured: [join [dict get $d why] {; }] |||||||||||" }
    }
} else {
    lappend out "| variant | class | rss DNL fall | rss IQ fall | rss DNL rise | rss IQ rise |" "|---|---|---|---|---|---|"
    foreach n $names {
        set d [expr {[dict exists $results $n] ? [dict get $results $n] : {}}]
        foreach cl {MPS MPI MNI MNS CU} {
            if {![dict exists $d $cl]} continue
            set c [dict get $d $cl]
            lappend out "| $n | $cl | [f $c dnl_f_meas %.4f] | [f $c quad_f_meas %.4f] | [f $c dnl_r_meas %.4f] | [f $c quad_r_meas %.4f] |"
        }
    }
}
lappend out "" "Run: commit $commit[expr {$dirty ? " (tracked files changed)" : ""}], `tclsh cells/core2/bench/explore.tcl [join $argv { }]` ([sim::jobs] workers), [clock format $t0 -format {%Y-%m-%d %H:%M UTC} -gmt 1], [format %.1f [expr {([clock seconds] - $t0) / 60.0}]] min; variants file sha1 [sha1::sha1 -hex -file $vfile], allowance [expr {$bench eq "" ? "none" : "[file tail $bench] sha1 [sha1::sha1 -hex -file $bench]"}]."
puts [join $out \n]
