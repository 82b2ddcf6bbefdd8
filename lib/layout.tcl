# lib/layout.tcl -- physical sign-off procs for block ring5 (tclsh).
#
#   source lib/layout.tcl
#   layout::build  RUNDIR ?CASEFILE?   -> dict width_um height_um area_um2
#   layout::drc    RUNDIR              -> dict count N why {{rule n} ...}
#   layout::lvs    RUNDIR              -> dict pass 0|1 reason TEXT report F json F
#   layout::pex    RUNDIR              -> dict netlist F netlist_c F cells {ring5 {nR nC nX ports node_C_fF} stage {...}}
#                                         (ring5_pex.spice holds subckts ring5 and stage)
#   layout::ring_freq RUNDIR NETLIST TAG ?CORNER VDD TEMP? -> dict freq_hz td_stage_s
#   layout::ring_freqs RUNDIR {TAG {NETLIST CORNER VDD TEMP} ...} ?MAXJOBS? -> dict TAG -> same (parallel)
#                                         (ngspice, max tuning; ring5 frequency and a stage delay)
#
# Magic and netgen run in batch inside RUNDIR; everything they write stays there.
# Every tool is started with an argument list (layout::tool: env -C RUNDIR, no shell), so
# a run folder's name is data whatever it holds; the files of a run are named to the tools
# relative to RUNDIR.  The kit is sim::kit ($PDK_ROOT/$PDK); its set-up files are named
# after the kit's folder (<kit>.magicrc, <kit>_setup.tcl).
# Every proc raises a one-line error message when a tool cannot be run.

source [file join [file dirname [file normalize [info script]]] sim.tcl]

namespace eval layout {
    variable libdir [file dirname [file normalize [info script]]]
    variable repo   [file dirname $libdir]
    variable layout_script [file join $repo cells ring5 layout.tcl]
    variable schematic     [file join $repo cells ring5 ring5.spice]
    variable top ring5
}

proc layout::pdk {} { return [sim::kit] }

# A set-up file of the kit, named after the kit's folder: kitfile {libs.tech magic} .magicrc
# -> $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc.  An error when the kit lacks it.
proc layout::kitfile {sub suffix} {
    set pdk [pdk]
    set f [file join $pdk {*}$sub [file tail $pdk]$suffix]
    if {![file isfile $f]} { return -code error "kit [file tail $pdk] has no [file join {*}$sub [file tail $f]]" }
    return $f
}

