#!/usr/bin/env tclsh
# The hardened reader (lib/netlist.tcl). Every hand-in in tests/cases/hostile/ is refused with
# the reason its "* expect: refuse <regexp>" line names, or ("* expect: pass") gives a checked
# copy with no statement but X lines, .subckt/.ends/.param/.end and only stu_ params; the copy
# read again passes with the same copy. The reference passes (ring5 20 FETs, stage 4), the
# skeleton is refused; a binary file, a file over the byte bound and one over the line bound are
# refused; every bound passes at its limit and is refused one past it. Every reason is one line
# starting "<file tail>:<line>:". Reads only the kit's model files: no simulation.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sim.tcl]
sim::need_kit
source [file join $root lib netlist.tcl]
set t0 [clock milliseconds]
set kit [sim::kit]
set work [file join $root build tests reader]
file delete -force $work
file mkdir $work
set req [list subckts {stage {in out vbn vbp vdd vss} ring5 {p0 p1 p2 p3 p4 vbn vbp vdd vss}} \
    ring {{ring5 stage}} kit $kit]
set pass 0; set fail 0

proc check {name cond detail} {
    if {[uplevel 1 [list expr $cond]]} { puts "PASS $name"; incr ::pass } else { puts "FAIL $name: $detail"; incr ::fail }
}

# the reason is one line and starts "<tail>:<n>:"
proc reason_ok {d path} {
    if {[dict get $d ok]} { return 1 }
    set r [dict get $d reason]
    set tail "[file tail $path]:"
    return [expr {[string first \n $r] < 0 && [string first \r $r] < 0
        && [string equal -length [string length $tail] $tail $r]
        && [regexp {^\d+: \S} [string range $r [string length $tail] end]]}]
}

