# lib/layout.tcl -- physical sign-off of any block (tclsh): build, DRC, LVS, extraction,
# KLayout's DRC deck, a picture.  The block is the first argument of every proc; what is
# particular to a block lives in its folder cells/<block>/ (a new block needs a folder, not
# an edit here).
#
#   source lib/layout.tcl
#   layout::blocks                           -> blocks that have a cells/<b>/layout.tcl (sorted)
#   layout::build  BLOCK RUNDIR              -> dict width_um height_um area_um2 (top cell)
#                                               cells {CELL {width_um W height_um H} ...} (pex cells)
#   layout::drc    BLOCK RUNDIR              -> dict count N why {{rule n} ...} style drc(full)
#                                               (the rule style read back from Magic's output;
#                                               any other, or none, is an error)
#   layout::lvs    BLOCK RUNDIR              -> dict pass 0|1 reason TEXT report F json F
#   layout::lvs_extract BLOCK RUNDIR         -> RUNDIR/BLOCK_lvs.spice (the layout netlist LVS reads)
#   layout::netgen BLOCK RUNDIR LAY SCH      -> as lvs, on the given layout and schematic netlists
#   layout::pex    BLOCK RUNDIR              -> dict netlist F netlist_c F cells {CELL {nR nC nX
#                                               nC_conly ports node_C_fF labels} ...}
#                                               (BLOCK_pex.spice holds every pex cell's subckt;
#                                               a line of Magic's netlists it does not understand
#                                               is an error: layout::parse_spice)
#   layout::klayout_drc BLOCK RUNDIR         -> items in the report of KLayout's <kit>_mr.drc
#                                               (second opinion), or a one-line reason: "no deck",
#                                               "klayout is not on PATH", "klayout killed by ...",
#                                               "no report", "klayout exited N", "unreadable
#                                               report": not a count, so every caller fails it (a
#                                               spec row judges it "not a number"; signoff.tcl
#                                               exits 1)
#   layout::gds    BLOCK RUNDIR              -> RUNDIR/BLOCK.gds (Magic's GDS of the top cell)
#   layout::png    BLOCK RUNDIR PNGFILE ?W H? -> dict png F width W height H pixels N
#                                               (KLayout picture of the top cell, kit layer colours)
# build comes first: the others read the cells it saved in RUNDIR (and RUNDIR/layout_block.txt,
# what build learnt of the block: pex_cells, quiet_ports, whether it labels nodes).
#
# ---- The contract a block's layout generator follows: cells/<block>/layout.tcl ----
# Magic Tcl, sourced inside magic (batch, the kit's magicrc, working folder = the run folder).
# Sourcing it only defines things: it draws nothing (layout::build checks that no cell appears).
# It defines namespace <block>lay with
#   proc <block>lay::build       draws every cell of the block; the top cell is named <block>;
#                                saves nothing.
#   proc <block>lay::save_all    saves every cell build drew, then `writeall force` (the kit
#                                generator's device cells are only written that way).
#   variable <block>lay::pex_cells  the subcircuits the extracted netlist holds, in order (ring5:
#                                {ring5 stage}; core: {core}).  Each is a .subckt of the schematic
#                                with the same ports in the same order, and is extracted FLATTENED
#                                (hierarchical C extraction writes spurious FLOATING caps).
#   variable <block>lay::quiet_ports  (optional) the ports that are not signals (supplies, biases):
#                                no node_C_fF figure.  Default {vdd vss vbn vbp}.
#   proc <block>lay::pex_labels {cell flatcell}  (optional) called by layout::pex inside magic
#                                right after `flatten`, with flatcell loaded, BEFORE extraction,
#                                so a block can label internal nodes (`label NAME c LAYER` at a
#                                point on the net).  It runs in a fresh magic session of its own
#                                (layout.tcl sourced, build NOT run there, `snap internal` set): it
#                                finds its places from the saved cell `cell` (e.g. its instances)
#                                or from geometry procs of its own.  Each label it adds must name a
#                                node of both extracted netlists, in the R+C one the root of its
#                                net's resistor network (checked: else layout::pex fails).  Label
#                                only nets that nothing names yet: a port keeps its port name, and
#                                a net that carries a subcell's port label (flatten copies it as
#                                <instance>.<port>) keeps that name.
# A generator draws the block and nothing else: it has no switch for a planted fault.  A test
# plants one in a COPY of the block's folders (tests/faultcase.tcl: a text patch of the copied
# generator or schematic, layout::cells pointed at the copy, or an edit of the built cells).
# The schematic is cells/<block>/<block>.spice with a .subckt <block>; its .include lines are
# expanded (sim::expand) into RUNDIR/<block>_sch.spice, the only schematic Netgen reads.
#
# Magic, Netgen, KLayout and Python run in batch inside RUNDIR; everything they write stays
# there (the PNG also at the path given).  Every tool is started with an argument list
# (layout::tool: env -C RUNDIR, no shell), so a run folder's name is data whatever it holds;
# the files of a run are named to the tools relative to RUNDIR.  The kit is sim::kit
# ($PDK_ROOT/$PDK); its set-up files are named after the kit's folder (<kit>.magicrc,
# <kit>_setup.tcl, <kit>_mr.drc, <kit>.lyp).  Every proc raises a one-line error message when
# a tool cannot be run or a block breaks the contract (klayout_drc returns its reason instead).
# The tools fail closed, their exit status is read (layout::toolrun), never only their output:
# a tool not on PATH is an error ("magic is not on PATH"); every Magic run (layout::magic)
# fails on a non-zero exit, a crash (killed by a signal), an error in its script, or a log
# without the end marker its wrapper prints after the script ran through; Netgen exits 0 on a
# failed comparison (its report and JSON give the verdict), so its non-zero exit or crash is a
# failed LVS (pass 0, the reason says how it ended); KLayout's exit, crash, missing or
# unfinished report give klayout_drc's reasons above.