# Start a tool in dir with the argument list args, no shell: stdin /dev/null, stdout and
# stderr to log, HOME an empty folder of the run (no dot-file of the user's is read or
# written).  Returns the tool's output as exec does; raises exec's error on a non-zero exit.
proc layout::tool {dir log args} {
    set dir [file normalize $dir]
    set log [file normalize $log]
    # exec would take a word starting with < > | 2> or a last "&" as a redirection
    foreach a $args {
        if {[regexp {^([<>|]|2>)} $a] || $a eq "&"} { return -code error "tool: unsafe argument '$a'" }
    }
    set home [file join $dir .home]
    file mkdir $home
    return [exec env -C $dir HOME=$home {*}$args < /dev/null >& $log]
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
    set rc [kitfile {libs.tech magic} .magicrc]
    writefile [file join $rundir $tag.body.tcl] $body
    writefile [file join $rundir $tag.tcl] [string map [list @BODY@ $tag.body.tcl] {
if {[catch {source @BODY@} ring5_err]} {
    puts "RESULT error [list [lindex [split $ring5_err \n] 0]]"
}
quit -noprompt
}]
    set log [file join $rundir $tag.log]
    if {[catch {tool $rundir $log magic -dnull -noconsole -rcfile $rc $tag.tcl} err]} {
        # magic may exit non-zero after quit; only a missing log is fatal
        if {![file exists $log]} { return -code error "magic ($tag) did not run: [lindex [split $err \n] 0]" }
    }
    set res [dict create]
    foreach line [split [sim::slurp $log] \n] {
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
    foreach pat {*.mag *.ext *.res.ext *.sim *.nodes ring5_*.spice stage_*.spice lvs_report.* tb_*} {
        foreach f [glob -nocomplain -directory $rundir $pat] { file delete -force $f }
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
    set setup [kitfile {libs.tech netgen} _setup.tcl]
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
    set rep [file join $rundir lvs_report.txt]
    set js  [file join $rundir lvs_report.json]
    # netgen evaluates its arguments as one Tcl command: each {file cell} pair is a list;
    # the run's files are named relative to the run folder
    catch {tool $rundir [file join $rundir netgen.log] netgen -batch lvs \
               [list ring5_lvs.spice $top] [list $schematic $top] $setup lvs_report.txt -json} nerr
    if {![file exists $rep]} { return -code error "lvs: netgen wrote no report ($rundir/netgen.log)" }
    if {![file exists $js]}  { return -code error "lvs: netgen wrote no JSON report" }
    return [lvs_verdict [sim::slurp $rep] [sim::slurp $js] $rep $js]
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
# twice.  So each R+C subckt is assembled from two extractions of the same
# flattened cell: devices and resistors from extresist, capacitors (ground and
# coupling, each once) from the plain C extraction, attached to the root node
# of each net's resistor network.
# ring5_pex.spice holds two subckts, ring5 and stage (the benches instantiate
# both), each with the port order of cells/ring5/ring5.spice.
# Returns dict netlist F netlist_c F and per cell (ring5, stage) a dict
# {nR nC nX ports node_C_fF {node fF ...}} under key cells.
proc layout::pex {rundir} {
    variable schematic
    set sports [schematic_ports [sim::slurp $schematic]]
    set out "* ring5 parasitic netlist (R from magic extresist, C from magic C extraction)\n"
    append out "* generated by lib/layout.tcl layout::pex from the flattened layouts of ring5 and stage\n"
    set cout "* ring5 C-only extracted netlist (magic, cthresh 0), for comparison\n"
    set cells [dict create]
    foreach cell {ring5 stage} {
        if {![dict exists $sports $cell]} { return -code error "pex: no .subckt $cell in [file tail $schematic]" }
        set p [pex_cell $rundir $cell [dict get $sports $cell]]
        append out "\n" [dict get $p text]
        append cout "\n" [dict get $p ctext]
        dict unset p text
        dict unset p ctext
        dict set cells $cell $p
    }
    append out ".end\n"
    append cout ".end\n"
    set f [file join $rundir ring5_pex.spice]
    writefile $f $out
    set fco [file join $rundir ring5_pex_c.spice]
    writefile $fco $cout
    return [dict create netlist $f netlist_c $fco cells $cells]
}

# .subckt port lists of a schematic text: dict name -> ports
proc layout::schematic_ports {text} {
    set d [dict create]
    foreach l [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $l -> nm ports]} {
            dict set d $nm [regexp -all -inline {\S+} $ports]
        }
    }
    return $d
}

# Extract one cell (flattened) twice and assemble its R+C subckt text.
# The subckt is named after the cell; its ports must equal eports (in order).
proc layout::pex_cell {rundir cell eports} {
    set flat ${cell}_flat
    magic $rundir pex_$cell [string map [list @CELL@ $cell @FLAT@ $flat] {
load @CELL@
flatten @FLAT@
load @FLAT@
select top cell
# C only (all capacitors, no threshold)
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o @FLAT@_c.spice
# R network
extract do resistance
extract all
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o @FLAT@_rc.spice
puts "RESULT done 1"
}]
    set fc  [file join $rundir ${flat}_c.spice]
    set frc [file join $rundir ${flat}_rc.spice]
    foreach f [list $fc $frc] {
        if {![file exists $f]} { return -code error "pex: magic wrote no [file tail $f]" }
    }
    set c  [parse_spice [sim::slurp $fc]]
    set rc [parse_spice [sim::slurp $frc]]
    set ports [dict get $rc ports]
    if {[dict get $c ports] ne $ports} {
        return -code error "pex: $cell port lists differ between C and RC extraction"
    }
    if {$ports ne $eports} {
        return -code error "pex: $cell extracted ports '$ports' differ from schematic '$eports'"
    }
    # nodes present in the R network (R: 2 terminals, X: 4 MOS terminals)
    set rnodes [dict create]
    foreach l [dict get $rc R] { foreach t [lrange $l 1 2] { dict set rnodes $t 1 } }
    foreach l [dict get $rc X] { foreach t [lrange $l 1 4] { dict set rnodes $t 1 } }
    set out ".subckt $cell [join $ports { }]\n"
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
            if {![dict exists $rnodes $r] && [lsearch $ports $r] < 0} { lappend unmapped $o }
        }
        append out "C$nC $ra $rb $val\n"
        incr nC
    }
    append out ".ends $cell\n"
    if {[llength $unmapped]} {
        return -code error "pex: $cell capacitor nodes not found in R network: [lsort -unique $unmapped]"
    }
    set cout ".subckt $cell [join $ports { }]\n"
    foreach l [concat [dict get $c X] [dict get $c C]] { append cout "$l\n" }
    append cout ".ends $cell\n"
    # total extracted (wiring + coupling) capacitance of each signal port
    set nodec {}
    dict for {n v} [node_caps [dict get $c C]] {
        if {$n in $ports && $n ni {vdd vss vbn vbp}} { lappend nodec $n [format %.3f $v] }
    }
    return [dict create text $out ctext $cout nR $nR nC $nC nX [llength [dict get $rc X]] \
                nC_conly [llength [dict get $c C]] ports $ports node_C_fF $nodec]
}

