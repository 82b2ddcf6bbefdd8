#!/usr/bin/env tclsh
# test_plot.tcl - lib/plot.tcl: well-formed SVG from each chart, 20 phases in 20 colours,
# decimation keeping each series' min and max, reference lines at the right pixel, histogram
# counts and statistics against the test's own count, XML escaping, one-line errors, file size.
# Every file is read by the test's tag checker and by xmllint --noout (Debian libxml2-utils,
# installed by .ci/run): without xmllint the test fails, it does not skip.
# Values are read back from the SVG through the axis transform the plot area carries
# (plot:x0 x1 px0 px1 y0 y1 py0 py1 xscale yscale).  Limits in the charts come from spec/.
# Run from anywhere: tclsh tests/test_plot.tcl
# Output under build/test_plot/.  Last line: "N passed, M failed"; exit 1 on failure.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib sim.tcl]
sim::need_kit   ;# like every test (tests/test_nokit.tcl): no kit, no pass
source [file join $root lib spec.tcl]
source [file join $root lib plot.tcl]

set npass 0; set nfail 0
proc ok {cond name {detail ""}} {
    global npass nfail
    if {[uplevel 1 [list expr $cond]]} { incr npass; puts "PASS $name" } else { incr nfail; puts "FAIL $name $detail" }
}
set bdir [file join $root build test_plot]
file delete -force $bdir

