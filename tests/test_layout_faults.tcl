# tests/test_layout_faults.tcl -- planted layout faults for ring5 (tclsh).
#
#   tclsh tests/test_layout_faults.tcl [rundir]      (default build/layout/faults)
#
# 1. clean reference: must give DRC = 0 and LVS pass (else the flow is broken);
# 2. each tests/cases/fault_*_layout*.tcl is applied to a scratch build in its
#    own run folder and the check it names (fault_expect LVS|DRC) must catch it
#    (LVS: pass = 0; DRC: count > 0), with the reason matching fault_pattern.
# Prints one line per case and "N passed, M failed"; exit 1 on any failure.

set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
source [file join $repo lib layout.tcl]

sim::need_kit

set root [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $repo build layout faults]}]]
file mkdir $root
set passed 0
set failed 0

proc report {ok line} {
    global passed failed
    if {$ok} { incr passed; puts "PASS $line" } else { incr failed; puts "FAIL $line" }
}

proc oneline {s} { return [string range [regsub -all {\s+} $s { }] 0 300] }

# ---- clean reference
set t0 [clock milliseconds]
if {[catch {
    set dir [file join $root clean]
    layout::build $dir
    set d [layout::drc $dir]
    set l [layout::lvs $dir]
    set ok [expr {[dict get $d count] == 0 && [dict get $l pass]}]
    report $ok "clean_reference DRC=[dict get $d count], LVS [expr {[dict get $l pass] ? "pass" : "FAIL"}]: [oneline [dict get $l reason]]"
} err]} {
    report 0 "clean_reference error: [oneline $err]"
}

# ---- planted faults
set cases [lsort [glob -nocomplain -directory [file join $here cases] fault_*_layout*.tcl]]
if {[llength $cases] == 0} { report 0 "no fault cases found in tests/cases" }
foreach case $cases {
    set name [file rootname [file tail $case]]
    if {[catch {
        # read the case's declarations in a scratch interpreter
        set ip [interp create]
        $ip eval [list source $case]
        foreach v {fault_expect fault_desc fault_pattern} {
            set $v [expr {[$ip eval [list info exists $v]] ? [$ip eval [list set $v]] : ""}]
        }
        interp delete $ip
        if {$fault_expect ni {LVS DRC}} { error "fault_expect must be LVS or DRC, got '$fault_expect'" }
        set dir [file join $root $name]
        layout::build $dir $case
        if {$fault_expect eq "LVS"} {
            set l [layout::lvs $dir]
            set reason [dict get $l reason]
            set caught [expr {![dict get $l pass]}]
            # note whether netgen's last line still claimed a unique match
            set fr ""
            if {[regexp {Final result:\s*Circuits match uniquely\.} [sim::slurp [dict get $l report]]]} {
                set fr " (netgen final line still says 'match uniquely')"
            }
            set detail "$reason$fr"
        } else {
            set d [layout::drc $dir]
            set caught [expr {[dict get $d count] > 0}]
            set reason [join [lmap w [dict get $d why] {lindex $w 0}] {; }]
            set detail "count [dict get $d count]: $reason"
        }
        if {$caught && $fault_pattern ne "" && ![regexp -nocase -- $fault_pattern $reason]} {
            report 0 "$name caught by $fault_expect but reason lacks '$fault_pattern': [oneline $detail]"
        } elseif {$caught} {
            report 1 "$name caught by $fault_expect: [oneline $detail]"
        } else {
            report 0 "$name NOT caught by $fault_expect ($fault_desc): [oneline $detail]"
        }
    } err]} {
        report 0 "$name error: [oneline $err]"
    }
}
puts "# run time [format %.1f [expr {([clock milliseconds] - $t0)/1000.0}]] s, run folders under $root"
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
