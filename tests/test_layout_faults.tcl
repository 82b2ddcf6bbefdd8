# tests/test_layout_faults.tcl -- planted layout faults of any block (tclsh).
#
#   tclsh tests/test_layout_faults.tcl ?rundir? ?-cases DIR? ?-cells DIR?
#       rundir  default build/layout/faults
#       -cases  folder of the cases (default tests/cases)
#       -cells  folder of the blocks (default cells; tests/test_layout_block.tcl points both
#               at its own inputs to show that a case of a block without layout.tcl fails)
#
# 1. clean reference of every block that has a case: must give DRC = 0 and LVS pass (else
#    the flow is broken);
# 2. planted faults, DIR/fault_*_layout*.tcl (tests/faultcase.tcl reads and applies them): each
#    is a patch of a COPY of the blocks' generators and schematics and/or an edit of the cells
#    built from that copy, in its own run folder; the check it names must catch it (LVS: pass 0;
#    DRC: Magic's drc(full) count > 0), with the reason matching fault_pattern.  A case of a
#    block without a layout.tcl FAILS with one line (not skipped).
#    A patch whose old text is not in the copy exactly once fails its case.
# Prints one line per case and "N passed, M failed"; exit 1 on any failure.

set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
source [file join $repo lib sim.tcl]
sim::need_kit
source [file join $repo lib layout.tcl]
source [file join $here faultcase.tcl]

set root [file join $repo build layout faults]
set casedir [file join $here cases]
set args $argv
while {[llength $args]} {
    set args [lassign $args a]
    switch -- $a {
        -cases  { set args [lassign $args casedir] }
        -cells  { set args [lassign $args c]; set layout::cells [file normalize $c] }
        default { set root $a }
    }
}
set root [file normalize $root]
file mkdir $root
set passed 0
set failed 0

proc report {ok line} {
    global passed failed
    if {$ok} { incr passed; puts "PASS $line" } else { incr failed; puts "FAIL $line" }
}

proc oneline {s} { return [string range [regsub -all {\s+} $s { }] 0 300] }

set t0 [clock milliseconds]

# ---- the cases, read in a scratch interpreter each
set cases [lsort [glob -nocomplain -directory $casedir fault_*_layout*.tcl]]
if {[llength $cases] == 0} { report 0 "no fault cases found in $casedir" }
set decl [dict create]
foreach case $cases {
    set name [file rootname [file tail $case]]
    if {[catch {dict set decl $name [faultcase::read $case]} err]} {
        report 0 "$name error: [oneline $err]"
    }
}

# ---- clean reference of every block that has a case
set blocks [lsort -unique [lmap {n d} $decl {dict get $d fault_block}]]
foreach block $blocks {
    if {[catch {
        set dir [file join $root clean_$block]
        layout::build $block $dir
        set d [layout::drc $block $dir]
        set l [layout::lvs $block $dir]
        set ok [expr {[dict get $d count] == 0 && [dict get $l pass]}]
        report $ok "clean_reference $block DRC=[dict get $d count], LVS [expr {[dict get $l pass] ? "pass" : "FAIL"}]: [oneline [dict get $l reason]]"
    } err]} {
        report 0 "clean_reference $block error: [oneline $err]"
    }
}

# ---- planted faults
dict for {name d} $decl {
    set fault_block [dict get $d fault_block]
    set fault_expect [dict get $d fault_expect]
    set fault_pattern [dict get $d fault_pattern]
    set fault_desc [dict get $d fault_desc]
    if {[catch {
        set dir [file join $root $name]
        set a [faultcase::apply [dict get $d file] $dir]
        faultcase::using [dict get $a cells] {
            switch -- $fault_expect {
                LVS {
                    set l [layout::lvs $fault_block $dir]
                    set reason [dict get $l reason]
                    set caught [expr {![dict get $l pass]}]
                    # note whether netgen's last line still claimed a unique match
                    set fr ""
                    if {[regexp {Final result:\s*Circuits match uniquely\.} [sim::slurp [dict get $l report]]]} {
                        set fr " (netgen final line still says 'match uniquely')"
                    }
                    set detail "$reason$fr"
                }
                DRC {
                    set dr [layout::drc $fault_block $dir]
                    set caught [expr {[dict get $dr count] > 0}]
                    set reason [join [lmap w [dict get $dr why] {lindex $w 0}] {; }]
                    set detail "count [dict get $dr count]: $reason"
                }
            }
        }
        # the part of the reason the pattern matched is printed first (a long reason is cut)
        set hit ""
        if {$caught && $fault_pattern ne "" && ![regexp -nocase -- $fault_pattern $reason hit]} {
            report 0 "$name ($fault_block) caught by $fault_expect but reason lacks '$fault_pattern': [oneline $detail]"
        } elseif {$caught} {
            report 1 "$name ($fault_block) caught by $fault_expect[expr {$hit ne "" ? " ([oneline $hit])" : ""}]: [oneline $detail]"
        } else {
            report 0 "$name ($fault_block) NOT caught by $fault_expect ($fault_desc): [oneline $detail]"
        }
    } err]} {
        report 0 "$name ($fault_block) error: [oneline $err]"
    }
}

# ---- a patch whose old text does not occur exactly once in the copy fails its case (it never
# passes unapplied): fault_a's case with its patch's old text doctored, applied for real
set pa [file join $casedir fault_a_layout_missized.tcl]
if {[file exists $pa]} {
    set d [faultcase::read $pa]
    lassign [lindex [dict get $d fault_patch] 0] pf pold pnew
    foreach {what old} [list "absent" "$pold (doctored)" "ambiguous" "W_"] {
        set f [file join $root badpatch_$what.tcl]
        layout::writefile $f [string map [list [list $pold] [list $old]] [sim::slurp $pa]]
        set rc [catch {faultcase::apply $f [file join $root badpatch_$what]} err]
        report [expr {$rc && [regexp {old text occurs (0|[2-9]|\d\d+) times \(must be once\)} $err]}] \
            "a patch whose old text is $what in the copy fails its case: [oneline $err]"
    }
}

puts "# run time [format %.1f [expr {([clock milliseconds] - $t0)/1000.0}]] s, run folders under $root"
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
