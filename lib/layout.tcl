# lib/layout.tcl -- physical sign-off procs for block ring5 (tclsh).
#
#   source lib/layout.tcl
#   layout::build  RUNDIR ?CASEFILE?   -> dict width_um height_um area_um2
#   layout::drc    RUNDIR              -> dict count N why {{rule n} ...}
#   layout::lvs    RUNDIR              -> dict pass 0|1 reason TEXT report F json F
#   layout::pex    RUNDIR              -> dict netlist F nR N nC N netlist_c F nC_conly N
#   layout::ring_freq RUNDIR NETLIST TAG -> frequency in Hz (ngspice, tt, max tuning)
#
# Magic and netgen run in batch inside RUNDIR; everything they write stays there.
# Every proc raises a one-line error message when a tool cannot be run.

namespace eval layout {
    variable libdir [file dirname [file normalize [info script]]]
    variable repo   [file dirname $libdir]
    variable layout_script [file join $repo cells ring5 layout.tcl]
    variable schematic     [file join $repo cells ring5 ring5.spice]
    variable top ring5
}

proc layout::pdk {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) sky130A]]} {
        return -code error "nokit: \$PDK_ROOT/sky130A not found"
    }
    return [file join $::env(PDK_ROOT) sky130A]
}

proc layout::readfile {f} {
    set fh [open $f r]
    set t [read $fh]
    close $fh
    return $t
}

proc layout::writefile {f text} {
    set fh [open $f w]
    puts -nonewline $fh $text
    close $fh
}