# ---- reading SVG back ------------------------------------------------------------------
# "" when text is well-formed XML (declaration, one root, tags balanced, attributes quoted and
# unique, & only in entities, no < in text or attributes, no -- in comments), else the reason.
proc wellformed {text} {
    if {![regexp {\A<\?xml version="1.0"[^?<>]*\?>} $text m]} { return "no XML declaration" }
    set pos [string length $m]; set stack {}; set roots 0
    set ent {&(?:amp|lt|gt|quot|apos|#[0-9]+|#x[0-9a-fA-F]+);}
    while 1 {
        set lt [string first < $text $pos]
        set chunk [string range $text $pos [expr {$lt < 0 ? "end" : $lt - 1}]]
        regsub -all $ent $chunk "" c
        if {[string first & $c] >= 0} { return "bare & in text near [string range $chunk 0 30]" }
        if {![llength $stack] && [string trim $chunk] ne ""} { return "text outside the root element" }
        if {$lt < 0} break
        if {[string range $text $lt [expr {$lt + 3}]] eq "<!--"} {
            set e [string first --> $text $lt]
            if {$e < 0} { return "unterminated comment" }
            if {[string first -- [string range $text [expr {$lt + 4}] [expr {$e - 1}]]] >= 0} { return "-- inside a comment" }
            set pos [expr {$e + 3}]; continue
        }
        if {![regexp -start $lt {\A<(/?)([A-Za-z_][\w.:-]*)((?:\s+[A-Za-z_][\w.:-]*="[^"<]*")*)\s*(/?)>} $text tag close name attrs self]} {
            return "malformed tag at [string range $text $lt [expr {$lt + 30}]]"
        }
        set names [regexp -all -inline {[A-Za-z_][\w.:-]*(?==")} $attrs]
        if {[llength [lsort -unique $names]] != [llength $names]} { return "duplicate attribute in <$name>" }
        foreach {- v} [regexp -all -inline {="([^"]*)"} $attrs] {
            regsub -all $ent $v "" v
            if {[string first & $v] >= 0} { return "bare & in an attribute of <$name>" }
        }
        if {$close ne ""} {
            if {$attrs ne "" || $self ne ""} { return "bad closing tag </$name>" }
            if {[lindex $stack end] ne $name} { return "</$name> closes <[lindex $stack end]>" }
            set stack [lrange $stack 0 end-1]
        } else {
            if {![llength $stack]} { incr roots }
            if {$self eq ""} { lappend stack $name }
        }
        set pos [expr {$lt + [string length $tag]}]
    }
    if {[llength $stack]} { return "unclosed <[lindex $stack end]>" }
    if {$roots != 1} { return "$roots root elements" }
    return ""
}
proc attrs {tag} {
    set d {}
    foreach {- k v} [regexp -all -inline {([A-Za-z_][\w.:-]*)="([^"]*)"} $tag] { dict set d $k $v }
    return $d
}
# attribute dicts of the elements <name ...> (with class cls when given), in file order
proc elements {text name {cls ""}} {
    set out {}
    foreach tag [regexp -all -inline "<$name\\s\[^>\]*>" $text] {
        set a [attrs $tag]
        if {$cls eq "" || ([dict exists $a class] && [dict get $a class] eq $cls)} { lappend out $a }
    }
    return $out
}
proc axis {text} { lindex [elements $text g plotarea] 0 }
# data y <-> pixel through the printed transform (data units: before yscale)
proc ypix {ax v} {
    dict with ax {}
    expr {${plot:py1} - ($v * ${plot:yscale} - ${plot:y0}) * double(${plot:py1} - ${plot:py0}) / (${plot:y1} - ${plot:y0})}
}
proc xpix {ax v} {
    dict with ax {}
    expr {${plot:px0} + ($v * ${plot:xscale} - ${plot:x0}) * double(${plot:px1} - ${plot:px0}) / (${plot:x1} - ${plot:x0})}
}
proc ydata {ax p} {
    dict with ax {}
    expr {(${plot:y0} + (${plot:py1} - $p) * double(${plot:y1} - ${plot:y0}) / (${plot:py1} - ${plot:py0})) / ${plot:yscale}}
}
proc xdata {ax p} {
    dict with ax {}
    expr {(${plot:x0} + ($p - ${plot:px0}) * double(${plot:x1} - ${plot:x0}) / (${plot:px1} - ${plot:px0})) / ${plot:xscale}}
}
proc ypx_per_unit {ax} { expr {abs([ypix $ax 1.0] - [ypix $ax 0.0])} }
# "" when the reference line element ln is at data value v within 0.5 px, else the miss
proc line_at {ax ln v dir} {
    if {$dir eq "h"} {
        set want [ypix $ax $v]; set got [dict get $ln y1]
        if {[dict get $ln y2] != $got} { return "not horizontal" }
    } else {
        set want [xpix $ax $v]; set got [dict get $ln x1]
        if {[dict get $ln x2] != $got} { return "not vertical" }
    }
    if {abs($got - $want) > 0.5} { return "at $got px, $v is at [format %.2f $want] px" }
    return ""
}
# polyline points -> list of {x y} in data units
proc points {ax pl} {
    lmap p [split [string trim [dict get $pl points]]] {
        lassign [split $p ,] px py
        list [xdata $ax $px] [ydata $ax $py]
    }
}
# "" when the polyline's min and max y are ymin, ymax within half a pixel, else the miss
proc extremes {ax pl ymin ymax} {
    set ys [lmap p [points $ax $pl] {lindex $p 1}]
    set tol [expr {0.5 / [ypx_per_unit $ax]}]
    set lo [tcl::mathfunc::min {*}$ys]; set hi [tcl::mathfunc::max {*}$ys]
    if {abs($lo - $ymin) > $tol || abs($hi - $ymax) > $tol} {
        return [format "plotted %.4g..%.4g, data %.4g..%.4g (tol %.2g)" $lo $hi $ymin $ymax $tol]
    }
    return ""
}
# polyline points (pixels) outside the plot area by more than 0.5 px, and the share of the
# area's width and height the points span: {outside xshare yshare}
proc coverage {ax pl} {
    dict with ax {}
    set out {}; set xs {}; set ys {}
    foreach p [split [string trim [dict get $pl points]]] {
        lassign [split $p ,] x y
        lappend xs $x; lappend ys $y
        if {$x < ${plot:px0} - 0.5 || $x > ${plot:px1} + 0.5 || $y < ${plot:py0} - 0.5 || $y > ${plot:py1} + 0.5} { lappend out $p }
    }
    list $out [expr {([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]) / double(${plot:px1} - ${plot:px0})}]  [expr {([tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]) / double(${plot:py1} - ${plot:py0})}]
}
# "" when the tick labels (numbers) step evenly by 1, 2 or 5 x 10^k from lo to hi, else why
proc tickrun {labels lo hi} {
    if {[llength $labels] < 3} { return "only [llength $labels] labels" }
    set d [lmap u [lrange $labels 1 end] v [lrange $labels 0 end-1] {expr {$u - $v}}]
    set st [lindex $d 0]
    if {!($st > 0)} { return "step $st" }
    set m [expr {$st / pow(10, floor(log10($st) + 1e-9))}]
    if {[lsearch -real {1 2 5} [format %.6g $m]] < 0} { return "step $st is not 1-2-5" }
    if {[tcl::mathfunc::max {*}$d] - [tcl::mathfunc::min {*}$d] > 1e-6 * $st} { return "uneven steps $d" }
    if {abs([lindex $labels 0] - $lo) > 1e-6 * $st || abs([lindex $labels end] - $hi) > 1e-6 * $st} { return "run [lindex $labels 0] .. [lindex $labels end], axis $lo .. $hi" }
    return ""
}
# run one part of the test: an error in it is one FAIL line, and the parts after it still run
proc section {name body} {
    if {[catch {uplevel 1 $body} e]} { ok 0 "$name: ran to the end" [lindex [split $e \n] 0] }
}
proc onelinerr {script prefix} {
    set rc [catch {uplevel 1 $script} msg]
    expr {$rc == 1 && [string match "$prefix*" $msg] && [string first \n $msg] < 0 ? $msg : "NOT: rc $rc: $msg"}
}

# ---- 0. the checker itself: accepts a good file, rejects broken ones ----------------------
# xmllint (Debian libxml2-utils, which .ci/run installs) reads every file too: without it the
# test fails here and every file checked fails (a check that cannot run is no pass and no skip)
set xl [auto_execok xmllint]
puts "well-formedness checked by: regexp tag checker and xmllint --noout[expr {$xl ne "" ? " ($xl)" : " (NOT FOUND)"}]"
ok {$xl ne ""} "xmllint on PATH (Debian libxml2-utils; .ci/run installs it)" "- not found: install libxml2-utils"
proc checkfile {file} {
    global xl
    set r [wellformed [sim::slurp $file]]
    if {$r ne ""} { return $r }
    if {$xl eq ""} { return "xmllint not on PATH (Debian libxml2-utils): $file not checked by it" }
    if {[catch {exec {*}$xl --noout $file} e]} { set r "xmllint: [lindex [split $e \n] 0]" }
    return $r
}
set good {<?xml version="1.0"?><svg a="1"><g><text>x &amp; y</text></g><!-- c --></svg>}
ok {[wellformed $good] eq ""} "checker accepts a well-formed document" [wellformed $good]
foreach {bad why} {
    {<?xml version="1.0"?><svg><g></svg>}                 "unbalanced tag"
    {<?xml version="1.0"?><svg><text>a & b</text></svg>}  "bare & in text"
    {<?xml version="1.0"?><svg><text>a < b</text></svg>}  "bare < in text"
    {<?xml version="1.0"?><svg a="<"/>}                  "< in an attribute"
    {<?xml version="1.0"?><svg a="1" a="2"/>}            "duplicate attribute"
    {<?xml version="1.0"?><svg a=1/>}                    "unquoted attribute"
    {<?xml version="1.0"?><svg/><svg/>}                  "two roots"
    {<?xml version="1.0"?><svg><!-- a -- b --></svg>}    "-- in a comment"
    {<svg/>}                                             "no declaration"
} { ok {[wellformed $bad] ne ""} "checker rejects: $why" }
# checkfile: a good file passes; a character reference to U+0000 passes the tag checker and
# xmllint rejects it; with xmllint gone (xl "") a good file fails, naming what is missing
file mkdir $bdir
set fgood [file join $bdir checker_good.svg]
set fnul [file join $bdir checker_charref0.svg]
set h [open $fgood w]; puts -nonewline $h $good; close $h
set h [open $fnul w]; puts -nonewline $h {<?xml version="1.0"?><svg><text>&#0;</text></svg>}; close $h
ok {[checkfile $fgood] eq ""} "checkfile accepts a well-formed file" [checkfile $fgood]
ok {[wellformed [sim::slurp $fnul]] eq "" && [string match "xmllint: *" [checkfile $fnul]]} \
    "checkfile: xmllint rejects &#0;, which the tag checker lets through" "checkfile: '[checkfile $fnul]'"
set xl0 $xl; set xl ""
ok {[string match "xmllint not on PATH *" [checkfile $fgood]]} "checkfile without xmllint fails a good file (no skip)" "checkfile: '[checkfile $fgood]'"
set xl $xl0

section "1. 20 phases x 2000 points over two periods, each with a one-sample spike and dip" {
    # t = 0 .. 2 ns (1 ps steps), a 1 GHz square-ish wave per phase, 18 deg apart; the spike
    # (index 137+60p) and the dip (index 1501-40p) sit at index 1 mod 4, so a stride-4 decimation
    # loses them.  The crossing level line is at VDD/2 of spec condition tt.
    set vdd [dict get [spec::condition_of tt] vdd]
    set series {}; set truth {}
    for {set p 0} {$p < 20} {incr p} {
        set xs {}; set ys {}
        for {set i 0} {$i < 2000} {incr i} {
            lappend xs [expr {$i * 1e-12}]
            lappend ys [expr {$vdd / 2 * (1 + tanh(5 * sin(2 * acos(-1) * ($i * 1e-3 - $p / 20.0))))}]
        }
        lset ys [expr {137 + 60 * $p}] [expr {$vdd + 0.02 * ($p + 1)}]
        lset ys [expr {1501 - 40 * $p}] [expr {-0.03 * ($p + 1)}]
        lappend series [list "p$p" $xs $ys]
        set s [lsort -real $ys]
        lappend truth [list [lindex $s 0] [lindex $s end]]
    }
    set f1 [file join $bdir phases sub phases.svg]
    set r [plot::lines $f1 "20 phases, tt" "time (ns)" "V" $series [list xscale 1e9 hlines [list [list [expr {$vdd / 2}] "VDD/2"]]]]
    ok {$r eq $f1 && [file isfile $f1]} "lines returns the path and creates its folder" $r
    set t1 [sim::slurp $f1]
    set wf [checkfile $f1]
    ok {$wf eq ""} "20 x 2000 phases: well-formed SVG" $wf
    ok {[regexp {<svg xmlns="http://www.w3.org/2000/svg"[^>]* version="1.1"} $t1]} "root is SVG 1.1 with its namespace"
    set ax [axis $t1]
    set pls [elements $t1 polyline series]
    ok {[llength $pls] == 20} "20 series -> 20 polylines" [llength $pls]
    set cols [lsort -unique [lmap pl $pls {dict get $pl stroke}]]
    ok {[llength $cols] == 20} "20 distinct colours" $cols
    set npts [lmap pl $pls {llength [dict get $pl points]}]
    ok {[tcl::mathfunc::max {*}$npts] <= 800 && [tcl::mathfunc::min {*}$npts] >= 100} "decimated to 100..800 points per series" $npts
    set miss {}
    foreach pl $pls tr $truth {
        set e [extremes $ax $pl {*}$tr]
        if {$e ne ""} { lappend miss "[dict get $pl plot:name]: $e" }
    }
    ok {![llength $miss]} "decimation keeps every series' min and max y (within 0.5 px)" [join $miss "; "]
    set bad {}
    foreach pl $pls {
        lassign [coverage $ax $pl] out xs ys
        if {[llength $out] || $xs < 0.9 || $ys < 0.5} { lappend bad "[dict get $pl plot:name]: [llength $out] outside, spans [format %.2f $xs] x [format %.2f $ys]" }
    }
    ok {![llength $bad]} "every series inside the plot area, spanning >= 90 % of its width and >= 50 % of its height" [join $bad "; "]
    set pts [points $ax [lindex $pls 0]]
    set xtol [expr {0.5 / abs([xpix $ax 1.0] - [xpix $ax 0.0])}]
    ok {abs([lindex $pts 0 0]) <= $xtol && abs([lindex $pts end 0] - 1999e-12) <= $xtol} \
        "x mapped with xscale: first and last points at 0 and 1.999 ns" "[lindex $pts 0 0] [lindex $pts end 0]"
    set e [line_at $ax [lindex [elements $t1 line hline] 0] [expr {$vdd / 2}] h]
    ok {$e eq ""} "VDD/2 line at its pixel" $e
    puts [format "  20 x 2000 points: %d bytes, %d..%d points per polyline" [file size $f1] \
        [tcl::mathfunc::min {*}$npts] [tcl::mathfunc::max {*}$npts]]
    # control: a stride-4 decimation (the spikes dropped) must fail the same extremes check
    set stride [lmap s $series {
        lassign $s n xs ys
        set sx {}; set sy {}
        for {set i 0} {$i < [llength $xs]} {incr i 4} { lappend sx [lindex $xs $i]; lappend sy [lindex $ys $i] }
        list $n $sx $sy
    }]
    set t1s [sim::slurp [plot::lines [file join $bdir stride.svg] "stride 4" t V $stride {xscale 1e9}]]
    set axs [axis $t1s]
    set caught 0
    foreach pl [elements $t1s polyline series] tr $truth { if {[extremes $axs $pl {*}$tr] ne ""} { incr caught } }
    ok {$caught == 20} "control: the extremes check catches all 20 stride-decimated series" "$caught of 20"
}

section "2. tuning curves with markers and R1's limit" {
    set r1 [spec::field R1 limit]   ;# MHz
    set tun {}
    foreach corner {tt ss ff} k {1.0 0.8 1.2} {
        set ib {}; set fs {}
        foreach i {10 20 40 60 80 100} { lappend ib [expr {$i * 1e-6}]; lappend fs [expr {$k * 5e6 * $i}] }
        lappend tun [list $corner $ib $fs]
    }
    set f2 [plot::lines [file join $bdir tuning.svg] "f(Ibias)" "Ibias (uA)" "f (MHz)" $tun \
        [list xscale 1e6 yscale 1e-6 hlines [list [list [expr {$r1 * 1e6}] "R1 >= $r1 MHz"]]]]
    set t2 [sim::slurp $f2]
    set ax2 [axis $t2]
    ok {[checkfile $f2] eq ""} "tuning curves: well-formed SVG" [checkfile $f2]
    ok {[llength [elements $t2 circle]] == 18} "6-point series get markers (18)" [llength [elements $t2 circle]]
    ok {[llength [lsort -unique [lmap pl [elements $t2 polyline series] {dict get $pl stroke}]]] == 3} "3 series, 3 colours"
    set hl [lindex [elements $t2 line hline] 0]
    set e [line_at $ax2 $hl [expr {$r1 * 1e6}] h]
    ok {$e eq ""} "R1 line ($r1 MHz) at its pixel through yscale" $e
    set pts [points $ax2 [lindex [elements $t2 polyline series] 2]]
    set tol [expr {0.5 / [ypx_per_unit $ax2]}]
    set xtol [expr {0.5 / abs([xpix $ax2 1.0] - [xpix $ax2 0.0])}]
    ok {abs([lindex $pts end 1] - 1.2 * 5e8) <= $tol && abs([lindex $pts end 0] - 100e-6) <= $xtol} \
        "last ff point reads back as 100 uA, 600 MHz" [lindex $pts end]
}

section "3. grouped bars: DNL per gap with R2's limit at + and -" {
    set lim [spec::field R2 limit]
    set labels {}; set fall {}; set rise {}
    for {set i 0} {$i < 20} {incr i} {
        lappend labels "$i-[expr {($i + 1) % 20}]"
        lappend fall [expr {1.5 * $lim * sin(0.7 * $i + 0.3)}]
        lappend rise [expr {-0.8 * $lim * cos(1.3 * $i)}]
    }
    set f3 [plot::bars [file join $bdir gaps.svg] "DNL per gap (R2 <= $lim deg)" "gap" "DNL (deg)" $labels \
        [list [list falling $fall] [list rising $rise]] [list hlines [list [list $lim "+$lim deg"] [list -$lim "-$lim deg"]]]]
    set t3 [sim::slurp $f3]
    set ax3 [axis $t3]
    ok {[checkfile $f3] eq ""} "bars: well-formed SVG" [checkfile $f3]
    set bars [elements $t3 rect bar]
    ok {[llength $bars] == 40} "20 gaps x 2 groups -> 40 bars" [llength $bars]
    set miss {}
    foreach b $bars v [concat $fall $rise] {
        set top [dict get $b y]; set bot [expr {$top + [dict get $b height]}]
        set want [lsort -real [list [ypix $ax3 $v] [ypix $ax3 0]]]
        if {abs($top - [lindex $want 0]) > 0.5 || abs($bot - [lindex $want 1]) > 0.5 || $top < [dict get $ax3 plot:py0] - 0.5 ||
            $bot > [dict get $ax3 plot:py1] + 0.5} { lappend miss "[dict get $b plot:label] $v" }
    }
    ok {![llength $miss]} "every bar inside the plot area, spanning 0 .. its value (within 0.5 px)" $miss
    # the bars of gap i sit side by side in its slot i .. i+1 of the printed x axis (x1 = 20 gaps)
    ok {[dict get $ax3 plot:x0] == 0 && [dict get $ax3 plot:x1] == 20} "bar x axis: one unit per gap"
    set miss {}
    foreach b $bars i [concat [lsearch -all $fall *] [lsearch -all $rise *]] {
        set a [xpix $ax3 $i]; set slot [expr {[xpix $ax3 [expr {$i + 1}]] - $a}]
        if {[dict get $b x] < $a || [dict get $b x] + [dict get $b width] > $a + $slot} { lappend miss [dict get $b plot:label] }
    }
    set f0 [lindex $bars 0]; set r0 [lindex $bars 20]
    ok {![llength $miss] && [dict get $r0 x] >= [dict get $f0 x] + [dict get $f0 width] - 0.1} "each gap's 2 bars side by side inside its slot" $miss
    set cats [regexp -all -inline {<text class="category"[^>]*>([^<]*)</text>} $t3]
    ok {[lmap {- c} $cats {set c}] eq $labels} "category labels 0-1 .. 19-0 in order"
    lassign [elements $t3 line hline] hp hm
    set e [line_at $ax3 $hp $lim h]
    ok {$e eq ""} "+$lim line at its pixel" $e
    set e [line_at $ax3 $hm -$lim h]
    ok {$e eq ""} "-$lim line at its pixel" $e
    set e [line_at $ax3 $hp -$lim h]
    ok {$e ne ""} "control: the +$lim line is not accepted as -$lim" $e
    # the 0.5 px tolerance: an expectation 0.6 px off is rejected, one 0.3 px off accepted
    set px [ypx_per_unit $ax3]
    ok {[line_at $ax3 $hp [expr {$lim + 0.6 / $px}] h] ne ""} "control: expectation 0.6 px off rejected"
    ok {[line_at $ax3 $hp [expr {$lim + 0.3 / $px}] h] eq ""} "expectation 0.3 px off accepted"
}

section "4. histogram: counts, edges and statistics against the test's own" {
    set lim [spec::field R2 limit]
    expr {srand(20240611)}
    set vals {}
    for {set i 0} {$i < 500} {incr i} {
        lappend vals [expr {0.9 + 0.35 * sqrt(-2 * log(1 - rand())) * cos(2 * acos(-1) * rand())}]
    }
    set f4 [plot::hist [file join $bdir dnl_hist.svg] "worst |DNL| <&> per seed" "|DNL| (deg)" $vals \
        [list vlines [list [list $lim "R2 limit $lim deg"]]]]
    set t4 [sim::slurp $f4]
    set ax4 [axis $t4]
    ok {[checkfile $f4] eq ""} "hist: well-formed SVG" [checkfile $f4]
    set bins [elements $t4 rect bin]
    set nb [expr {int(ceil(sqrt(500)))}]
    ok {[llength $bins] == $nb} "500 values -> ceil(sqrt(500)) = $nb bins" [llength $bins]
    set counts [lmap b $bins {dict get $b plot:count}]
    ok {[tcl::mathop::+ {*}$counts] == 500} "bin counts sum to n" [tcl::mathop::+ {*}$counts]
    # own count: edges from the data's own min and max, a value in [e(i), e(i+1)), the last closed
    set s [lsort -real $vals]
    set lo [lindex $s 0]; set hi [lindex $s end]
    set mine [lrepeat $nb 0]
    foreach v $vals {
        for {set i 0} {$i < $nb - 1 && $v >= $lo + ($i + 1) * ($hi - $lo) / $nb} {incr i} {}
        lset mine $i [expr {[lindex $mine $i] + 1}]
    }
    ok {$counts eq $mine} "bin counts match the test's own count" "plot $counts, test $mine"
    set doctored [lreplace $counts 0 1 [expr {[lindex $counts 0] - 1}] [expr {[lindex $counts 1] + 1}]]
    ok {$doctored ne $mine} "control: one value moved to the next bin is detected"
    set emiss {}
    set i 0
    foreach b $bins {
        if {abs([dict get $b plot:lo] - ($lo + $i * ($hi - $lo) / $nb)) > 1e-12} { lappend emiss $i }
        incr i
    }
    if {[dict get [lindex $bins end] plot:hi] != $hi} { lappend emiss last }
    ok {![llength $emiss]} "bin edges span min .. max in equal steps" $emiss
    set miss {}
    foreach b $bins {
        set x0 [xpix $ax4 [dict get $b plot:lo]]; set x1 [xpix $ax4 [dict get $b plot:hi]]
        set top [ypix $ax4 [dict get $b plot:count]]
        if {abs([dict get $b x] - $x0) > 0.5 || abs([dict get $b x] + [dict get $b width] - $x1) > 0.5 ||
            abs([dict get $b y] - $top) > 0.5 || [dict get $b x] < [dict get $ax4 plot:px0] - 0.5 ||
            [dict get $b x] + [dict get $b width] > [dict get $ax4 plot:px1] + 0.5 || [dict get $b y] < [dict get $ax4 plot:py0] - 0.5} {
            lappend miss [dict get $b plot:count]
        }
    }
    ok {![llength $miss]} "every bin inside the plot area, drawn at its edges and count (within 0.5 px)" $miss
    # statistics: the test's by sums of x and x^2 (a second formula), plot's by the two-pass one
    set st [lindex [elements $t4 text stats] 0]
    set sx 0.0; set sxx 0.0
    foreach v $vals { set sx [expr {$sx + $v}]; set sxx [expr {$sxx + $v * $v}] }
    set mean [expr {$sx / 500}]
    set sigma [expr {sqrt(($sxx - $sx * $sx / 500) / 499)}]
    ok {[dict get $st plot:n] == 500 && abs([dict get $st plot:mean] - $mean) < 1e-9 &&
        abs([dict get $st plot:sigma] - $sigma) < 1e-9 && [dict get $st plot:max] == $hi} \
        "n, mean, sigma, max agree with the test's sums" "$st vs $mean $sigma $hi"
    ok {[regexp "n = 500\\s.*mean = [format %.4g $mean]\\s.*sigma = [format %.4g $sigma]\\s.*max = [format %.4g $hi]" $t4]} \
        "n, mean, sigma and max printed in the title area"
    set e [line_at $ax4 [lindex [elements $t4 line vline] 0] $lim v]
    ok {$e eq ""} "R2 limit line at its pixel" $e
    ok {[line_at $ax4 [lindex [elements $t4 line vline] 0] -$lim v] ne ""} "control: the limit line is not accepted at -$lim"
    # default bins: ceil(sqrt(n)) clipped to 5..30, at both edges of the clip
    foreach {n want} {4 5 25 5 26 6 900 30 901 30} {
        set v [lmap i [lsearch -all [lrepeat $n x] x] {expr {$i * 0.37}}]
        set tb [sim::slurp [plot::hist [file join $bdir bins$n.svg] "n $n" x $v]]
        set got [llength [elements $tb rect bin]]
        ok {$got == $want} "n = $n -> $want bins" $got
    }
    set tb [sim::slurp [plot::hist [file join $bdir bins7.svg] "bins 7" x $vals {bins 7}]]
    ok {[llength [elements $tb rect bin]] == 7} "bins option honoured"
    set fb [plot::hist [file join $bdir same.svg] "one value" x {0.7 0.7 0.7}]
    set tb [sim::slurp $fb]
    set cb [lmap b [elements $tb rect bin] {dict get $b plot:count}]
    ok {[llength $cb] == 5 && [tcl::mathop::+ {*}$cb] == 3 && [checkfile $fb] eq ""} "one distinct value: 5 bins holding all 3 (range padded)" $cb
}

section "5. escaping" {
    set title "Gap <&> \"quoted\" 'single' \x01ctl"
    set f5 [plot::lines [file join $bdir escape.svg] $title "x <ns>" "y & z" {{a&b<c> {1 2 3} {3 1 2}}}]
    set t5 [sim::slurp $f5]
    ok {[checkfile $f5] eq ""} "title with <&>\"' and a control character: well-formed" [checkfile $f5]
    regexp {<title>([^<]*)</title>} $t5 -> esc
    set back [string map {&lt; < &gt; > &quot; \" &apos; ' &amp; &} $esc]
    ok {$back eq [string map {\x01 ""} $title]} "title reads back unchanged" $esc
    ok {[string first "a&amp;b&lt;c&gt;" $t5] >= 0 && [string first "x &lt;ns&gt;" $t5] >= 0} "series name and axis label escaped"
}

section "6. non-finite points skipped, one distinct value padded" {
    set f6 [plot::lines [file join $bdir nonfinite.svg] "skip" x y {{s {0 1 2 3 4 5 6 7} {1 NaN 2 Inf 3 abc 4 -Inf}}}]
    set t6 [sim::slurp $f6]
    ok {[llength [dict get [lindex [elements $t6 polyline series] 0] points]] == 4} "NaN, Inf, -Inf and abc skipped: 4 points left"
    foreach {case ser} {
        "one y value"  {{flat {0 1 2 3} {0.9 0.9 0.9 0.9}}}
        "one x value"  {{vert {5 5 5} {1 2 3}}}
        "one point"    {{pt {2} {0.9}}}
        "all zero"     {{z {0 0} {0 0}}}
    } {
        set fc [file join $bdir single_[string map {" " _} $case].svg]
        set rc [catch {plot::lines $fc $case x y $ser} msg]
        if {$rc} { ok 0 "$case plots" $msg; continue }
        set tc [sim::slurp $fc]; set axc [axis $tc]
        set pts [points $axc [lindex [elements $tc polyline series] 0]]
        set tol [expr {0.5 / [ypx_per_unit $axc]}]
        set want [lindex $ser 0 2 0]
        ok {[dict get $axc plot:y1] > [dict get $axc plot:y0] && [dict get $axc plot:x1] > [dict get $axc plot:x0] &&
            abs([lindex $pts 0 1] - $want) <= $tol && [checkfile $fc] eq ""} "$case plots (range padded)" $pts
    }
}

section "7. bad input: one-line \"plot: ...\" errors" {
    set bf [file join $bdir bad.svg]
    foreach {name script prefix want} {
        "bars Inf"            {plot::bars $bf t x y {a b} {{g {1 Inf}}}}          "plot: bars:" 'Inf'
        "bars NaN"            {plot::bars $bf t x y {a b} {{g {NaN 1}}}}          "plot: bars:" 'NaN'
        "bars newline value"  {plot::bars $bf t x y {a} [list [list g [list "1\n2"]]]} "plot: bars:" {'1\n2'}
        "bars length"         {plot::bars $bf t x y {a b c} {{g {1 2}}}}          "plot: bars:" "2 values for 3"
        "bars nothing"        {plot::bars $bf t x y {} {}}                        "plot: nothing to plot:" bars
        "hist text"           {plot::hist $bf t x {1 2 abc 4}}                    "plot: hist:" 'abc'
        "hist -Inf"           {plot::hist $bf t x {1 -Inf}}                       "plot: hist:" '-Inf'
        "hist empty"          {plot::hist $bf t x {}}                             "plot: nothing to plot:" hist
        "hist bins"           {plot::hist $bf t x {1 2 3} {bins 2.5}}             "plot: hist:" bins
        "lines all NaN"       {plot::lines $bf t x y {{a {1 2} {NaN nan}}}}       "plot: nothing to plot:" lines
        "lines no series"     {plot::lines $bf t x y {}}                          "plot: nothing to plot:" lines
        "lines length"        {plot::lines $bf t x y {{a {1 2 3} {1 2}}}}         "plot: lines:" "3 x and 2 y"
        "lines not a list"    {plot::lines $bf t x y "{a \{1 2} {1 2}"}           "plot: lines:" list
        "unknown option"      {plot::lines $bf t x y {{a {1} {1}}} {colour red}}  "plot: lines:" 'colour'
        "bad hline"           {plot::bars $bf t x y {a} {{g {1}}} {hlines {{x lim}}}} "plot: bars:" 'x'
    } {
        set m [onelinerr $script $prefix]
        ok {![string match NOT:* $m] && [string first $want $m] >= 0} "$name -> one line naming $want" $m
    }
    ok {![file exists $bf]} "no file written on bad input"
    set afile [file join $bdir afile]
    close [open $afile w]
    set m [onelinerr {plot::bars [file join $afile x.svg] t x y {a} {{g {1}}}} "plot: cannot write"]
    ok {![string match NOT:* $m]} "folder that is a file -> one line \"plot: cannot write ...\"" $m
}

section "8. size: 20 x 5000 points" {
    set vdd [dict get [spec::condition_of tt] vdd]
    set big {}
    for {set p 0} {$p < 20} {incr p} {
        set xs {}; set ys {}
        for {set i 0} {$i < 5000} {incr i} {
            lappend xs [expr {$i * 0.4e-12}]
            lappend ys [expr {$vdd / 2 * (1 + tanh(5 * sin(2 * acos(-1) * ($i * 0.4e-3 - $p / 20.0))))}]
        }
        lappend big [list "p$p" $xs $ys]
    }
    set f8 [plot::lines [file join $bdir big.svg] "20 x 5000" "time (ns)" V $big {xscale 1e9}]
    ok {[file size $f8] < 400 * 1024 && [checkfile $f8] eq ""} "20 x 5000 points: well-formed, under 400 KB" "[file size $f8] bytes"
    puts "  20 x 5000 points: [file size $f8] bytes"
    # the legend by default: on for 20 series (20 entries), off for 21
    set t20 [sim::slurp $f8]
    ok {[regexp {<g class="legend"[^>]*>(.*?)</g>} $t20 -> lg] && [regexp -all {<text } $lg] == 20} "20 series: legend with 20 entries"
    set f21 [plot::lines [file join $bdir s21.svg] "21 series" x y [lmap p [lsearch -all [lrepeat 21 x] x] {list "s$p" {0 1} [list $p [expr {$p + 1}]]}]]
    set t21 [sim::slurp $f21]
    ok {[string first {class="legend"} $t21] < 0 && [llength [elements $t21 polyline series]] == 21} "21 series: no legend by default"
    # markers by default up to 50 points; decimation above maxpts (800) only. y = i^2 (mod 997)
    # keeps neighbouring pixels distinct, so every kept point is printed.
    foreach {n marks npts} {50 50 50  51 0 51  800 0 800  801 0 <=800} {
        set xs [lsearch -all [lrepeat $n x] x]
        set tn [sim::slurp [plot::lines [file join $bdir n$n.svg] "$n points" x y [list [list s $xs [lmap i $xs {expr {$i * $i % 997}}]]]]]
        set got [llength [dict get [lindex [elements $tn polyline series] 0] points]]
        set gm [llength [elements $tn circle]]
        ok {$gm == $marks && ($npts eq "<=800" ? $got <= 800 && $got >= 400 : $got == $npts)} \
            "$n points: $marks markers, $npts points plotted" "$gm markers, $got points"
    }
}

section "9. ticks: 1-2-5 steps covering the range" {
    set miss {}
    foreach {lo hi} {0 1.8  -1.8 1.8  0 1.999  3.7e-10 2.2e-9  433e6 612e6  -0.03 1.82  0 517  1 1} {
        lassign [plot::_ticks $lo $hi 6] a b step ticks
        set m [expr {$step / pow(10, floor(log10($step) + 1e-9))}]
        if {!([lsearch -real {1 2 5} [format %.6g $m]] >= 0 && $a <= $lo && $b >= $hi && $b > $a &&
              [llength $ticks] >= 3 && [llength $ticks] <= 13)} { lappend miss "$lo..$hi: $step $ticks" }
    }
    ok {![llength $miss]} "ticks: 1-2-5 steps covering the range, 3..13 ticks" $miss
    # the printed tick labels: numbers in even 1-2-5 steps from the axis' ends
    foreach {t a what} [list $t1 $ax phases $t3 $ax3 bars $t4 $ax4 hist] {
        set ylab [lmap {- l} [regexp -all -inline {<text x="[^"]*" y="[^"]*" text-anchor="end">([^<]*)</text>} $t] {set l}]
        set e [tickrun $ylab [dict get $a plot:y0] [dict get $a plot:y1]]
        ok {$e eq ""} "$what: y tick labels $ylab" $e
        if {$what eq "bars"} continue
        set xlab [lmap {- l} [regexp -all -inline {<text x="[^"]*" y="[^"]*" text-anchor="middle">([^<]*)</text>} $t] {set l}]
        set e [tickrun $xlab [dict get $a plot:x0] [dict get $a plot:x1]]
        ok {$e eq ""} "$what: x tick labels $xlab" $e
    }
    ok {[tickrun {0 0.5 1.0 1.5} 0 1.5] eq "" && [tickrun {0 0.3 0.6 0.9} 0 0.9] ne "" && [tickrun {0 1 2 4} 0 4] ne "" &&
        [tickrun {0 1 2 3} 0 4] ne ""} "control: tickrun rejects 3-steps, uneven steps and a short run"
}

puts "$npass passed, $nfail failed"
exit [expr {$nfail > 0}]
