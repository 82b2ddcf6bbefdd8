# tests/test_layout_faults.tcl -- planted layout faults of any block, LVS damages, KLayout (tclsh).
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
#    DRC: Magic's drc(full) count > 0; KLAYOUT: KLayout's deck alone, items > 0), with the reason
#    matching fault_pattern; a CLEAN case (just inside a rule) must give Magic 0 AND KLayout 0.
#    A case of a block without a layout.tcl FAILS with one line (not skipped).  A DRC case with
#    fault_full_only 1 (cases h-l of each block: an n-well without a tap, nwell.4; a diffusion
#    5 nm past a tap's latch-up reach, LU.2 and LU.3, and at the reach, CLEAN) must also count 0
#    under Magic's drc(fast), run here: only the full style sees it.
# 2b. Magic's rule style, read back (issue 32; tests/fixtures/c-drc-full-only): the case's
#    nwell_no_tap.tcl run by Magic gives its README's counts and reasons per style; the case's
#    drc-fast.diff and tests/cases/drc_style_{unset,back}.diff, each applied to a scratch copy of
#    lib/layout.tcl run in a child tclsh on case fault_i's cells, make layout::drc fail naming
#    the style it read back; an unpatched copy gives LU.2 under drc(full).
# 3. LVS damages, DIR/lvs_*.tcl: damaged copies of the clean reference's LVS netlists (a device's
#    W or L just past / just inside netgen's tolerance, read from the kit's netgen setup file;
#    two ports swapped in the schematic's .subckt line; two port labels swapped in the layout),
#    each judged by layout::netgen alone against the same clean extraction.
# 4. the LVS verdict on netgen output that is missing or garbled fails (not passes); KLayout's
#    "no report" / "no deck" is a failure for every caller (spec rows G6, C5; signoff.tcl).
# Prints one line per case and "N passed, M failed"; exit 1 on any failure.

set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
source [file join $repo lib sim.tcl]
sim::need_kit
source [file join $repo lib layout.tcl]
source [file join $here faultcase.tcl]
source [file join $here scratch.tcl]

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
set lvsdecl [dict create]
foreach case [lsort [glob -nocomplain -directory $casedir lvs_*.tcl]] {
    set name [file rootname [file tail $case]]
    if {[catch {
        set ip [interp create]
        $ip eval [list source $case]
        set b [$ip eval {set lvs_block}]
        set cs [$ip eval {set lvs_cases}]
        interp delete $ip
        dict set lvsdecl $name [dict create block $b cases $cs]
    } err]} {
        report 0 "$name error: [oneline $err]"
    }
}

# ---- clean reference of every block that has a case
set blocks [lsort -unique [concat [lmap {n d} $decl {dict get $d fault_block}] [lmap {n d} $lvsdecl {dict get $d block}]]]
set cleanok [dict create]
foreach block $blocks {
    if {[catch {
        set dir [file join $root clean_$block]
        layout::build $block $dir
        set d [layout::drc $block $dir]
        set l [layout::lvs $block $dir]
        set ok [expr {[dict get $d count] == 0 && [dict get $l pass]}]
        report $ok "clean_reference $block DRC=[dict get $d count], LVS [expr {[dict get $l pass] ? "pass" : "FAIL"}]: [oneline [dict get $l reason]]"
        dict set cleanok $block $ok
    } err]} {
        report 0 "clean_reference $block error: [oneline $err]"
    }
}

# the item categories of KLayout's report (rundir/klayout_drc.xml): "rule (n); ..."
proc klayout_why {dir} {
    set f [file join $dir klayout_drc.xml]
    if {![file exists $f]} { return "" }
    set n [dict create]
    foreach {- c} [regexp -all -inline {<item>\s*<tags\s*/?>(?:[^<]*</tags>)?\s*<category>'?([^<']*)'?</category>} [sim::slurp $f]] { dict incr n $c }
    return [join [lmap {c k} $n {expr {"$c ($k)"}}] {; }]
}