# Run a magic batch job in rundir.  body is Magic Tcl; it reports results with
# lines "RESULT key value".  Returns a dict of those results (repeated keys are
# collected into a list under that key).
proc layout::magic {rundir tag body} {
    set pdk [pdk]
    set rc [file join $pdk libs.tech magic sky130A.magicrc]
    writefile [file join $rundir $tag.body.tcl] $body
    writefile [file join $rundir $tag.tcl] [string map [list @BODY@ $tag.body.tcl] {
if {[catch {source @BODY@} ring5_err]} {
    puts "RESULT error [list [lindex [split $ring5_err \n] 0]]"
}
quit -noprompt
}]
    set log [file join $rundir $tag.log]
    if {[catch {exec sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" "$3" </dev/null >"$4" 2>&1} \
                    sh $rundir $rc $tag.tcl $log} err]} {
        # magic may exit non-zero after quit; only a missing log is fatal
        if {![file exists $log]} { return -code error "magic ($tag) did not run: [lindex [split $err \n] 0]" }
    }
    set res [dict create]
    foreach line [split [readfile $log] \n] {
        if {[regexp {^RESULT (\S+) ?(.*)$} $line -> k v]} {
            dict lappend res $k $v
        }
    }
    if {[dict exists $res error]} {
        return -code error "magic ($tag): [lindex [dict get $res error] 0] (see $log)"
    }
    return $res
}

proc layout::clean {rundir} {
    file mkdir $rundir
    foreach pat {*.mag *.ext *.res.ext *.sim *.nodes ring5_*.spice lvs_report.* } {
        foreach f [glob -nocomplain -directory $rundir $pat] { file delete $f }
    }
}

# (a) build the layout in rundir, optionally with a fault case file applied to
# this scratch copy.  A case file may set fault_params {VAR value ...}
# (overrides of the variables at the top of layout.tcl) and define proc
# fault_post (Magic Tcl run after the clean layout is drawn).
proc layout::build {rundir {casefile ""}} {
    variable layout_script
    clean $rundir
    set body "set ::RING5_SAVE 0\n"
    if {$casefile ne ""} {
        if {![file readable $casefile]} { return -code error "build: cannot read case $casefile" }
        append body "source [list [file normalize $casefile]]\n"
        append body "if {\[info exists ::fault_params\]} { foreach {k v} \$::fault_params { set ::\$k \$v } }\n"
    }
    append body "source [list $layout_script]\n"
    append body {
ring5lay::build
if {[info procs ::fault_post] ne ""} { ::fault_post }
ring5lay::save_all
load ring5
select top cell
puts "RESULT bbox [box values]"
load stage
select top cell
puts "RESULT stagebbox [box values]"
}
    set r [magic $rundir build $body]
    if {![file exists [file join $rundir ring5.mag]]} { return -code error "build: ring5.mag not written in $rundir" }
    lassign [lindex [dict get $r bbox] 0] x1 y1 x2 y2
    lassign [lindex [dict get $r stagebbox] 0] s1 t1 s2 t2
    # internal units are 5 nm (magscale 1 2)
    set w [expr {($x2 - $x1) * 0.005}]
    set h [expr {($y2 - $y1) * 0.005}]
    return [dict create width_um $w height_um $h area_um2 [expr {$w * $h}] \
                stage_width_um [expr {($s2-$s1)*0.005}] stage_height_um [expr {($t2-$t1)*0.005}]]
}

# (b) full DRC of ring5 (whole hierarchy).  count must be 0.
proc layout::drc {rundir} {
    set r [magic $rundir drc {
load ring5
select top cell
drc style drc(full)
drc check
drc catchup
puts "RESULT count [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "RESULT why [list [list $why [llength $boxes]]]"
}
}]
    set n [lindex [dict get $r count] 0]
    if {![string is integer -strict $n]} { return -code error "drc: unreadable count '$n'" }
    set why {}
    if {[dict exists $r why]} {
        foreach w [dict get $r why] { lappend why [lindex $w 0] }
    }
    return [dict create count $n why $why]
}

# json reader (tcllib)
proc layout::json2dict {text} {
    if {[catch {package require json}]} { return -code error "lvs: tcllib json package not available" }
    return [::json::json2dict $text]
}

# (c) LVS ring5 layout vs cells/ring5/ring5.spice.  PASS only on a unique
# match, no property errors, no bad nets/elements, equal pins; both the report
# and the JSON are read because netgen exits 0 on a failed comparison.
proc layout::lvs {rundir} {
    variable schematic
    variable top
    set pdk [pdk]
    magic $rundir lvs_extract {
load ring5
select top cell
extract all
ext2spice lvs
ext2spice -o ring5_lvs.spice
puts "RESULT done 1"
}
    set lay [file join $rundir ring5_lvs.spice]
    if {![file exists $lay]} { return -code error "lvs: extraction wrote no ring5_lvs.spice" }
    set setup [file join $pdk libs.tech netgen sky130A_setup.tcl]
    set rep [file join $rundir lvs_report.txt]
    set js  [file join $rundir lvs_report.json]
    catch {exec sh -c {cd "$1" && exec netgen -batch lvs "$2 $4" "$3 $4" "$5" lvs_report.txt -json </dev/null >netgen.log 2>&1} \
               sh $rundir $lay $schematic $top $setup} nerr
    if {![file exists $rep]} { return -code error "lvs: netgen wrote no report ($rundir/netgen.log)" }
    if {![file exists $js]}  { return -code error "lvs: netgen wrote no JSON report" }
    return [lvs_verdict [readfile $rep] [readfile $js] $rep $js]
}

# Verdict from report text and JSON text (separate so it can be unit-tested).
proc layout::lvs_verdict {rtext jtext {rep ""} {js ""}} {
    variable top
    set problems {}
    # --- report text
    if {![regexp {Final result:\s*Circuits match uniquely\.} $rtext]} {
        if {[regexp {Final result:\s*([^\n]*\n?[^\n]*)} $rtext -> fr]} {
            lappend problems "netgen final result: [string trim [regsub -all {\s+} $fr { }]]"
        } else {
            lappend problems "no 'Circuits match uniquely' in report"
        }
    }
    if {[regexp -nocase {property errors} $rtext]} {
        # collect the mismatch lines netgen prints (e.g. "w circuit1: 1   circuit2: 2")
        set detail {}
        foreach line [split $rtext \n] {
            if {[regexp {circuit1:.*circuit2:} $line]} { lappend detail [string trim [regsub -all {\s+} $line { }]] }
        }
        set detail [lsort -unique $detail]
        lappend problems "property errors in report[expr {[llength $detail] ? ": [join [lrange $detail 0 3] {; }]" : ""}]"
    }
    foreach pat {{Netlists do not match} {Cells have no pins in common} {pin lists are not equivalent} {Top level cell failed pin matching}} {
        if {[string match -nocase *$pat* $rtext]} { lappend problems "report: $pat" }
    }
    # --- JSON
    if {[catch {json2dict $jtext} jd]} {
        lappend problems "unreadable JSON: $jd"
        set jd {}
    }
    set seen_top 0
    set npins 0
    foreach cell $jd {
        if {![dict exists $cell name]} { continue }
        set nm [dict get $cell name]
        set cname [lindex $nm 0]
        if {$cname eq $top} { set seen_top 1 }
        foreach key {badnets badelements} {
            if {[dict exists $cell $key] && [llength [dict get $cell $key]] > 0} {
                lappend problems "JSON $cname: [llength [dict get $cell $key]] $key"
            }
        }
        if {[dict exists $cell properties] && [llength [dict get $cell properties]] > 0} {
            lappend problems "JSON $cname: property mismatches"
        }
        if {[dict exists $cell pins]} {
            lassign [dict get $cell pins] p1 p2
            if {[lsort $p1] ne [lsort $p2]} {
                lappend problems "JSON $cname: pins differ ([join $p1 ,] vs [join $p2 ,])"
            } elseif {$cname eq $top} { set npins [llength $p1] }
        }
        if {[dict exists $cell devices]} {
            lassign [dict get $cell devices] d1 d2
            if {[lsort $d1] ne [lsort $d2]} { lappend problems "JSON $cname: device counts differ ($d1 vs $d2)" }
        }
        if {[dict exists $cell nets]} {
            lassign [dict get $cell nets] n1 n2
            if {$n1 != $n2} { lappend problems "JSON $cname: net counts differ ($n1 vs $n2)" }
        }
    }
    if {!$seen_top} { lappend problems "JSON has no entry for $top" }
    if {[llength $problems] == 0} {
        return [dict create pass 1 reason "unique match, no property errors, pins equal ($npins)" report $rep json $js]
    }
    return [dict create pass 0 reason [join $problems {; }] report $rep json $js]
}

# (d) parasitic extraction.  Magic's extresist folds every coupling capacitor
# into the substrate capacitance of both nodes while ext2spice still writes
# the coupling capacitor (magic issue #550), i.e. capacitance is counted
# twice.  So the R+C netlist is assembled from two extractions of the same
# flattened cell: devices and resistors from extresist, capacitors (ground and
# coupling, each once) from the plain C extraction, attached to the root node
# of each resistor network.  Subckt name ring5, ports as the layout ports.
proc layout::pex {rundir} {
    variable top
    magic $rundir pex_extract {
load ring5
flatten ring5_flat
load ring5_flat
select top cell
# C only (all capacitors, no threshold)
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o ring5_flat_c.spice
# R network
extract do resistance
extract all
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o ring5_flat_rc.spice
puts "RESULT done 1"
}
    set fc  [file join $rundir ring5_flat_c.spice]
    set frc [file join $rundir ring5_flat_rc.spice]
    foreach f [list $fc $frc] {
        if {![file exists $f]} { return -code error "pex: magic wrote no [file tail $f]" }
    }
    set c  [parse_spice [readfile $fc]]
    set rc [parse_spice [readfile $frc]]
    if {[dict get $c ports] ne [dict get $rc ports]} {
        return -code error "pex: port lists differ between C and RC extraction"
    }
    # nodes present in the R network (R: 2 terminals, X: 4 MOS terminals)
    set rnodes [dict create]
    foreach l [dict get $rc R] { foreach t [lrange $l 1 2] { dict set rnodes $t 1 } }
    foreach l [dict get $rc X] { foreach t [lrange $l 1 4] { dict set rnodes $t 1 } }
    set out "* ring5 parasitic netlist (R from magic extresist, C from magic C extraction)\n"
    append out "* generated by lib/layout.tcl layout::pex from the flattened ring5 layout\n"
    append out ".subckt $top [join [dict get $rc ports] { }]\n"
    foreach l [dict get $rc X] { append out "$l\n" }
    set nR 0
    foreach l [dict get $rc R] { append out "$l\n"; incr nR }
    set nC 0
    set unmapped {}
    foreach l [dict get $c C] {
        lassign $l name a b val
        set ra [rootnode $a $rnodes]
        set rb [rootnode $b $rnodes]
        foreach {o r} [list $a $ra $b $rb] {
            if {![dict exists $rnodes $r] && [lsearch [dict get $rc ports] $r] < 0} { lappend unmapped $o }
        }
        append out "C$nC $ra $rb $val\n"
        incr nC
    }
    append out ".ends $top\n"
    if {[llength $unmapped]} {
        return -code error "pex: capacitor nodes not found in R network: [lsort -unique $unmapped]"
    }
    set f [file join $rundir ring5_pex.spice]
    writefile $f $out
    # C-only netlist with the same subckt name, kept for comparison
    set fco [file join $rundir ring5_pex_c.spice]
    set cout ".subckt $top [join [dict get $c ports] { }]\n"
    foreach l [concat [dict get $c X] [dict get $c C]] { append cout "$l\n" }
    append cout ".ends $top\n"
    writefile $fco $cout
    return [dict create netlist $f nR $nR nC $nC nX [llength [dict get $rc X]] \
                netlist_c $fco nC_conly [llength [dict get $c C]]]
}

# parse the single flat subckt of an ext2spice file: ports and X/R/C lines
proc layout::parse_spice {text} {
    set lines {}
    foreach l [split $text \n] {
        if {[string match +* $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    set d [dict create ports {} X {} R {} C {}]
    foreach l $lines {
        set l [string trim $l]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> nm ports]} {
            dict set d ports $ports
        } elseif {[regexp {^[Xx]} $l]} {
            dict lappend d X $l
        } elseif {[regexp {^[Rr]} $l]} {
            dict lappend d R $l
        } elseif {[regexp {^[Cc]} $l]} {
            dict lappend d C $l
        }
    }
    return $d
}

# Transient of a ring5 netlist at tt, vbn=1.8 vbp=0 vdd=1.8; frequency in Hz
# from 10 periods of p0 (returns "" if it does not oscillate).
proc layout::ring_freq {rundir netlist tag} {
    set pdk [pdk]
    set lib [file join $pdk libs.tech combined sky130.lib.spice]
    set deck [file join $rundir tb_$tag.spice]
    writefile $deck [string map [list @LIB@ $lib @NET@ $netlist @TAG@ $tag] {* ring5 @TAG@ transient, tt, vbn=1.8 vbp=0 vdd=1.8
.lib @LIB@ tt
.include @NET@
Vdd vdd 0 1.8
Vss vss 0 0
Vbn vbn 0 1.8
Vbp vbp 0 0
X1 p0 p1 p2 p3 p4 vbn vbp vdd vss ring5
.ic v(p0)=0 v(p1)=1.8 v(p2)=0 v(p3)=1.8 v(p4)=0
.control
set num_threads=1
tran 2p 25n
meas tran t1 when v(p0)=0.9 rise=5
meas tran t2 when v(p0)=0.9 rise=15
let f = 10/(t2-t1)
echo "RESULT freq $&f"
.endc
.end
}]
    set log [file join $rundir tb_$tag.log]
    catch {exec sh -c {cd "$1" && exec ngspice "$2" </dev/null >"$3" 2>&1} sh $rundir $deck $log}
    if {![file exists $log]} { return -code error "ngspice did not run for $tag" }
    if {[regexp {RESULT freq ([0-9.eE+-]+)} [readfile $log] -> f]} { return $f }
    return ""
}

# map an original (C extraction) node name to the root node of its resistor
# network: the same name if extresist kept it, else its first sub-node
proc layout::rootnode {n rnodes} {
    if {[dict exists $rnodes $n]} { return $n }
    set base [regsub {#$} $n {}]
    if {[dict exists $rnodes $base]} { return $base }
    set cands [lsort -dictionary [lsearch -all -inline -glob [dict keys $rnodes] "$base.*"]]
    if {[llength $cands]} { return [lindex $cands 0] }
    return $n
}
