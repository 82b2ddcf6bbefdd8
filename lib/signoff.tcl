# lib/signoff.tcl -- physical sign-off of a block:  build + DRC + LVS + PEX (lib/layout.tcl).
#
#   tclsh lib/signoff.tcl <block> <rundir> [-nosim] [-klayout] [-png FILE]
#
# <block> is any block with a layout generator cells/<block>/layout.tcl (lib/layout.tcl
# states the contract it follows).  Prints a short report and writes <rundir>/signoff.txt as
# a Tcl dict: block pex_cells cell_width_um cell_height_um cell_area_um2 (top cell)
# <cell>_width_um <cell>_height_um (each other pex cell) drc_count drc_why drc_style (the rule
# style read back from Magic: drc(full), else layout::drc fails the run) lvs_pass lvs_reason
# lvs_report pex_netlist pex_netlist_conly, for the top cell pex_ports pex_nR pex_nC pex_nFET
# pex_node_C_fF and for each other pex cell the same as pex_<cell>_*; with -klayout
# klayout_drc_items, with -png png png_pixels (or png_error); runtime_s.  <block>_pex.spice holds the
# extracted subckts of <block>lay::pex_cells (ring5: ring5 and stage).
# -nosim    no post-layout transients.  Without it, a block whose folder has
#           bench/signoff_sim.tcl gets them (ring5: the ring at max tuning at tt and ss from
#           the schematic, the extracted C and the extracted R+C netlists); the report says
#           when a block has none.
# -klayout  also run KLayout's <kit>_mr.drc of the kit ($PDK_ROOT/$PDK) as a second opinion
#           (the datasheets judge it by spec rows G6 / C5); items other than 0, or no count at
#           all (no deck, no report, klayout crashed or exited non-zero, a report cut short:
#           layout::klayout_drc's reasons), fail the run (exit 1)
# -png F    also write a picture of the top cell to F (layout::png, 800 x 600)
# Exit status: 0 only if DRC count is 0 and LVS passes (and, when asked for, KLayout's count
# is 0 and the picture is drawn); 1 with a one-line "nokit: ..." when
# the kit is absent (checked first), with one line naming the blocks that have a layout.tcl
# for an unknown block, with one line "signoff: TOOL is not on PATH ..." when magic, netgen
# (or with -klayout, klayout) is not on PATH (checked before anything is written), with one
# line for any other error (a tool that crashes or exits non-zero: lib/layout.tcl).  Sourced (not run), it only
# defines main and usage.

source [file join [file dirname [file normalize [info script]]] layout.tcl]

proc usage {} {
    puts stderr "usage: tclsh lib/signoff.tcl <block> <rundir> \[-nosim\] \[-klayout\] \[-png FILE\]"
    exit 2
}