# Magic's drc(fast) count on the built cells of block in dir (test side, for fault_full_only
# cases), the style read back from Magic as layout::drc reads drc(full): else an error
proc fast_count {block dir} {
    set r [layout::magic $dir drc_fast [string map [list @B@ $block] {
load @B@
select top cell
drc style drc(fast)
drc check
drc catchup
puts "RESULT count [drc list count total]"
puts "RESULT style [list [drc list style]]"
}]]
    set st [lindex [layout::result $r style drc_fast] 0 0]
    if {$st ne "drc(fast)"} { error "Magic's style read back as '$st', not drc(fast) (see drc_fast.log)" }
    set n [lindex [layout::result $r count drc_fast] 0]
    if {![string is integer -strict $n]} { error "drc(fast): unreadable count '$n'" }
    return $n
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
                    set detail "[dict get $dr style] count [dict get $dr count]: $reason"
                    if {[dict get $d fault_full_only] eq "1"} {
                        # a case only the full deck sees: Magic's drc(fast) must count 0 on it
                        set fc [fast_count $fault_block $dir]
                        if {$fc != 0} { set caught 0 }
                        append detail "; drc(fast) count $fc[expr {$fc != 0 ? " (must be 0: not a case only drc(full) flags)" : ""}]"
                    }
                }
                KLAYOUT {
                    # KLayout's deck alone: a count, or the case fails ("no report" is no count)
                    set k [layout::klayout_drc $fault_block $dir]
                    if {![string is integer -strict $k]} { error "KLayout gave no count: $k" }
                    set caught [expr {$k > 0}]
                    set reason [klayout_why $dir]
                    set detail "$k items: $reason"
                }
                CLEAN {
                    # just inside a rule: both decks must give 0 (a count each, no "no report")
                    set dr [layout::drc $fault_block $dir]
                    set k [layout::klayout_drc $fault_block $dir]
                    set caught [expr {[dict get $dr count] != 0 || $k ne "0"}]
                    set detail "Magic [dict get $dr style] [dict get $dr count] [join [lmap w [dict get $dr why] {lindex $w 0}] {; }], KLayout $k [klayout_why $dir]"
                }
            }
        }
        # the part of the reason the pattern matched is printed first (a long reason is cut)
        set hit ""
        if {$fault_expect eq "CLEAN"} {
            report [expr {!$caught}] "$name ($fault_block) [expr {$caught ? "FLAGGED" : "passes"}] Magic drc(full) and KLayout, as it must ($fault_desc): [oneline $detail]"
        } elseif {$caught && $fault_pattern ne "" && ![regexp -nocase -- $fault_pattern $reason hit]} {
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

# ---- Magic's rule style is read back, not assumed (issue 32; tests/fixtures/c-drc-full-only)
# (run whenever the case folder holds fault_i_layout_full_lu2_past, whose cells the copies check)
set fcase [file join $here fixtures c-drc-full-only]
set target [file join $root fault_i_layout_full_lu2_past]
if {![dict exists $decl fault_i_layout_full_lu2_past]} {
    puts "# Magic style checks not run: no case fault_i_layout_full_lu2_past in $casedir"
} else {
    # The case's script, run by Magic with the kit's magicrc: the counts per style and the reasons its
    # README gives (drc(fast) 0; drc(full) 1, nwell.4 and LU.3).
    set sdir [file join $root style]
    file delete -force $sdir
    file mkdir $sdir
    if {[catch {
        set readme [sim::slurp [file join $fcase README.md]]
        set want {}
        foreach st {fast full} {
            if {![regexp "`STYLE drc\\($st\\) COUNT (\\d+)`" $readme -> n]} { error "the case's README gives no count of drc($st)" }
            dict set want drc($st) $n
        }
        set wantwhy [lsort [lmap {- w} [regexp -all -inline {"([^"]+ \([A-Za-z]+\.\d+\))"} $readme] {regsub -all {\s+} $w { }}]]
        file copy [file join $fcase nwell_no_tap.tcl] $sdir
        set how [layout::toolrun $sdir [file join $sdir nwell_no_tap.log] magic -dnull -noconsole \
                     -rcfile [layout::kitfile {libs.tech magic} .magicrc] nwell_no_tap.tcl]
        set log [sim::slurp [file join $sdir nwell_no_tap.log]]
        set got {}
        foreach {- st n} [regexp -all -inline -line {^STYLE (\S+) COUNT (\d+)$} $log] { dict set got $st $n }
        set gotwhy [lsort [lmap {- w} [regexp -all -inline -line {^  drc\(full\): (.*) \(\d+\)$} $log] {set w}]]
        report [expr {$how eq "" && [llength $wantwhy] == 2 && $got eq $want && $gotwhy eq $wantwhy}] \
            "the case's nwell_no_tap.tcl in Magic: counts $got (README: $want), drc(full)'s reasons [join $gotwhy {; }] (README: [join $wantwhy {; }])[expr {$how ne "" ? ": $how" : ""}]"
    } err]} {
        report 0 "the case's nwell_no_tap.tcl in Magic error: [oneline $err]"
    }
    # Deliberate test bugs in scratch copies of lib/layout.tcl (tests/scratch.tcl), each copy run in a
    # child tclsh on the cells of case fault_i (ring5, an N-diffusion 5 nm past LU.2's reach): the
    # case's drc-fast.diff and tests/cases/drc_style_unset.diff and drc_style_back.diff must each
    # make layout::drc fail, naming the style it read back; an unpatched copy gives LU.2 at drc(full).
    proc copy_drc {name edits} {
        global repo root target
        set cp [scratch::copy $repo [file join $root copies] $name lib/layout.tcl $edits]
        return [exec tclsh << "source [list $cp]; puts \[list \[catch {layout::drc ring5 [list $target]} r\] \$r\]"]
    }
    if {![file isfile [file join $target ring5.mag]]} {
        report 0 "the style checks need case fault_i_layout_full_lu2_past built in $target"
    } else {
        if {[catch {copy_drc pristine {}} x]} { set x [list 1 $x] }
        lassign $x rc r
        if {$rc || [catch {expr {[dict get $r count] == 1 && [dict get $r style] eq "drc(full)" && [regexp {\(LU\.2\)$} [lindex [dict get $r why] 0 0]]}} ok]} { set ok 0 }
        report $ok "an unpatched copy of lib/layout.tcl on fault_i's cells: [oneline $r]"
        foreach {name diff pat} [list \
            drc_fast  [file join $fcase drc-fast.diff]                {rule style 'drc\(fast\)', 'drc\(fast\)' after the count} \
            unset     [file join $here cases drc_style_unset.diff]   {rule style \(none announced\), 'drc\(fast\)' after the count} \
            back      [file join $here cases drc_style_back.diff]    {rule style 'drc\(fast\)' then 'drc\(full\)', 'drc\(full\)' after the count}] {
            if {[catch {
                lassign [scratch::diff_edits $diff] f edits
                if {$f ne "lib/layout.tcl"} { error "[file tail $diff] is a diff of $f" }
                copy_drc $name $edits
            } x]} { set x [list 2 $x] }
            lassign $x rc r
            report [expr {$rc == 1 && [regexp -- $pat $r]}] "[file tail $diff] on a copy of lib/layout.tcl: layout::drc fails on fault_i's cells: [oneline $r]"
        }
    }
}

# ---- LVS damages on copies of a clean reference's netlists
# netgen's tolerance of each parameter for model in the kit's setup file: dict w 0.01 l 0.01
proc netgen_tolerance {model} {
    set text [sim::slurp [layout::kitfile {libs.tech netgen} _setup.tcl]]
    # the file lists device models, then sets their properties: one section per "set devices {}"
    foreach sec [lrange [split [regsub -all {\nset devices \{\}} $text "\x01"] "\x01"] 1 end] {
        set models [regexp -all -inline -line {^\s*lappend devices\s+(\S+)} $sec]
        if {[lsearch -exact $models $model] < 0} continue
        if {![regexp -line {property\s+"-circuit1 \$dev"\s+tolerance\s+(.*)$} $sec -> tl]} {
            error "no tolerance for $model in the kit's netgen setup file"
        }
        set tol [dict create]
        foreach pv $tl { dict set tol [string tolower [lindex $pv 0]] [lindex $pv 1] }
        return $tol
    }
    error "model $model is not in the kit's netgen setup file"
}
# replace the one line of text matching re (anchored per line) by what cmd makes of it
proc one_line {text re what} {
    set idx [lsearch -all -regexp [split $text \n] $re]
    if {[llength $idx] != 1} { error "$what: [llength $idx] lines match '$re' (must be one)" }
    return [lindex $idx 0]
}
dict for {file ld} $lvsdecl {
    set block [dict get $ld block]
    set clean [file join $root clean_$block]
    dict for {cname c} [dict get $ld cases] {
        set name "${file}_$cname"
        set expect [lindex $c end]
        set pattern ""
        if {$expect ni {fail pass}} { set pattern $expect; set expect [lindex $c end-1] }
        if {[catch {
            if {![dict exists $cleanok $block] || ![dict get $cleanok $block]} { error "no clean reference of $block to damage" }
            set dir [file join $root $name]
            file delete -force $dir
            file mkdir $dir
            set sch [sim::slurp [file join $clean ${block}_sch.spice]]
            set lay [file join $dir ${block}_lvs.spice]
            file copy [file join $clean ${block}_lvs.spice] $lay
            set kind [lindex $c 0]
            switch -- $kind {
                prop {
                    lassign $c - dev par f
                    set lines [split $sch \n]
                    set i [one_line $sch "^$dev\\s" "device $dev"]
                    set line [lindex $lines $i]
                    if {![regexp {\m(sky130_fd_pr__\S+)} $line -> model]} { error "no model on the line of $dev" }
                    set tol [dict get [netgen_tolerance $model] [string tolower $par]]
                    if {![regexp -nocase "\\m$par=(\\S+)" $line -> v0]} { error "$dev has no $par=" }
                    set v1 [format %.6g [expr {$v0 * (1 + $f * $tol)}]]
                    regsub -nocase "\\m$par=\\S+" $line "$par=$v1" line
                    set sch [join [lreplace $lines $i $i $line] \n]
                    set what "$dev $par $v0 -> $v1 (tolerance $tol, x(1 + $f tol))"
                }
                ports {
                    lassign $c - pa pb
                    set lines [split $sch \n]
                    set i [one_line $sch "^\\.subckt\\s+$block\\s" ".subckt $block"]
                    set ws [regexp -all -inline {\S+} [lindex $lines $i]]
                    set ia [lsearch -exact $ws $pa]; set ib [lsearch -exact $ws $pb]
                    if {$ia < 2 || $ib < 2} { error "ports $pa, $pb not on the .subckt $block line" }
                    lset ws $ia $pb; lset ws $ib $pa
                    set sch [join [lreplace $lines $i $i [join $ws { }]] \n]
                    set what "schematic .subckt $block ports $pa and $pb swapped"
                }
                labels {
                    lassign $c - pa pb
                    foreach f [glob -directory $clean *.mag] { file copy $f $dir }
                    file copy [file join $clean layout_block.txt] $dir
                    set mag [file join $dir $block.mag]
                    set text [sim::slurp $mag]
                    set lines [split $text \n]
                    set ia [one_line $text "^\[fr\]label .* $pa$" "label $pa in $block.mag"]
                    set ib [one_line $text "^\[fr\]label .* $pb$" "label $pb in $block.mag"]
                    lset lines $ia [regsub " $pa$" [lindex $lines $ia] " $pb"]
                    lset lines $ib [regsub " $pb$" [lindex $lines $ib] " $pa"]
                    layout::writefile $mag [join $lines \n]
                    file delete $lay
                    set lay [layout::lvs_extract $block $dir]
                    set what "layout port labels $pa and $pb swapped in $block.mag"
                }
                default { error "unknown kind '$kind'" }
            }
            set schf [file join $dir ${block}_sch.spice]
            layout::writefile $schf $sch
            set l [layout::netgen $block $dir $lay $schf]
            set reason [dict get $l reason]
            set ok [expr {$expect eq "pass" ? [dict get $l pass] == 1 : [dict get $l pass] == 0}]
            set hit ""
            if {$ok && $expect eq "fail" && $pattern ne "" && ![regexp -- $pattern $reason hit]} {
                report 0 "$name ($block): $what: LVS fails but the reason lacks '$pattern': [oneline $reason]"
            } else {
                report $ok "$name ($block): $what: LVS [expr {[dict get $l pass] ? "passes" : "fails"}] (must $expect): [oneline $reason]"
            }
        } err]} {
            report 0 "$name ($block) error: [oneline $err]"
        }
    }
}

# ---- missing or garbled input: the LVS verdict and KLayout's count fail, they never pass
# (on ring5's clean reference: run whenever ring5 has a case in the case folder)
if {"ring5" ni $blocks} {
    puts "# missing/garbled input checks not run: no case of ring5 in $casedir"
} elseif {[dict exists $cleanok ring5] && [dict get $cleanok ring5]} {
    set clean [file join $root clean_ring5]
    set rt [sim::slurp [file join $clean lvs_report.txt]]
    set jt [sim::slurp [file join $clean lvs_report.json]]
    set lp [layout::subckt_ports [sim::slurp [file join $clean ring5_lvs.spice]] ring5]
    set sp [layout::subckt_ports [sim::slurp [file join $clean ring5_sch.spice]] ring5]
    set v [layout::lvs_verdict ring5 $rt $jt $lp $sp]
    report [dict get $v pass] "verdict control: the clean reference's report, JSON and port lists pass: [dict get $v reason]"
    foreach {what args pat} [list \
        "no report"            [list {} $jt $lp $sp]                          {no report from netgen} \
        "report cut short"     [list [string range $rt 0 399] $jt $lp $sp]    {no 'Circuits match uniquely'} \
        "no JSON"              [list $rt {} $lp $sp]                          {no JSON from netgen} \
        "garbled JSON"         [list $rt "\[\{\"name\": \[" $lp $sp]          {unreadable JSON} \
        "JSON without ring5"   [list $rt {[]} $lp $sp]                        {JSON has no entry for ring5} \
        "no layout port list"  [list $rt $jt {} $sp]                          {no port list of ring5 in the layout's extraction} \
        "no schematic port list" [list $rt $jt $lp {}]                        {no port list of ring5 in the schematic}] {
        set v [layout::lvs_verdict ring5 {*}$args]
        report [expr {![dict get $v pass] && [regexp -- $pat [dict get $v reason]]}] "verdict on $what fails: [oneline [dict get $v reason]]"
    }
    # tools that write nothing: stand-ins for netgen and klayout first on PATH (exit 1, no output)
    foreach t {netgen klayout} {
        set stub($t) [file join $root stub_$t]
        file delete -force $stub($t)
        file mkdir $stub($t)
        layout::writefile [file join $stub($t) $t] "#!/bin/sh\nexit 1\n"
        file attributes [file join $stub($t) $t] -permissions 0755
    }
    set path0 $::env(PATH)
    set ::env(PATH) "$stub(netgen):$path0"
    set nd [file join $root noreport]
    file delete -force $nd
    file mkdir $nd
    foreach f {ring5_lvs.spice ring5_sch.spice} { file copy [file join $clean $f] $nd }
    set v [layout::netgen ring5 $nd [file join $nd ring5_lvs.spice] [file join $nd ring5_sch.spice]]
    report [expr {![dict get $v pass] && [regexp {no report from netgen} [dict get $v reason]]}] \
        "netgen that writes no report: LVS fails: [oneline [dict get $v reason]]"
    set ::env(PATH) "$stub(klayout):$path0"
    set k [layout::klayout_drc ring5 $clean]
    set ::env(PATH) $path0
    report [expr {$k eq "no report"}] "klayout that writes no report: layout::klayout_drc gives '$k' (no count)"
    # a kit without KLayout's deck: the same kit, its libs.tech/klayout/drc folder left out
    set kit0 [layout::pdk]
    set fk [file join $root kit_nodeck [file tail $kit0]]
    file delete -force [file join $root kit_nodeck]
    file mkdir [file join $fk libs.tech klayout]
    foreach e [glob -directory $kit0 *] { if {[file tail $e] ne "libs.tech"} { file link -symbolic [file join $fk [file tail $e]] $e } }
    foreach e [glob -directory [file join $kit0 libs.tech] *] { if {[file tail $e] ne "klayout"} { file link -symbolic [file join $fk libs.tech [file tail $e]] $e } }
    foreach e [glob -directory [file join $kit0 libs.tech klayout] *] { if {[file tail $e] ne "drc"} { file link -symbolic [file join $fk libs.tech klayout [file tail $e]] $e } }
    set pr0 $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $root kit_nodeck]
    set kd [layout::klayout_drc ring5 $clean]
    set ::env(PDK_ROOT) $pr0
    report [expr {$kd eq "no deck"}] "a kit without KLayout's deck: layout::klayout_drc gives '$kd' (no count)"
    # every caller fails them: the datasheets judge the value by rows G6 (ring5) and C5 (core)
    source [file join $repo lib spec.tcl]
    foreach v [list $k $kd] {
        foreach {id key} {G6 klayout C5 klayout} {
            set j [spec::judge $id $key $v]
            report [expr {$j ne ""}] "row $id at $key fails on KLayout's '$v': $j"
        }
    }
    # ... and lib/signoff.tcl -klayout exits 1 naming it (ring5, no transients)
    set ::env(PATH) "$stub(klayout):$path0"
    set rc [catch {exec tclsh [file join $repo lib signoff.tcl] ring5 [file join $root signoff_noreport] -nosim -klayout 2>@1} out]
    set ::env(PATH) $path0
    report [expr {$rc && [regexp -line {^  KLayout    FAILED: no report} $out] && [regexp -line {^  LVS        PASS} $out]}] \
        "signoff.tcl ring5 -klayout with a klayout that writes no report: exit 1, 'KLayout FAILED: no report' (DRC and LVS as clean): [oneline [lsearch -all -inline -regexp [split $out \n] {KLayout|LVS|DRC}]]"
} else {
    report 0 "missing or garbled input: no clean reference of ring5 to start from"
}

puts "# run time [format %.1f [expr {([clock milliseconds] - $t0)/1000.0}]] s, run folders under $root"
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