# what is wrong with a checked copy: a statement this reader never writes, a param not stu_*
proc copy_problems {text} {
    set bad {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp {[^\x20-\x7E]|;|//|\$} $line]} { lappend bad "$n: odd character: $line" }
        if {[regexp {^[A-Za-z]} $line] && ![regexp {^[xX]} $line]} { lappend bad "$n: element: $line" }
        if {[regexp {^\.(\S+)} $line -> k] && [string tolower $k] ni {subckt ends param end}} { lappend bad "$n: dot: $line" }
        if {![regexp {^[A-Za-z.]} $line]} { lappend bad "$n: not a statement: $line" }
        if {[regexp -nocase {^\.param\s+([^=\s]+)=} $line -> p] && ![string match stu_* $p]} { lappend bad "$n: param $p" }
        foreach {- e} [regexp -all -inline {\{([^{}]*)\}} $line] {
            foreach {- id} [regexp -all -inline {(?:^|[^0-9.A-Za-z_])([A-Za-z_][A-Za-z0-9_]*)} $e] {
                if {![string match stu_* $id] && $id ni {sqrt min max abs}} { lappend bad "$n: name $id in {$e}" }
            }
        }
        # a bare value is a plain number
        foreach {- v} [regexp -all -inline {=([^\s\{]\S*)} $line] {
            if {![string is double -strict $v]} { lappend bad "$n: value $v" }
        }
    }
    return $bad
}

proc expect_pass {name path {bounds {}}} {
    set r $::req
    if {[llength $bounds]} { dict set r bounds $bounds }
    set d [netlist::check $path $r]
    if {![dict get $d ok]} {
        check $name 0 "refused: [dict get $d reason]"
        return $d
    }
    set bad [copy_problems [dict get $d text]]
    # the copy read again passes and gives the same copy (after the header)
    set again [file join $::work copies [file tail $path]]
    file mkdir [file dirname $again]
    netlist::write $d $again
    set d2 [netlist::check $again $r]
    # (read again, stu_x becomes stu_stu_x; fets names the student's subckts as the student did)
    set same [expr {[dict get $d2 ok] && [lrange [split [string map {stu_stu_ stu_} [dict get $d2 text]] \n] 2 end] eq [lrange [split [dict get $d text] \n] 2 end]
        && [string map {stu_ {}} [dict get $d2 fets]] eq [string map {stu_ {}} [dict get $d fets]]}]
    check $name {![llength $bad] && $same} "copy problems: [join [lrange $bad 0 3] {; }] re-read: [expr {[dict get $d2 ok] ? "same=$same" : [dict get $d2 reason]}]"
    return $d
}

proc expect_refuse {name path re {bounds {}}} {
    set r $::req
    if {[llength $bounds]} { dict set r bounds $bounds }
    set d [netlist::check $path $r]
    if {[dict get $d ok]} {
        check $name 0 "passed, expected a refusal matching /$re/"
        return $d
    }
    set reason [dict get $d reason]
    check $name {[regexp -- $re $reason] && [reason_ok $d $path]} "reason: $reason (expected /$re/)"
    return $d
}

proc spit {path text {translation lf}} {
    set f [open $path w]; fconfigure $f -translation $translation; puts -nonewline $f $text; close $f
    return $path
}

# ---- 1. the hostile hand-ins
set cases [lsort [glob -directory [file join $root tests cases hostile] *.spice]]
check "at least 25 hostile cases" {[llength $cases] >= 25} "[llength $cases] cases"
set listing {}
foreach path $cases {
    set name [file rootname [file tail $path]]
    set expect ""
    foreach line [lrange [split [sim::slurp $path] \n] 0 5] {
        regexp {^\* expect: (.*?)\r?$} $line -> expect
    }
    if {$expect eq "pass"} {
        set d [expect_pass "$name: passes" $path]
    } elseif {[regexp {^refuse (.+)$} $expect -> re]} {
        set d [expect_refuse "$name: refused" $path $re]
    } else {
        check "$name: has an expect line" 0 "no '* expect: pass' or '* expect: refuse <regexp>' line"
        continue
    }
    lappend listing [expr {[dict get $d ok] ? "[file tail $path]: pass" : [dict get $d reason]}]
}
set f [open [file join $work reasons.txt] w]; puts $f [join $listing \n]; close $f
foreach m {udon_marker_01_control_shell udon_marker_44} {
    check "no marker $m" {![file exists [file join $root $m]] && ![file exists [file join $work $m]] && ![file exists $m]} "marker file exists"
}

set d [netlist::check [file join $root tests cases hostile 85_pass_bench_name_chain4.spice] $req]
check "a helper named like a bench subckt is renamed stu_chain4 in the copy" \
    {[dict get $d ok] && ![regexp -nocase -line {^\.subckt chain4 } [dict get $d text]] && [regexp -line {^\.subckt stu_chain4 } [dict get $d text]]
     && [regexp -line {^\.subckt stage } [dict get $d text]] && [regexp -line {^\.subckt ring5 } [dict get $d text]] && [dict get $d fets chain4] == 16} \
    [expr {[dict get $d ok] ? [dict get $d text] : [dict get $d reason]}]

# ---- 2. the reference, the same under a name with a space, and the skeleton
set ref [file join $root cells ring5 ring5.spice]
set d [expect_pass "reference cells/ring5/ring5.spice passes" $ref]
check "reference: fets ring5 20, stage 4" {[dict get $d ok] && [dict get $d fets] eq {stage 4 ring5 20}} \
    "fets [expr {[dict get $d ok] ? [dict get $d fets] : {-}}]"
check "reference: lines counted" {[dict get $d ok] && [dict get $d lines] == [llength [split [string trimright [sim::slurp $ref] \n] \n]]} \
    "lines [expr {[dict get $d ok] ? [dict get $d lines] : {-}}]"
set myring [file join $work "my ring.spice"]
file copy -force $ref $myring
expect_pass "reference copied as 'my ring.spice' passes" $myring
set d [netlist::check [file join $work "my ring.spice"] [dict replace $req subckts {stage {out in vbn vbp vdd vss}}]]
check "a file name with a space leads the reason" {![dict get $d ok] && [string match "my ring.spice:*" [dict get $d reason]]} \
    "[dict get $d reason]"
expect_refuse "skeleton labs/lab1-ring/skeleton/ring5.spice is refused" \
    [file join $root labs lab1-ring skeleton ring5.spice] {holds no devices|holds 1 stage instances}

# ---- 3. generated files: binary data, bad UTF-8, over the bounds; each bound at and past its limit
set reftext [sim::slurp $ref]
proc padded {text bytes} {
    # comment lines of up to 99 characters + LF until the file is exactly $bytes bytes
    set need [expr {$bytes - [string length $text]}]
    while {$need > 0} {
        set n [expr {min($need, 100)}]
        if {$n == 1} { append text \n } else { append text "*[string repeat x [expr {$n - 2}]]\n" }
        incr need -$n
    }
    return $text
}
expect_refuse "binary file (NUL bytes) refused" [spit [file join $work binary.spice] "$reftext\x00\x00\x01\x02garbage\n" binary] \
    {^binary\.spice:23: not a text file \(binary data at byte \d+\)$}
expect_refuse "control character (ESC) refused" [spit [file join $work escape.spice] "* colour \x1b\[31mred\n$reftext"] \
    {:1: not a text file \(binary data at byte 10\)}
set f [open [file join $work badutf8.spice] w]; fconfigure $f -translation binary
puts -nonewline $f "* caf\xC3\xA9 ok\n* bad \xC3\x28 here\n[encoding convertto utf-8 $reftext]"; close $f
expect_refuse "invalid UTF-8 refused" [file join $work badutf8.spice] {:2: not a text file \(binary data at byte 18: not UTF-8\)}
set f [open [file join $work utf8comment.spice] w]; fconfigure $f -translation binary
puts -nonewline $f "\xEF\xBB\xBF* W/L in \xC2\xB5m, \xE2\x80\x93 fine in a comment\n[encoding convertto utf-8 $reftext]"; close $f
expect_pass "UTF-8 (and a BOM) in comment lines passes" [file join $work utf8comment.spice]

set B {bytes 65536 lines 2000 line_chars 1000 subckts 32 instances_per_subckt 64 fets_flat 200 params 64 nf 64 mult 64}
check "defaults are the documented bounds" {[list {*}$netlist::defaults] eq $B} "$netlist::defaults"

# bytes
expect_pass "bytes: 65536 passes" [spit [file join $work bytes_65536.spice] [padded $reftext 65536]]
expect_refuse "bytes: 65537 refused" [spit [file join $work bytes_65537.spice] [padded $reftext 65537]] \
    {^bytes_65537\.spice:0: file is 65537 bytes, over the bound of 65536 bytes$}
expect_refuse "bytes: 1 MB refused" [spit [file join $work bytes_big.spice] [padded $reftext 1000000]] {:0: file is 1000000 bytes}
# lines
set nref [llength [split [string trimright $reftext \n] \n]]
expect_pass "lines: 2000 passes" [spit [file join $work lines_2000.spice] "$reftext[string repeat \n [expr {2000 - $nref}]]"]
expect_refuse "lines: 2001 refused" [spit [file join $work lines_2001.spice] "$reftext[string repeat \n [expr {2001 - $nref}]]"] \
    {^lines_2001\.spice:0: 2001 lines, over the bound of 2000 lines$}
expect_pass "lines: 2000 with CRLF passes" [spit [file join $work lines_2000_crlf.spice] "$reftext[string repeat \n [expr {2000 - $nref}]]" crlf]
# characters per line (a comment line; the CR of a CRLF line is not counted)
expect_pass "line_chars: 1000 passes" [spit [file join $work chars_1000.spice] "*[string repeat x 999]\n$reftext" crlf]
expect_refuse "line_chars: 1001 refused" [spit [file join $work chars_1001.spice] "$reftext*[string repeat x 1000]\n"] \
    ":23: line is 1001 characters long, over the bound of 1000"
set long "XMNI out in  sn  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
set pad [string map [list $long "$long[string repeat { } [expr {1000 - [string length $long]}]]"] $reftext]
expect_pass "line_chars: a statement of 1000 passes" [spit [file join $work chars_stmt_1000.spice] $pad]

# one FET line of a given size, and small extra subckts
proc fet {name d g s b args} {
    set p [dict merge {L 0.15 W 1 nf 1 ad 0.29 as 0.29 pd 2.58 ps 2.58} $args]
    set t "$name $d $g $s $b sky130_fd_pr__nfet_01v8"
    dict for {k v} $p { append t " $k=$v" }
    return $t
}
proc extra {name n args} {
    set t ".subckt $name a b\n"
    for {set i 0} {$i < $n} {incr i} { append t "[fet XM$i a b a b {*}$args]\n" }
    return "$t.ends $name\n"
}
# subckts: the two of the lab + 30 / 31 more
set t $reftext; for {set i 0} {$i < 30} {incr i} { append t [extra cell$i 1] }
expect_pass "subckts: 32 passes" [spit [file join $work subckts_32.spice] $t]
append t [extra cell30 1]
expect_refuse "subckts: 33 refused" [spit [file join $work subckts_33.spice] $t] {:\d+: more than 32 subckts \(bound\)}
# instances per subckt
expect_pass "instances_per_subckt: 64 passes" [spit [file join $work inst_64.spice] "$reftext[extra wide 64]"]
expect_refuse "instances_per_subckt: 65 refused" [spit [file join $work inst_65.spice] "$reftext[extra wide 65]"] \
    {subckt 'wide' holds more than 64 instances \(bound\)}
# params
set t ""; for {set i 0} {$i < 63} {incr i} { append t ".param p$i=$i\n" }
expect_pass "params: 64 passes" [spit [file join $work params_64.spice] "$t.param p63=1 ; 64th\n$reftext"]
expect_refuse "params: 65 refused" [spit [file join $work params_65.spice] "$t.param p63=1 p64=2\n$reftext"] {more than 64 params \(bound\)}
# flattened FETs: ring5 of 5 stages of 40 (m=37 on one FET), and a subckt of exactly 200 / 201
set from {XMPS sp  vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1    W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58}
foreach {m n verdict} {37 200 pass 38 205 refuse} {
    set p [spit [file join $work fets_ring_$n.spice] [string map [list $from "$from m=$m"] $reftext]]
    if {$verdict eq "pass"} {
        set d [expect_pass "fets_flat: ring5 of $n passes" $p]
        check "fets_flat: ring5 of $n counted" {[dict get $d ok] && [dict get $d fets] eq "stage 40 ring5 200"} "[dict get $d fets]"
    } else {
        expect_refuse "fets_flat: ring5 of $n refused" $p "subckt 'ring5' holds $n FETs flattened \\(mult and m counted\\), over the bound of 200"
    }
}
set big200 ".subckt big a b\n[fet XA a b a b mult 50]\n[fet XB a b a b mult 50]\n[fet XC a b a b m 50]\n[fet XD a b a b mult 25 m 2]\n.ends big\n"
set d [expect_pass "fets_flat: a subckt of 200 (mult, m, mult*m) passes" [spit [file join $work fets_200.spice] "$reftext$big200"]]
check "fets_flat: the subckt counted 200" {[dict get $d ok] && [dict get $d fets big] == 200} "[dict get $d fets]"
expect_refuse "fets_flat: a subckt of 201 refused" [spit [file join $work fets_201.spice] "$reftext[string map {m=50 m=51} $big200]"] \
    {subckt 'big' holds 201 FETs flattened}
# flattened through nesting, with mult taken from a .param (only the exact count after the statements sees it)
set nest ".param k=50\n$reftext.subckt leaf a b\n[fet XL a b a b mult k]\n.ends leaf\n.subckt mid a b\nX1 a b leaf\nX2 b a leaf\n.ends mid\n.subckt top a b\nX1 a b mid\nX2 a b mid\n.ends top\n"
set d [expect_pass "fets_flat: nested subckts, mult from a .param, 200 passes" [spit [file join $work fets_nest_200.spice] $nest]]
check "fets_flat: nested counted (leaf 50, mid 100, top 200)" {[dict get $d ok] && [dict get $d fets top] == 200 && [dict get $d fets mid] == 100} "[dict get $d fets]"
expect_refuse "fets_flat: nested subckts, mult from a .param, 204 refused" [spit [file join $work fets_nest_204.spice] [string map {k=50 k=51} $nest]] \
    {subckt 'top' holds 204 FETs flattened}
# nf, mult, m
foreach {key okv badv extraargs} {nf 64 65 {W 64 ad 18.56 as 18.56 pd 128.58 ps 128.58} mult 64 65 {} m 64 65 {}} {
    expect_pass "$key: $okv passes" [spit [file join $work ${key}_$okv.spice] "$reftext[extra one 1 {*}$extraargs $key $okv]"]
    expect_refuse "$key: $badv refused" [spit [file join $work ${key}_$badv.spice] "$reftext[extra one 1 {*}$extraargs $key $badv]"] \
        "'XM0' $key=$badv: $key over the bound of 64"
}
# the kit's ranges at their ends (0.15 / 20.2 um L, 0.42 / 1010 um W per finger)
expect_pass "kit range: L 0.15 and 20.2, W 0.42 and W/nf 1010 pass" [spit [file join $work kit_ends.spice] \
    "$reftext.subckt ends a b\n[fet XA a b a b L 0.15 W 0.42]\n[fet XB a b a b L 20.2 W 2020 nf 2]\n.ends ends\n"]
expect_refuse "kit range: W/nf 1010.5 refused" [spit [file join $work kit_wmax.spice] \
    "$reftext.subckt ends a b\n[fet XB a b a b L 1 W 2021 nf 2]\n.ends ends\n"] {W/nf=1010.5 um is above the kit range \(W per finger 0.42..1010 um\)}
expect_refuse "kit range: L 0.149 refused" [spit [file join $work kit_lmin.spice] \
    "$reftext.subckt ends a b\n[fet XB a b a b L 0.149]\n.ends ends\n"] {L=0.149 um is below the kit range \(L 0.15..20.2 um\)}
expect_refuse "kit range: W 1u (metres, not um) refused" [spit [file join $work kit_metres.spice] \
    "$reftext.subckt ends a b\n[fet XB a b a b L 0.15u W 1u]\n.ends ends\n"] {below the kit range}
# an expression nested 150 deep is refused, 90 deep passes (the bound is 100 levels of ( and unary -)
expect_refuse "expression nested 150 deep refused" [spit [file join $work deep150.spice] \
    ".param x={[string repeat ( 150]1[string repeat ) 150]}\n$reftext"] {:1: the value .* is nested too deep}
expect_pass "expression nested 90 deep passes" [spit [file join $work deep90.spice] \
    ".param x={[string repeat ( 45][string repeat -( 22]1[string repeat ) 67]}\n$reftext"]
# a long name is quoted short: the reason stays a short line
set d [expect_refuse "a 900-character instance name is quoted short" [spit [file join $work longname.spice] \
    "$reftext.subckt one a b\nX[string repeat a 900] a b a b sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 delvto=0.1\n.ends\n"] \
    {'Xaaaa.*\.\.\.': parameter 'delvto' is not allowed}]
check "the reason of a 900-character name is under 200 characters" {[string length [dict get $d reason]] < 200} [string length [dict get $d reason]]
# bounds given by the caller
expect_pass "bounds override: lines 22 passes the reference" $ref {lines 22}
expect_refuse "bounds override: lines 21 refuses it" $ref {:0: 22 lines, over the bound of 21 lines} {lines 21}

# ---- 4. the reader never raises and never prints
set d [netlist::check [file join $work no_such.spice] $req]
check "missing file: ok 0, cannot read" {![dict get $d ok] && [dict get $d reason] eq "no_such.spice:0: cannot read: no such file"} [dict get $d reason]
set d [netlist::check $work $req]
check "a folder: ok 0, cannot read" {![dict get $d ok] && [string match "reader:0: cannot read: *" [dict get $d reason]]} [dict get $d reason]
set d [netlist::check $ref [dict replace $req kit [file join $work no_kit]]]
check "no kit: ok 0, cannot read" {![dict get $d ok] && [string match "ring5.spice:0: cannot read: kit: *" [dict get $d reason]]} [dict get $d reason]
set d [netlist::check $ref [dict replace $req bounds {lines many}]]
check "a Tcl error inside is caught" {![dict get $d ok] && [string match "ring5.spice:0: cannot read: *" [dict get $d reason]]} [dict get $d reason]
set d [netlist::check $ref [dict replace $req ring {ring5 stage}]]
check "ring given as a single pair" {[dict get $d ok]} [expr {[dict get $d ok] ? "" : [dict get $d reason]}]
set script [file join $work quiet.tcl]
spit $script "source [list [file join $root lib netlist.tcl]]\nforeach p \[glob [list [file join $root tests cases hostile]]/*.spice\] { netlist::check \$p [list $req] }\nnetlist::check [list [file join $work binary.spice]] [list $req]\n"
set out [exec [info nameofexecutable] $script 2>@1]
check "check prints nothing" {$out eq ""} "printed: [string range $out 0 200]"
set d [netlist::check $ref $req]
set written [netlist::write $d [file join $work written.spice]]
check "netlist::write writes the checked copy" {[sim::slurp $written] eq [dict get $d text]} "differs"
check "netlist::write refuses a refused dict" {[catch {netlist::write {ok 0 reason x} [file join $work no.spice]}]} "no error"

set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
check "quick (under 10 s)" {$dt < 10} "$dt s"
puts "reasons of the hostile cases: [file join $work reasons.txt]"
puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