# Sum of every capacitor on each node (fF), from C lines "Cn a b value".
proc layout::node_caps {clines} {
    set tot [dict create]
    foreach l $clines {
        lassign $l name a b val
        if {![regexp {^([0-9.eE+-]+)([fpa]?)$} $val -> v u]} {
            return -code error "pex: unreadable capacitor value '$val'"
        }
        set v [expr {$v * [dict get {f 1.0 p 1000.0 a 0.001 {} 1e15} $u]}]
        foreach n [list $a $b] {
            dict set tot $n [expr {([dict exists $tot $n] ? [dict get $tot $n] : 0.0) + $v}]
        }
    }
    return [dict create {*}[lsort -stride 2 -dictionary $tot]]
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

# Transient of a netlist holding subckts ring5 and stage, at max tuning
# (vbn=vdd, vbp=0) for a model section, supply and temperature:
#   ring X1 alone: frequency from 10 periods of p0 after 5 settling periods;
#   ring X2 (own supply) drives a chain of three `stage` instances; the delay
#   of the middle one (c1 -> c2, mean of both edges) shows that the stage
#   subckt loads and switches.
# ring_deck writes the deck tb_TAG/deck.spice and returns its path; ring_freqs runs
# decks (a value is "" when its measurement failed).
proc layout::ring_deck {rundir netlist tag {corner tt} {vdd 1.8} {temp 27}} {
    set pdk [pdk]
    set lib [file join $pdk libs.tech combined sky130.lib.spice]
    set deck [file join $rundir tb_$tag deck.spice]
    file mkdir [file dirname $deck]
    set vm [expr {$vdd / 2.0}]
    writefile $deck [string map [list @LIB@ $lib @NET@ $netlist @TAG@ $tag @C@ $corner @V@ $vdd @T@ $temp @VM@ $vm] {* ring5 @TAG@ transient, @C@, @T@ C, vdd=@V@, max tuning (vbn=vdd vbp=0)
.lib @LIB@ @C@
.include @NET@
.temp @T@
Vdd vdd 0 @V@
Vddc vddc 0 @V@
Vss vss 0 0
Vbn vbn 0 @V@
Vbp vbp 0 0
X1 p0 p1 p2 p3 p4 vbn vbp vdd vss ring5
X2 q0 q1 q2 q3 q4 vbn vbp vddc vss ring5
XC0 q0 c1 vbn vbp vddc vss stage
XC1 c1 c2 vbn vbp vddc vss stage
XC2 c2 c3 vbn vbp vddc vss stage
.ic v(p0)=0 v(p1)=@V@ v(p2)=0 v(p3)=@V@ v(p4)=0
.ic v(q0)=0 v(q1)=@V@ v(q2)=0 v(q3)=@V@ v(q4)=0
.control
set num_threads=1
tran 2p 40n
meas tran t1 when v(p0)=@VM@ rise=5
meas tran t2 when v(p0)=@VM@ rise=15
let f = 10/(t2-t1)
echo "RESULT freq $&f"
meas tran dr trig v(c1) val=@VM@ fall=5 targ v(c2) val=@VM@ rise=5
meas tran df trig v(c1) val=@VM@ rise=5 targ v(c2) val=@VM@ fall=5
let td = (dr+df)/2
echo "RESULT td $&td"
.endc
.end
}]
    return $deck
}

# Run ring_deck jobs {tag {netlist corner vdd temp} ...} in rundir, at most
# maxjobs ngspice processes at once (lib/sim.tcl).  Returns dict tag -> {freq_hz td_stage_s}.
proc layout::ring_freqs {rundir jobs {maxjobs 3}} {
    set decks {}
    foreach {tag spec} $jobs {
        lappend decks $tag [ring_deck $rundir [lindex $spec 0] $tag {*}[lrange $spec 1 end]]
    }
    set out [sim::run $decks $maxjobs]
    set res [dict create]
    dict for {tag r} $out {
        set got [dict get $r results]
        dict set res $tag [dict create \
            freq_hz    [expr {[dict exists $got freq] ? [dict get $got freq] : ""}] \
            td_stage_s [expr {[dict exists $got td] ? [dict get $got td] : ""}]]
    }
    return $res
}

# One deck, run now.  Returns dict freq_hz td_stage_s.
proc layout::ring_freq {rundir netlist tag {corner tt} {vdd 1.8} {temp 27}} {
    return [dict get [ring_freqs $rundir [list $tag [list $netlist $corner $vdd $temp]] 1] $tag]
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
