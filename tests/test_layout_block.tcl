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

puts "# run time [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
finish
