# lib/signoff.tcl -- physical sign-off of ring5:  build + DRC + LVS + PEX.
#
#   tclsh lib/signoff.tcl <rundir> [-nosim] [-klayout]
#
# Prints a short report and writes <rundir>/signoff.txt as a Tcl dict
# (drc_count drc_why lvs_pass lvs_reason pex_netlist pex_nR pex_nC ...).
# -nosim    skip the ngspice transient of the extracted ring
# -klayout  also run KLayout sky130A_mr.drc as a second opinion (report only)
# Exit status: 0 only if DRC count is 0 and LVS passes.

source [file join [file dirname [file normalize [info script]]] layout.tcl]

proc usage {} {
    puts stderr "usage: tclsh lib/signoff.tcl <rundir> \[-nosim\] \[-klayout\]"
    exit 2
}

proc klayout_drc {rundir} {
    set pdk [layout::pdk]
    set deck [file join $pdk libs.tech klayout drc sky130A_mr.drc]
    if {![file exists $deck]} { return "no deck" }
    layout::magic $rundir gds {
load ring5
select top cell
gds write ring5.gds
puts "RESULT done 1"
}
    set gds [file join $rundir ring5.gds]
    set rep [file join $rundir klayout_drc.xml]
    catch {exec klayout -b -r $deck -rd input=$gds -rd top_cell=ring5 -rd report=$rep \
               -rd feol=1 -rd beol=1 -rd offgrid=1 >& [file join $rundir klayout.log]}
    if {![file exists $rep]} { return "no report" }
    set n [regexp -all {<item>} [layout::readfile $rep]]
    return $n
}

proc main {argv} {
    if {[llength $argv] < 1} { usage }
    set pos [lsearch -all -inline -not -glob $argv -*]
    if {[llength $pos] != 1} { usage }
    set rundir [file normalize [lindex $pos 0]]
    set sim [expr {[lsearch $argv -nosim] < 0}]
    set kl  [expr {[lsearch $argv -klayout] >= 0}]
    if {[catch {layout::pdk} e]} { puts "nokit"; exit 1 }
    file mkdir $rundir
    set t0 [clock milliseconds]
    set res [dict create rundir $rundir]

    set b [layout::build $rundir]
    dict set res cell_width_um  [format %.3f [dict get $b width_um]]
    dict set res cell_height_um [format %.3f [dict get $b height_um]]
    dict set res cell_area_um2  [format %.2f [dict get $b area_um2]]

    set d [layout::drc $rundir]
    dict set res drc_count [dict get $d count]
    dict set res drc_why   [dict get $d why]

    set l [layout::lvs $rundir]
    dict set res lvs_pass   [dict get $l pass]
    dict set res lvs_reason [dict get $l reason]
    dict set res lvs_report [dict get $l report]

    set p [layout::pex $rundir]
    dict set res pex_netlist [dict get $p netlist]
    dict set res pex_nR [dict get $p nR]
    dict set res pex_nC [dict get $p nC]
    dict set res pex_nFET [dict get $p nX]
    dict set res pex_netlist_conly [dict get $p netlist_c]

    if {$sim} {
        variable ::layout::schematic
        dict set res freq_pex_rc_hz [layout::ring_freq $rundir [dict get $p netlist] pex_rc]
        dict set res freq_pex_c_hz  [layout::ring_freq $rundir [dict get $p netlist_c] pex_c]
        dict set res freq_sch_hz    [layout::ring_freq $rundir $::layout::schematic sch]
    }
    if {$kl} {
        dict set res klayout_drc_items [klayout_drc $rundir]
    }
    dict set res runtime_s [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]

    layout::writefile [file join $rundir signoff.txt] "$res\n"

    puts "ring5 sign-off  ($rundir)"
    puts [format "  cell       %s x %s um = %s um^2" [dict get $res cell_width_um] [dict get $res cell_height_um] [dict get $res cell_area_um2]]
    puts "  DRC full   [dict get $res drc_count] errors"
    foreach w [dict get $res drc_why] { puts "             [lindex $w 1] x [lindex $w 0]" }
    puts "  LVS        [expr {[dict get $res lvs_pass] ? "PASS" : "FAIL"}]: [dict get $res lvs_reason]"
    puts "  PEX        [dict get $res pex_netlist] ([dict get $res pex_nFET] FETs, [dict get $res pex_nR] R, [dict get $res pex_nC] C)"
    if {$sim} {
        foreach {k lab} {freq_sch_hz schematic freq_pex_c_hz "extracted C" freq_pex_rc_hz "extracted RC"} {
            set f [dict get $res $k]
            puts [format "  f(tt,max)  %-13s %s" $lab [expr {$f eq "" ? "no oscillation" : [format "%.3f GHz" [expr {$f/1e9}]]}]]
        }
    }
    if {$kl} { puts "  KLayout    [dict get $res klayout_drc_items] items (second opinion, report only)" }
    puts "  time       [dict get $res runtime_s] s; dict in [file join $rundir signoff.txt]"
    if {[dict get $res drc_count] != 0 || ![dict get $res lvs_pass]} { exit 1 }
    exit 0
}

if {[catch {main $argv} err]} {
    puts stderr "signoff: [lindex [split $err \n] 0]"
    exit 1
}