source [file join [file dirname [file normalize [info script]]] sim.tcl]

namespace eval layout {
    variable libdir [file dirname [file normalize [info script]]]
    variable repo   [file dirname $libdir]
    # where blocks live: cells/<block>/ (a test may point it at blocks of its own)
    variable cells  [file join $repo cells]
    # ports that are not signals unless the block says otherwise (<block>lay::quiet_ports)
    variable quiet_default {vdd vss vbn vbp}
    # the Python that runs lib/layout_png.py: a command prefix; empty = $PYTHON_EXE, else python3
    variable python {}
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

# ---- blocks

# The blocks that have a layout generator, cells/<b>/layout.tcl, sorted.
proc layout::blocks {} {
    variable cells
    set bs {}
    foreach d [glob -nocomplain -type d -directory $cells *] {
        set b [file tail $d]
        if {[regexp {^[A-Za-z][A-Za-z0-9_]*$} $b] && [file isfile [file join $d layout.tcl]]} { lappend bs $b }
    }
    return [lsort $bs]
}

# A block's file as the user knows it: cells/<block>/<name> (the full path when the blocks
# are not the repository's).
proc layout::shown {block name} {
    variable cells
    variable repo
    if {[file normalize $cells] eq [file join $repo cells]} { return [file join cells $block $name] }
    return [file join $cells $block $name]
}

# The layout generator of block: a one-line error naming the blocks that have one when it
# has none.  A block name is a word (it names a namespace and the run's files).
proc layout::block_file {block} {
    variable cells
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $block]} {
        return -code error "no block '$block' (a block name is a letter, then letters, digits, _)"
    }
    set f [file join $cells $block layout.tcl]
    if {![file isfile $f]} {
        set bs [blocks]
        return -code error "no block '$block': no [shown $block layout.tcl] (blocks with a layout.tcl: [expr {[llength $bs] ? [join $bs {, }] : {none}}])"
    }
    return $f
}

# The block's schematic with its .include lines expanded, written to RUNDIR/<block>_sch.spice
# (the only copy a tool reads).  Returns dict file F ports {subckt -> ports}.
proc layout::schematic_copy {block rundir} {
    variable cells
    set src [file join $cells $block $block.spice]
    if {![file isfile $src]} { return -code error "block $block has no schematic [shown $block $block.spice]" }
    set text [sim::expand $src]
    set ports [schematic_ports $text]
    if {![dict exists $ports $block]} { return -code error "[shown $block $block.spice] has no .subckt $block" }
    set f [file join $rundir ${block}_sch.spice]
    writefile $f $text
    return [dict create file $f ports $ports]
}

# What build learnt of the block (RUNDIR/layout_block.txt); an error when RUNDIR holds no
# build of this block.
proc layout::built {block rundir what} {
    set f [file join $rundir layout_block.txt]
    if {![file isfile $f] || ![file isfile [file join $rundir $block.mag]]} {
        return -code error "$what: no layout of $block built in $rundir (layout::build first)"
    }
    set info [string trim [sim::slurp $f]]
    if {[catch {dict get $info block} b] || $b ne $block} {
        return -code error "$what: $rundir holds a build of '[expr {[catch {dict get $info block} x] ? {?} : $x}]', not of $block"
    }
    return $info
}

# ---- tools

# The file a program name starts: prog itself when it holds a "/" (relative to dir), else the
# first executable file of that name in a folder of $PATH; "" when there is none.  (Not Tcl's
# auto_execok: it caches its answers, and a test may change PATH.)
proc layout::onpath {prog {dir .}} {
    if {[string first / $prog] >= 0} {
        set f [file join $dir $prog]
        if {[file isfile $f] && [file executable $f]} { return $f }
        return ""
    }
    if {![info exists ::env(PATH)]} { return "" }
    foreach d [split $::env(PATH) :] {
        if {$d eq ""} { set d $dir }
        set f [file join $d $prog]
        if {[file isfile $f] && [file executable $f]} { return $f }
    }
    return ""
}

