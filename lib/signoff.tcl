# lib/signoff.tcl -- physical sign-off of ring5:  build + DRC + LVS + PEX.
#
#   tclsh lib/signoff.tcl <rundir> [-nosim] [-klayout]
#
# Prints a short report and writes <rundir>/signoff.txt as a Tcl dict
# (drc_count drc_why lvs_pass lvs_reason pex_netlist pex_nR pex_nC pex_stage_nR
# pex_node_C_fF freq_pex_rc_tt_hz freq_pex_rc_ss_hz ...).  ring5_pex.spice holds the
# extracted subckts ring5 and stage (the benches use both).
# The ring is simulated at max tuning at tt (1.8 V, 27 C) and ss (1.62 V, 100 C).
# -nosim    skip the ngspice transients (schematic, extracted C, extracted RC)
# -klayout  also run KLayout's <kit>_mr.drc of the kit ($PDK_ROOT/$PDK) as a second
#           opinion (report only)
# Exit status: 0 only if DRC count is 0 and LVS passes; 1 with a one-line "nokit: ..."
# when the kit is absent.  Sourced (not run), it only defines klayout_drc and main.

source [file join [file dirname [file normalize [info script]]] layout.tcl]

proc usage {} {
    puts stderr "usage: tclsh lib/signoff.tcl <rundir> \[-nosim\] \[-klayout\]"
    exit 2
}

# KLayout's DRC deck of the kit on ring5.gds: number of items in its report, or
# "no deck" / "no report".  Started as an argument list in rundir (layout::tool).
proc klayout_drc {rundir} {
    set rundir [file normalize $rundir]
    if {[catch {layout::kitfile {libs.tech klayout drc} _mr.drc} deck]} { return "no deck" }
    layout::magic $rundir gds {
load ring5
select top cell
gds write ring5.gds
puts "RESULT done 1"
}
    set gds [file join $rundir ring5.gds]
    set rep [file join $rundir klayout_drc.xml]
    # report= must be an absolute path (else KLayout silently writes none)
    catch {layout::tool $rundir [file join $rundir klayout.log] klayout -b -r $deck \
               -rd input=$gds -rd top_cell=ring5 -rd report=$rep \
               -rd feol=1 -rd beol=1 -rd offgrid=1}
    if {![file exists $rep]} { return "no report" }
    set n [regexp -all {<item>} [sim::slurp $rep]]
    return $n
}

proc main {argv} {
    if {[llength $argv] < 1} { usage }
    set pos [lsearch -all -inline -not -glob $argv -*]
    if {[llength $pos] != 1} { usage }
    set rundir [file normalize [lindex $pos 0]]
    set sim [expr {[lsearch $argv -nosim] < 0}]
    set kl  [expr {[lsearch $argv -klayout] >= 0}]
    if {[catch {layout::pdk} e]} { puts "signoff: $e"; exit 1 }
    file mkdir $rundir
    set t0 [clock milliseconds]
    set res [dict create rundir $rundir]

    set b [layout::build $rundir]
    dict set res cell_width_um  [format %.3f [dict get $b width_um]]
    dict set res cell_height_um [format %.3f [dict get $b height_um]]
    dict set res cell_area_um2  [format %.2f [dict get $b area_um2]]
    dict set res stage_width_um  [format %.3f [dict get $b stage_width_um]]
    dict set res stage_height_um [format %.3f [dict get $b stage_height_um]]

    set d [layout::drc $rundir]
    dict set res drc_count [dict get $d count]
    dict set res drc_why   [dict get $d why]

    set l [layout::lvs $rundir]
    dict set res lvs_pass   [dict get $l pass]
    dict set res lvs_reason [dict get $l reason]
    dict set res lvs_report [dict get $l report]

    set p [layout::pex $rundir]
    dict set res pex_netlist [dict get $p netlist]
    dict set res pex_netlist_conly [dict get $p netlist_c]
    foreach {cell pre} {ring5 pex_ stage pex_stage_} {
        set pc [dict get $p cells $cell]
        dict set res ${pre}ports [dict get $pc ports]
        dict set res ${pre}nR [dict get $pc nR]
        dict set res ${pre}nC [dict get $pc nC]
        dict set res ${pre}nFET [dict get $pc nX]
        dict set res ${pre}node_C_fF [dict get $pc node_C_fF]
    }

    if {$sim} {
        # max tuning at tt (1.8 V, 27 C) and ss (1.62 V, 100 C), as spec row G1;
        # six decks, at most three ngspice at once
        set jobs {}
        foreach {net f} [list pex_rc [dict get $p netlist] pex_c [dict get $p netlist_c] sch $::layout::schematic] {
            foreach {cond corner vdd temp} {tt tt 1.8 27 ss ss 1.62 100} {
                lappend jobs ${net}_$cond [list $f $corner $vdd $temp]
            }
        }
        set rf [layout::ring_freqs $rundir $jobs 3]
        dict for {tag r} $rf {
            dict set res freq_${tag}_hz [dict get $r freq_hz]
            dict set res td_stage_${tag}_s [dict get $r td_stage_s]
        }
    }

    if {$kl} {
        dict set res klayout_drc_items [klayout_drc $rundir]
    }
    dict set res runtime_s [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]

    layout::writefile [file join $rundir signoff.txt] "$res\n"

    puts "ring5 sign-off  ($rundir)"
    puts [format "  cell       %s x %s um = %s um^2 (stage %s x %s um)" [dict get $res cell_width_um] [dict get $res cell_height_um] [dict get $res cell_area_um2] [dict get $res stage_width_um] [dict get $res stage_height_um]]
    puts "  DRC full   [dict get $res drc_count] errors"
    foreach w [dict get $res drc_why] { puts "             [lindex $w 1] x [lindex $w 0]" }
    puts "  LVS        [expr {[dict get $res lvs_pass] ? "PASS" : "FAIL"}]: [dict get $res lvs_reason]"
    puts "  PEX        [dict get $res pex_netlist]: subckt ring5 ([dict get $res pex_nFET] FETs, [dict get $res pex_nR] R, [dict get $res pex_nC] C),"
    puts "             subckt stage ([dict get $res pex_stage_nFET] FETs, [dict get $res pex_stage_nR] R, [dict get $res pex_stage_nC] C)"
    puts "  node C fF  ring5: [dict get $res pex_node_C_fF]; stage: [dict get $res pex_stage_node_C_fF]"
    if {$sim} {
        foreach cond {tt ss} {
            foreach {net lab} {sch schematic pex_c "extracted C" pex_rc "extracted RC"} {
                set f [dict get $res freq_${net}_${cond}_hz]
                set d [dict get $res td_stage_${net}_${cond}_s]
                puts [format "  f(%s,max)  %-13s %-16s stage delay %s" $cond $lab \
                    [expr {$f eq "" ? "no oscillation" : [format "%.3f GHz" [expr {$f/1e9}]]}] \
                    [expr {$d eq "" ? "not measured" : [format "%.1f ps" [expr {$d*1e12}]]}]]
            }
        }
    }
    if {$kl} { puts "  KLayout    [dict get $res klayout_drc_items] items (second opinion, report only)" }
    puts "  time       [dict get $res runtime_s] s; dict in [file join $rundir signoff.txt]"
    if {[dict get $res drc_count] != 0 || ![dict get $res lvs_pass]} { exit 1 }
    exit 0
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {main $argv} err]} {
        puts stderr "signoff: [lindex [split $err \n] 0]"
        exit 1
    }
}
