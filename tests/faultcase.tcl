# tests/faultcase.tcl -- a planted layout fault is a patch a TEST applies to a COPY (tclsh, test
# side; lib/layout.tcl sourced first).  Nothing here is in cells/ or lib/: the generators have no
# fault switch.  Used by tests/test_layout_faults.tcl and tests/test_core_faults.tcl.
#
# A case file (tests/cases/fault_*_layout*.tcl) is read in a scratch interpreter; it declares
#   fault_block    the block (cells/<block>/)
#   fault_desc     one line
#   fault_expect   LVS | DRC | KLAYOUT (the check that must catch it; KLAYOUT: KLayout's deck run
#                  alone) | CLEAN (a case just inside a rule: Magic drc(full) 0 and KLayout 0)
#   fault_pattern  a regexp the reason must match (empty: any)
#   fault_patch    (optional) {{FILE OLD NEW} ...}: FILE is relative to the copied cells folder
#                  (e.g. ring5/layout.tcl); OLD must occur in it exactly once, else the case fails
#   fault_edit     (optional) Magic Tcl run on the built cells in the run folder, in a fresh magic
#                  session: the copied generator sourced (its procs and variables, build NOT
#                  run; ring5lay::plan gives ring5's stage geometry), `snap internal` set; the
#                  body runs as a proc; <block>lay::save_all saves the cells after it
#   fault_full_only (optional, DRC cases) 1: a rule the kit's tech file has in its (full)
#                  variant only; the test also runs Magic's drc(fast) on the same cells, which
#                  must count 0 (the case tells the full deck from the fast one)
# and any other variable it likes (fault_coupler for tests/test_core_faults.tcl).
#
#   faultcase::read FILE            -> dict of the case's variables (missing optional ones {})
#   faultcase::copy_cells SRC DST   -> copies every block folder's *.spice and layout.tcl
#   faultcase::patch DIR FILE OLD NEW  one text patch (OLD exactly once, else an error)
#   faultcase::apply FILE RUNDIR    -> the copy RUNDIR/src patched, built into RUNDIR, edited;
#                                      returns the case dict plus `cells` (the copy)
#   faultcase::using CELLS SCRIPT   runs SCRIPT (caller's level) with layout::cells = CELLS

namespace eval faultcase {}

proc faultcase::read {file} {
    if {![file readable $file]} { return -code error "cannot read case $file" }
    set ip [interp create]
    if {[catch {$ip eval [list source $file]} err]} {
        interp delete $ip
        return -code error "case [file tail $file]: $err"
    }
    set d [dict create file [file normalize $file]]
    foreach v [$ip eval {info vars}] {
        if {[$ip eval [list array exists $v]]} continue
        dict set d $v [$ip eval [list set $v]]
    }
    interp delete $ip
    foreach v {fault_block fault_desc fault_expect fault_pattern fault_patch fault_edit fault_full_only} {
        if {![dict exists $d $v]} { dict set d $v "" }
    }
    if {[dict get $d fault_block] eq ""} { return -code error "declares no fault_block (the block it plants its fault in)" }
    if {[dict get $d fault_expect] ni {LVS DRC KLAYOUT CLEAN}} {
        return -code error "fault_expect must be LVS, DRC, KLAYOUT or CLEAN, got '[dict get $d fault_expect]'"
    }
    if {[dict get $d fault_full_only] ni {"" 1} || ([dict get $d fault_full_only] eq "1" && [dict get $d fault_expect] ne "DRC")} {
        return -code error "fault_full_only is 1 on a DRC case only, got '[dict get $d fault_full_only]' on [dict get $d fault_expect]"
    }
    if {[dict get $d fault_patch] eq "" && [dict get $d fault_edit] eq ""} {
        return -code error "declares neither fault_patch nor fault_edit (it plants nothing)"
    }
    return $d
}

# Every block folder of src (a folder holding <block>.spice or layout.tcl): its *.spice and
# layout.tcl into dst/<block>/ (core.spice's .include ../ring5/ring5.spice finds the copy).
proc faultcase::copy_cells {src dst} {
    file mkdir $dst
    foreach d [glob -nocomplain -type d -directory $src *] {
        set fs [glob -nocomplain -type f -directory $d *.spice layout.tcl]
        if {![llength $fs]} continue
        set to [file join $dst [file tail $d]]
        file mkdir $to
        foreach f $fs { file copy -force $f $to }
    }
    return $dst
}

# One text patch of dir/file: old must occur exactly once (a patch that matches nothing or
# several places fails the case, it never passes unapplied).
proc faultcase::patch {dir file old new} {
    set f [file join $dir $file]
    if {![file isfile $f]} { return -code error "patch: no $file in the copy" }
    set text [sim::slurp $f]
    set n 0
    set i -1
    while {[set i [string first $old $text [expr {$i + 1}]]] >= 0} { incr n }
    if {$n != 1} {
        return -code error "patch of $file: its old text occurs $n times (must be once): [string range [regsub -all {\s+} $old { }] 0 80]"
    }
    set i [string first $old $text]
    layout::writefile $f "[string range $text 0 [expr {$i - 1}]]$new[string range $text [expr {$i + [string length $old]}] end]"
}

proc faultcase::using {cells script} {
    set saved $::layout::cells
    set ::layout::cells $cells
    set rc [catch {uplevel 1 $script} res opts]
    set ::layout::cells $saved
    return -options $opts $res
}

# Apply case file to a copy in rundir (deleted first): copy, patches, build, edit.
proc faultcase::apply {file rundir} {
    set d [read $file]
    set block [dict get $d fault_block]
    # one-line error naming the blocks that have a generator, before anything is copied
    layout::block_file $block
    set rundir [file normalize $rundir]
    file delete -force $rundir
    file mkdir $rundir
    set src [copy_cells $::layout::cells [file join $rundir src]]
    foreach p [dict get $d fault_patch] {
        if {[llength $p] != 3} { return -code error "fault_patch: each patch is {FILE OLD NEW}, got [llength $p] words" }
        patch $src {*}$p
    }
    using $src {
        layout::build $block $rundir
        if {[string trim [dict get $d fault_edit]] ne ""} {
            set ns ${block}lay
            layout::magic $rundir fault_edit [string map [list @SCRIPT@ [list [layout::block_file $block]] \
                                                          @B@ $block @NS@ $ns @BODY@ [list [dict get $d fault_edit]]] {
source @SCRIPT@
snap internal
# read every cell of the hierarchy before anything is edited or saved (a subcell Magic has not
# read yet would be written back unread, at the wrong scale)
foreach udon_f [lsort [glob -nocomplain *.mag]] { load [file rootname $udon_f] }
load @B@
proc udon_fault_edit {} @BODY@
udon_fault_edit
@NS@::save_all
puts "RESULT done 1"
}]
        }
    }
    dict set d cells $src
    return $d
}