proc main {argv} {
    # the kit first: without it nothing is read, run or written
    if {[catch {layout::pdk} e]} { puts "signoff: $e"; exit 1 }
    set pos {}
    set sim 1
    set kl 0
    set png ""
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -nosim   { set sim 0 }
            -klayout { set kl 1 }
            -png     { if {[incr i] >= [llength $argv]} usage; set png [file normalize [lindex $argv $i]] }
            default  { if {[string match -* $a]} usage; lappend pos $a }
        }
    }
    if {[llength $pos] != 2} { usage }
    lassign $pos block rundir
    layout::block_file $block
    # the tools the run needs, before anything is written: one line naming a missing one
    foreach {t need} [list magic 1 netgen 1 klayout $kl] {
        if {$need && [layout::onpath $t] eq ""} {
            puts stderr "signoff: $t is not on PATH (needed for [dict get {magic {build, DRC and extraction} netgen LVS klayout -klayout} $t])"
            exit 1
        }
    }
    set rundir [file normalize $rundir]
    file mkdir $rundir
    file delete -force [file join $rundir signoff.txt]
    set t0 [clock milliseconds]
    set res [dict create block $block rundir $rundir]

    set b [layout::build $block $rundir]
    set cells [dict keys [dict get $b cells]]
    dict set res pex_cells $cells
    dict set res cell_width_um  [format %.3f [dict get $b width_um]]
    dict set res cell_height_um [format %.3f [dict get $b height_um]]
    dict set res cell_area_um2  [format %.2f [dict get $b area_um2]]
    set others [lsearch -all -inline -not -exact $cells $block]
    foreach c $others {
        dict set res ${c}_width_um  [format %.3f [dict get $b cells $c width_um]]
        dict set res ${c}_height_um [format %.3f [dict get $b cells $c height_um]]
    }

    set d [layout::drc $block $rundir]
    dict set res drc_count [dict get $d count]
    dict set res drc_why   [dict get $d why]
    dict set res drc_style [dict get $d style]

    set l [layout::lvs $block $rundir]
    dict set res lvs_pass   [dict get $l pass]
    dict set res lvs_reason [dict get $l reason]
    dict set res lvs_report [dict get $l report]

    set p [layout::pex $block $rundir]
    dict set res pex_netlist [dict get $p netlist]
    dict set res pex_netlist_conly [dict get $p netlist_c]
    foreach cell $cells {
        set pre [expr {$cell eq $block ? "pex_" : "pex_${cell}_"}]
        set pc [dict get $p cells $cell]
        dict set res ${pre}ports [dict get $pc ports]
        dict set res ${pre}nR [dict get $pc nR]
        dict set res ${pre}nC [dict get $pc nC]
        dict set res ${pre}nFET [dict get $pc nX]
        dict set res ${pre}node_C_fF [dict get $pc node_C_fF]
        if {[llength [dict get $pc labels]]} { dict set res ${pre}labels [dict get $pc labels] }
    }

    set simlines {}
    if {$sim} {
        set hook [file join $layout::cells $block bench signoff_sim.tcl]
        if {[file isfile $hook]} {
            uplevel #0 [list source $hook]
            set figs [${block}_signoff::sim $rundir $p [file join $layout::cells $block $block.spice]]
            set res [dict merge $res $figs]
            set simlines [${block}_signoff::report $figs]
        } else {
            set simlines [list "  sim        none: block $block has no [layout::shown $block [file join bench signoff_sim.tcl]]"]
        }
    }

    if {$kl} {
        dict set res klayout_drc_items [layout::klayout_drc $block $rundir]
    }
    if {$png ne ""} {
        # a picture that cannot be drawn is reported (and fails the run), the figures are kept
        if {[catch {layout::png $block $rundir $png} g]} {
            dict set res png_error $g
        } else {
            dict set res png [dict get $g png]
            dict set res png_pixels [dict get $g pixels]
        }
    }
    dict set res runtime_s [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]

    layout::writefile [file join $rundir signoff.txt] "$res\n"

    set sizes [lmap c $others {format "%s %s x %s um" $c [dict get $res ${c}_width_um] [dict get $res ${c}_height_um]}]
    puts "$block sign-off  ($rundir)"
    puts [format "  cell       %s x %s um = %s um^2%s" [dict get $res cell_width_um] [dict get $res cell_height_um] \
              [dict get $res cell_area_um2] [expr {[llength $sizes] ? " ([join $sizes {, }])" : ""}]]
    puts "  DRC        [dict get $res drc_count] errors (Magic style [dict get $res drc_style], read back)"
    foreach w [dict get $res drc_why] { puts "             [lindex $w 1] x [lindex $w 0]" }
    puts "  LVS        [expr {[dict get $res lvs_pass] ? "PASS" : "FAIL"}]: [dict get $res lvs_reason]"
    set first 1
    set nodec {}
    foreach cell $cells {
        set pre [expr {$cell eq $block ? "pex_" : "pex_${cell}_"}]
        set what [format "subckt %s (%s FETs, %s R, %s C)" $cell [dict get $res ${pre}nFET] [dict get $res ${pre}nR] [dict get $res ${pre}nC]]
        set last [expr {$cell eq [lindex $cells end] ? "" : ","}]
        if {$first} { puts "  PEX        [dict get $res pex_netlist]: $what$last" } else { puts "             $what$last" }
        set first 0
        lappend nodec "$cell: [dict get $res ${pre}node_C_fF]"
        if {[dict exists $res ${pre}labels]} { lappend nodec "$cell labels: [dict get $res ${pre}labels]" }
    }
    puts "  node C fF  [join $nodec {; }]"
    foreach line $simlines { puts $line }
    set klbad 0
    if {$kl} {
        set k [dict get $res klayout_drc_items]
        if {![string is integer -strict $k]} {
            set klbad 1
            puts "  KLayout    FAILED: $k (no count)"
        } else {
            set klbad [expr {$k != 0}]
            puts "  KLayout    $k items (second opinion)"
        }
    }
    if {[dict exists $res png]} { puts "  picture    [dict get $res png] ([dict get $res png_pixels] pixels drawn of 800 x 600)" }
    if {[dict exists $res png_error]} { puts "  picture    FAILED: [dict get $res png_error]" }
    puts "  time       [dict get $res runtime_s] s; dict in [file join $rundir signoff.txt]"
    if {[dict get $res drc_count] != 0 || ![dict get $res lvs_pass] || [dict exists $res png_error] || $klbad} { exit 1 }
    exit 0
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {main $argv} err]} {
        puts stderr "signoff: [lindex [split $err \n] 0]"
        exit 1
    }
}
