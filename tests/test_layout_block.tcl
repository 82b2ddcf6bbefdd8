#!/usr/bin/env tclsh
# lib/layout.tcl is block-generic: the block contract's errors, a second block end to end, the
# PNG writer.  Inputs: the test blocks of tests/cases/layout_blocks/ (layout::cells points there)
# and tests/cases/layout_block_faults/.
# 1. contract errors, each ONE line naming the cause (no traceback): a block without layout.tcl
#    (its folder has only a schematic), no such folder, a name that is not a word, a generator
#    whose build draws no top cell, one that leaves the top cell empty, one that lacks save_all
#    and pex_cells, one that draws when sourced; a step before build; lib/signoff.tcl on an
#    unknown block (exit 1, one line listing the blocks that have a layout.tcl); the fault
#    runner on a case of a block without layout.tcl (that case and its clean reference FAIL).
# 2. chain2 (two ring5 stages, schematic by .include of ring5.spice, as the core's): build, DRC 0,
#    LVS pass against the expanded schematic, PEX with the default quiet ports and the internal
#    nodes its pex_labels names (sp0, sn1) as nodes of both netlists, the roots of their
#    resistor networks with capacitors on them; chain2off's label on no net is refused.
# 3. layout::png: the file is a PNG of the size asked (its IHDR read here), of plausible bytes,
#    its picture not empty (pixels counted again from the file by klayout.lay.PixelBuffer, equal
#    to the writer's count); nothing written outside the run folder and the PNG path; the writer
#    refuses an empty cell and a picture with nothing drawn, and a Python without klayout gives
#    one line.
# 4. the extracted resistances against a known answer (issue 33; tests/pexres.tcl): rwire built and
#    extracted by layout::pex, Magic's extraction style the tech file's first (default variant),
#    each layer's two wires measured by ngspice on the R+C netlist, their difference within 1 % of
#    the tech file's sheet resistance times their difference of squares.  On stand-in
#    measurements made from the known answers alone, one layer just past the 1 % (each side)
#    fails alone and just inside every layer passes.  Each of these fails: a missing netlist, a
#    wire's resistors removed or at 0 ohm, a port missing, no subckt rwire, a line ngspice cannot
#    read, a missing sheet resistance, a missing wire, a tech file without an extract section.
#    The case tests/fixtures/c-pex-resistance's r-scaled.diff on a scratch copy of lib/layout.tcl
#    (child tclsh) fails every layer at 1/1000; an unpatched copy passes every layer.
# 5. every block's own resistors read back (pexres::readback): the R+C netlists of rwire and of
#    each block of cells/ with a layout hold exactly the resistors Magic's ext2spice wrote.  On
#    copies of the core's netlist one resistor gone, one added, one moved to another node, and a
#    value 2e-9 of itself off are shown; its nodes in the other order and a value 5e-10 off
#    pass; a value that is no number, a resistor written twice and a missing Magic file are
#    errors.  r-scaled.diff on a
#    copy of lib/layout.tcl is shown on every block, at 1/1000.
#   tclsh tests/test_layout_block.tcl        (output in build/tests/layout_block/)
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $root lib layout.tcl]

set base [file join $root build tests layout_block]
file delete -force $base
file mkdir $base
set layout::cells [file join $root tests cases layout_blocks]
set t0 [clock milliseconds]

proc oneline {s} { return [string range [regsub -all {\s+} $s { }] 0 300] }

# script must raise an error: one line matching pattern
proc expect_error {name script pattern} {
    if {![catch {uplevel 1 $script} msg]} { result $name 0 "no error (returned [oneline $msg])"; return }
    set ok [expr {[regexp -- $pattern $msg] && [string first \n $msg] < 0}]
    result $name $ok "got: $msg"
}