# Start a tool in dir with the argument list args, no shell: stdin /dev/null, stdout and
# stderr to log, HOME an empty folder of the run (no dot-file of the user's is read or
# written).  Returns the tool's output as exec does; raises exec's error on a non-zero exit
# or a crash, and "PROG is not on PATH" (errorcode LAYOUT NOTOOL PROG) when there is no
# such program (checked before anything runs; the log is then not written).
proc layout::tool {dir log args} {
    set dir [file normalize $dir]
    set log [file normalize $log]
    # exec would take a word starting with < > | 2> or a last "&" as a redirection
    foreach a $args {
        if {[regexp {^([<>|]|2>)} $a] || $a eq "&"} { return -code error "tool: unsafe argument '$a'" }
    }
    set prog [lindex $args 0]
    if {[onpath $prog $dir] eq ""} {
        return -code error -errorcode [list LAYOUT NOTOOL $prog] \
            "[expr {[string first / $prog] >= 0 ? "$prog is not an executable file" : "$prog is not on PATH"}]"
    }
    set home [file join $dir .home]
    file mkdir $home
    return [exec env -C $dir HOME=$home {*}$args < /dev/null >& $log]
}

# Run a tool as layout::tool does and say how it ended: "" when it exited 0, else one line:
# "PROG is not on PATH", "PROG exited N", "PROG killed by SIGNAME (what)" or exec's message.
proc layout::toolrun {dir log args} {
    if {![catch {tool $dir $log {*}$args} err opts]} { return "" }
    set prog [file tail [lindex $args 0]]
    set ec [dict get $opts -errorcode]
    switch -- [lindex $ec 0] {
        LAYOUT      { return $err }
        CHILDSTATUS { return "$prog exited [lindex $ec 2]" }
        CHILDKILLED { return "$prog killed by [lindex $ec 2] ([lindex $ec 3])" }
        default     { return "$prog did not run: [lindex [split $err \n] 0]" }
    }
}

proc layout::writefile {f text} {
    set fh [open $f w]
    puts -nonewline $fh $text
    close $fh
}

# Run a magic batch job in rundir.  body is Magic Tcl; it reports results with
# lines "RESULT key value".  Returns a dict of those results (repeated keys are
# collected into a list under that key).  An error in body is one line.
# Magic fails closed: the wrapper prints the end marker "RESULT udon_end 1" only after body
# ran through without an error, and a run fails (one line) when magic is not on PATH, exits
# non-zero (measured on magic 8.3 here: a clean batch run ending in `quit -noprompt` exits 0),
# is killed (a crash), or its log lacks the end marker (it stopped or quit before the end).
proc layout::magic {rundir tag body} {
    set rc [kitfile {libs.tech magic} .magicrc]
    writefile [file join $rundir $tag.body.tcl] $body
    writefile [file join $rundir $tag.tcl] [string map [list @BODY@ $tag.body.tcl] {
if {[catch {source @BODY@} udon_err]} {
    puts "RESULT error [list [lindex [split $udon_err \n] 0]]"
} else {
    puts "RESULT udon_end 1"
}
quit -noprompt
}]
    set log [file join $rundir $tag.log]
    file delete -force $log
    set how [toolrun $rundir $log magic -dnull -noconsole -rcfile $rc $tag.tcl]
    if {![file exists $log]} { return -code error "magic ($tag) did not run: $how" }
    set res [dict create]
    foreach line [split [sim::slurp $log] \n] {
        if {[regexp {^RESULT (\S+) ?(.*)$} $line -> k v]} {
            dict lappend res $k $v
        }
    }
    if {[dict exists $res error]} {
        # the body printed [list message]
        set e [lindex [dict get $res error] 0]
        if {[string is list $e] && [llength $e] == 1} { set e [lindex $e 0] }
        return -code error "magic ($tag): $e (see $log)"
    }
    if {$how ne ""} { return -code error "magic ($tag): $how (see $log)" }
    if {![dict exists $res udon_end]} {
        return -code error "magic ($tag): no end marker 'RESULT udon_end' in its log: it stopped before the end of its script (see $log)"
    }
    dict unset res udon_end
    return $res
}

# The value of RESULT key of a magic run (layout::magic's dict): an error naming the run when
# the run printed none.
proc layout::result {r key tag} {
    if {![dict exists $r $key]} { return -code error "magic ($tag) printed no 'RESULT $key' (see $tag.log)" }
    return [dict get $r $key]
}

# A run folder is ours: never the repository's top folder or one of its source folders
# (clean deletes the layout files it finds there).
proc layout::clean {rundir} {
    variable repo
    set rundir [file normalize $rundir]
    foreach d [list {} cells lib tests labs spec docs hdl .git .ci] {
        set src [file normalize [file join $repo $d]]
        if {$rundir eq $src || ($d ne "" && [string first $src/ $rundir/] == 0)} {
            return -code error "run folder $rundir is a source folder of the repository (use build/...)"
        }
    }
    file mkdir $rundir
    foreach pat {*.mag *.ext *.sim *.nodes *.gds *_lvs.spice *_sch.spice *_pex.spice *_pex_c.spice
                 *_flat_c.spice *_flat_rc.spice lvs_report.* klayout_drc.xml layout_block.txt} {
        foreach f [glob -nocomplain -directory $rundir $pat] { file delete -force $f }
    }
}

# ---- (a) build

