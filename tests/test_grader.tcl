#!/usr/bin/env tclsh
# Lab 1 grader tests: the reference scores full marks; a missing file and an unparsable
# netlist give a one-line error, score 0, exit 2, no Tcl traceback; the skeleton scores 0;
# planted fault (e) (a device mis-sized in the netlist) is caught by its named spec row.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sim.tcl]
sim::need_kit
set grader [file join $root labs lab1-ring grade.tcl]
set run [file join $root build tests grader]
file delete -force $run
file mkdir $run
set pass 0; set fail 0

proc grade {netlist dir} {
    set rc 0
    if {[catch {exec tclsh $::grader $netlist $dir 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] end]
        if {![string is integer -strict $rc]} { set rc 99 }
        # Tcl's exec appends this line of its own on a non-zero exit
        regsub {\n?child process exited abnormally$} $out "" out
    }
    return [list $rc $out]
}
proc check {name cond detail} {
    if {[uplevel 1 [list expr $cond]]} { puts "PASS $name"; incr ::pass } else { puts "FAIL $name: $detail"; incr ::fail }
}
proc score {out} {
    if {[regexp {SCORE (\d+) / 100} $out -> s]} { return $s }
    return -1
}

# 1. reference
lassign [grade [file join $root cells ring5 ring5.spice] $run/ref] rc out
puts $out
check "reference scores 100, exit 0" {$rc == 0 && [score $out] == 100} "rc=$rc score=[score $out]"

# 2. missing file
lassign [grade [file join $run no_such_netlist.spice] $run/missing] rc out
set lines [split [string trim $out] \n]
check "missing file: one-line error, score 0, exit 2" \
    {$rc == 2 && [llength $lines] == 2 && [string match "grade: ERROR: student netlist not found*" [lindex $lines 0]] && [score $out] == 0 && ![string match "*while executing*" $out]} \
    "rc=$rc output: $out"

# 3. netlist ngspice cannot parse
lassign [grade [file join $root tests cases lab1_unparsable.spice] $run/unparsable] rc out
set lines [split [string trim $out] \n]
check "unparsable netlist: one-line error, score 0, exit 2" \
    {$rc == 2 && [llength $lines] == 2 && [string match "grade: ERROR: ngspice cannot use*Mismatch of .subckt*" [lindex $lines 0]] && [score $out] == 0 && ![string match "*while executing*" $out]} \
    "rc=$rc output: $out"

# 4. the student skeleton as shipped scores 0 (nothing is drawn yet)
lassign [grade [file join $root labs lab1-ring skeleton ring5.spice] $run/skeleton] rc out
check "skeleton scores 0, exit non-zero" {$rc != 0 && [score $out] == 0} "rc=$rc score=[score $out]"

# 5. planted fault (e): applied to a scratch copy of the reference netlist
source [file join $root tests cases fault_e_netlist.tcl]
set f [open [file join $root cells ring5 ring5.spice]]; set text [read $f]; close $f
set bad [string map [list $fault(from) $fault(to)] $text]
check "fault (e) applies to the reference netlist" {$bad ne $text} "pattern not found: $fault(from)"
set copy [file join $run fault_e ring5.spice]
file mkdir [file dirname $copy]
set f [open $copy w]; puts -nonewline $f $bad; close $f
lassign [grade $copy $run/fault_e/run] rc out
puts $out
check "$fault(name) caught by spec row $fault(caught)" \
    {$rc == 1 && [regexp -line "^$fault(caught) .* FAIL " $out] && [score $out] < 100} "rc=$rc output tail: [lrange [split $out \n] end-8 end]"

puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