# ---- 1. contract errors
set have [lsort [lmap d [glob -type d -directory $layout::cells *] {expr {[file isfile [file join $d layout.tcl]] ? [file tail $d] : [continue]}}]]
result "test blocks with a layout.tcl found" [expr {"chain2" in $have && "nolay" ni $have}] "$have"
result "layout::blocks lists exactly the blocks with a layout.tcl" [expr {[layout::blocks] eq $have}] "[layout::blocks] vs $have"
set listed "\\(blocks with a layout.tcl: [join $have {, }]\\)$"
expect_error "block folder without layout.tcl" {layout::build nolay [file join $base nolay]} \
    "^no block 'nolay': no .*/nolay/layout.tcl $listed"
expect_error "no block folder at all" {layout::build nosuch [file join $base nosuch]} \
    "^no block 'nosuch': no .*/nosuch/layout.tcl $listed"
expect_error "a block name that is not a word" {layout::build ../chain2 [file join $base bad]} \
    {^no block '\.\./chain2' \(a block name is}
expect_error "generator that draws no top cell" {layout::build notop [file join $base notop]} \
    {^magic \(build\): notoplay::build drew no cell notop \(see }
expect_error "generator that leaves the top cell empty" {layout::build emptytop [file join $base emptytop]} \
    {^magic \(build\): emptytoplay::build left cell emptytop empty}
expect_error "generator without save_all" {layout::build halfdef [file join $base halfdef]} \
    {^magic \(build\): .*halfdef/layout.tcl defines no proc halfdeflay::save_all}
expect_error "generator that draws when sourced" {layout::build srcdraw [file join $base srcdraw]} \
    {^magic \(build\): .*srcdraw/layout.tcl drew when sourced}
expect_error "a step before build" {layout::drc chain2 [file join $base unbuilt]} \
    {^drc: no layout of chain2 built in .*layout::build first}
expect_error "a run folder in the sources" {layout::build chain2 [file join $root cells]} \
    {^run folder .* is a source folder of the repository}

# lib/signoff.tcl on an unknown block: exit 1, one line naming the blocks (the repository's)
set rc [catch {exec tclsh [file join $root lib signoff.tcl] nosuch [file join $base so] 2>@1} out opts]
set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
regsub {\n?child process exited abnormally$} $out "" out
set real [lsort [lmap d [glob -type d -directory [file join $root cells] *] {expr {[file isfile [file join $d layout.tcl]] ? [file tail $d] : [continue]}}]]
result "signoff.tcl nosuch: exit 1, one line listing the blocks" \
    [expr {$code == 1 && [llength [split [string trim $out] \n]] == 1 && [regexp "no block 'nosuch'.*blocks with a layout.tcl: [join $real {, }]\\)$" [string trim $out]]}] \
    "exit $code: $out"
result "signoff.tcl nosuch wrote nothing" [expr {![file exists [file join $base so]]}] "[file join $base so] exists"

# the fault runner on a case of a block without layout.tcl: FAIL (one line each), not skipped
set rc [catch {exec tclsh [file join $root tests test_layout_faults.tcl] [file join $base faults] \
                   -cases [file join $root tests cases layout_block_faults] -cells $layout::cells 2>@1} out opts]
regsub {\n?child process exited abnormally$} $out "" out
set lines [split [string trim $out] \n]
set fails [lsearch -all -inline -glob $lines FAIL*]
result "fault runner: a case of a block without layout.tcl fails (exit 1, 0 passed, 2 failed)" \
    [expr {$rc && [lindex $lines end] eq "0 passed, 2 failed"}] [oneline $out]
result "fault runner: the clean reference and the case each FAIL with the one-line reason" \
    [expr {[llength $fails] == 2 && [llength [lsearch -all -regexp $fails {^FAIL (clean_reference nolay|fault_x_layout_noblock \(nolay\)) error: no block 'nolay': no .*layout.tcl}]] == 2}] \
    [oneline $fails]
result "fault runner: no traceback" [expr {[string first "while executing" $out] < 0}] [oneline $out]

# ---- 2. chain2 end to end
set run [file join $base chain2]
if {[catch {
    set b [layout::build chain2 $run]
    result "chain2 build: top cell and its pex cells measured" \
        [expr {[dict get $b width_um] > 0 && [dict get $b height_um] > 0 && [dict keys [dict get $b cells]] eq {chain2}
               && abs([dict get $b area_um2] - [dict get $b width_um] * [dict get $b height_um]) < 1e-9}] $b
    set d [layout::drc chain2 $run]
    result "chain2 DRC(full) 0" [expr {[dict get $d count] == 0}] $d
    set l [layout::lvs chain2 $run]
    set sch [sim::slurp [file join $run chain2_sch.spice]]
    result "chain2 schematic copy expanded (.subckt stage in it, no .include line)" \
        [expr {[regexp -line {^\.subckt stage } $sch] && ![regexp -nocase -line {^\s*\.inc} $sch]}] ""
    result "chain2 LVS pass against the expanded schematic, 6 pins" \
        [expr {[dict get $l pass] && [string match "*pins equal (6)*" [dict get $l reason]]}] [dict get $l reason]
    set p [layout::pex chain2 $run]
    set pc [dict get $p cells chain2]
    # devices of the schematic: two stages of as many FETs as stage has
    set nstage [llength [regexp -all -inline -line {^X\S+ .* sky130_fd_pr__[np]fet_01v8 } \
                             [lindex [regexp -inline {\.subckt stage .*?\.ends} $sch] 0]]]
    result "chain2 PEX: 2 x $nstage FETs, R and C, ports in the schematic's order" \
        [expr {[dict get $pc nX] == 2 * $nstage && $nstage == 4 && [dict get $pc nR] > 0 && [dict get $pc nC] > 0
               && [dict get $pc ports] eq {in out vbn vbp vdd vss}}] $pc
    result "chain2 PEX: node C of the signal ports only (default quiet ports)" \
        [expr {[dict keys [dict get $pc node_C_fF]] eq {in out} && [dict get $pc node_C_fF in] > 0}] [dict get $pc node_C_fF]
    result "chain2 PEX: pex_labels' labels reported" [expr {[dict get $pc labels] eq {sn1 sp0}}] [dict get $pc labels]
    set rc_ [layout::parse_spice [sim::slurp [dict get $p netlist]]]
    set c_  [layout::parse_spice [sim::slurp [dict get $p netlist_c]]]
    foreach lab {sp0 sn1} {
        set inR [llength [lsearch -all -regexp [dict get $rc_ R] "^\\S+ (\\S+ )?$lab\[ \]"]]
        set inC [llength [lsearch -all -regexp [dict get $rc_ C] "^\\S+ (\\S+ )?$lab\[ \]"]]
        set inCo [llength [lsearch -all -regexp [dict get $c_ C] "^\\S+ (\\S+ )?$lab\[ \]"]]
        set inXo [llength [lsearch -all -regexp [dict get $c_ X] "^\\S+ (\\S+ )+$lab\[ \]"]]
        result "chain2 PEX: label $lab is the root node (R to its sub-nodes, capacitors on it) and a node of the C-only netlist" \
            [expr {$inR > 0 && $inC > 0 && $inCo > 0 && $inXo > 0}] "R $inR, C $inC, C-only C $inCo, C-only FET $inXo"
    }
} err]} {
    result "chain2 end to end" 0 [oneline $err]
}
expect_error "a label on no net is refused" {
    layout::build chain2off [file join $base chain2off]
    layout::pex chain2off [file join $base chain2off]
} {^pex: label 'nowhere' placed by chain2offlay::pex_labels names no node of the extracted chain2off}

# ---- 3. the PNG writer
# every file (not folder) under base (tests/snapshot.tcl)
source [file join [file dirname [file normalize [info script]]] snapshot.tcl]
set pics [file join $base pics]
file mkdir $pics
# control: the snapshot sees a file written beside the run folder
set s0 [snapshot $base 1]
set ctl [file join $base control.txt]
set fh [open $ctl w]; puts $fh x; close $fh
result "control: a file written outside the run folder is seen" \
    [expr {[dict exists [snapshot $base 1] $ctl] && ![dict exists $s0 $ctl]}] ""
file delete $ctl
set png [file join $pics chain2.png]
set W 640; set H 240
set before [snapshot $base 1]
if {[catch {layout::png chain2 $run $png $W $H} g]} {
    result "png written" 0 [oneline $g]
} else {
    set after [snapshot $base 1]
    set outside {}
    dict for {f v} $after {
        if {[string first $run/ $f] == 0 || $f eq $png} continue
        if {![dict exists $before $f] || [dict get $before $f] ne $v} { lappend outside $f }
    }
    result "png: nothing written outside the run folder and the PNG path" [expr {[llength $outside] == 0}] $outside
    set fh [open $png rb]; set head [read $fh 24]; close $fh
    set n [binary scan $head a8Ia4II sig len type pw ph]
    result "png: PNG signature and IHDR" [expr {$n == 5 && $sig eq "\x89PNG\r\n\x1a\n" && $type eq "IHDR" && $len == 13}] "[string length $head] bytes read"
    result "png: IHDR size is the size asked ($W x $H)" [expr {$n == 5 && $pw == $W && $ph == $H}] "[expr {$n == 5 ? "$pw x $ph" : "unreadable"}]"
    set sz [file size $png]
    result "png: plausible file size (2 kB .. 4 MB)" [expr {$sz > 2000 && $sz < 4000000}] "$sz bytes"
    # pixels counted again, from the file
    set log [file join $run png_check.log]
    set code {import sys, klayout.lay as lay
pb = lay.PixelBuffer.read_png(sys.argv[1])
n = sum(1 for y in range(pb.height()) for x in range(pb.width()) if pb.pixel(x, y) & 0xffffff != 0xffffff)
print("RESULT pixels %d" % n); print("RESULT width %d" % pb.width()); print("RESULT height %d" % pb.height())}
    if {[catch {layout::tool $run $log {*}[layout::python] -c $code $png} e]} {
        result "png: read back by klayout.lay.PixelBuffer" 0 "[oneline $e] [oneline [sim::slurp $log]]"
    } else {
        set r [sim::parse [sim::slurp $log]]
        set np [dict get $r pixels]
        result "png: picture not empty (>= 5 % of pixels drawn, read from the file)" [expr {$np >= 0.05 * $W * $H}] "$np of [expr {$W*$H}]"
        result "png: the file's drawn pixels equal the writer's count" [expr {$np == [dict get $g pixels]}] "$np vs [dict get $g pixels]"
        result "png: PixelBuffer size agrees with the IHDR" [expr {[dict get $r width] == $W && [dict get $r height] == $H}] $r
    }
}
# the writer on a GDS it must refuse: an empty cell, a cell on a layer the kit's .lyp does not draw
set neg [file join $base png_neg]
file mkdir $neg
set lyp [layout::kitfile {libs.tech klayout tech} .lyp]
set mk {import klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
ly.create_cell("EMPTY")
u = ly.create_cell("UNDRAWN"); u.shapes(ly.layer(1000, 0)).insert(db.Box(0, 0, 5000, 5000))
ly.write("neg.gds")}
catch {layout::tool $neg [file join $neg mk.log] {*}[layout::python] -c $mk}
result "png: test GDS written" [file isfile [file join $neg neg.gds]] [oneline [sim::slurp [file join $neg mk.log]]]
foreach {cell pat} {EMPTY {^png: cell EMPTY is empty in neg.gds$} UNDRAWN {^png: picture of UNDRAWN is empty}} {
    set rc [catch {layout::tool $neg [file join $neg $cell.log] {*}[layout::python] [file join $root lib layout_png.py] \
                       neg.gds $cell $lyp [file join $neg $cell.png] 200 200}]
    set out [string trim [sim::slurp [file join $neg $cell.log]]]
    result "png writer refuses $cell: exit 1, one line" \
        [expr {$rc && [regexp $pat $out] && [llength [split $out \n]] == 1 && ![file exists [file join $neg $cell.png]]}] "rc $rc: $out"
}
set layout::python [list {*}[layout::python] -S]
expect_error "png: a Python without the klayout module gives one line" \
    {layout::png chain2 $run [file join $pics nomod.png]} {^png: no klayout module in }
set layout::python {}

# ---- 4. the extracted resistances against a known answer (issue 33): rwire (tests/pexres.tcl)
source [file join $root tests pexres.tcl]
source [file join $root tests scratch.tcl]
set rw [file join $base rwire]
set rwtcl [file join $layout::cells rwire layout.tcl]
set techf [layout::kitfile {libs.tech magic} .tech]
# the case's deliberate test bug, as edits for scratch::copy (sections 4 and 5)
set rsdiff [file join $root tests fixtures c-pex-resistance r-scaled.diff]
if {[catch {scratch::diff_edits $rsdiff} rsedits]} { set rsedits [list "" $rsedits] }
# a block's R+C netlist by a copy of lib/layout.tcl (scratch::copy, the bug's edits applied) in a
# child tclsh: the netlist's path, or an error
proc copy_pex {name edits run {block rwire} {cells ""}} {
    global root base
    if {$cells eq ""} { set cells $layout::cells }
    set cp [scratch::copy $root [file join $base copies] $name lib/layout.tcl $edits]
    return [exec tclsh << "source [list $cp]; set layout::cells [list $cells]; layout::build $block [list $run]; puts \[dict get \[layout::pex $block [list $run]\] netlist\]"]
}
# the layers of a judgement that failed, and those that passed
proc fails_of {j} { lmap d $j {expr {[dict get $d ok] ? [continue] : [dict get $d layer]}} }
proc passes_of {j} { lmap d $j {expr {[dict get $d ok] ? [dict get $d layer] : [continue]}} }
if {[catch {
    set wires [pexres::wires $rwtcl]
    set ports [lmap {p - - -} $wires {set p}]
    set layers [lsort -unique [lmap {- l - -} $wires {set l}]]
    # each layer's two wire ports, in the table's order {short long}
    set pair [dict create]
    foreach {p l - -} $wires { dict lappend pair $l $p }
    set sh [pexres::sheets $techf]
    set sheets [dict get $sh sheets]
    layout::build rwire $rw
    set rwp [layout::pex rwire $rw]
    set pc [dict get $rwp cells rwire]
    result "rwire PEX: one FET per wire, resistors, the schematic's ports" \
        [expr {[dict get $pc nX] == [llength $ports] && [dict get $pc nR] >= [llength $ports] && [lrange [dict get $pc ports] 0 [llength $ports]-1] eq $ports}] $pc
    # Magic extracted with the style whose resistances are read: the first of the tech file, default variant
    set ext [sim::slurp [file join $rw rwire_flat.ext]]
    result "rwire: Magic's extraction style is the tech file's first, default variant ([dict get $sh style]())" \
        [regexp -line "^style [dict get $sh style]\\(\\)\$" $ext] [lindex [regexp -inline -line {^style .*$} $ext] 0]
    set ohms [pexres::measure [dict get $rwp netlist] [file join $rw pexres] $ports]
    set j [pexres::judge $wires $ohms $sheets]
    foreach d $j {
        result [format "rwire %s: extracted %.2f ohm between its two wires, the known answer %.2f ohm (ratio %.5f, within 1 +- %g)" \
                    [dict get $d layer] [dict get $d ohm] [dict get $d expected] [dict get $d ratio] $pexres::tol] [dict get $d ok] [dict get $d why]
    }
    result "rwire: every layer of the table judged ([join $layers {, }])" [expr {[lsort [lmap d $j {dict get $d layer}]] eq $layers && [llength $layers] == 6}] [lmap d $j {dict get $d layer}]

    # the gate, on stand-in measurements made from the known answers alone (not from the
    # extraction): every short wire 1000 ohm, every long one 1000 ohm + its layer's known answer,
    # so every layer passes; one layer's long wire just past the tolerance (each side) fails that
    # layer alone; just inside, every layer passes
    set ohms0 [dict create]
    foreach d $j {
        lassign [dict get $pair [dict get $d layer]] short long
        dict set ohms0 $short 1000.0
        dict set ohms0 $long [expr {1000.0 + [dict get $d expected]}]
    }
    result "gate: the stand-in of the known answers passes every layer" [expr {[lsort [passes_of [pexres::judge $wires $ohms0 $sheets]]] eq $layers}] $ohms0
    foreach {kind f want} [list past [expr {$pexres::tol + 1e-4}] fail inside [expr {$pexres::tol - 1e-4}] pass] {
        foreach side {+1 -1} {
            set bad {}
            foreach d $j {
                set lay [dict get $d layer]
                set long [lindex [dict get $pair $lay] end]
                set o $ohms0
                dict set o $long [expr {1000.0 + [dict get $d expected] * (1 + $side * $f)}]
                set jj [pexres::judge $wires $o $sheets]
                set wantfail [expr {$want eq "fail" ? [list $lay] : {}}]
                if {[fails_of $jj] ne $wantfail} { lappend bad "$lay: failed [fails_of $jj]" }
            }
            result "gate: a layer's difference at 1 [expr {$side > 0 ? "+" : "-"}] ([expr {$kind eq "past" ? "tol + 1e-4" : "tol - 1e-4"}]) of the known answer: [expr {$want eq "fail" ? "that layer alone fails" : "every layer passes"}]" \
                [expr {![llength $bad]}] [join $bad {; }]
        }
    }
    # garbled inputs: each must fail (an error, or the layer judged not ok), never pass
    set gdir [file join $rw garbled]
    file mkdir $gdir
    set net [sim::slurp [dict get $rwp netlist]]
    proc garbled {name text} {
        global gdir
        set f [file join $gdir $name.spice]
        layout::writefile $f $text
        return $f
    }
    expect_error "measure: no netlist file" {pexres::measure [file join $gdir none.spice] [file join $gdir m0] $ports} {^pexres: no netlist }
    # li_b's resistors gone: its port reaches nothing
    set t1 [join [lsearch -all -inline -not -regexp [split $net \n] {^R\S+ li_b(\.\S+)? li_b(\.\S+)? }] \n]
    expect_error "measure: a wire whose resistors are gone (its port held by nothing) fails" \
        {pexres::measure [garbled nor $t1] [file join $gdir m1] $ports} {^pexres: ngspice: singular matrix: +check node li_b$}
    # m1_b's resistors at 0 ohm
    set t2 [join [lmap l [split $net \n] {expr {[regexp {^R\S+ m1_b(\.\S+)? m1_b(\.\S+)? } $l] ? "[lrange $l 0 2] 0" : $l}}] \n]
    set err2 [catch {pexres::judge $wires [pexres::measure [garbled zero $t2] [file join $gdir m2] $ports] $sheets} g2]
    result "measure: a wire whose resistors are 0 ohm fails" [expr {$err2 || [fails_of $g2] eq {m1}}] [expr {$err2 ? $g2 : [fails_of $g2]}]
    expect_error "measure: a netlist without a wire's port" {pexres::measure [garbled noport [string map {" m2_b " " m2_x "} $net]] [file join $gdir m3] $ports} \
        {^pexres: rwire in noport.spice has no ports m2_b and s_m2_b$}
    expect_error "measure: a netlist without the subckt rwire" {pexres::measure [garbled nosub [string map {".subckt rwire " ".subckt rwirex "} $net]] [file join $gdir m5] $ports} \
        {^pexres: no .subckt rwire in nosub.spice$}
    expect_error "measure: a netlist ngspice cannot read (a line of garbage)" {pexres::measure [garbled junk "[string map [list ".ends rwire" "Q? garbage\n.ends rwire"] $net]"] [file join $gdir m4] $ports} \
        {^pexres: ngspice}
    result "judge: a layer without its sheet resistance fails" [expr {[fails_of [pexres::judge $wires $ohms0 [dict remove $sheets (allli)/locali]]] eq {li}}] ""
    result "judge: a wire without a resistance fails" [expr {[fails_of [pexres::judge $wires [dict remove $ohms0 poly_a] $sheets]] eq {poly}}] ""
    result "judge: a layer with one wire fails" [expr {[fails_of [pexres::judge [lrange $wires 0 end-4] $ohms0 $sheets]] eq {m4}}] ""
    set tf [file join $gdir notech.tech]
    layout::writefile $tf "tech\nend\n"
    expect_error "sheets: a tech file without an extract section" {pexres::sheets $tf} {^notech.tech: no extract section$}

    # the case c-pex-resistance (tests/fixtures/): its r-scaled.diff on a scratch copy of
    # lib/layout.tcl must fail every layer; an unpatched copy, the same way, passes every layer
    foreach {name diff} [list pristine "" r_scaled $rsdiff] {
        if {[catch {
            set edits {}
            if {$diff ne ""} {
                lassign $rsedits f edits
                if {$f ne "lib/layout.tcl"} { error "[file tail $diff] is no diff of lib/layout.tcl: $edits" }
            }
            set nl [copy_pex $name $edits [file join $base rw_$name]]
            pexres::judge $wires [pexres::measure $nl [file join $base rw_$name pexres] $ports] $sheets
        } jc]} {
            result "copy $name of lib/layout.tcl: rwire measured" 0 [oneline $jc]
            continue
        }
        if {$diff eq ""} {
            result "an unpatched copy of lib/layout.tcl: every layer passes" [expr {[lsort [passes_of $jc]] eq $layers}] [fails_of $jc]
        } else {
            result "[file tail $diff] on a copy of lib/layout.tcl: every layer fails, at 1/1000 of the known answer" \
                [expr {[lsort [fails_of $jc]] eq $layers && [llength [lmap d $jc {expr {abs([dict get $d ratio] - 0.001) < 1e-5 ? 1 : [continue]}}]] == 6}] \
                [lmap d $jc {list [dict get $d layer] [dict get $d ratio]}]
        }
    }
} err]} {
    result "rwire end to end" 0 [oneline $err]
}

# ---- 5. every block's own resistors read back (tests/pexres.tcl): the R+C netlist of rwire and
# of each block of cells/ holds exactly the resistors Magic's ext2spice wrote, nodes and values
set repocells [file join $root cells]
set cells0 $layout::cells
# the repository's blocks with a layout.tcl, as section 1 listed them
set rbblocks $real
result "the blocks of cells/ with a layout: ring5 and core among them" [expr {"ring5" in $rbblocks && "core" in $rbblocks}] $rbblocks
if {[catch {
    result "rwire's R+C netlist holds Magic's resistors" [expr {![llength [set b [pexres::readback $rw rwire rwire]]]}] [join $b {; }]
    set layout::cells $repocells
    foreach blk $rbblocks {
        set run [file join $base blk_$blk]
        layout::build $blk $run
        set rp [layout::pex $blk $run]
        set pcells [dict keys [dict get $rp cells]]
        set b [pexres::readback $run $blk $pcells]
        set nr [tcl::mathop::+ {*}[lmap c $pcells {dict get $rp cells $c nR}]]
        result "$blk's R+C netlist holds Magic's resistors ([join $pcells {, }]: $nr)" [expr {![llength $b] && $nr > 0}] [join $b {; }]
        dict set rbruns $blk [list $run $pcells]
    }
    set layout::cells $cells0
    # the read-back on damaged copies of the core's netlist, each must show: one resistor gone,
    # one added, one moved to another node, a value 2e-9 of itself off (just past); its two
    # nodes in the other order (the same resistor) and a value 5e-10 off pass; a value that is
    # no number and a resistor written twice are errors
    lassign [dict get $rbruns core] crun ccells
    set cnet [sim::slurp [file join $crun core_pex.spice]]
    set lines [split $cnet \n]
    set ri [lsearch -regexp $lines {^R\S+ \S+ \S+ \S+$}]
    lassign [lindex $lines $ri] rn ra rb rv
    set ddir [file join $base rb_damaged]
    foreach {what line want} [list \
        "one resistor gone"            ""                                                     fail \
        "one resistor added"           "[lindex $lines $ri]\nRextra $ra $rb 1"                fail \
        "one moved to another node"    "$rn $ra ${rb}_x $rv"                                  fail \
        "its nodes in the other order" "$rn $rb $ra $rv"                                      pass \
        "a value 2e-9 of itself off"   "$rn $ra $rb [format %.17g [expr {$rv * (1 + 2e-9)}]]" fail \
        "a value 5e-10 of itself off"  "$rn $ra $rb [format %.17g [expr {$rv * (1 + 5e-10)}]]" pass] {
        file delete -force $ddir
        file mkdir $ddir
        foreach c $ccells { file copy [file join $crun ${c}_flat_rc.spice] $ddir }
        layout::writefile [file join $ddir core_pex.spice] [join [lreplace $lines $ri $ri {*}[expr {$line eq "" ? {} : [list $line]}]] \n]
        set b [pexres::readback $ddir core $ccells]
        result "read-back of the core's netlist with $what: [expr {$want eq "fail" ? "shown" : "passes"}]" \
            [expr {$want eq "fail" ? [llength $b] > 0 : ![llength $b]}] [join $b {; }]
    }
    layout::writefile [file join $ddir core_pex.spice] [join [lreplace $lines $ri $ri "$rn $ra $rb 7.5x"] \n]
    expect_error "read-back of a resistor value that is no number" {pexres::readback $ddir core $ccells} {^pexres: resistor \S+: value '7.5x' is no SPICE number$}
    layout::writefile [file join $ddir core_pex.spice] [join [lreplace $lines $ri $ri [lindex $lines $ri] [lindex $lines $ri]] \n]
    expect_error "read-back of a resistor written twice (in parallel)" {pexres::readback $ddir core $ccells} "^pexres: resistor $rn twice in subckt core\$"
    layout::writefile [file join $ddir core_pex.spice] $cnet
    file delete [file join $ddir core_flat_rc.spice]
    expect_error "read-back without Magic's file" {pexres::readback $ddir core $ccells} {no such file}
    # the case's r-scaled.diff on a copy of lib/layout.tcl: each block's read-back shows it
    lassign $rsedits f edits
    if {$f ne "lib/layout.tcl"} { error "[file tail $rsdiff] is no diff of lib/layout.tcl: $edits" }
    foreach blk $rbblocks {
        set run [file join $base rbcopy_$blk]
        copy_pex r_scaled_$blk $edits $run $blk $repocells
        set b [pexres::readback $run $blk [lindex [dict get $rbruns $blk] 1]]
        result "r-scaled.diff on a copy of lib/layout.tcl: $blk's read-back shows resistors at 1/1000" \
            [expr {[llength $b] > 0 && [regexp {is \S+ \S+ (\S+) ohm, Magic's \S+ \S+ (\S+)$} [lindex $b 0] -> v2 v]
                   && abs($v2 / $v - 0.001) < 1e-6}] [join $b {; }]
    }
} err]} {
    set layout::cells $cells0
    result "the blocks' read-back end to end" 0 [oneline $err]
}

puts "# run time [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
finish