# Build block in rundir (cleaned first) from the generator cells/<block>/layout.tcl (under
# layout::cells).  Checks the contract: namespace, build, save_all, pex_cells; nothing drawn at
# source time; the top cell and every pex cell drawn and not empty.
proc layout::build {block rundir} {
    set script [block_file $block]
    set rundir [file normalize $rundir]
    set ns ${block}lay
    clean $rundir
    set body [string map [list @B@ $block @NS@ $ns @SCRIPT@ [list $script] \
                                 @NAME@ [list [shown $block layout.tcl]] @QUIET@ [list $::layout::quiet_default]] {
set udon_name @NAME@
set udon_cells0 [lsort [cellname list allcells]]
source @SCRIPT@
if {![namespace exists ::@NS@]} { error "$udon_name defines no namespace @NS@" }
foreach udon_p {build save_all} {
    if {[info procs ::@NS@::$udon_p] eq ""} { error "$udon_name defines no proc @NS@::$udon_p" }
}
if {![info exists ::@NS@::pex_cells] || [llength $::@NS@::pex_cells] == 0} {
    error "$udon_name defines no variable @NS@::pex_cells (the subcircuits to extract)"
}
if {[lsort [cellname list allcells]] ne $udon_cells0} {
    error "$udon_name drew when sourced (cells [lsort [cellname list allcells]]); it may only define things"
}
@NS@::build
set udon_want [lsort -unique [concat @B@ $::@NS@::pex_cells]]
foreach udon_c $udon_want {
    if {[lsearch -exact [cellname list allcells] $udon_c] < 0} { error "@NS@::build drew no cell $udon_c" }
}
@NS@::save_all
foreach udon_c $udon_want {
    load $udon_c
    select top cell
    set udon_bb [box values]
    box values -10000000 -10000000 10000000 10000000
    select clear
    select area
    set udon_what [what -list]
    select clear
    if {[llength [lindex $udon_what 0]] + [llength [lindex $udon_what 1]] + [llength [lindex $udon_what 2]] == 0} {
        error "@NS@::build left cell $udon_c empty"
    }
    puts "RESULT bbox $udon_c $udon_bb"
}
puts "RESULT pex_cells $::@NS@::pex_cells"
puts "RESULT quiet [expr {[info exists ::@NS@::quiet_ports] ? $::@NS@::quiet_ports : @QUIET@}]"
puts "RESULT labels [expr {[info procs ::@NS@::pex_labels] ne {}}]"
}]
    set r [magic $rundir build $body]
    foreach k {bbox pex_cells quiet labels} { result $r $k build }
    foreach c [concat $block [lindex [dict get $r pex_cells] 0]] {
        if {![file exists [file join $rundir $c.mag]]} { return -code error "build: ${ns}::save_all wrote no $c.mag in $rundir" }
    }
    # internal units are 5 nm (magscale 1 2)
    set bb [dict create]
    foreach b [dict get $r bbox] {
        lassign $b c x1 y1 x2 y2
        dict set bb $c [dict create width_um [expr {($x2 - $x1) * 0.005}] height_um [expr {($y2 - $y1) * 0.005}]]
    }
    set pexc [lindex [dict get $r pex_cells] 0]
    writefile [file join $rundir layout_block.txt] \
        "[list block $block pex_cells $pexc quiet_ports [lindex [dict get $r quiet] 0] pex_labels [lindex [dict get $r labels] 0]]\n"
    set w [dict get $bb $block width_um]
    set h [dict get $bb $block height_um]
    set cells [dict create]
    foreach c $pexc { dict set cells $c [dict get $bb $c] }
    return [dict create width_um $w height_um $h area_um2 [expr {$w * $h}] cells $cells]
}

# ---- (b) DRC

# Full DRC of the block's top cell (whole hierarchy).  count must be 0.
# The rule style is read back from Magic, not assumed: every style Magic announced in drc.log
# before the count ('DRC style is now "..."', printed each time a style is set, the same one
# too: measured, Magic 8.3) and the style it names
# after the count (`drc list style`) must all be drc(full), and at least one announcement must
# be there; else an error.  It matters: the kit's tech file puts the n-well tap rule (nwell.4)
# and the latch-up rules (LU.2, LU.3) in its (full) variant only, and Magic starts in drc(fast),
# its first style, so a script that sets no style, or another one, checks fewer rules and still
# counts 0; a style set back to drc(full) after `drc check` keeps the fast check's count.
proc layout::drc {block rundir} {
    built $block $rundir drc
    set r [magic $rundir drc [string map [list @B@ $block] {
load @B@
select top cell
drc style drc(full)
drc check
drc catchup
puts "RESULT count [drc list count total]"
puts "RESULT style [list [drc list style]]"
foreach {why boxes} [drc listall why] {
    puts "RESULT why [list [list $why [llength $boxes]]]"
}
}]]
    set n [lindex [result $r count drc] 0]
    if {![string is integer -strict $n] || $n < 0} { return -code error "drc: unreadable count '$n' (see drc.log)" }
    set after [lindex [result $r style drc] 0 0]
    set log "\n[sim::slurp [file join $rundir drc.log]]"
    set said [lmap {- s} [regexp -all -inline {\nDRC style is now "([^"\n]*)"} [string range $log 0 [string first "\nRESULT count " $log]]] {set s}]
    if {![llength $said] || [lsort -unique $said] ne "drc(full)" || $after ne "drc(full)"} {
        return -code error "drc: Magic checked with rule style [expr {[llength $said] ? "'[join $said {' then '}]'" : "(none announced)"}], '$after' after the count, not drc(full) throughout (see drc.log)"
    }
    set why {}
    if {[dict exists $r why]} {
        foreach w [dict get $r why] { lappend why [lindex $w 0] }
    }
    return [dict create count $n why $why style $after]
}

# ---- (c) LVS

# json reader (tcllib)
proc layout::json2dict {text} {
    if {[catch {package require json}]} { return -code error "lvs: tcllib json package not available" }
    return [::json::json2dict $text]
}

# LVS of the block's layout vs cells/<block>/<block>.spice (subckt <block>, .include lines
# expanded into the run folder).  PASS only on a unique match, no property errors, no bad
# nets/elements, equal pins, and the top cell's ports in the same ORDER in the layout's
# extraction and the schematic's .subckt line (netgen pairs top-level pins by name); both the
# report and the JSON are read because netgen exits 0 on a failed comparison.  A report or a
# JSON netgen did not write, or one that cannot be read, fails (pass 0, the reason says so).
proc layout::lvs {block rundir} {
    set rundir [file normalize $rundir]
    built $block $rundir lvs
    set sch [schematic_copy $block $rundir]
    set lay [lvs_extract $block $rundir]
    return [netgen $block $rundir $lay [dict get $sch file]]
}

# Magic's hierarchical extraction of the block's top cell for LVS: RUNDIR/<block>_lvs.spice.
proc layout::lvs_extract {block rundir} {
    set rundir [file normalize $rundir]
    built $block $rundir lvs
    file delete -force [file join $rundir ${block}_lvs.spice]
    magic $rundir lvs_extract [string map [list @B@ $block] {
load @B@
select top cell
extract all
ext2spice lvs
ext2spice -o @B@_lvs.spice
puts "RESULT done 1"
}]
    set lay [file join $rundir ${block}_lvs.spice]
    if {![file exists $lay]} { return -code error "lvs: extraction wrote no ${block}_lvs.spice" }
    return $lay
}

# Netgen's comparison of the layout netlist lay with the schematic netlist sch (files in or
# under rundir; subckt <block> in both), the kit's setup file, and the verdict: dict pass reason
# report json.  layout::lvs runs it on the block's own files; a test may run it on copies.
proc layout::netgen {block rundir lay sch} {
    set rundir [file normalize $rundir]
    set setup [kitfile {libs.tech netgen} _setup.tcl]
    set rep [file join $rundir lvs_report.txt]
    set js  [file join $rundir lvs_report.json]
    file delete -force $rep $js
    # netgen evaluates its arguments as one Tcl command: each {file cell} pair is a list;
    # the run's files are named relative to the run folder
    set rel [lmap f [list $lay $sch] {
        set f [file normalize $f]
        expr {[string first $rundir/ $f] == 0 ? [string range $f [string length $rundir/] end] : $f}
    }]
    # netgen exits 0 on a failed comparison (the verdict reads the report and the JSON); a
    # non-zero exit or a crash fails whatever they say, no netgen on PATH is an error
    set how [toolrun $rundir [file join $rundir netgen.log] netgen -batch lvs \
                 [list [lindex $rel 0] $block] [list [lindex $rel 1] $block] \
                 $setup lvs_report.txt -json]
    if {[string match "* is not on PATH" $how]} { return -code error "lvs: $how" }
    set rtext [expr {[file exists $rep] ? [sim::slurp $rep] : ""}]
    set jtext [expr {[file exists $js] ? [sim::slurp $js] : ""}]
    set lports [subckt_ports [expr {[file exists $lay] ? [sim::slurp $lay] : ""}] $block]
    set sports [subckt_ports [expr {[file exists $sch] ? [sim::slurp $sch] : ""}] $block]
    set v [lvs_verdict $block $rtext $jtext $lports $sports $rep $js]
    if {$how ne ""} {
        set why "$how (see netgen.log)"
        if {![dict get $v pass]} { append why "; [dict get $v reason]" }
        dict set v pass 0
        dict set v reason $why
    }
    return $v
}

# The port list of .subckt cell in a netlist text (layout::schematic_ports), or {} when the
# text has no such .subckt.
proc layout::subckt_ports {text cell} {
    set d [schematic_ports $text]
    return [expr {[dict exists $d $cell] ? [dict get $d $cell] : {}}]
}

# Verdict on top cell top from report text, JSON text and the top cell's port lists of the
# layout's extraction (lports) and of the schematic (sports), in order (separate so it can be
# unit-tested).  An empty report or JSON text is one that netgen did not write: a failure.
proc layout::lvs_verdict {top rtext jtext lports sports {rep ""} {js ""}} {
    set problems {}
    # --- the top cell's ports in order (netgen pairs them by name)
    if {![llength $lports] || ![llength $sports]} {
        lappend problems "no port list of $top in the [expr {![llength $lports] ? "layout's extraction" : "schematic"}]"
    } elseif {$lports ne $sports} {
        lappend problems "top cell $top ports differ in order: layout ([join $lports { }]) vs schematic ([join $sports { }])"
    }
    # --- report text
    if {[string trim $rtext] eq ""} {
        lappend problems "no report from netgen"
    } elseif {![regexp {Final result:\s*Circuits match uniquely\.} $rtext]} {
        if {[regexp {Final result:\s*([^\n]*\n?[^\n]*)} $rtext -> fr]} {
            lappend problems "netgen final result: [string trim [regsub -all {\s+} $fr { }]]"
        } else {
            lappend problems "no 'Circuits match uniquely' in report: it has no 'Final result:' line (cut short?)"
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
    if {[string trim $jtext] eq ""} {
        lappend problems "no JSON from netgen"
        set jd {}
    } elseif {[catch {json2dict $jtext} jd]} {
        lappend problems "unreadable JSON: $jd"
        set jd {}
    }
    set seen_top 0
    set npins 0
    if {[catch {llength $jd}]} {
        lappend problems "unreadable JSON: not a list of cells"
        set jd {}
    }
    foreach cell $jd {
        # netgen writes a list of objects; anything else (a number, a string) names no cell
        if {[catch {dict exists $cell name} has] || !$has} { continue }
        # an entry of the wrong shape (a field not a list) is unreadable, never skipped
        if {[catch {
            set nm [dict get $cell name]
            set cname [lindex $nm 0]
            if {$cname eq $top} {
                set seen_top 1
                # the top cell's entry says what was compared: without these it proves nothing
                foreach key {pins devices nets} {
                    if {![dict exists $cell $key]} { lappend problems "JSON entry $top has no '$key'" }
                }
            }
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
        } e]} { lappend problems "unreadable JSON entry [expr {[catch {lindex [dict get $cell name] 0} c] ? {?} : $c}]: [lindex [split $e \n] 0]" }
    }
    if {!$seen_top} { lappend problems "JSON has no entry for $top" }
    if {[llength $problems] == 0} {
        return [dict create pass 1 reason "unique match, no property errors, pins equal ($npins), ports in the same order" report $rep json $js]
    }
    return [dict create pass 0 reason [join $problems {; }] report $rep json $js]
}

# ---- (d) extraction

# Parasitic extraction.  Magic's extresist folds every coupling capacitor
# into the substrate capacitance of both nodes while ext2spice still writes
# the coupling capacitor (magic issue #550), i.e. capacitance is counted
# twice.  So each R+C subckt is assembled from two extractions of the same
# flattened cell: devices and resistors from extresist, capacitors (ground and
# coupling, each once) from the plain C extraction, attached to the root node
# of each net's resistor network.
# The resistances are held against a known answer by tests/test_layout_block.tcl (its section 4,
# tests/pexres.tcl): the test block rwire's straight wires of li, poly and metal1-4, extracted by
# this proc, read by ngspice, give the kit's sheet resistance (its Magic tech file, the extract
# style Magic uses) times their squares, within 1 %; its section 5 holds every block's R+C
# netlist to the resistors Magic's ext2spice wrote.  Contacts and the blocks' own nets are not
# held against a known answer of their own (cells/core/README.md, "Extracted resistances").
# <block>_pex.spice holds one subckt per cell of <block>lay::pex_cells, in that order (ring5:
# ring5 and stage, the benches instantiate both), each with the port order of the schematic.
# Returns dict netlist F netlist_c F and per cell a dict
# {nR nC nX nC_conly ports node_C_fF {node fF ...} labels {...}} under key cells.
proc layout::pex {block rundir} {
    set rundir [file normalize $rundir]
    set info [built $block $rundir pex]
    set pexcells [dict get $info pex_cells]
    set sports [dict get [schematic_copy $block $rundir] ports]
    set names [expr {[llength $pexcells] > 1 ? "[join [lrange $pexcells 0 end-1] {, }] and [lindex $pexcells end]" : $pexcells}]
    set out "* $block parasitic netlist (R from magic extresist, C from magic C extraction)\n"
    append out "* generated by lib/layout.tcl layout::pex from the flattened layouts of $names\n"
    set cout "* $block C-only extracted netlist (magic, cthresh 0), for comparison\n"
    set cells [dict create]
    foreach cell $pexcells {
        if {![dict exists $sports $cell]} { return -code error "pex: no .subckt $cell in [shown $block $block.spice]" }
        set p [pex_cell $block $rundir $cell [dict get $sports $cell] $info]
        append out "\n" [dict get $p text]
        append cout "\n" [dict get $p ctext]
        dict unset p text
        dict unset p ctext
        dict set cells $cell $p
    }
    append out ".end\n"
    append cout ".end\n"
    set f [file join $rundir ${block}_pex.spice]
    writefile $f $out
    set fco [file join $rundir ${block}_pex_c.spice]
    writefile $fco $cout
    return [dict create netlist $f netlist_c $fco cells $cells]
}

# .subckt port lists of a netlist text (continuation "+" lines joined): dict name -> ports
proc layout::schematic_ports {text} {
    set d [dict create]
    foreach l [split [regsub -all {\n\+} $text " "] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $l -> nm ports]} {
            dict set d $nm [regexp -all -inline {\S+} $ports]
        }
    }
    return $d
}

# Extract one cell (flattened) twice and assemble its R+C subckt text.
# The subckt is named after the cell; its ports must equal eports (in order).
# info: what build learnt of the block (pex_labels 1: the block's pex_labels runs first,
# and every label it adds must be a node of both netlists).
proc layout::pex_cell {block rundir cell eports info} {
    set flat ${cell}_flat
    set ns ${block}lay
    set labelling ""
    if {[dict get $info pex_labels]} {
        set labelling [string map [list @NS@ $ns @SCRIPT@ [list [block_file $block]] @CELL@ $cell @FLAT@ $flat] {
source @SCRIPT@
snap internal
proc udon_labels {} {
    box values -10000000 -10000000 10000000 10000000
    select clear
    select area
    set l [lindex [what -list] 1]
    select clear
    return [lsort -unique [lmap x $l {lindex $x 0}]]
}
set udon_l0 [udon_labels]
@NS@::pex_labels @CELL@ @FLAT@
load @FLAT@
set udon_new {}
foreach udon_x [udon_labels] { if {$udon_x ni $udon_l0} { lappend udon_new $udon_x } }
puts "RESULT labels $udon_new"
select top cell
}]
    }
    set r [magic $rundir pex_$cell [string map [list @CELL@ $cell @FLAT@ $flat @LABELS@ $labelling] {
load @CELL@
flatten @FLAT@
load @FLAT@
select top cell
@LABELS@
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
}]]
    set labels [expr {[dict exists $r labels] ? [lindex [dict get $r labels] 0] : {}}]
    set fc  [file join $rundir ${flat}_c.spice]
    set frc [file join $rundir ${flat}_rc.spice]
    foreach f [list $fc $frc] {
        if {![file exists $f]} { return -code error "pex: magic wrote no [file tail $f]" }
    }
    set c  [parse_spice [sim::slurp $fc] [file tail $fc]]
    set rc [parse_spice [sim::slurp $frc] [file tail $frc]]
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
    set cnodes [dict create]
    foreach l [dict get $c C] {
        lassign $l name a b val
        set ra [rootnode $a $rnodes]
        set rb [rootnode $b $rnodes]
        foreach {o r} [list $a $ra $b $rb] {
            if {![dict exists $rnodes $r] && [lsearch $ports $r] < 0} { lappend unmapped $o }
            dict set cnodes $o 1
        }
        append out "C$nC $ra $rb $val\n"
        incr nC
    }
    append out ".ends $cell\n"
    if {[llength $unmapped]} {
        return -code error "pex: $cell capacitor nodes not found in R network: [lsort -unique $unmapped]"
    }
    # every label the block placed names a node of both netlists: in the R+C one, the root of
    # its net's resistor network (the node its capacitors are attached to)
    foreach l [dict get $c X] { foreach t [lrange $l 1 4] { dict set cnodes $t 1 } }
    foreach lab $labels {
        if {![dict exists $rnodes $lab] || ![dict exists $cnodes $lab]} {
            return -code error "pex: label '$lab' placed by ${ns}::pex_labels names no node of the extracted $cell (its net is a port or carries another label, e.g. a subcell port label flatten copied as <instance>.<port>, or it lies on no net)"
        }
    }
    set cout ".subckt $cell [join $ports { }]\n"
    foreach l [concat [dict get $c X] [dict get $c C]] { append cout "$l\n" }
    append cout ".ends $cell\n"
    # total extracted (wiring + coupling) capacitance of each signal port
    set quiet [dict get $info quiet_ports]
    set nodec {}
    dict for {n v} [node_caps [dict get $c C]] {
        if {$n in $ports && $n ni $quiet} { lappend nodec $n [format %.3f $v] }
    }
    return [dict create text $out ctext $cout nR $nR nC $nC nX [llength [dict get $rc X]] \
                nC_conly [llength [dict get $c C]] ports $ports node_C_fF $nodec labels $labels]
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

# parse the single flat subckt of an ext2spice file (name: the file, for the messages): ports
# and X/R/C lines.  Every line must be understood: a comment (*), a blank, .subckt (its port
# list possibly continued on "+" lines), .ends, .end, or an X (name, a node, a model at least),
# R or C (name, two nodes, value) line; anything else (another element, a control line, a "+"
# with no element or .subckt line before it) is an error naming the file, line number and line.
# What Magic's ext2spice writes here (ring5 and core built by lib/signoff.tcl, read): the
# "* NGSPICE file created from" comment, blanks, .subckt with "+" continuations, X, R and C
# lines, .ends.
proc layout::parse_spice {text {name "extracted netlist"}} {
    set lines {}
    set n 0
    foreach l [split $text \n] {
        incr n
        if {[string match +* $l]} {
            if {![llength $lines] || [regexp {^\s*(\*|$)} [lindex $lines end 1]]} { return -code error "pex: $name line $n: a continuation with no line before it: '[string range $l 0 79]'" }
            lset lines end 1 "[lindex $lines end 1] [string range $l 1 end]"
        } else {
            lappend lines [list $n $l]
        }
    }
    set d [dict create ports {} X {} R {} C {}]
    foreach nl $lines {
        lassign $nl n l
        set l [string trim $l]
        set nw [llength [regexp -all -inline {\S+} $l]]
        if {$l eq "" || [string match {\**} $l]} {
            continue
        } elseif {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> nm ports]} {
            # a port list continued on "+" lines: one blank between ports, whatever the wrap
            dict set d ports [join [regexp -all -inline {\S+} $ports] " "]
        } elseif {[regexp -nocase {^\.ends?(\s|$)} $l]} {
            continue
        } elseif {[regexp {^[Xx]} $l] && $nw >= 3} {
            dict lappend d X $l
        } elseif {[regexp {^[Rr]} $l] && $nw >= 4} {
            dict lappend d R $l
        } elseif {[regexp {^[Cc]} $l] && $nw >= 4} {
            dict lappend d C $l
        } else {
            return -code error "pex: $name line $n not understood: '[string range $l 0 79]'"
        }
    }
    return $d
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

# ---- (e) GDS, KLayout's DRC deck, picture

# Magic's GDS of the block's top cell (whole hierarchy): RUNDIR/<block>.gds.
proc layout::gds {block rundir} {
    set rundir [file normalize $rundir]
    built $block $rundir gds
    magic $rundir gds [string map [list @B@ $block] {
load @B@
select top cell
gds write @B@.gds
puts "RESULT done 1"
}]
    set gds [file join $rundir $block.gds]
    if {![file isfile $gds]} { return -code error "gds: magic wrote no $block.gds" }
    return $gds
}

# KLayout's DRC deck of the kit (<kit>_mr.drc) on the block's GDS: number of items in its
# report, else a one-line reason that is not a count (every caller fails it): "no deck",
# "klayout is not on PATH", "klayout killed by SIG... (...)", "no report" (none written,
# whatever the exit), "klayout exited N" (a report written but KLayout failed: the deck
# exits 0 with items, measured here), "unreadable report" (no closing
# </report-database>, or no <items> list).  A second opinion beside Magic's drc(full),
# not on every rule: it gave 0 on the n-well tap and latch-up faults that only drc(full) flags
# (nwell.4, LU.2, LU.3; cells/core/README.md, "Layout faults").
proc layout::klayout_drc {block rundir} {
    set rundir [file normalize $rundir]
    if {[catch {kitfile {libs.tech klayout drc} _mr.drc} deck]} { return "no deck" }
    # not on PATH: said before Magic writes the GDS
    if {[onpath klayout $rundir] eq ""} { return "klayout is not on PATH" }
    set gds [gds $block $rundir]
    set rep [file join $rundir klayout_drc.xml]
    file delete -force $rep
    # report= must be an absolute path (else KLayout silently writes none)
    set how [toolrun $rundir [file join $rundir klayout.log] klayout -b -r $deck \
                 -rd input=$gds -rd top_cell=$block -rd report=$rep \
                 -rd feol=1 -rd beol=1 -rd offgrid=1]
    if {[string match "* is not on PATH" $how] || [string match "* killed by *" $how]} { return $how }
    if {![file exists $rep]} { return "no report" }
    if {$how ne ""} { return $how }
    set text [sim::slurp $rep]
    if {![regexp {</report-database>\s*$} $text] || ![regexp {<items>.*</items>|<items/>} $text]} {
        return "unreadable report"
    }
    return [regexp -all {<item>} $text]
}

# The Python that runs lib/layout_png.py (command prefix): layout::python, else $PYTHON_EXE,
# else python3.
proc layout::python {} {
    variable python
    if {[llength $python]} { return $python }
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} { return [list $::env(PYTHON_EXE)] }
    return [list python3]
}

# A PNG picture of the block's top cell (w x h pixels, every hierarchy level, zoomed to fit,
# the kit's layer colours <kit>.lyp, white background): Magic writes the GDS, KLayout's Python
# module renders it (lib/layout_png.py, no GUI).  Writes into rundir and pngfile only.
# Returns dict png F width W height H pixels N (N: pixels not background; an empty picture
# is an error).
proc layout::png {block rundir pngfile {w 800} {h 600}} {
    variable libdir
    set rundir [file normalize $rundir]
    foreach v [list $w $h] {
        if {![string is integer -strict $v] || $v < 16 || $v > 8000} { return -code error "png: size $w x $h (16..8000 pixels a side)" }
    }
    set lyp [kitfile {libs.tech klayout tech} .lyp]
    set gds [gds $block $rundir]
    set pngfile [file normalize $pngfile]
    file mkdir [file dirname $pngfile]
    file delete -force $pngfile
    set log [file join $rundir png.log]
    set rc [catch {tool $rundir $log {*}[python] [file join $libdir layout_png.py] \
                       [file tail $gds] $block $lyp $pngfile $w $h} err]
    set text [expr {[file exists $log] ? [sim::slurp $log] : ""}]
    set res [sim::parse $text]
    if {$rc} {
        set lines [lsearch -all -inline -regexp [split $text \n] {^png: }]
        if {[llength $lines]} { return -code error [lindex $lines end] }
        set last [lindex [lsearch -all -inline -regexp [split [string trim $text] \n] {\S}] end]
        return -code error "png: [file tail [lindex [python] 0]] failed: [expr {$last ne "" ? $last : [lindex [split $err \n] 0]}]"
    }
    if {![file isfile $pngfile] || ![dict exists $res pixels]} { return -code error "png: no picture written (see $log)" }
    return [dict create png $pngfile width $w height $h pixels [dict get $res pixels]]
}
