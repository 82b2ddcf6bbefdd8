#!/usr/bin/env tclsh
# One source for bench conditions and limits: spec/spec.tcl.
#  1. Every simulation condition's rendered deck, read back, runs what spec/ says: model
#     section, VDD, temperature, mismatch seed (and none where there is none), and the netlist
#     of its kind (pex-* the extracted one, every other the schematic). VDD is read twice: the
#     one the deck states (.param vsup) and the one its sources apply, as ngspice reads them
#     (supply_problems, issue 24: every V source's DC value and pwl/pulse levels over the deck's
#     .param lines, the control script's alters, and the vdd/vss pins of every instance of a
#     subckt the deck or its netlist defines); a source off both 0 and VDD, a pin on another
#     source, or a line the reader cannot follow is a problem. The temperature and the kit's
#     condition parameters are read as ngspice applies them too (applied_problems, issue 30:
#     every .temp value, a control script's option/set temp over it, a device's own temperature,
#     tnom; mc_mm_switch and the section's other parameters set by no line of the deck or its
#     netlist; one .lib line; a dot line, control command, option or set variable the reader does
#     not know is a problem). Every reader below calls applied_problems (which calls
#     supply_problems) on the decks it reads.
#  2. The reader of (1) catches a deck rendered with another section, VDD, temperature or seed,
#     or the wrong netlist (doctored copies must fail); 2c: the conditions' reader catches doctored
#     decks (a temperature just past the condition's on each side by each route, one it cannot
#     read, a device's own, tnom, a sweep, commands and options it does not know, each of the
#     kit's parameters set in the deck or its netlist, mismatch turned off in a mismatch deck, a
#     second .lib, a kit file included), each by a problem that quotes the line, and passes the
#     condition's temperature written other ways; 2d: its rules against ngspice itself (issue 30's
#     known-answer decks tc1.sp and mmswitch.sp and variants, run); 2b: the supplies' reader catches
#     doctored ring5 decks (issue 24's bug, one source of several off, VDD just past on each
#     side, a parameter of its own, a ramp, an alter, a controlled source, pins moved, values
#     it cannot read), and passes VDD written in other equivalent ways.
#  3. The lab 1 handout's grading table and the ring5 datasheet's spec table print spec/'s
#     limits, and the handout's points are the grader's (labs/lab1-ring/config.tcl).
#  4. The core decks (cells/core/bench/core.tcl: corner decks of the schematic corners, the
#     mismatch session of group mc, start-up decks), rendered into build/test_conditions/core
#     and read back: section, VDD, temperature, every meas threshold at VDD/2; the -max deck
#     holds the XSPICE counter (adc_bridge around VDD/2) and one analysis (tran, no op), no
#     other deck a d_cosim; the corner decks no setseed, the mc deck setseed + mc_source for
#     exactly the group's seeds in order and no .option seed; dut.spice no .include, subckts
#     stage, ring5 and core; start-up: tran to (R5 + 4) periods at 433 MHz, .ic on all 60
#     nodes (a wrong inter-ring mode's state, mode<d>_o<o>: on the 20 phases only, each 0 or
#     VDD), falling crossings measured for twice the run's periods; the bias search's target and tolerance are those spec/'s R4 and f433 name.
#     Doctored copies (in memory) are caught by the same readers. Every deck's supplies are read
#     by supply_problems too; doctored ones (the hold or an alter off VDD, the mirror's supply,
#     the core's pins moved, a switch's control source reaching the core) are caught.
#     The report condition mc50 (make mc's 50 seeds): no bench deck is rendered for it (its own
#     command, mc.tcl, runs it: make mc, and the datasheet again); the session make mc renders
#     from its fields reads back as group mc's does.
#  5. The extracted decks (corebench::plan extracted: pex-tt/ss/ff corners, the pex-mc session,
#     pex-tt start-up states) on a stand-in of the extracted netlist (tests/cases/
#     core_pex_standin.tcl) read back the same way; dut.spice is the extracted netlist itself
#     (one flat subckt core, the schematic's ports, kit FETs only, no .include); the search starts
#     from the guess given and sweeps no tuning curve; KLU on extracted decks only; every .ic
#     node exists in the netlist (both kinds, read from the netlist); the extracted state is the
#     schematic's node for node by the layout's labels. Doctored copies are caught.
#  6. Conditions and gating limits outside the benches' decks, each held against spec/ on a
#     scratch copy of the file that holds it (build/tests/conditions/copies/<case>: the file
#     copied, the rest of the repository linked), loaded in a child interpreter:
#     ring5's post-layout transients (cells/ring5/bench/signoff_sim.tcl: its decks read back at
#     spec/'s tt and ss), lab 1's parse deck (labs/lab1-ring/config.tcl: spec/'s tt) and the
#     edge counter's test (tests/test_edgecount.tcl, run with edgecount::run recording its
#     arguments: every run at spec/'s tt), the kit's mismatch per geometry (cells/core2/bench/
#     vt_sigma.tcl, run with exec recording: its deck at mc50's mismatch condition); the gating limits G4 xcheck_pct (ring5.tcl
#     bench::xcheck_misses), G5 window_periods (ring5.tcl bench::xcheck and bench::window_first,
#     lib/edgecount.tcl edgecount::check), C2 window_periods (core.tcl corebench::corner_figures
#     on a written maximum-tuning log), R5 xcheck_periods (core.tcl corebench::xcheck_misses):
#     a value just inside the table's limit passes and one just past it fails, and again with the
#     table's value moved in memory (a bench keeping a number of its own fails there); the limit
#     removed from the table or garbled stops the bench with one line naming it. The decks'
#     supplies, temperature and kit parameters (issues 24, 30), read by applied_problems on decks
#     the copy renders: ring5's bench decks
#     at every simulation condition (ring5.tcl, ring5_tran.spice.in: check ring5decks), the
#     core's corner, search, mc, start-up, extracted and core v2 decks (core.tcl,
#     core_bench.spice.in: coredecks), the edge counter's deck (lib/edgecount.tcl,
#     edgecount.spice.in: ecdeck), and signoff, parse and vtsigma above. Every condition check
#     runs twice: at spec/'s table, and with every condition's VDD moved to 0.95 x spec/'s in the
#     child's table (a supply written as a number, 1.8, is caught where it equals tt's VDD). Each
#     planted bug of tests/cases/conditions/ (a limit just past each side, the old literal, a
#     condition or a supply of the file's own; given as from/to or as a diff, e.g. issue 24's
#     tests/fixtures/c-supply-lines/hardcoded-supply.diff and issue 30's tests/fixtures/
#     c-applied-conditions/temp-option.diff and mismatch-switch.diff) is applied to its copy and must be
#     caught by the check it names; a diff cut, garbled or missing is an error, never a pass.
#     Not read back: the design and analysis tools docs/milestone-1/kit.tcl, cells/core2/bench/
#     explore.tcl and numerics.tcl (not run by CI) write tt's 1.8 V as a number.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sim.tcl]
sim::need_kit
source [file join $root cells ring5 bench ring5.tcl]
source [file join $root cells core bench core.tcl]
source [file join $root tests scratch.tcl]
set pass 0; set fail 0
proc check {name cond detail} {
    if {[uplevel 1 [list expr $cond]]} { puts "PASS $name"; incr ::pass } else { puts "FAIL $name: $detail"; incr ::fail }
}

# ---- the supplies a deck applies (issue 24): read as ngspice applies them, not as the deck states
# them. supply_problems text duttext vdd ?ports?: the deck's own lines (dut.spice's subckts give
# the instances' ports) against the condition's VDD:
#  - every independent voltage source of the deck (V lines, top level and in the deck's own
#    subckts) applies 0 or VDD: its DC value and every level of a pwl/pulse, each value
#    evaluated over the deck's .param lines (numbers with SPICE suffixes, + - * / and brackets),
#    and every `alter <source> [dc] = <value>` of the control script; an alter to a vector is
#    read only when the vector is a node's voltage (`let x = v(node)`: the bench's hold at the
#    mirror's operating point). A source that drives only switch control inputs (through other
#    sources) is a control signal, not a supply, and is exempt;
#  - with ports (the default): every top-level instance of a subckt that the deck or dut.spice
#    defines has its port vdd on the + node of a source to ground applying VDD alone, and its
#    port vss on ground or a source applying 0 alone; at least one such instance;
#  - what the reader cannot follow is a problem, never a pass: a source value it does not know
#    (sin, exp, a function, an unbalanced quote), a parameter it cannot evaluate or defined twice,
#    a controlled or behavioural source (B E F G H), an alterparam or .alter, an alter of a
#    device that is no source of the deck or to a value it cannot read.
# A SPICE text as lines, continuation lines (+) joined to the line before.
proc joined {text} {
    if {![regexp {\n\s*\+} $text]} { return [split $text \n] }
    set out {}
    foreach l [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $l -> rest] && [llength $out]} { lset out end "[lindex $out end] $rest" } else { lappend out $l }
    }
    return $out
}
# An X line's tokens: {nodes subckt}, the subckt the last token before the first name=value.
proc inst_head {t} {
    set i [lsearch -regexp $t {=}]
    set head [expr {$i < 0 ? $t : [lrange $t 0 [expr {$i - 1}]]}]
    return [list [lrange $head 1 end-1] [lindex $head end]]
}
proc spice_num {s} {
    set s [string tolower [string trim $s]]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $s -> m u]} { error "not a number" }
    set mult 1.0
    foreach {p f} {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {[string match $p* $u]} { set mult $f; break }
    }
    if {$u ne "" && $mult == 1.0 && ![string match {[av]*} $u]} { error "unit '$u'" }
    return [expr {double($m) * $mult}]
}
# An expression over numbers and parameters (dict name -> value, lower case): its value, or an error.
proc spice_eval {e params} {
    set e [string tolower [string trim $e]]
    if {[regexp {^'(.*)'$} $e -> e] || [regexp {^\{(.*)\}$} $e -> e]} {}
    set out ""
    foreach tok [regexp -all -inline {(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*|[a-z_]\w*|[-+*/()]|\S} $e] {
        if {[regexp {^[\d.]} $tok]} {
            append out " " [spice_num $tok]
        } elseif {[regexp {^[a-z_]} $tok]} {
            if {![dict exists $params $tok]} { error "'$tok' is no parameter of the deck" }
            append out " (" [dict get $params $tok] ")"
        } elseif {$tok in {+ - * / ( )}} {
            append out " " $tok
        } else { error "'$tok' the reader does not know" }
    }
    if {[string trim $out] eq ""} { error "empty" }
    if {[catch {expr $out} v] || ![string is double -strict $v]} { error "does not evaluate" }
    return [expr {double($v)}]
}
# The deck's parameters (.param lines in order, each evaluated over the ones before): dict, or errors.
proc deck_params {lines} {
    set p {}; set bad {}
    foreach l $lines {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $l -> body]} continue
        set rest [string trim $body]
        while {$rest ne ""} {
            if {![regexp {^(\w+)\s*=\s*('[^']*'|\{[^\}]*\}|[^\s']+)\s*(.*)$} $rest -> n v rest]} {
                lappend bad ".param the reader does not follow: $l"; break
            }
            set n [string tolower $n]
            if {[dict exists $p $n]} { lappend bad "parameter $n defined twice" }
            if {[catch {spice_eval $v $p} x]} { lappend bad "parameter $n = $v: $x"; set x NaN }
            dict set p $n $x
        }
    }
    return [list $p $bad]
}
# The values a V line's value part applies: {dc levels}; an error when the reader does not know it.
proc source_values {spec params} {
    set s [string tolower [string trim $spec]]
    set vals {}
    if {$s eq ""} { return 0.0 }
    set val {('[^']*'|\{[^\}]*\}|[-+.\w]+)}
    if {[regexp "^dc\\s*=?\\s*${val}\\s*(.*)\$" $s -> v rest]} {
        lappend vals [spice_eval $v $params]
        set s $rest
    } elseif {[regexp "^${val}\\s*(.*)\$" $s -> v rest] && ![regexp {^\(} $rest] && $v ni {ac pwl pulse sin exp sffm am}} {
        lappend vals [spice_eval $v $params]
        set s $rest
    }
    set s [string trim $s]
    if {[regexp "^ac\\s+${val}(?:\\s+$val)?\\s*(.*)\$" $s -> - - s]} { set s [string trim $s] }
    if {[regexp {^(\w+)\s*\(([^()]*)\)\s*(.*)$} $s -> fn args s]} {
        set a [regexp -all -inline {'[^']*'|\{[^\}]*\}|[^\s,]+} $args]
        switch -- $fn {
            pwl   { if {[llength $a] < 2 || [llength $a] % 2} { error "pwl($args)" }
                    foreach {- v} $a { lappend vals [spice_eval $v $params] } }
            pulse { if {[llength $a] < 2} { error "pulse($args)" }
                    foreach v [lrange $a 0 1] { lappend vals [spice_eval $v $params] } }
            default { error "a ${fn}() source" }
        }
        set s [string trim $s]
    }
    if {$s ne ""} { error "'[string trim $spec]'" }
    if {![llength $vals]} { error "no value in '[string trim $spec]'" }
    return $vals
}
proc supply_problems {text duttext vdd {ports 1}} {
    set bad {}
    set deck {}; set ctl {}; set inctl 0
    foreach l [joined $text] {
        if {[regexp -nocase {^\s*\.control\M} $l]} { set inctl 1; continue }
        if {[regexp -nocase {^\s*\.endc\M} $l]} { set inctl 0; continue }
        if {$inctl} { lappend ctl $l } else { lappend deck $l }
    }
    lassign [deck_params $deck] params pbad
    lappend bad {*}$pbad
    # elements: top level (depth 0) and in the deck's own subckts
    set top {}; set sources {}; set depth 0
    foreach l $deck {
        if {[regexp -nocase {^\s*\.subckt\M} $l]} { incr depth; continue }
        if {[regexp -nocase {^\s*\.ends\M} $l]} { incr depth -1; continue }
        if {[regexp -nocase {^\s*\.alter\M} $l]} { lappend bad "an .alter (the reader does not follow it)"; continue }
        if {[regexp {^\s*[.*]} $l] || [string trim $l] eq ""} continue
        set t [regexp -all -inline {\S+} $l]
        set name [string tolower [lindex $t 0]]
        switch -- [string index $name 0] {
            b - e - f - g - h { lappend bad "$name: a controlled or behavioural source (the reader cannot hold it against VDD)"; continue }
            v {
                if {[llength $t] < 3} { lappend bad "$name: a source line the reader does not follow"; continue }
                set spec [join [lrange $t 3 end] " "]
                if {[catch {source_values $spec $params} vals]} { lappend bad "$name: a value the reader does not know: $vals"; continue }
                dict set sources $name [dict create np [string tolower [lindex $t 1]] nn [string tolower [lindex $t 2]] vals $vals top [expr {$depth == 0}] holds {}]
            }
        }
        if {$depth == 0} { lappend top [string tolower $t] }
    }
    # the control script: alters of sources; hold vectors are node voltages
    set lets {}
    foreach l $ctl {
        if {[regexp -nocase {^\s*let\s+(\w+)\s*=\s*v\((\w+)\)\s*$} $l -> n node]} { dict set lets [string tolower $n] $node }
    }
    foreach l $ctl {
        if {[regexp -nocase {^\s*alterparam\M} $l]} { lappend bad "an alterparam (the reader does not follow it): [string trim $l]"; continue }
        if {![regexp -nocase {^\s*alter\M} $l]} continue
        if {![regexp -nocase {^\s*alter\s+@?(\w+)(?:\[(\w+)\])?(?:\s+(\w+))?\s*=\s*(.+?)\s*$} $l -> dev p1 p2 rhs]} {
            lappend bad "an alter the reader does not follow: [string trim $l]"; continue
        }
        set dev [string tolower $dev]; set par [string tolower "$p1$p2"]
        if {[string index $dev 0] eq "i"} continue
        if {![dict exists $sources $dev] || $par ni {"" dc}} { lappend bad "an alter of $dev[expr {$par ne "" ? " $par" : ""}], no voltage source's DC value of the deck: [string trim $l]"; continue }
        set r [string tolower $rhs]
        if {![catch {spice_num $r} x]} {
            set so [dict get $sources $dev]; dict lappend so vals $x; dict set sources $dev $so
        } elseif {[dict exists $lets $r]} {
            set so [dict get $sources $dev]; dict lappend so holds "v([dict get $lets $r])"; dict set sources $dev $so
        } else { lappend bad "an alter of $dev to '$rhs' (a number, or a vector set from a node's voltage, wanted)" }
    }
    # nodes -> terminal roles of the top-level elements (V sources apart)
    set roles {}
    foreach t $top {
        set e [string index [lindex $t 0] 0]
        switch -- $e {
            v continue
            s { foreach n [lrange $t 1 2] { dict lappend roles $n sw }; foreach n [lrange $t 3 4] { dict lappend roles $n ctrl } }
            m { foreach n [lrange $t 1 4] { dict lappend roles $n dev } }
            x { foreach n [lindex [inst_head $t] 0] { dict lappend roles $n dev } }
            a { foreach n [regexp -all -inline {[^\s\[\]]+} [join [lrange $t 1 end-1] " "]] { dict lappend roles $n dev } }
            default { foreach n [lrange $t 1 2] { dict lappend roles $n dev } }
        }
    }
    # a source is a control signal when every terminal its nodes reach through sources (never
    # through ground) is a switch's control input, and there is one
    set gnd {0 gnd}
    dict for {name s} $sources {
        if {![dict get $s top]} { dict set sources $name control 0; continue }
        set seen {}; set todo [lmap n [list [dict get $s np] [dict get $s nn]] {expr {$n in $gnd ? [continue] : $n}}]
        set rl {}
        while {[llength $todo]} {
            set todo [lassign $todo n]
            if {$n in $seen} continue
            lappend seen $n
            if {[dict exists $roles $n]} { lappend rl {*}[dict get $roles $n] }
            dict for {m o} $sources {
                if {![dict get $o top]} continue
                foreach {a b} [list [dict get $o np] [dict get $o nn] [dict get $o nn] [dict get $o np]] {
                    if {$a eq $n && $b ni $gnd} { lappend todo $b }
                }
            }
        }
        dict set sources $name control [expr {[llength $rl] && [lsort -unique $rl] eq "ctrl"}]
    }
    set atvdd 0
    dict for {name s} $sources {
        if {[dict get $s control]} continue
        set off [lsort -unique [lmap v [dict get $s vals] {expr {abs($v) <= 1e-12 || abs($v - $vdd) <= 1e-9 ? [continue] : [format %.6g $v]}}]]
        if {[llength $off]} { lappend bad "$name applies [join $off {, }] V: neither 0 nor the condition's VDD $vdd V" }
        if {[llength [lmap v [dict get $s vals] {expr {abs($v - $vdd) <= 1e-9 ? $v : [continue]}}]]} { incr atvdd }
    }
    if {!$atvdd} { lappend bad "no source applies the condition's VDD $vdd V" }
    if {$ports} {
        # the subckts defined by the deck or its netlist: name -> ports
        set defs {}
        foreach l [concat [joined $duttext] $deck] {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $l -> n ps]} {
                dict set defs [string tolower $n] [string tolower [lmap p [regexp -all -inline {\S+} $ps] {expr {[string match *=* $p] || $p eq "params:" ? [break] : $p}}]]
            }
        }
        set ninst 0
        foreach t $top {
            if {[string index [lindex $t 0] 0] ne "x"} continue
            lassign [inst_head $t] nodes sub
            if {![dict exists $defs $sub]} continue
            set pl [dict get $defs $sub]
            if {[llength $nodes] != [llength $pl]} { lappend bad "[lindex $t 0]: [llength $nodes] nodes for $sub's [llength $pl] ports"; continue }
            foreach p $pl n $nodes {
                if {$p ni {vdd vss}} continue
                if {$p eq "vdd"} { incr ninst }
                if {$p eq "vss" && $n in $gnd} continue
                set drv [dict keys [dict filter $sources script {k s} {expr {![dict get $s control] && [dict get $s top] && [dict get $s np] eq $n && [dict get $s nn] in $gnd}}]]
                set want [expr {$p eq "vdd" ? $vdd : 0.0}]
                if {[llength $drv] != 1} {
                    lappend bad "[lindex $t 0] ($sub): port $p on node $n, driven by [expr {[llength $drv] ? $drv : "no source to ground"}] (one source applying [expr {$p eq "vdd" ? "VDD $vdd" : 0}] V wanted)"
                    continue
                }
                set s [dict get $sources [lindex $drv 0]]
                if {[llength [dict get $s holds]] || [llength [lmap v [dict get $s vals] {expr {abs($v - $want) <= 1e-9 ? [continue] : $v}}]]} {
                    lappend bad "[lindex $t 0] ($sub): port $p on $drv, which applies [join [concat [lmap v [dict get $s vals] {format %.6g $v}] [dict get $s holds]] {, }] ([format %.6g $want] V alone wanted)"
                }
            }
        }
        if {!$ninst} { lappend bad "no instance of a subckt with a port vdd: the supply the circuit sees is not known" }
    }
    return $bad
}
set dir [file join $root build tests conditions]
file delete -force $dir
file mkdir $dir

# ---- the condition a deck applies (issue 30): its supplies, temperature and the kit's mismatch
# as ngspice applies them, not as the deck states them. The case tests/fixtures/
# c-applied-conditions: `option temp=27` in a control script runs the analysis at 27 C under
# `.temp 100` (tc1.sp); `.param mc_mm_switch=1` after the .lib line draws local mismatch in
# section tt (mmswitch.sp). applied_problems text duttext c ?ports?: the deck's lines and its
# netlist's (duttext) against condition c (a dict of spec/: section, vdd, temp):
#  - the supplies: supply_problems at c's VDD (ports as there);
#  - the temperature: every value that sets one is c's - each value of each .temp line (ngspice
#    runs at the last), temp of an .option(s) line, temp of a control script's option(s) or set
#    (each overrides .temp for the analyses after it); at least one .temp line. tnom anywhere, a
#    device's or a model's own temp= or dtemp=, and a sweep of temperature (a dc or .dc, kinds
#    the reader does not follow) are problems;
#  - the kit's condition parameters, the .param names c's section of the kit's combined library
#    sets (read from the kit: mc_mm_switch, mc_pr_switch, corner_factor, process_mc_factor,
#    mismatch_factor): any line of the deck or its netlist that assigns one is a problem, whatever
#    the value (the section decides them: tt none, tt_mm the mismatch);
#  - the models: exactly one .lib line (any case); an .include of a file under the kits' folder
#    ($PDK_ROOT, or a template's @KIT@) is a problem;
#  - what the reader cannot follow is a problem, never a pass: a dot line of a kind it does not
#    know, a control command of a kind it does not know (reset, source, altermod, alterparam, dc,
#    ...), an option of a kind it does not know, a set of a variable outside its list of the front
#    end's (ngspice passes a set variable to the circuit's options: set temp=27 sets the
#    temperature), a temperature it cannot read.
# The kit's condition parameters of a section: their names (lower case), or an error.
proc kit_params {section} {
    if {[info exists ::kitparams($section)]} { return $::kitparams($section) }
    set names {}; set in 0
    foreach l [split [sim::slurp [file join [sim::kit] libs.tech combined sky130.lib.spice]] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $l -> s]} { set in [expr {$s eq $section}]; continue }
        if {[regexp -nocase {^\s*\.endl\M} $l]} { set in 0; continue }
        if {$in && [regexp -nocase {^\s*\.param\s+(.*)$} $l -> body]} {
            foreach {- n} [regexp -all -inline {(\w+)\s*=} $body] { lappend names [string tolower $n] }
        }
    }
    if {![llength $names]} { error "the kit's combined library has no section $section with .param lines" }
    return [set ::kitparams($section) $names]
}
# The settings of an option/set line's body: {name value ...} (name lower case; a flag's value "").
proc settings_of {body} {
    set out {}
    foreach tok [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $body =]] {
        if {![regexp {^([^=]+)=(.*)$} $tok -> k v]} { set k $tok; set v "" }
        lappend out [string tolower $k] $v
    }
    return $out
}
proc temp_is {v want} { return [expr {![catch {spice_num $v} x] && abs($x - $want) <= 1e-9}] }
proc applied_problems {text duttext c {ports 1}} {
    set bad [supply_problems $text $duttext [dict get $c vdd] $ports]
    set temp [dict get $c temp]
    set sec [dict get $c section]
    if {[catch {kit_params $sec} kitp]} { return [concat $bad [list $kitp]] }
    set kitroot [file normalize [file dirname [sim::kit]]]
    # the lines (trimmed, comments and blank lines out): netlist lines, control-script lines
    set net {}; set ctl {}; set inctl 0
    regsub -all -line {^[ \t]+|[ \t\r]+$} "$text\n$duttext" "" all
    set lines [lsearch -all -inline -not -glob [lsearch -all -inline -not -exact [joined $all] {}] {[*]*}]
    set lower [string tolower $all]
    set from 0
    foreach i [lsearch -all -nocase -glob $lines {.[ce][on][nd][tc]*}] {
        if {![regexp -nocase {^\.(control|endc)\M} [lindex $lines $i]]} continue
        lappend [expr {$inctl ? "ctl" : "net"}] {*}[lrange $lines $from [expr {$i - 1}]]
        set inctl [regexp -nocase {^\.control} [lindex $lines $i]]
        set from [expr {$i + 1}]
    }
    lappend [expr {$inctl ? "ctl" : "net"}] {*}[lrange $lines $from end]
    set ntemp 0; set libs {}
    # (each search over the lines only where the whole text holds what it looks for: a deck holds
    # tens of thousands of meas lines)
    if {[regexp {(temp|tnom)\s*=} $lower]} {
        foreach l [lsearch -all -inline -regexp $net {(?i)^([^.]|\.model\M).*\m(temp|dtemp|tnom)\s*=}] { lappend bad "a device's or model's own temperature: $l" }
    }
    foreach l [lsearch -all -inline -regexp $net {^\.}] {
        set kind [string tolower [lindex [regexp -inline {^\S+} $l] 0]]
        set body [string trim [string range $l [string length $kind] end]]
        switch -- $kind {
            .temp {
                incr ntemp
                set vs [regexp -all -inline {\S+} [regsub {^=\s*} $body ""]]
                if {![llength $vs]} { lappend bad "a .temp line without a value: $l" }
                foreach v $vs { if {![temp_is $v $temp]} { lappend bad "temperature '$v', the condition's is $temp C: $l" } }
            }
            .option - .options {
                foreach {k v} [settings_of $body] {
                    switch -- $k {
                        temp { if {![temp_is $v $temp]} { lappend bad "temperature '$v', the condition's is $temp C: $l" } }
                        klu - seed {}
                        default { lappend bad "an option the reader does not follow ($k): $l" }
                    }
                }
            }
            .lib { lappend libs $l }
            .include - .inc {
                set f [string trim $body {"'}]
                if {[string match @KIT@* $f] || [string first $kitroot/ [file normalize $f]] == 0} { lappend bad "an .include of a kit's file (models beside the section's): $l" }
            }
            .ic - .model - .param - .subckt - .ends - .end {}
            default { lappend bad "a $kind line, a kind the reader does not follow: $l" }
        }
    }
    if {!$ntemp} { lappend bad "no .temp line (the condition's temperature is $temp C)" }
    if {[llength $libs] != 1} { lappend bad "[llength $libs] .lib lines, one wanted: [join $libs { | }]" }
    foreach l [lsearch -all -inline -not -regexp [lsearch -all -inline -not -glob $ctl {meas *}] {^(let|print|echo|wrdata|tran|if|else|end)(\s|$)}] {
        set verb [string tolower [lindex [regexp -inline {^\S+} $l] 0]]
        set body [string trim [string range $l [string length $verb] end]]
        switch -- $verb {
            option - options - set {
                foreach {k v} [settings_of $body] {
                    if {$k eq "temp"} {
                        if {![temp_is $v $temp]} { lappend bad "temperature '$v' in the control script, the condition's is $temp C: $l" }
                    } elseif {$verb ne "set"} {
                        lappend bad "a control-script option the reader does not follow ($k): $l"
                    } elseif {$k ni {num_threads numdgt noaskquit wr_vecnames wr_singlescale hcopydevtype color0 color1}} {
                        lappend bad "a set of $k, no front-end variable the reader knows (a set variable reaches the circuit's options): $l"
                    }
                }
            }
            meas - let - print - echo - wrdata - hardcopy - alter - tran - op - stop - if - else - end - while - break - setseed - mc_source {}
            default { lappend bad "a control command the reader does not follow ($verb): $l" }
        }
    }
    set kre "\\m([join $kitp |])\\s*="
    foreach l [expr {[regexp $kre $lower] ? [lsearch -all -inline -regexp [concat $net $ctl] "(?i)$kre"] : {}}] {
        foreach n [lsort -unique [lmap {- n} [regexp -all -inline -nocase $kre $l] {string tolower $n}]] {
            lappend bad "a line that sets the kit's $n, which section $sec decides: $l"
        }
    }
    return $bad
}
# applied_problems on a deck file, with the dut.spice beside it
proc deck_applied_problems {deck c} {
    return [applied_problems [sim::slurp $deck] [sim::slurp [file join [file dirname $deck] dut.spice]] $c]
}

# two stand-in netlists that differ, so the copy in each deck folder tells which one it got:
# ring5's netlist under a first line naming the kind (the supplies' reader finds ring5's and
# stage's ports in it)
foreach kind {schematic extracted} {
    set f [open [file join $dir $kind.spice] w]; puts $f "* stand-in $kind netlist\n[sim::slurp [file join $root cells ring5 ring5.spice]]"; close $f
}
set dut [dict create schematic [file join $dir schematic.spice] extracted [file join $dir extracted.spice]]
set decks [bench::ring5_decks $dut [file join $dir decks] [spec::sims]]

# Problems of one deck folder against a condition of spec/ (empty: it matches).
proc problems {deck cname} {
    global dut
    set c [spec::condition_of $cname]
    set text [sim::slurp $deck]
    set bad {}
    set kit [sim::kit]
    if {![regexp -line {^\.lib\s+(\S+)\s+(\S+)\s*$} $text -> lib sec]} {
        lappend bad "no .lib line"
    } else {
        if {$lib ne [file join $kit libs.tech combined sky130.lib.spice]} { lappend bad "models $lib" }
        if {$sec ne [dict get $c section]} { lappend bad "section $sec, spec says [dict get $c section]" }
    }
    if {![regexp -line {^\.param\s+vsup=(\S+)} $text -> vdd] || $vdd != [dict get $c vdd]} {
        lappend bad "VDD [expr {[info exists vdd] ? $vdd : "none"}], spec says [dict get $c vdd]"
    }
    # every meas threshold is VDD/2
    set nth 0
    foreach line [lsearch -all -inline -regexp [split $text \n] {^meas }] {
        foreach {- v} [regexp -all -inline {(?:val=|\)=)([0-9.]+)} $line] {
            incr nth
            if {abs($v - [dict get $c vdd] / 2.0) > 1e-9} { lappend bad "threshold $v is not VDD/2"; break }
        }
    }
    if {$nth < 10} { lappend bad "only $nth meas thresholds found" }
    set seeds [regexp -all -inline -line {^\.option\s+seed=(\d+)\s*$} $text]
    if {[dict exists $c seed]} {
        if {[llength $seeds] != 2 || [lindex $seeds 1] != [dict get $c seed]} { lappend bad "seed line [lindex $seeds 0], spec says seed [dict get $c seed]" }
    } elseif {[llength $seeds]} { lappend bad "a seed line where spec has none" }
    if {[regexp -line -nocase {^\.include\s+(\S+)} $text -> inc] && $inc eq "dut.spice"} {
        set got [sim::slurp [file join [file dirname $deck] dut.spice]]
        set want [sim::slurp [dict get $dut [dict get $c netlist]]]
        if {$got ne $want} { lappend bad "netlist is not the [dict get $c netlist] one" }
    } else { lappend bad "does not include dut.spice" }
    # the supplies the deck applies (its sources, as ngspice reads them) are the condition's VDD
    lappend bad {*}[deck_applied_problems $deck $c]
    return $bad
}

# ---- 1. every condition
foreach {cname deck} $decks {
    set p [problems $deck $cname]
    check "deck $cname runs spec/'s condition ([dict get [spec::condition_of $cname] section], [dict get [spec::condition_of $cname] vdd] V, [dict get [spec::condition_of $cname] temp] C, [dict get [spec::condition_of $cname] netlist])" {![llength $p]} $p
}
check "a deck for every simulation condition of spec/" {[llength $decks] == 2 * [llength [spec::sims]]} [llength $decks]

# doctored copies: each case {name reader orig re sub} - the text orig doctored (re "^": as it is,
# read as another condition; "=map": string map sub; else regsub re -> sub) into t, then the
# reader (a script on $t, run in the caller) must report a problem; a pattern that did not
# apply is a failed check, not a pass
proc doctor {orig re sub} {
    if {$re eq "^"} { return $orig }
    if {$re eq "=map"} { return [string map $sub $orig] }
    regsub $re $orig $sub t
    return $t
}
proc doctored {prefix cases} {
    foreach {name reader orig re sub} $cases {
        set t [doctor $orig $re $sub]
        set applied [expr {$re eq "^" || $t ne $orig}]
        uplevel 1 [list set t $t]
        set p [uplevel 1 $reader]
        check "$prefix: $name is caught" {$applied && [llength $p]} \
            [expr {$applied ? "not caught" : "the doctoring pattern did not apply"}]
        if {$applied && [llength $p]} { puts "  ([lindex $p 0])" }
    }
}

# ---- 2. doctored decks are caught
set tt [dict get $decks tt]
set text [sim::slurp $tt]
foreach {name re sub} {
    "another section"     {(?n)^(\.lib \S+) tt$}   {\1 ss}
    "a temperature above" {(?n)^\.temp 27$}          {.temp 28}
    "a temperature below" {(?n)^\.temp 27$}          {.temp 26}
    "another VDD"         {vsup=1\.80?}              {vsup=1.62}
    "a seed added"        {\* no mismatch seed}      {.option seed=1}
    "a threshold off"     {(?n)^(meas tran ta1 when v\(a0\))=0\.9} {\1=0.8}
} {
    set d [file join $dir doctored deck.spice]
    file mkdir [file dirname $d]
    file copy -force [file join [file dirname $tt] dut.spice] [file join $dir doctored dut.spice]
    regsub $re $text $sub t2
    set f [open $d w]; puts -nonewline $f $t2; close $f
    check "a deck with $name is caught" {$t2 ne $text && [llength [problems $d tt]]} "not caught ([expr {$t2 eq $text ? "pattern not applied" : "applied"}])"
}
file copy -force [dict get $dut extracted] [file join $dir doctored dut.spice]
set f [open [file join $dir doctored deck.spice] w]; puts -nonewline $f $text; close $f
check "a deck with the extracted netlist at tt is caught" {[llength [problems [file join $dir doctored deck.spice] tt]]} "not caught"
set mc [dict get $decks mc3]
set f [open [file join $dir doctored deck.spice] w]; puts -nonewline $f [sim::slurp $mc]; close $f
file copy -force [file join [file dirname $mc] dut.spice] [file join $dir doctored dut.spice]
check "mc3's deck read as mc4 is caught (seed 3, not 4)" {[llength [problems [file join $dir doctored deck.spice] mc4]]} "not caught"

# ---- 2b. the supplies' reader (supply_problems) on doctored ring5 decks (in memory): a source
# just past VDD on each side, one source of several off, a supply by another route (a parameter
# of its own, a ramp, an alter, a controlled source, a resistor, a pin on another source) and
# lines it cannot read; each must be caught. Equivalent ways to write VDD must pass.
set r5dut [sim::slurp [dict get $dut schematic]]
set r5tt [sim::slurp [dict get $decks tt]]
set r5ss [sim::slurp [dict get $decks ss]]
set vtt [dict get [spec::condition_of tt] vdd]
set vss [dict get [spec::condition_of ss] vdd]
doctored "supplies" [list \
    "ss's deck with Vdda Vddb Vddc Vbia Vbnmax at 1.8 (issue 24's bench bug)" {supply_problems $t $r5dut $vss} $r5ss =map \
        [concat {*}[lmap s {Vdda Vddb Vddc Vbia Vbnmax} {list "$s [string tolower $s] 0 'vsup'" "$s [string tolower $s] 0 1.8"}]] \
    "ss's deck with Vbnmax alone at 1.8"              {supply_problems $t $r5dut $vss} $r5ss =map [list "Vbnmax vbnmax 0 'vsup'" "Vbnmax vbnmax 0 1.8"] \
    "ss's deck with Vbia (the mirror's supply) alone at 1.8" {supply_problems $t $r5dut $vss} $r5ss =map [list "Vbia vbia 0 'vsup'" "Vbia vbia 0 1.8"] \
    "tt's deck with Vdda just above VDD ('vsup*1.001')" {supply_problems $t $r5dut $vtt} $r5tt =map [list "Vdda vdda 0 'vsup'" "Vdda vdda 0 'vsup*1.001'"] \
    "tt's deck with Vdda just below VDD ('vsup*0.999')" {supply_problems $t $r5dut $vtt} $r5tt =map [list "Vdda vdda 0 'vsup'" "Vdda vdda 0 'vsup*0.999'"] \
    "ss's deck with Vdda from a parameter of its own (.param vsx=1.8)" {supply_problems $t $r5dut $vss} $r5ss =map [list "Vdda vdda 0 'vsup'" ".param vsx=1.8\nVdda vdda 0 'vsx'"] \
    "tt's deck with vsup defined twice"               {supply_problems $t $r5dut $vtt} $r5tt =map [list "Vdda vdda 0 'vsup'" ".param vsup=1.7\nVdda vdda 0 'vsup'"] \
    "tt's deck with Vdda a ramp to 1.7 V (pwl)"       {supply_problems $t $r5dut $vtt} $r5tt =map [list "Vdda vdda 0 'vsup'" "Vdda vdda 0 pwl(0 0 1n 'vsup' 2n 1.7)"] \
    "tt's deck with an alter of Vdda to 1.7 in its control script" {supply_problems $t $r5dut $vtt} $r5tt =map [list "stop after" "alter vdda dc = 1.7\nstop after"] \
    "tt's deck with an alter of Vdda to a vector"     {supply_problems $t $r5dut $vtt} $r5tt =map [list "stop after" "let vx = 1.7\nalter vdda dc = vx\nstop after"] \
    "tt's deck with an alterparam"                    {supply_problems $t $r5dut $vtt} $r5tt =map [list "stop after" "alterparam vsup = 1.7\nstop after"] \
    "tt's deck with ring B's vdd on vbpmax (0 V)"     {supply_problems $t $r5dut $vtt} $r5tt =map [list "XRB b0 b1 b2 b3 b4 vbn vbp vddb 0 ring5" "XRB b0 b1 b2 b3 b4 vbn vbp vbpmax 0 ring5"] \
    "tt's deck with ring B's vdd behind a resistor"   {supply_problems $t $r5dut $vtt} $r5tt =map [list "XRB b0 b1 b2 b3 b4 vbn vbp vddb 0 ring5" "Rsb vddb vddbx 100\nXRB b0 b1 b2 b3 b4 vbn vbp vddbx 0 ring5"] \
    "tt's deck with ring A's vss on Vbnmax"           {supply_problems $t $r5dut $vtt} $r5tt =map [list "XRA a0 a1 a2 a3 a4 vbnmax vbpmax vdda 0 ring5" "XRA a0 a1 a2 a3 a4 vbnmax vbpmax vdda vbnmax ring5"] \
    "tt's deck with Vddb a controlled source (E)"     {supply_problems $t $r5dut $vtt} $r5tt =map [list "Vddb vddb 0 'vsup'" "Eddb vddb 0 vdda 0 1"] \
    "tt's deck with Vddb a sine"                      {supply_problems $t $r5dut $vtt} $r5tt =map [list "Vddb vddb 0 'vsup'" "Vddb vddb 0 sin('vsup' 0.1 1g)"] \
    "tt's deck with Vddb's quote unclosed"            {supply_problems $t $r5dut $vtt} $r5tt =map [list "Vddb vddb 0 'vsup'" "Vddb vddb 0 'vsup"] \
    "tt's deck with Vddb over a parameter it lacks"   {supply_problems $t $r5dut $vtt} $r5tt =map [list "Vddb vddb 0 'vsup'" "Vddb vddb 0 'vsup+vx'"] \
    "tt's deck with no source at all"                 {supply_problems $t $r5dut $vtt} $r5tt {(?n)^V\S+ .*$} {} \
]
set t [string map [list "Vdda vdda 0 'vsup'" "Vdda vdda 0 '2*vsup/2'" "Vddb vddb 0 'vsup'" "Vddb vddb 0 dc {vsup}" "Vddc vddc 0 'vsup'" "Vddc vddc 0 dc 'vsup' ac 1" "Vbpmax vbpmax 0 0" "Vbpmax vbpmax 0 0.0v"] $r5tt]
set p [supply_problems $t $r5dut $vtt]
check "supplies: tt's deck with VDD written as '2*vsup/2', dc {vsup}, dc 'vsup' ac 1 and 0 as 0.0v passes" {$t ne $r5tt && ![llength $p]} $p

# ---- 2c. the conditions' reader (applied_problems, issue 30) on doctored decks (in memory): ring5's
# ss deck (100 C, section ss) and the core's mismatch session (group mc's first member, tt_mm). Each
# doctored copy must be caught by a problem that quotes the line doctored (mark: a text of that
# line), not by some other problem; a pattern that did not apply is a failed check. Then copies
# that apply the condition written another way must pass.
set c_ss [spec::condition_of ss]
set c_mc [spec::condition_of [lindex [dict get [spec::condition_of mc] group] 0]]
set r5mc [sim::slurp [dict get $decks [lindex [dict get [spec::condition_of mc] group] 0]]]
set ctl0 "\nset num_threads=1\n"
foreach {name c which orig re sub mark} [list \
    "ss's deck with option temp=27 in its control script (the case)" $c_ss deck $r5ss =map [list $ctl0 "${ctl0}option temp=27\n"] {option temp=27} \
    "ss's deck with option temp just below 100 (99.9)"        $c_ss deck $r5ss =map [list $ctl0 "${ctl0}option temp=99.9\n"] {option temp=99.9} \
    "ss's deck with option temp just above 100 (100.1)"       $c_ss deck $r5ss =map [list $ctl0 "${ctl0}option temp=100.1\n"] {option temp=100.1} \
    "ss's deck with options temp = 27 (spaced)"               $c_ss deck $r5ss =map [list $ctl0 "${ctl0}options temp = 27\n"] {options temp = 27} \
    "ss's deck with set temp=27 in its control script"        $c_ss deck $r5ss =map [list $ctl0 "${ctl0}set temp=27\n"] {set temp=27} \
    "ss's deck with OPTION TEMP=27 (upper case)"              $c_ss deck $r5ss =map [list $ctl0 "${ctl0}OPTION TEMP=27\n"] {OPTION TEMP=27} \
    "ss's deck with option temp= (no value)"                  $c_ss deck $r5ss =map [list $ctl0 "${ctl0}option temp=\n"] {option temp=} \
    "ss's deck with set temp hot"                             $c_ss deck $r5ss =map [list $ctl0 "${ctl0}set temp hot\n"] {set temp hot} \
    "ss's deck with .temp 99.9"                               $c_ss deck $r5ss {(?n)^\.temp 100$} {.temp 99.9} {.temp 99.9} \
    "ss's deck with .temp 100.1"                              $c_ss deck $r5ss {(?n)^\.temp 100$} {.temp 100.1} {.temp 100.1} \
    "ss's deck with .temp 100 27 (ngspice runs the last)"     $c_ss deck $r5ss {(?n)^\.temp 100$} {.temp 100 27} {.temp 100 27} \
    "ss's deck with a second .temp line, 27"                  $c_ss deck $r5ss {(?n)^\.temp 100$} ".temp 100\n.temp 27" {.temp 27} \
    "ss's deck with .temp and no value"                       $c_ss deck $r5ss {(?n)^\.temp 100$} {.temp} {.temp} \
    "ss's deck with .temp hot"                                $c_ss deck $r5ss {(?n)^\.temp 100$} {.temp hot} {.temp hot} \
    "ss's deck with no .temp line"                            $c_ss deck $r5ss {(?n)^\.temp 100\n} {} {no .temp line} \
    "ss's deck with .option temp=27 beside .temp 100"         $c_ss deck $r5ss {(?n)^\.temp 100$} ".temp 100\n.option temp=27" {.option temp=27} \
    "ss's deck with .options tnom=100"                        $c_ss deck $r5ss {(?n)^\.temp 100$} ".temp 100\n.options tnom=100" {.options tnom=100} \
    "ss's deck with option tnom=100 in its control script"    $c_ss deck $r5ss =map [list $ctl0 "${ctl0}option tnom=100\n"] {option tnom=100} \
    "ss's deck with a resistor of dtemp=-73"                  $c_ss deck $r5ss {(?n)^\.temp 100$} ".temp 100\nRt vddt 0 1k tc1=0.01 dtemp=-73" {dtemp=-73} \
    "ss's deck with a model of tnom=20"                       $c_ss deck $r5ss {(?n)^\.temp 100$} ".temp 100\n.model rt r tnom=20" {.model rt r tnom=20} \
    "ss's deck with a sweep of temperature (.dc temp)"        $c_ss deck $r5ss {(?n)^\.temp 100$} ".temp 100\n.dc temp 27 100 73" {.dc temp} \
    "ss's deck with dc temp 27 27 1 in its control script"    $c_ss deck $r5ss =map [list $ctl0 "${ctl0}dc temp 27 27 1\n"] {dc temp 27 27 1} \
    "ss's deck with reset in its control script"              $c_ss deck $r5ss =map [list $ctl0 "${ctl0}reset\n"] {reset} \
    "ss's deck with source other.cir in its control script"   $c_ss deck $r5ss =map [list $ctl0 "${ctl0}source other.cir\n"] {source other.cir} \
    "ss's deck with altermod in its control script"           $c_ss deck $r5ss =map [list $ctl0 "${ctl0}altermod nch tnom=20\n"] {altermod} \
    "ss's deck with set gmin=1e-10"                           $c_ss deck $r5ss =map [list $ctl0 "${ctl0}set gmin=1e-10\n"] {set gmin=1e-10} \
    "ss's deck with .options scale=0.5"                       $c_ss deck $r5ss {(?n)^\.temp 100$} ".temp 100\n.options scale=0.5" {scale} \
    "ss's deck with .param mc_mm_switch=1 (the case)"         $c_ss deck $r5ss {(?n)^\.temp 100$} ".temp 100\n.param mc_mm_switch=1" {mc_mm_switch=1} \
    "ss's deck with .PARAM MC_PR_SWITCH = 1"                  $c_ss deck $r5ss {(?n)^\.temp 100$} ".temp 100\n.PARAM MC_PR_SWITCH = 1" {MC_PR_SWITCH = 1} \
    "ss's deck with mismatch_factor=2 beside another parameter" $c_ss deck $r5ss {(?n)^\.temp 100$} ".temp 100\n.param kx=1 mismatch_factor=2" {mismatch_factor=2} \
    "ss's deck with corner_factor=0"                          $c_ss deck $r5ss {(?n)^\.temp 100$} ".temp 100\n.param corner_factor=0" {corner_factor=0} \
    "ss's deck with alterparam mc_mm_switch=1"                $c_ss deck $r5ss =map [list $ctl0 "${ctl0}alterparam mc_mm_switch=1\nreset\n"] {alterparam mc_mm_switch=1} \
    "ss's netlist with .param process_mc_factor=2"            $c_ss dut  $r5dut {(?n)^(\.subckt ring5 .*)$} "\\1\n.param process_mc_factor=2" {process_mc_factor=2} \
    "ss's deck with a second .LIB line (section ff)"          $c_ss deck $r5ss {(?n)^(\.lib (\S+) ss)$} "\\1\n.LIB \\2 ff" {.LIB * ff} \
    "ss's deck with an .include of the kit's ff parameters"   $c_ss deck $r5ss {(?n)^(\.lib (\S+)/sky130\.lib\.spice ss)$} "\\1\n.include \\2/continuous/parameters_fet_ff.spice" {parameters_fet_ff} \
    "mc1's deck with .param mc_mm_switch=0 (mismatch off)"    $c_mc deck $r5mc {(?n)^\.temp 27$} ".temp 27\n.param mc_mm_switch=0" {mc_mm_switch=0} \
    "ss's deck read at a section the kit lacks (nokit)"       [dict replace $c_ss section nokit] deck $r5ss ^ {} {nokit} \
] {
    set t [doctor $orig $re $sub]
    set applied [expr {$re eq "^" || $t ne $orig}]
    set p [expr {$which eq "deck" ? [applied_problems $t $r5dut $c] : [applied_problems $r5ss $t $c]}]
    set hit [lsearch -inline -nocase -glob $p *$mark*]
    check "conditions applied: $name is caught, naming the line" {$applied && $hit ne ""} \
        [expr {!$applied ? "the doctoring pattern did not apply" : [llength $p] ? "no problem names '$mark': $p" : "not caught"}]
    if {$hit ne ""} { puts "  ($hit)" }
}
foreach {name orig sub} [list \
    "ss's deck with option temp=100 in its control script" $r5ss [list $ctl0 "${ctl0}option temp=100\n"] \
    "ss's deck with set temp = 100.0"                      $r5ss [list $ctl0 "${ctl0}set temp = 100.0\n"] \
    "ss's deck with .temp 1e2 and .option temp=100"        $r5ss [list "\n.temp 100\n" "\n.temp 1e2\n.option temp=100\n"] \
    "ss's deck with a .param of its own named like no kit parameter (mc_switch=1)" $r5ss [list "\n.temp 100\n" "\n.temp 100\n.param mc_switch=1\n"] \
] {
    set t [string map $sub $orig]
    set p [applied_problems $t $r5dut $c_ss]
    check "conditions applied: $name passes (100 C, written another way)" {$t ne $orig && ![llength $p]} [expr {$t eq $orig ? "the pattern did not apply" : $p}]
}

# ---- 2d. the rules of applied_problems against ngspice itself: issue 30's known-answer decks
# (tests/fixtures/c-applied-conditions). tc1.sp (no kit: .temp 100, `option temp=27` in its control
# script, a 1 kOhm resistor of tc1 0.01 across 1 V: 0.5780 mA at 100 C, 1.000 mA at 27 C) and
# variants of it, each run by ngspice (-b -n) and read by the reader at a condition of 100 C (VDD
# 1 V, no ports: the deck's source is the 1 V); the deck has no .lib line, so that one problem is
# left out here. A variant that ngspice runs at another temperature must be flagged, naming its
# line; one written another way that ngspice runs at 100 C must pass; a run that prints no
# current fails. mmswitch.sp (the kit, section tt; KIT replaced, one thread): with its
# `.param mc_mm_switch=1` ngspice prints 20 different vth values and the reader names the line;
# with that line removed, one value 20 times and no kit-parameter problem.
set kadir [file join $dir known_answers]
file mkdir $kadir
set fixdir [file join $root tests fixtures c-applied-conditions]
set tc1 [sim::slurp [file join $fixdir tc1.sp]]
set i100 [expr {1.0 / (1000 * (1 + 0.01 * 73))}]
set c100 [dict create section tt vdd 1 temp 100]
# the values ngspice prints for a vector (regexp pattern) running deck: none where it did not run
proc ngspice_values {deck pattern} {
    catch {exec ngspice -b -n $deck 2>@1} out
    return [lmap {- v} [regexp -all -inline -line "^$pattern\\s*=\\s*(\\S+)" $out] {set v}]
}
set n 0
foreach {name sub runs100 mark} [list \
    "the case as given"                       {}                                                 0 {option temp=27} \
    "options temp = 27"                       [list "option temp=27" "options temp = 27"]        0 {options temp = 27} \
    "set temp=27"                             [list "option temp=27" "set temp=27"]              0 {set temp=27} \
    ".temp 100 27"                            [list "option temp=27\n" "" ".temp 100" ".temp 100 27"] 0 {.temp 100 27} \
    "a second .temp line, 27"                 [list "option temp=27\n" "" ".temp 100" ".temp 100\n.temp 27"] 0 {.temp 27} \
    "the resistor at temp=27"                 [list "option temp=27\n" "" "tc1=0.01" "tc1=0.01 temp=27"] 0 {temp=27} \
    "the resistor at dtemp=-73"               [list "option temp=27\n" "" "tc1=0.01" "tc1=0.01 dtemp=-73"] 0 {dtemp=-73} \
    "option tnom=100"                         [list "option temp=27" "option tnom=100"]          0 {tnom=100} \
    "the control script's option removed"     [list "option temp=27\n" ""]                       1 {} \
    "option temp=100"                         [list "option temp=27" "option temp=100"]          1 {} \
    "set temp = 100"                          [list "option temp=27" "set temp = 100"]           1 {} \
    ".temp 1e2, no option"                    [list "option temp=27\n" "" ".temp 100" ".temp 1e2"] 1 {} \
] {
    set t [string map $sub $tc1]
    set deck [file join $kadir tc1_[incr n].sp]
    set f [open $deck w]; puts -nonewline $f $t; close $f
    set iv [ngspice_values $deck {-i\(v1\)}]
    if {[llength $iv] != 1 || ![string is double -strict [lindex $iv 0]]} {
        check "known answer tc1 ($name): ngspice prints the current" 0 "no current read: $iv"
        continue
    }
    set at100 [expr {abs([lindex $iv 0] - $i100) < 1e-7}]
    set p [lsearch -all -inline -not -glob [applied_problems $t "" $c100 0] {0 .lib lines*}]
    set hit [expr {$mark eq "" ? "" : [lsearch -inline -glob $p "*$mark*"]}]
    check "known answer tc1 ($name): ngspice runs it [expr {$runs100 ? "at 100 C" : "at another temperature"}] ([lindex $iv 0] A), the reader [expr {$runs100 ? "passes it" : "names '$mark'"}]" \
        {($t ne $tc1 || $sub eq "") && $at100 == $runs100 && ($runs100 ? ![llength $p] : $hit ne "")} \
        [expr {$t eq $tc1 && $sub ne "" ? "the variant's pattern did not apply" : "ngspice [lindex $iv 0] A (at 100 C $i100 A), reader: $p"}]
}
set mm [string map [list KIT [sim::kit] "\n.control\n" "\n.control\nset num_threads=1\n"] [sim::slurp [file join $fixdir mmswitch.sp]]]
foreach {name t flagged} [list "as given" $mm 1 "without its .param mc_mm_switch=1" [string map [list ".param mc_mm_switch=1\n" ""] $mm] 0] {
    set deck [file join $kadir mmswitch_$flagged.sp]
    set f [open $deck w]; puts -nonewline $f $t; close $f
    set vth [ngspice_values $deck {@m\.xm\d+\.msky130_fd_pr__nfet_01v8\[vth\]}]
    set distinct [llength [lsort -unique -real [lmap v $vth {expr {[string is double -strict $v] ? $v : [continue]}}]]]
    set p [lsearch -all -inline -glob [applied_problems $t "" [spec::condition_of tt] 0] "*the kit's*"]
    check "known answer mmswitch ($name): ngspice prints 20 vth values, [expr {$flagged ? "20 different" : "one value"}]; the reader [expr {$flagged ? "names the line" : "finds no kit parameter set"}]" \
        {[llength $vth] == 20 && $distinct == ($flagged ? 20 : 1) && ($flagged ? [string match "*.param mc_mm_switch=1*" $p] : ![llength $p])} \
        "[llength $vth] values, $distinct different; reader: $p"
}

# ---- 3. documents print spec/'s limits; the handout's points are the grader's
source [file join $root labs lab1-ring config.tcl]
foreach {doc want_points} [list [file join $root labs lab1-ring README.md] 1 [file join $root cells ring5 README.md] 0] {
    set seen {}
    foreach line [split [sim::slurp $doc] \n] {
        if {![regexp {^\|\s*(G\d+)\s*\|([^|]*)\|\s*([<>]=\s*[0-9.]+\s*\S+)\s*\|\s*([^|]*)\|} $line -> id what lim rest]} continue
        set want "[spec::field $id cmp] [spec::field $id limit] [spec::field $id unit]"
        check "[file tail [file dirname $doc]]/[file tail $doc]: $id limit '$lim' is spec/'s" {[regsub -all {\s+} $lim " "] eq $want} "spec says '$want'"
        if {$want_points} {
            set p [string trim $rest]
            check "handout: $id points $p are the grader's" {[dict exists $config points $id] && [dict get $config points $id] == $p} \
                "grader: [expr {[dict exists $config points $id] ? [dict get $config points $id] : "not graded"}]"
        }
        lappend seen $id
    }
    if {$want_points} {
        check "handout lists every graded row" {[lsort $seen] eq [lsort [dict keys [dict get $config points]]]} $seen
    } else {
        check "datasheet lists every binding ring5 row" \
            {[lsort -unique $seen] eq [lsort [lmap id [dict keys $spec::rows] {expr {[spec::field $id block] eq "ring5" && [spec::field $id kind] eq "binding" && [spec::field $id cmp] ne "range" ? $id : [continue]}}]]} $seen
    }
}

# the core's datasheet: its rows table (| id | what | brief | limit | worst |) prints spec/'s
# brief figure and limit for every binding core row
set seen {}
foreach line [split [sim::slurp [file join $root cells core README.md]] \n] {
    if {![regexp {^\|\s*([RC]\d+)\s*\|[^|]*\|([^|]*)\|\s*([<>]=\s*[0-9.]+\s*[^ |(]+)[^|]*\|} $line -> id brief lim]} continue
    set want "[spec::field $id cmp] [spec::field $id limit] [spec::field $id unit]"
    check "core/README.md: $id limit '$lim' is spec/'s" {[regsub -all {\s+} [string trim $lim] " "] eq $want} "spec says '$want'"
    set b [spec::field $id brief]
    check "core/README.md: $id brief figure is spec/'s brief" {[string first [lindex [regexp -inline {[0-9.]+} [string trim $brief]] 0] $b] >= 0 || [string match "(*" $b]} "'[string trim $brief]' vs '$b'"
    lappend seen $id
}
check "core datasheet lists every binding core row" \
    {[lsort -unique $seen] eq [lsort [lmap id [dict keys $spec::rows] {expr {[spec::field $id block] eq "core" && [spec::field $id kind] eq "binding" ? $id : [continue]}}]]} $seen

# ---- 4. the core decks: rendered by cells/core/bench/core.tcl, read back against spec/ -----
# corner decks (<cond>-max: maximum tuning with the XSPICE counter, one analysis; <cond>: tuning
# curve, bias search, final run) for the schematic corners, the mismatch session (one deck, a
# pass per seed of group mc) and start-up decks of two states, all read back as text (never run).
set coredir [file join $root build test_conditions core]
file delete -force $coredir
file mkdir $coredir
set coresch [file join $root cells core core.spice]
# the corners: the schematic simulation conditions without a seed (R1's conditions)
set corners [lmap n [spec::sims] {
    set c [spec::condition_of $n]
    expr {[dict get $c netlist] eq "schematic" && ![dict exists $c seed] ? $n : [continue]} }]
check "the core corners ($corners) are R1's schematic conditions" {$corners eq [lmap k [spec::keys R1 schematic] {spec::base $k}]} \
    "R1: [spec::keys R1 schematic]"
set cdecks [corebench::corner_decks [dict create schematic $coresch] $coredir $corners]
set mcconds [dict get [spec::condition_of mc] group]
set mcseeds [lmap c $mcconds {dict get [spec::condition_of $c] seed}]
# one session runs every seed at the first member's section, VDD and temperature
set differ [lmap c $mcconds {
    expr {[dict remove [spec::condition_of $c] seed] eq [dict remove [spec::condition_of [lindex $mcconds 0]] seed] ? [continue] : $c}}]
check "group mc's members ($mcconds) differ in their seed only" {![llength $differ]} "differ: $differ"
set ibias 2.3e-6
set mdecks [corebench::fixed_decks $coresch $coredir mc [lindex $mcconds 0] $ibias $mcseeds]
set sustates {random1 reverse mode108_o90}
set sdecks [corebench::startup_decks $coresch $coredir $ibias $sustates]
check "corner_decks gives <cond>-max and <cond> for each corner" \
    {[dict keys $cdecks] eq [concat {*}[lmap c $corners {list $c-max $c}]]} [dict keys $cdecks]
check "fixed_decks gives the one session deck mc" {[dict keys $mdecks] eq {mc}} [dict keys $mdecks]
check "startup_decks gives the states asked for ($sustates)" {[dict keys $sdecks] eq $sustates} [dict keys $sdecks]

# The target and tolerance of the bias search (corebench's) are spec/'s: every "<n> MHz" in row
# R4's text and mode f433's is the target, and f433's "within <x> %" is the tolerance.
set spectext "[spec::field R4 brief] | [spec::field R4 cond] | [spec::field R4 what] | [dict get $spec::modes f433]"
set mhz [lmap {- x} [regexp -all -inline {([0-9.]+) MHz} $spectext] {set x}]
check "R4 / f433 name the target frequency ($mhz MHz), each = corebench's target $corebench::target Hz" \
    {[llength $mhz] >= 2 && [llength [lmap x $mhz {expr {abs($x * 1e6 - $corebench::target) < 1e-3 ? [continue] : $x}}]] == 0} $spectext
set within [lmap {- x} [regexp -all -inline {within ([0-9.]+) %} [dict get $spec::modes f433]] {set x}]
check "f433 names the search tolerance ($within %) = corebench's tol $corebench::tol" \
    {[llength $within] == 1 && abs([lindex $within 0] / 100.0 - $corebench::tol) < 1e-12} [dict get $spec::modes f433]

# ---- readers: each takes the text of a deck (and of its dut.spice) and returns its problems
# The analyses of a deck (control commands or dot cards): list of names, in order.
proc analyses {text} {
    return [lmap {- a} [regexp -all -inline -line -nocase {^\s*\.?(tran|op|dc|ac|noise|tf|pz|sens|disto|pss|sp)\M} $text] {string tolower $a}]
}
# What every core deck must hold for condition cname (section, VDD, temperature, thresholds).
proc core_common {text cname} {
    set c [spec::condition_of $cname]
    set vdd [dict get $c vdd]
    set bad {}
    set libs [regexp -all -inline -line {^\.lib\s+(\S+)\s+(\S+)\s*$} $text]
    if {[llength $libs] != 3} {
        lappend bad "[expr {[llength $libs] / 3}] .lib lines, 1 wanted"
    } else {
        lassign $libs - lib sec
        if {$lib ne [file join [sim::kit] libs.tech combined sky130.lib.spice]} { lappend bad "models $lib" }
        if {$sec ne [dict get $c section]} { lappend bad "section $sec, spec says [dict get $c section]" }
    }
    set incs [lmap {- f} [regexp -all -inline -line -nocase {^\s*\.inc(?:lude)?\s+(\S+)} $text] {set f}]
    if {$incs ne {dut.spice}} { lappend bad "includes [expr {[llength $incs] ? $incs : "nothing"}], dut.spice alone wanted" }
    set vs [regexp -all -inline -line {^\.param\s+vsup=(\S+)\s*$} $text]
    if {[llength $vs] != 2 || [lindex $vs 1] != $vdd} { lappend bad "VDD [lmap {- v} $vs {set v}], spec says $vdd" }
    # every meas threshold (when v(x)=.., trig/targ .. val=..) is VDD/2; avg needs none
    set nth 0; set noff 0
    foreach line [lsearch -all -inline -regexp [split $text \n] {^\s*meas\s}] {
        set th {}
        if {[regexp {\swhen\s} $line]} {
            if {![regexp {\swhen\s+v\([^)]+\)=(\S+)} $line -> v]} { lappend bad "meas without a threshold: $line"; continue }
            lappend th $v
        } elseif {[regexp {\strig\s} $line]} {
            if {![regexp {\strig\s+v\([^)]+\)\s+val=(\S+).*\starg\s+v\([^)]+\)\s+val=(\S+)} $line -> a b]} {
                lappend bad "meas trig/targ without thresholds: $line"; continue
            }
            lappend th $a $b
        } elseif {![regexp {^\s*meas\s+tran\s+\S+\s+avg\s} $line]} {
            lappend bad "a meas the reader does not know: $line"; continue
        }
        foreach v $th {
            incr nth
            if {![string is double -strict $v] || abs($v - $vdd / 2.0) > 1e-9} {
                if {[incr noff] == 1} { lappend bad "threshold $v is not VDD/2 = [expr {$vdd / 2.0}] in: $line" }
            }
        }
    }
    if {$noff > 1} { lappend bad "and [expr {$noff - 1}] more thresholds off VDD/2" }
    if {$nth < 3} { lappend bad "only $nth meas thresholds found" }
    if {[regexp -line -nocase {^\s*\.options?\s.*\mseed\s*=} $text]} { lappend bad "an .option seed line" }
    return $bad
}
proc no_counter {text} {
    return [expr {[regexp -nocase {d_cosim|adc_bridge} $text] ? [list "an XSPICE counter (d_cosim/adc_bridge) outside the -max deck"] : {}}]
}
proc no_mismatch {text} {
    set bad {}
    if {[regexp -line {^\s*setseed\M} $text]} { lappend bad "a setseed line" }
    if {[regexp -line {^\s*mc_source\M} $text]} { lappend bad "an mc_source line" }
    return $bad
}
# <cond>-max: the counter on p0 around VDD/2, one analysis (one tran, no op).
proc core_max_problems {text cname} {
    set bad [concat [core_common $text $cname] [no_mismatch $text]]
    set vdd [dict get [spec::condition_of $cname] vdd]
    set an [analyses $text]
    if {$an ne {tran}} { lappend bad "analyses {$an}: exactly one tran wanted (a d_cosim model runs once a session)" }
    set cos [regexp -all -inline -line {^\.model\s+(\S+)\s+d_cosim\(.*sim_args=\["([^"]+)"\]} $text]
    if {[llength $cos] != 3 || [lindex $cos 2] ne "edgecount.vvp"} {
        lappend bad "d_cosim models: [expr {[llength $cos] ? [lmap {- m f} $cos {list $m $f}] : "none"}], one on edgecount.vvp wanted"
    }
    if {![regexp -line {^\.model\s+(\S+)\s+adc_bridge\(.*\min_low=(\S+)\s+in_high=(\S+)} $text -> adc lo hi]} {
        lappend bad "no adc_bridge model"
    } else {
        if {!($lo < $vdd / 2.0 && $hi > $vdd / 2.0 && $hi - $lo <= 0.001)} {
            lappend bad "adc_bridge band $lo..$hi V is not a narrow band around VDD/2 = [expr {$vdd / 2.0}]"
        }
        if {![regexp -line "^A\\S+\\s+\\\[p0\\\]\\s+\\\[\\S+\\\]\\s+$adc\\s*\$" $text]} { lappend bad "the adc_bridge is not on p0" }
    }
    return $bad
}
# <cond>: no counter, no mismatch, the bias search for corebench's target within its tolerance.
proc core_corner_problems {text cname} {
    set bad [concat [core_common $text $cname] [no_counter $text] [no_mismatch $text]]
    if {"tran" ni [analyses $text]} { lappend bad "no tran" }
    set tg [regexp -all -inline -line {^\s*let\s+tgt\s*=\s*(\S+)\s*$} $text]
    if {[llength $tg] != 2 || [catch {sim::seconds [lindex $tg 1]} t] || abs($t - $corebench::target) > 1e-3} {
        lappend bad "search target [lmap {- x} $tg {set x}], corebench's is $corebench::target"
    }
    set tl [regexp -all -inline -line {^\s*if\s+abs\(g\)\s*<=\s*(\S+)\s*\*\s*tgt\s*$} $text]
    if {[llength $tl] != 2 || ![string is double -strict [lindex $tl 1]] || abs([lindex $tl 1] - $corebench::tol) > 1e-12} {
        lappend bad "search tolerance [lmap {- x} $tl {set x}], corebench's is $corebench::tol"
    }
    return $bad
}
# the mismatch session: tt_mm, setseed N + mc_source for exactly the seeds in order, each with
# its own run, and no .option seed (it would fix one draw for every pass).
proc core_mc_problems {text cname seeds} {
    set bad [concat [core_common $text $cname] [no_counter $text]]
    set lines [lmap l [split $text \n] {string trim $l}]
    set got {}
    foreach i [lsearch -all -regexp $lines {^setseed\M}] {
        if {![regexp {^setseed\s+(\d+)$} [lindex $lines $i] -> s]} { lappend bad "setseed line '[lindex $lines $i]'"; continue }
        lappend got $s
        if {[lindex $lines [expr {$i + 1}]] ne "mc_source"} { lappend bad "setseed $s is not followed by mc_source" }
    }
    if {$got ne $seeds} { lappend bad "seeds [expr {[llength $got] ? $got : "none"}], group mc's are $seeds" }
    set nmc [llength [lsearch -all -exact $lines mc_source]]
    if {$nmc != [llength $seeds]} { lappend bad "$nmc mc_source lines for [llength $seeds] seeds" }
    # a run (tran) after each setseed, before the next
    set pending ""
    foreach l $lines {
        if {[regexp {^setseed\s+(\S+)} $l -> s]} {
            if {$pending ne ""} { lappend bad "seed $pending has no tran before the next setseed" }
            set pending $s
        } elseif {[regexp {^tran\s} $l]} { set pending "" }
    }
    if {$pending ne ""} { lappend bad "seed $pending has no tran" }
    return $bad
}
# a start-up state at condition cname (tt, pex-tt): no counter, no mismatch, tran stop = (R5's
# limit + 4) periods at the target, .ic on 60 distinct nodes within 0..VDD: p0..p19 and 40 internal
# nodes of the core, every one a node that exists in the deck and its dut.spice (read from the
# netlist by deck_nodes: a missing node fails); a wrong inter-ring mode's state (named
# mode<d>_o<o> on the deck's first line, issue 22) on p0..p19 alone, each 0 or VDD. On the schematic the 40 are every internal node of
# the core (each stage's sp and sn, xc.xr<r>.xs<s>.sp/sn through XC core -> XR<r> ring5 -> XS<s>
# stage); on the extracted netlist 40 distinct internal nodes of its flat core.
proc core_su_problems {text cname duttext} {
    set bad [concat [core_common $text $cname] [no_counter $text] [no_mismatch $text]]
    set vdd [dict get [spec::condition_of $cname] vdd]
    set kind [dict get [spec::condition_of $cname] netlist]
    set trs [regexp -all -inline -line {^\s*tran\s+(\S+)\s+(\S+)\s*$} $text]
    set want [expr {([spec::field R5 limit] + 4) / $corebench::target}]
    if {[llength $trs] != 3 || [catch {sim::seconds [lindex $trs 2]} stop] || abs($stop - $want) > 1e-3 * $want} {
        lappend bad "tran [lmap {- a b} $trs {list $a $b}]: stop must be (R5 [spec::field R5 limit] + 4) / [format %g $corebench::target] Hz = [format %.4g $want] s"
    }
    set ic [ic_of $text]
    if {[dict exists $ic ""]} { lappend bad ".ic sets [dict get $ic ""] twice" }
    set ic [dict remove $ic ""]
    set phases {}
    for {set k 0} {$k < 20} {incr k} { lappend phases p$k }
    set miss [lmap n $phases {expr {[dict exists $ic $n] ? [continue] : $n}}]
    if {[llength $miss]} { lappend bad ".ic misses phases $miss" }
    set inner [lmap n [dict keys $ic] {expr {$n in $phases ? [continue] : [string tolower $n]}}]
    set mode [regexp {^\* core bench: start-up from state mode\d+_o\d+,} $text]
    if {$mode} {
        if {[llength $inner]} { lappend bad ".ic sets [llength $inner] internal nodes in a wrong-mode state, none wanted (the phases only)" }
        set odd [lmap n $phases {expr {[dict exists $ic $n] && [dict get $ic $n] != 0 && [dict get $ic $n] != $vdd ? "$n=[dict get $ic $n]" : [continue]}}]
        if {[llength $odd]} { lappend bad "a wrong-mode state's phases are 0 or $vdd, not $odd" }
    } elseif {[llength $inner] != 40} { lappend bad ".ic sets [llength $inner] internal nodes, 40 wanted (each stage's sp and sn)" }
    dict for {n v} $ic {
        if {![string is double -strict $v] || $v < 0 || $v > $vdd} { lappend bad ".ic v($n)=$v outside 0..$vdd" }
    }
    # every .ic node exists (read from the deck and the netlist)
    set known [deck_nodes $text $duttext]
    set none [lmap n [dict keys $ic] {expr {[string tolower $n] in $known ? [continue] : $n}}]
    if {[llength $none]} { lappend bad ".ic names nodes that do not exist in the deck and dut.spice: [lrange $none 0 4][expr {[llength $none] > 5 ? " ..." : ""}]" }
    set core [lsort [lmap n $known {expr {[string match xc.* $n] ? $n : [continue]}}]]
    if {$kind eq "schematic" && !$mode && [lsort $inner] ne $core} {
        lappend bad "the internal .ic nodes are not the schematic core's internal nodes ([llength $core]: [lrange $core 0 3] ...)"
    }
    # R5 needs limit + 4 periods of falling crossings on every phase, twice over: a state may run
    # faster than the locked mode before it locks (issue 22)
    set need [expr {2 * int(ceil([spec::field R5 limit] + 4))}]
    for {set k 0} {$k < 20} {incr k} {
        set n [llength [regexp -all -inline -line "^meas tran \\S+ when v\\(p$k\\)=\\S+ fall=\\d+\\s*\$" $text]]
        if {$n < $need} { lappend bad "p$k: $n falling crossings measured, R5 needs 2 x [expr {$need / 2}] = $need"; break }
    }
    return $bad
}
# The .ic settings of a deck in order: dict node -> value (a node set twice: key "" names it).
proc ic_of {text} {
    set ic {}
    foreach {- l} [regexp -all -inline -line {^\.ic\s+(.*)$} $text] {
        foreach {- n v} [regexp -all -inline {v\(([^)]+)\)=(\S+)} $l] {
            if {[dict exists $ic $n]} { dict lappend ic "" $n }
            dict set ic $n $v
        }
    }
    return $ic
}
# Every node a deck can name (lower case): the nodes of its own element lines, and for each
# instance of a subckt the deck or its dut.spice defines, that subckt's internal nodes (not its
# ports) as <instance>.<node>, recursively. Node tokens: R C L V I: 2; M S: 4; X: those before
# the subckt or model name (the last token before the first name=value); A (XSPICE) lines and
# dot cards are skipped. Continuation lines (+) are joined.
proc deck_nodes {text duttext} {
    set defs {}; set top {}; set name ""
    foreach l [joined "$duttext\n$text"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $l -> n ports]} {
            set name [string tolower $n]
            dict set defs $name [dict create ports [string tolower [regexp -all -inline {\S+} $ports]] lines {}]
            continue
        }
        if {[regexp -nocase {^\s*\.ends\M} $l]} { set name ""; continue }
        if {[regexp {^\s*[.*]} $l] || [string trim $l] eq ""} continue
        if {$name ne ""} { dict with defs $name { lappend lines $l } } else { lappend top $l }
    }
    return [lsort -unique [inst_nodes $top {} $defs "" 0]]
}
proc inst_nodes {lines ports defs prefix depth} {
    if {$depth > 8} { return {} }
    set out {}
    foreach l $lines {
        set t [string tolower [regexp -all -inline {\S+} $l]]
        set e [string index [lindex $t 0] 0]
        set nodes {}; set sub ""
        switch -- $e {
            r - c - l - v - i { set nodes [lrange $t 1 2] }
            m - s { set nodes [lrange $t 1 4] }
            x { lassign [inst_head $t] nodes sub }
            default continue
        }
        foreach n $nodes { if {$n ni $ports} { lappend out $prefix$n } }
        if {$sub ne "" && [dict exists $defs $sub]} {
            lappend out {*}[inst_nodes [dict get $defs $sub lines] [dict get $defs $sub ports] $defs "$prefix[lindex $t 0]." [expr {$depth + 1}]]
        }
    }
    return $out
}
# The subckts of a netlist text: dict name (lower case) -> body (the lines between .subckt and .ends).
proc subckts {text} {
    set d {}; set name ""
    foreach l [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $l -> n]} { set name [string tolower $n]; dict set d $name ""; continue }
        if {[regexp -nocase {^\s*\.ends\M} $l]} { set name ""; continue }
        if {$name ne ""} { dict append d $name "$l\n" }
    }
    return $d
}
# dut.spice: the netlist expanded (no .include), subckts stage, ring5 and core defined once
# each, the core's body that of cells/core/core.spice.
proc core_dut_problems {duttext} {
    set bad {}
    if {[regexp -line -nocase {^\s*\.inc(lude)?\s} $duttext]} { lappend bad "an .include line" }
    set subs [lsort [lmap {- n} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $duttext] {string tolower $n}]]
    if {$subs ne {core ring5 stage}} { lappend bad "subckts {$subs}, {core ring5 stage} each once wanted" }
    set ends [regexp -all -line -nocase {^\s*\.ends\M} $duttext]
    if {$ends != [llength $subs]} { lappend bad "[llength $subs] .subckt, $ends .ends" }
    set want [subckts [sim::slurp $::coresch]]
    set got [subckts $duttext]
    if {![dict exists $want core] || ![dict exists $got core] || [dict get $got core] ne [dict get $want core]} {
        lappend bad "the core subckt is not cells/core/core.spice's"
    }
    return $bad
}
proc deck_and_dut {deck} {
    return [list [sim::slurp $deck] [sim::slurp [file join [file dirname $deck] dut.spice]]]
}

# ---- 4a. every core deck
foreach c $corners {
    set c_ [spec::condition_of $c]
    set what "[dict get $c_ section], [dict get $c_ vdd] V, [dict get $c_ temp] C"
    lassign [deck_and_dut [dict get $cdecks $c-max]] t d
    set p [concat [core_max_problems $t $c] [core_dut_problems $d] [applied_problems $t $d $c_]]
    if {![file exists [file join [file dirname [dict get $cdecks $c-max]] edgecount.vvp]]} { lappend p "no edgecount.vvp beside the deck" }
    check "core deck $c-max: spec/'s $c ($what), the counter on p0 at VDD/2, one analysis (tran)" {![llength $p]} $p
    lassign [deck_and_dut [dict get $cdecks $c]] t d
    set p [concat [core_corner_problems $t $c] [core_dut_problems $d] [applied_problems $t $d $c_]]
    check "core deck $c: spec/'s $c ($what), no counter, no seed, search for [format %g $corebench::target] Hz within $corebench::tol" {![llength $p]} $p
}
lassign [deck_and_dut [dict get $mdecks mc]] t d
set p [concat [core_mc_problems $t [lindex $mcconds 0] $mcseeds] [core_dut_problems $d] [applied_problems $t $d [spec::condition_of [lindex $mcconds 0]]]]
check "core deck mc: [dict get [spec::condition_of [lindex $mcconds 0]] section], setseed + mc_source for seeds $mcseeds in order, no .option seed" {![llength $p]} $p
# the report condition mc50 (make mc: cells/core/bench/mc.tcl; the benches render no deck of it,
# its own command does, in make mc and again in the datasheet): its seeds run in sessions like
# group mc's, at its mismatch condition, rendered here as one session
set rc [spec::condition_of mc50]
set rseeds [lmap s [lsearch -all [lrepeat 50 x] x] {expr {$s + 1}}]
check "mc50: a report condition (make [dict get $rc report]) of seeds 1..50 at mismatch [dict get $rc mismatch], bias [dict get $rc bias]; no section" \
    {[dict get $rc seeds] eq "1..50" && [dict exists [spec::condition_of [dict get $rc mismatch]] seed] && ![dict exists $rc section] && "mc50" ni [spec::sims] && ![dict exists $decks mc50] && ![dict exists $decks mc50-max]} $rc
set rdecks [corebench::fixed_decks $coresch $coredir mc50 [dict get $rc mismatch] $ibias $rseeds]
lassign [deck_and_dut [dict get $rdecks mc50]] t d
set p [concat [core_mc_problems $t [dict get $rc mismatch] $rseeds] [core_dut_problems $d] [applied_problems $t $d [spec::condition_of [dict get $rc mismatch]]]]
check "make mc's session for mc50: [dict get [spec::condition_of [dict get $rc mismatch]] section], setseed + mc_source for seeds 1..50 in order, no .option seed" {![llength $p]} $p
foreach s $sustates {
    lassign [deck_and_dut [dict get $sdecks $s]] t d
    set p [concat [core_su_problems $t tt $d] [core_dut_problems $d] [applied_problems $t $d [spec::condition_of tt]]]
    check "core start-up deck $s: tt, tran to (R5 + 4) periods at 433 MHz, .ic on [expr {[string match mode* $s] ? {the 20 phases} : {all 60 nodes}}]" {![llength $p]} $p
}

# ---- 4b. doctored core decks (in memory) are caught by the same readers
set ttt [sim::slurp [dict get $cdecks tt]]
set ttmax [sim::slurp [dict get $cdecks tt-max]]
set mct [sim::slurp [dict get $mdecks mc]]
lassign [deck_and_dut [dict get $sdecks [lindex $sustates 0]]] sut sud
set smt [sim::slurp [dict get $sdecks mode108_o90]]
set cdut [sim::slurp [file join [file dirname [dict get $cdecks tt]] dut.spice]]
set counter [lindex [regexp -inline {\* XSPICE edge counter[^\n]*\n(?:[^\n]*\n){4}} $ttmax] 0]
doctored core [list \
    "tt's deck with section ss"          {core_corner_problems $t tt}   $ttt   {(?n)^(\.lib \S+) tt$}            {\1 ss} \
    "tt's deck with a VDD/2 threshold moved" {core_corner_problems $t tt} $ttt {(?n)(when v\(p7\))=0\.9 }      {\1=0.91 } \
    "tt's deck with a trig threshold moved"  {core_corner_problems $t tt} $ttt {(?n)(trig v\(p0\) val)=0\.9 }  {\1=0.8 } \
    "tt's deck read as ss (ss's VDD, temperature)" {core_corner_problems $t ss} $ttt {^} {} \
    "tt's deck with another search target"  {core_corner_problems $t tt} $ttt {(?n)^let tgt = \S+$}          {let tgt = 430e6} \
    "tt's deck with another search tolerance" {core_corner_problems $t tt} $ttt {(?n)^(\s*if abs\(g\) <=) \S+ } {\1 0.05 } \
    "tt's deck with a setseed"            {core_corner_problems $t tt}   $ttt   {(?n)^(stop after \d+)$}         "\\1\nsetseed 1" \
    "tt's deck with the XSPICE counter"   {core_corner_problems $t tt}   $ttt   {(?n)^\* \(no XSPICE counter in this deck\)$} $counter \
    "the mc deck with .option seed=1"     {core_mc_problems $t [lindex $mcconds 0] $mcseeds} $mct {(?n)^(\.temp 27)$} "\\1\n.option seed=1" \
    "the mc deck with seeds 2 and 3 swapped" {core_mc_problems $t [lindex $mcconds 0] $mcseeds} $mct =map [list "setseed 2\n" "setseed 3\n" "setseed 3\n" "setseed 2\n"] \
    "the mc deck with a seed's mc_source dropped" {core_mc_problems $t [lindex $mcconds 0] $mcseeds} $mct {(?n)^(setseed 4)\nmc_source$} {\1} \
    "the mc deck with section tt"         {core_mc_problems $t [lindex $mcconds 0] $mcseeds} $mct {(?n)^(\.lib \S+) tt_mm$} {\1 tt} \
    "tt-max with an op added"             {core_max_problems $t tt}      $ttmax {(?n)^(tran \S+ \S+)$}           "op\n\\1" \
    "tt-max with a second tran"           {core_max_problems $t tt}      $ttmax {(?n)^(tran \S+ \S+)$}           "\\1\n\\1" \
    "tt-max with the counter's band off VDD/2" {core_max_problems $t tt} $ttmax {in_low=\S+ in_high=\S+}        {in_low=0.7999 in_high=0.8001} \
    "tt-max without its counter"          {core_max_problems $t tt}      $ttmax {(?n)^\.model edgecnt d_cosim.*$} {* gone} \
    "tt-max with a threshold moved"       {core_max_problems $t tt}      $ttmax {(?n)(when v\(p0\))=0\.9 }        {\1=1.0 } \
    "a start-up deck ending at 40 ns"     {core_su_problems $t tt $sud}  $sut   {(?n)^(tran \S+) \S+$}           {\1 40n} \
    "a start-up deck with a node's .ic dropped" {core_su_problems $t tt $sud} $sut { v\(xc\.xr3\.xs4\.sn\)=\S+} {} \
    "a start-up deck with an .ic node of no stage" {core_su_problems $t tt $sud} $sut {v\(xc\.xr3\.xs4\.sn\)} {v(xc.xr3.xs5.sn)} \
    "a start-up deck with .ic above VDD"  {core_su_problems $t tt $sud}  $sut   {v\(p0\)=\S+}                    {v(p0)=2.5} \
    "a start-up deck with a mismatch seed" {core_su_problems $t tt $sud} $sut   {(?n)^(\.temp 27)$}              "\\1\n.option seed=3" \
    "a start-up deck whose dut.spice has no XS0 in ring5 (the .ic names do not resolve)" {core_su_problems $sut tt $t} $sud {(?n)^XS0 } {XT0 } \
    "a start-up deck measuring 30 falling crossings of p7" {core_su_problems $t tt $sud} $sut {meas tran su_cf7_31 .*?(?=meas tran su_cf8_1 )} {} \
    "the wrong-mode deck with an internal node set" {core_su_problems $t tt $sud} $smt {(?n)^(\.ic v\(p0\)=\S+)} {\1 v(xc.xr0.xs0.sp)=1.8} \
    "the wrong-mode deck with p3 at VDD/2"  {core_su_problems $t tt $sud} $smt {v\(p3\)=\S+}                  {v(p3)=0.9} \
    "the wrong-mode deck renamed all-high (60 nodes wanted)" {core_su_problems $t tt $sud} $smt {start-up from state mode108_o90,} {start-up from state all-high,} \
    "a dut.spice with an .include line"   {core_dut_problems $t}         $cdut  {(?n)^(\.subckt core )}          ".include ../ring5/ring5.spice\n\\1" \
    "a dut.spice without stage"           {core_dut_problems $t}         $cdut  {(?w)^\.subckt stage .*?^\.ends stage$} {} \
    "a dut.spice with a resized coupler"  {core_dut_problems $t}         $cdut  {(XCU0 \S+ \S+ \S+ \S+ \S+ L=0.35) W=0.84} {\1 W=0.42} \
] 
check "the pristine tt deck passes the reader the doctored ones fail" {![llength [core_corner_problems $ttt tt]]} [core_corner_problems $ttt tt]
# the supplies' reader on doctored core decks (ss: 1.62 V): the hold or an alter at a supply of
# its own, the hold to a value it cannot read, the core's pins on other sources, and a switch's
# control source that also reaches the core (then held as a supply, not exempt as a control)
set css [sim::slurp [dict get $cdecks ss]]
set cssmax [sim::slurp [dict get $cdecks ss-max]]
set vss [dict get [spec::condition_of ss] vdd]
doctored "core supplies" [list \
    "ss-max with the hold at 1.8 (alter vhn dc = 1.8)" {supply_problems $t $cdut $vss} $cssmax {(?n)^alter vhn dc = \S+$} {alter vhn dc = 1.8} \
    "ss's deck with an alter of Vdd to 1.8"            {supply_problems $t $cdut $vss} $css {(?n)^(alter vhn dc = vbn0)$} "\\1\nalter vdd dc = 1.8" \
    "ss's deck with Vbia (the mirror's supply) at 1.8" {supply_problems $t $cdut $vss} $css =map [list "Vbia vbia 0 'vsup'" "Vbia vbia 0 1.8"] \
    "ss's deck with the hold to an expression"         {supply_problems $t $cdut $vss} $css {(?n)^alter vhn dc = vbn0$} {alter vhn dc = vbn0*1.1} \
    "ss's deck with the core's vss on Vbia"            {supply_problems $t $cdut $vss} $css {(?n)^(XC .* vbn vbp vdd) 0 core$} {\1 vbia core} \
    "ss's deck with the core's vdd on the hold's control node" {supply_problems $t $cdut $vss} $css {(?n)^(XC .* vbn vbp) vdd 0 core$} {\1 hctl 0 core} \
]

# ---- 5. the extracted decks: the corners, the seeds and R5's states of the extracted kind
# (corebench::plan extracted, from spec/), rendered on a stand-in of the extracted netlist
# (tests/cases/core_pex_standin.tcl: ONE flat subckt core, the kit's FETs, R and C, labelled
# internal nodes xr<r>_xs<s>_sp/sn) and read back: section, VDD, temperature, thresholds; the
# search from the first guess it was given, no tuning curve; pex-mc's seeds by setseed +
# mc_source; dut.spice the extracted netlist itself (no .include, no schematic subckt); .ic on
# nodes that exist in it; KLU on the extracted decks only.
source [file join $root tests cases core_pex_standin.tcl]
set pexdir [file join $coredir extracted]
file mkdir $pexdir
set standin [file join $pexdir core_pex_standin.spice]
lassign [standin::write $standin] nx nr nc
check "the stand-in is one flat core: 120 FETs, ~2000 R, ~3000 C ($nx, $nr, $nc)" {$nx == 120 && $nr > 1500 && $nc > 2500} "$nx $nr $nc"
set pdut [dict create schematic $coresch extracted $standin]
set plan [corebench::plan extracted]
set pcorners [dict get $plan corners]
check "the extracted corners ($pcorners) are R1's extracted conditions" {$pcorners eq [lmap k [spec::keys R1 extracted] {spec::base $k}]} "R1: [spec::keys R1 extracted]"
# first guesses as measure passes them: the schematic twin's bias (made up here: 2.3 uA + 0.1 a corner)
set guess {}; set i 0
foreach c $pcorners { dict set guess $c [format %.4ge-6 [expr {2.3 + 0.1 * [incr i]}]] }
set pdecks [corebench::corner_decks $pdut $pexdir $pcorners 1 $guess]
set pmembers [dict get $plan members]
set pseeds [dict get $plan seeds]
check "the extracted seeds are group [dict get $plan group]'s (spec/): $pseeds" \
    {[dict get $plan group] eq [spec::base [lindex [spec::keys R2 extracted] 0]] && $pseeds eq [lmap c [dict get [spec::condition_of [dict get $plan group]] group] {dict get [spec::condition_of $c] seed}]} $plan
set pmdecks [corebench::fixed_decks $standin $pexdir [dict get $plan group] [lindex $pmembers 0] 2.9e-6 $pseeds]
set psu [lindex [dict get $plan startup] 0]
set psdecks [corebench::startup_decks $standin $pexdir 2.9e-6 $sustates $psu]
set stsu [lindex [dict get [corebench::plan schematic] startup] 0]
check "R5's first extracted condition ($psu) is R5's first extracted key" {$psu eq [lindex [spec::keys R5 extracted] 0]} [spec::keys R5 extracted]
# dut.spice of an extracted deck: the extracted netlist's own text, one flat subckt core with the
# schematic's ports, every X a kit FET, no .include, no subckt of the schematic
proc pex_dut_problems {duttext pexfile} {
    set bad {}
    if {[regexp -line -nocase {^\s*\.inc(lude)?\s} $duttext]} { lappend bad "an .include line" }
    if {$duttext ne [sim::expand $pexfile]} { lappend bad "not the extracted netlist's text" }
    set subs [lmap {- n} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $duttext] {string tolower $n}]
    if {$subs ne {core}} { lappend bad "subckts {$subs}: the one flat subckt core wanted" }
    set want [lindex [regexp -inline -line {^\.subckt core (.*)$} [sim::slurp $::coresch]] 1]
    set got [lindex [regexp -inline -line -nocase {^\.subckt core (.*)$} $duttext] 1]
    if {[string trim $got] ne [string trim $want]} { lappend bad "core's ports '$got', the schematic's are '$want'" }
    set xs [regexp -all -inline -line {^X\S*\s.*$} $duttext]
    set notkit [lmap l $xs {expr {[regexp {\ssky130_fd_pr__[np]fet_01v8\s} $l] ? [continue] : $l}}]
    if {[llength $notkit]} { lappend bad "X lines that are no kit FET: [lindex $notkit 0]" }
    if {[llength $xs] != 120} { lappend bad "[llength $xs] FETs, the schematic's 120 wanted" }
    return $bad
}
proc klu_problems {text want} {
    set has [regexp -line -nocase {^\.options\s+klu\s*$} $text]
    return [expr {$has == $want ? {} : [list [expr {$want ? "no .options klu (the extracted decks solve with KLU)" : "an .options klu in a schematic deck"}]]}]
}
foreach c $pcorners {
    set c_ [spec::condition_of $c]
    set what "[dict get $c_ section], [dict get $c_ vdd] V, [dict get $c_ temp] C"
    lassign [deck_and_dut [dict get $pdecks $c-max]] t d
    set p [concat [core_max_problems $t $c] [pex_dut_problems $d $standin] [klu_problems $t 1] [applied_problems $t $d $c_]]
    check "extracted deck $c-max: spec/'s $c ($what), the counter on p0, one analysis, dut the extracted netlist" {![llength $p]} $p
    lassign [deck_and_dut [dict get $pdecks $c]] t d
    set p [concat [core_corner_problems $t $c] [pex_dut_problems $d $standin] [klu_problems $t 1] [applied_problems $t $d $c_]]
    set ib [regexp -all -inline -line {^let ibv = (\S+)$} $t]
    if {[llength $ib] != 2 || [lindex $ib 1] ne [dict get $guess $c]} { lappend p "the search starts from [lmap {- x} $ib {set x}], the guess given is [dict get $guess $c]" }
    if {[regexp -line {^echo TUNE } $t]} { lappend p "a tuning curve (no sweep on extracted corners)" }
    check "extracted deck $c: spec/'s $c ($what), search from the guess [dict get $guess $c] A, no tuning curve" {![llength $p]} $p
}
lassign [deck_and_dut [dict get $pmdecks [dict get $plan group]]] t d
set p [concat [core_mc_problems $t [lindex $pmembers 0] $pseeds] [pex_dut_problems $d $standin] [klu_problems $t 1] [applied_problems $t $d [spec::condition_of [lindex $pmembers 0]]]]
check "extracted deck [dict get $plan group]: [dict get [spec::condition_of [lindex $pmembers 0]] section], setseed + mc_source for seeds $pseeds, dut the extracted netlist" {![llength $p]} $p
foreach s $sustates {
    lassign [deck_and_dut [dict get $psdecks $s]] t d
    set p [concat [core_su_problems $t $psu $d] [pex_dut_problems $d $standin] [klu_problems $t 1] [applied_problems $t $d [spec::condition_of $psu]]]
    check "extracted start-up deck $s at $psu: tran to (R5 + 4) periods, .ic on [expr {[string match mode* $s] ? {the 20 phases} : {60 nodes}}] that exist in the extracted netlist" {![llength $p]} $p
}
foreach {name deck} [list tt [dict get $cdecks tt] mc [dict get $mdecks mc] [lindex $sustates 0] [dict get $sdecks [lindex $sustates 0]]] {
    set p [klu_problems [sim::slurp $deck] 0]
    check "schematic deck $name: ngspice's default solver (no KLU)" {![llength $p]} $p
}
# the one map of internal names (corebench::inode): the same state on both kinds sets the same
# voltages node for node, the extracted node named by the layout's label of the schematic's
# XR<r>.XS<s> (xc.xr<r>.xs<s>.<n> -> xc.xr<r>_xs<s>_<n>)
proc map_problems {schtext pextext} {
    set a [ic_of $schtext]; set b [ic_of $pextext]
    set bad {}
    if {[dict size $a] != [dict size $b]} { return [list "[dict size $a] .ic nodes against [dict size $b]"] }
    foreach {na va} $a {nb vb} $b {
        set want [regsub {^xc\.xr(\d)\.xs(\d)\.(s[pn])$} $na {xc.xr\1_xs\2_\3}]
        if {$nb ne $want || $va ne $vb} { lappend bad "$na=$va maps to $nb=$vb, $want=$va wanted" }
    }
    return $bad
}
foreach s $sustates {
    set p [map_problems [sim::slurp [dict get $sdecks $s]] [sim::slurp [dict get $psdecks $s]]]
    check "start state $s: the extracted deck's .ic is the schematic's, node for node by the layout's labels" {![llength $p]} $p
}
# doctored: caught by the same readers
set pt [sim::slurp [dict get $pdecks [lindex $pcorners 0]]]
set pmx [sim::slurp [dict get $pdecks [lindex $pcorners 0]-max]]
set pmt [sim::slurp [dict get $pmdecks [dict get $plan group]]]
lassign [deck_and_dut [dict get $psdecks [lindex $sustates 0]]] pst psd
set ssut [sim::slurp [dict get $sdecks [lindex $sustates 0]]]
set c0 [lindex $pcorners 0]
set m0 [lindex $pmembers 0]
doctored extracted [list \
    "$c0's deck with section ss"                 {core_corner_problems $t $c0}     $pt  {(?n)^(\.lib \S+) tt$}           {\1 ss} \
    "$c0's deck read as pex-ss"                  {core_corner_problems $t pex-ss}  $pt  {^} {} \
    "$c0's deck with the schematic's solver"     {klu_problems $t 1}               $pt  {(?n)^\.options klu$}            {* gone} \
    "$c0-max with a second tran"                 {core_max_problems $t $c0}        $pmx {(?n)^(tran \S+ \S+)$}           "\\1\n\\1" \
    "the pex-mc deck with seed 5 dropped"        {core_mc_problems $t $m0 $pseeds} $pmt {(?n)^setseed 5\nmc_source\n}  {} \
    "the pex-mc deck at section tt"              {core_mc_problems $t $m0 $pseeds} $pmt {(?n)^(\.lib \S+) tt_mm$}      {\1 tt} \
    "the pex-mc deck with .option seed=1"        {core_mc_problems $t $m0 $pseeds} $pmt {(?n)^(\.temp 27)$}            "\\1\n.option seed=1" \
    "a pex start-up deck with the schematic's .ic names" {core_su_problems $t $psu $psd} $pst =map [list xc.xr3_xs4_sn xc.xr3.xs4.sn] \
    "a pex start-up deck with a node's .ic dropped" {core_su_problems $t $psu $psd} $pst { v\(xc\.xr3_xs4_sn\)=\S+} {} \
    "a pex start-up deck whose netlist lacks a labelled node" {core_su_problems $pst $psu $t} $psd =map [list xr3_xs4_sn xr3_xs4_snx] \
    "a pex start-up deck ending at 40 ns"        {core_su_problems $t $psu $psd}   $pst {(?n)^(tran \S+) \S+$}           {\1 40n} \
    "a schematic start-up deck whose stage lacks node sn" {core_su_problems $ssut tt $t} $sud =map [list " sn " " snx "] \
    "a pex dut.spice with the schematic's subckts" {pex_dut_problems $t $standin} $psd {(?n)^(\.subckt core )} "[sim::expand $coresch]\n\\1" \
    "a pex dut.spice with an .include"           {pex_dut_problems $t $standin}    $psd {(?n)^(\.subckt core )}           ".include ../core.spice\n\\1" \
    "a pex dut.spice with its ports reordered"   {pex_dut_problems $t $standin}    $psd {(?n)^\.subckt core p0 p1 }      {.subckt core p1 p0 } \
    "the .ic of a pex state with sp and sn swapped" {map_problems $ssut $t}       $pst =map [list xc.xr0_xs0_sp xc.xr0_xs0_sn xc.xr0_xs0_sn xc.xr0_xs0_sp] \
] 


# ---- 6. conditions and gating limits outside the decks: held against spec/ on scratch copies ------
set copydir [file join $dir copies]
file mkdir $copydir
# A child interpreter whose exit is an error ("exit N") and whose puts to stdout/stderr is dropped
# (a script run in it prints nothing here); its other channels work.
proc child_exit {{code 0}} { return -code error "exit $code" }
proc child_puts {ip args} {
    set a $args
    if {[lindex $a 0] eq "-nonewline"} { set a [lrange $a 1 end] }
    if {[llength $a] == 1 || ([llength $a] == 2 && [lindex $a 0] in {stdout stderr})} { return }
    return [$ip invokehidden puts {*}$args]
}
proc child {} {
    set ip [interp create]
    $ip hide exit
    $ip alias exit child_exit
    $ip hide puts
    $ip alias puts child_puts $ip
    return $ip
}
# Load a copy of file (path cp) into a new child: source it (a bench template: the bench script
# beside it in the copy, which reads it; edgecount.spice.in: lib/edgecount.tcl, its template set
# to the copy's). With ::vscale other than 1, every condition's VDD in the child's table is
# ::vscale x spec/'s, set again each time the child reads lib/spec.tcl: a file that renders a
# supply of its own, not the table's, is caught even where it equals today's VDD (tt's 1.8 V). The
# edge counter's test is run, with edgecount::run replaced (each time lib/edgecount.tcl is sourced)
# by a stand-in that records {section vdd temp} of every call in ::_calls and returns a result of
# the right shape.
proc load_copy {file cp} {
    global vscale
    set ip [child]
    $ip eval [list set ::_vscale $vscale]
    $ip eval {
        rename source ::_source
        proc source {args} {
            set rc [catch {uplevel 1 [list ::_source {*}$args]} res opts]
            if {[string match */lib/spec.tcl [lindex $args end]] && $::_vscale != 1} {
                dict for {n c} $::spec::conditions {
                    if {[dict exists $c vdd]} { dict set ::spec::conditions $n vdd [expr {[dict get $c vdd] * $::_vscale}] }
                }
            }
            if {[info exists ::_calls] && [string match */lib/edgecount.tcl [lindex $args end]]} { ::_stub_edgecount }
            return -options $opts $res
        }
    }
    if {$file eq "tests/test_edgecount.tcl"} {
        $ip eval {
            set ::_calls {}
            proc ::_stub_edgecount {} {
                proc ::edgecount::run {netlist corner vdd temp rundir args} {
                    lappend ::_calls [list $corner $vdd $temp]
                    return [dict create f_meas 1e9 f_digital 1e9 err_pct 0.0 edges 41 skip 4 t_first 5e-9 \
                        t_last 4.5e-8 t_a 5e-9 t_b 4.5e-8 analog_edges 41 first_index 5 analog_total 60 \
                        runtime_s 0.0 rundir $rundir deck none]
                }
            }
        }
        if {[catch {$ip eval [list source $cp]} e] && ![string match "exit *" $e]} {
            $ip eval [list set ::_stopped $e]
        }
    } elseif {$file eq "cells/core2/bench/vt_sigma.tcl"} {
        # run with exec recording its commands and returning nothing (no ngspice, no git): the
        # deck it writes is read back
        global copydir
        set run [file join $copydir vt_run]
        file delete -force $run
        $ip eval [list set ::_vtrun $run]
        $ip eval [list set argv [list $run 10]]
        $ip eval [list set argc 2]
        $ip hide exec
        $ip alias exec child_exec $ip
        if {[catch {$ip eval [list source $cp]} e] && ![string match "exit *" $e]} {
            $ip eval [list set ::_stopped $e]
        }
    } elseif {$file eq "cells/ring5/bench/edgecount.spice.in"} {
        $ip eval [list source [file join [string range $cp 0 end-[string length /$file]] lib edgecount.tcl]]
        $ip eval [list set ::edgecount::template $cp]
    } elseif {[string match *.spice.in $file]} {
        $ip eval [list source [file join [file dirname $cp] [dict get {ring5_tran.spice.in ring5.tcl core_bench.spice.in core.tcl} [file tail $file]]]]
    } else {
        $ip eval [list source $cp]
    }
    if {$vscale != 1} {
        set c [$ip eval {spec::condition_of tt}]
        if {[dict get $c vdd] != [dict get [want_cond tt] vdd]} { error "the child's table holds tt at [dict get $c vdd] V, not moved to [dict get [want_cond tt] vdd] V" }
    }
    return $ip
}
# spec/'s condition name as the checks want it: its VDD x ::vscale (the child's table, moved).
set vscale 1
proc want_cond {name} {
    set c [spec::condition_of $name]
    if {[dict exists $c vdd]} { dict set c vdd [expr {[dict get $c vdd] * $::vscale}] }
    return $c
}
# An empty scratch folder of the copies' folder (the decks a check renders)
proc scratch {name} {
    set out [file join $::copydir $name]
    file delete -force $out
    return $out
}
# The bench script of a copy reads the copy's template (variable var in the child), not another.
proc template_problems {ip var} {
    set t [$ip eval [list set $var]]
    return [expr {[string first [file join $::copydir ""] $t] == 0 ? {} : [list "the bench reads the template $t, not its copy's"]}]
}
proc child_exec {ip args} { $ip eval [list lappend ::_execs $args]; return "" }

# ---- the conditions: readers of what each file runs, against spec/
# a deck of ring5's post-layout transients against condition cname (its VDD x ::vscale);
# duttext: the netlist its .include names
proc signoff_deck_problems {text cname duttext} {
    set c [want_cond $cname]
    set vdd [dict get $c vdd]
    set bad {}
    set libs [regexp -all -inline -line {^\.lib\s+(\S+)\s+(\S+)\s*$} $text]
    if {[llength $libs] != 3 || [lindex $libs 2] ne [dict get $c section]} { lappend bad "sections [lmap {- - s} $libs {set s}], spec says [dict get $c section]" }
    foreach src {Vdd Vddc Vbn} {
        set v [regexp -all -inline -line "^$src\\s+\\S+\\s+0\\s+(\\S+)\\s*\$" $text]
        if {[llength $v] != 2 || ![string is double -strict [lindex $v 1]] || [lindex $v 1] != $vdd} { lappend bad "$src [lmap {- x} $v {set x}], spec says VDD $vdd" }
    }
    foreach {- n v} [regexp -all -inline {v\((\w+)\)=(\S+)} [join [regexp -all -inline -line {^\.ic\s.*$} $text] " "]] {
        if {$v != 0 && $v != $vdd} { lappend bad ".ic v($n)=$v is neither 0 nor VDD $vdd"; break }
    }
    set nth 0
    foreach {- v} [regexp -all -inline {(?:when v\(\w+\)=|val=)(\S+)} $text] {
        incr nth
        if {![string is double -strict $v] || abs($v - $vdd / 2.0) > 1e-9} { lappend bad "threshold $v is not VDD/2"; break }
    }
    if {$nth < 6} { lappend bad "$nth meas thresholds, 6 wanted" }
    lappend bad {*}[applied_problems $text $duttext $c]
    return $bad
}
# signoff_sim.tcl: its jobs (every netlist at each of its conditions), each deck rendered and read
proc chk_signoff {ip} {
    global copydir
    set bad {}
    set conds [$ip eval {set ring5_signoff::conds}]
    set g1 [lmap k [spec::keys G1 schematic] {spec::base $k}]
    foreach c $conds {
        if {$c ni $g1} { lappend bad "condition $c is none of G1's schematic conditions ($g1)" }
        # the extracted netlists run at c's section, VDD, temperature: the table's pex-<c> must be at them
        if {[catch {spec::condition_of pex-$c} pc] || [dict remove $pc netlist] ne [dict remove [spec::condition_of $c] netlist]} {
            lappend bad "spec/'s pex-$c is not at $c's section, VDD and temperature"
        }
    }
    set jobs [$ip eval {ring5_signoff::jobs {netlist pex_rc.spice netlist_c pex_c.spice} sch.spice}]
    set want [concat {*}[lmap n {pex_rc pex_c sch} {concat {*}[lmap c $conds {list ${n}_$c [list $n.spice $c]}]}]]
    if {$jobs ne $want} { lappend bad "jobs {$jobs}, {$want} wanted" }
    set out [file join $copydir signoff_decks]
    file delete -force $out
    foreach {tag j} $jobs {
        lassign $j net cname
        set deck [$ip eval [list ring5_signoff::ring_deck $out $net $tag $cname]]
        foreach p [signoff_deck_problems [sim::slurp $deck] $cname [sim::slurp [file join $::root cells ring5 ring5.spice]]] { lappend bad "$tag: $p" }
    }
    if {![llength $jobs]} { lappend bad "no jobs" }
    return $bad
}
# lab 1's parse deck: spec/'s tt
proc chk_parse {ip} {
    set c [want_cond tt]
    set t [dict get [$ip eval {set config}] parse]
    set bad {}
    set libs [regexp -all -inline -line {^\.lib\s+(\S+)\s+(\S+)\s*$} $t]
    if {[llength $libs] != 3 || [lindex $libs 1] ne "@KIT@/libs.tech/combined/sky130.lib.spice" || [lindex $libs 2] ne [dict get $c section]} {
        lappend bad ".lib [lmap {- l s} $libs {list $l $s}], spec's tt is section [dict get $c section] of the kit's combined library"
    }
    set vs [regexp -all -inline -line {^V\S*\s+\S+\s+0\s+(\S+)\s*$} $t]
    if {[llength $vs] != 2 || ![string is double -strict [lindex $vs 1]] || [lindex $vs 1] != [dict get $c vdd]} { lappend bad "sources [lmap {- x} $vs {set x}], spec says VDD [dict get $c vdd]" }
    lappend bad {*}[applied_problems $t [sim::slurp [file join $::root cells ring5 ring5.spice]] $c]
    return $bad
}
# the edge counter's test: every run at spec/'s tt (section, VDD, temperature)
proc chk_edgecount_test {ip} {
    set c [want_cond tt]
    set want [list [dict get $c section] [dict get $c vdd] [dict get $c temp]]
    set bad {}
    if {[$ip eval {info exists ::_stopped}]} { lappend bad "the script stopped: [$ip eval {set ::_stopped}]" }
    set calls [$ip eval {set ::_calls}]
    if {[llength $calls] != 3} { lappend bad "[llength $calls] runs recorded, the script's 3 wanted" }
    set i 0
    foreach call $calls {
        incr i
        lassign $call s v t
        if {$s ne [lindex $want 0] || ![string is double -strict $v] || $v != [lindex $want 1] || ![string is double -strict $t] || $t != [lindex $want 2]} {
            lappend bad "run $i at {$call}, spec's tt is {$want}"
        }
    }
    return $bad
}

# the kit's mismatch per geometry (cells/core2/bench/vt_sigma.tcl): its deck at spec/'s mismatch
# condition of mc50 (mc1: section tt_mm, VDD, temperature)
proc chk_vtsigma {ip} {
    set c [want_cond [dict get [spec::condition_of mc50] mismatch]]
    set bad {}
    if {[$ip eval {info exists ::_stopped}]} { lappend bad "the script stopped: [$ip eval {set ::_stopped}]" }
    set deck [file join [$ip eval {set ::_vtrun}] vt.spice]
    if {![file isfile $deck]} { return [concat $bad [list "no deck $deck written"]] }
    set t [sim::slurp $deck]
    set libs [regexp -all -inline -line {^\.lib\s+(\S+)\s+(\S+)\s*$} $t]
    if {[llength $libs] != 3 || [lindex $libs 2] ne [dict get $c section]} { lappend bad "sections [lmap {- - x} $libs {set x}], spec says [dict get $c section]" }
    set vs [regexp -all -inline -line {^V\S*\s+\S+\s+0\s+(\S+)\s*$} $t]
    if {[llength $vs] != 2 || ![string is double -strict [lindex $vs 1]] || [lindex $vs 1] != [dict get $c vdd]} { lappend bad "sources [lmap {- x} $vs {set x}], spec says VDD [dict get $c vdd]" }
    set ng [lmap x [$ip eval {expr {[info exists ::_execs] ? $::_execs : {}}}] {expr {[lindex $x 0] eq "ngspice" ? $x : [continue]}}]
    if {[llength $ng] != 1 || [lindex $ng 0 end-1] ne $deck} { lappend bad "ngspice runs {$ng}, one on $deck wanted" }
    lappend bad {*}[applied_problems $t "" $c 0]
    return $bad
}
# ring5's bench decks (bench::ring5_decks, the datasheet's and lab 1's grader's) at every simulation
# condition of spec/, on the stand-ins of section 1 (ring5's netlist): the supplies they apply
proc chk_ring5decks {ip} {
    global dut
    set bad [template_problems $ip bench::template]
    set out [scratch ring5decks]
    set decks [$ip eval [list bench::ring5_decks $dut $out [spec::sims]]]
    if {[dict keys $decks] ne [spec::sims]} { lappend bad "decks [dict keys $decks], spec/'s simulation conditions [spec::sims] wanted" }
    foreach {c d} $decks {
        foreach p [deck_applied_problems $d [want_cond $c]] { lappend bad "$c: $p" }
    }
    return $bad
}
# the core's decks (cells/core/bench/core.tcl): the schematic corners (maximum tuning, tuning curve
# and bias search), group mc's session, a start-up state at each of R5's conditions (schematic and
# extracted), the extracted corners on section 5's stand-in, and core v2's corner decks at ss
# with its bench-only wiring lines: the supplies each applies
proc chk_coredecks {ip} {
    global coresch standin root
    set bad [template_problems $ip corebench::template]
    set out [scratch coredecks]
    set jobs {}
    set sch [lmap k [spec::keys R1 schematic] {spec::base $k}]
    set pex [lmap k [spec::keys R1 extracted] {spec::base $k}]
    foreach {n d} [$ip eval [list corebench::corner_decks [dict create schematic $coresch] [file join $out sch] $sch]] { lappend jobs $n $d [regsub -- {-max$} $n ""] }
    foreach {n d} [$ip eval [list corebench::corner_decks [dict create extracted $standin] [file join $out pex] $pex]] { lappend jobs $n $d [regsub -- {-max$} $n ""] }
    set mcc [lindex [dict get [spec::condition_of mc] group] 0]
    foreach {n d} [$ip eval [list corebench::fixed_decks $coresch [file join $out mc] mc $mcc 2.3e-6 {1 2}]] { lappend jobs $n $d $mcc }
    foreach k [spec::keys R5] {
        set c [spec::base $k]
        set net [expr {[dict get [spec::condition_of $c] netlist] eq "extracted" ? $standin : $coresch}]
        foreach {n d} [$ip eval [list corebench::startup_decks $net [file join $out su] 2.3e-6 {all-high} $c]] { lappend jobs "$c start-up $n" $d $c }
    }
    set v2 [dict create schematic [file join $root cells core2 core2.spice] bench [file join $root cells core2 bench wiring.spice]]
    foreach {n d} [$ip eval [list corebench::corner_decks $v2 [file join $out v2] ss]] { lappend jobs "core v2 $n" $d ss }
    foreach {n d c} $jobs {
        foreach p [deck_applied_problems $d [want_cond $c]] { lappend bad "$n: $p" }
    }
    set want [expr {2 * ([llength $sch] + [llength $pex] + 1) + 1 + [llength [spec::keys R5]]}]
    if {[llength $jobs] != 3 * $want} { lappend bad "[expr {[llength $jobs] / 3}] decks rendered, $want wanted" }
    return $bad
}
# the edge counter's deck (lib/edgecount.tcl, cells/ring5/bench/edgecount.spice.in; the counter's
# test runs it at spec/'s tt): edgecount::run at tt with ngspice replaced (iverilog runs), the deck
# it writes read back
proc chk_ecdeck {ip} {
    global dut
    set bad [template_problems $ip edgecount::template]
    set out [scratch ecdeck]
    $ip hide exec
    $ip alias exec child_exec_nospice $ip
    set c [want_cond tt]
    if {![catch {$ip eval [list edgecount::run [dict get $dut schematic] [dict get $c section] [dict get $c vdd] [dict get $c temp] $out]} e]} {
        lappend bad "edgecount::run returned a result without ngspice"
    }
    set deck [file join $out deck.spice]
    if {![file isfile $deck]} { return [concat $bad [list "no deck written ($e)"]] }
    lappend bad {*}[deck_applied_problems $deck $c]
    return $bad
}
proc child_exec_nospice {ip args} {
    if {[lindex $args 0] eq "iverilog"} { return [$ip invokehidden exec {*}$args] }
    $ip eval [list lappend ::_execs $args]
    error "not run here: $args"
}

# ---- the gating limits: a verdict (1 pass, 0 fail) of the bench on a value v, in the limit's
# units, run in the child; just inside passes, just past fails, at the table's value and at
# 0.6 x it moved in the child's table (a bench that keeps a number of its own fails there)
proc gate_problems {ip row field verdict} {
    set L [spec::gate $row $field]
    set bad {}
    if {[$ip eval [list spec::gate $row $field]] != $L} { lappend bad "the copy's table holds $row $field [$ip eval [list spec::gate $row $field]], not $L" }
    foreach scale {1 0.6} {
        set lim [expr {$L * $scale}]
        $ip eval [list dict set spec::rows $row $field $lim]
        foreach {v want} [list [expr {$lim * 0.999}] 1 [expr {$lim * 1.001}] 0] {
            if {[catch {$ip eval [list apply [list v $verdict] $v]} got]} { set got "error: $got" }
            if {$got ne $want} {
                lappend bad "at [format %.6g $v] with $row $field [format %.6g $lim][expr {$scale != 1 ? " (moved in the table)" : ""}]: [expr {$got eq 1 ? "passes" : $got eq 0 ? "fails" : $got}]"
            }
        }
        $ip eval [list dict set spec::rows $row $field $L]
    }
    # the limit removed from the table or garbled: the bench stops with one line naming the row and
    # the field, at a value that would pass (never a verdict)
    set inside [expr {$L * 0.5}]
    foreach {what script} [list removed [list dict unset spec::rows $row $field] "not a number" [list dict set spec::rows $row $field ${L}x] \
            zero [list dict set spec::rows $row $field 0] negative [list dict set spec::rows $row $field -$L] empty [list dict set spec::rows $row $field ""]] {
        $ip eval $script
        set rc [catch {$ip eval [list apply [list v $verdict] $inside]} got]
        if {!$rc || [llength [split $got \n]] != 1 || ![string match "*$row*$field*" $got]} {
            lappend bad "with $row $field $what: [expr {$rc ? "error '$got'" : "verdict $got"}], a one-line error naming $row $field wanted"
        }
        $ip eval [list dict set spec::rows $row $field $L]
    }
    return $bad
}
proc chk_g4 {ip} {
    set bad [gate_problems $ip G4 xcheck_pct {
        expr {![llength [bench::xcheck_misses [list [list G4 mc/max "sigma/mean f max (%)" meas 1.0 "XSPICE counter" 1.0 $v]]]]}
    }]
    # no figure from one method: a miss, never a pass
    foreach e {"failed: cnt not measured" ""} {
        if {[llength [$ip eval [list bench::xcheck_misses [list [list G4 mc/max "sigma/mean f max (%)" meas 1.0 "XSPICE counter" - $e]]]]] != 1} { lappend bad "a cross-check of '$e' is not a miss" }
    }
    return $bad
}
# ring5's counter window: its first stamp v periods after meas's first edge (f 1 GHz, 16 periods)
proc chk_g5window {ip} {
    return [gate_problems $ip G5 window_periods {
        set per 1e-9; set x0 1.2e-7; set cf [expr {$x0 + $v * $per}]
        set fg [dict create f_max 1e9 f_max_cnt 1e9 n_max_wave 17 cnt_max [list $cf [expr {$cf + 16 * $per}] 17] first_max_wave $x0]
        set e ""
        foreach r [bench::xcheck tt $fg] { if {[lindex $r 0] eq "G5" && [lindex $r 1] eq "tt/max"} { set e [lindex $r end] } }
        string is double -strict $e
    }]
}
# ring5's edge before T0: v periods before T0 (the counter's stamp on it), or just before T0 and
# the counter's stamp v periods after it
proc chk_g5first_t0 {ip} {
    return [gate_problems $ip G5 window_periods {
        set per 1e-9; set T0 1e-7; set prev [expr {$T0 - $v * $per}]
        expr {[bench::window_first 1.005e-7 $prev $T0 $prev $per] eq $prev}
    }]
}
proc chk_g5first_cf {ip} {
    return [gate_problems $ip G5 window_periods {
        set per 1e-9; set T0 1e-7; set prev [expr {$T0 - 0.001 * $per}]
        expr {[bench::window_first 1.005e-7 $prev $T0 [expr {$prev + $v * $per}] $per] eq $prev}
    }]
}
# edgecount::check: the counter's first and last stamps v periods after meas's t_a, t_b (41 edges, 1 GHz)
proc chk_ecwindow {ip} {
    return [gate_problems $ip G5 window_periods {
        set per 1e-9; set ta 5e-9; set tb [expr {$ta + 40 * $per}]
        set r [dict create edges 41 skip 4 first_index 5 analog_edges 41 f_meas 1e9 t_a $ta t_b $tb \
            t_first [expr {$ta + $v * $per}] t_last [expr {$tb + $v * $per}]]
        expr {![llength [edgecount::check $r]]}
    }]
}
# the core's counter window: corner_figures on a maximum-tuning log (1 GHz by meas and by the
# counter) whose counter window starts v periods after meas's first edge
proc chk_c2window {ip} {
    global copydir
    $ip eval [list set ::_logdir [file join $copydir c2_logs]]
    return [gate_problems $ip C2 window_periods {
        file mkdir $::_logdir
        set log [file join $::_logdir max_[incr ::_nlog].out]
        set n $corebench::ncyc_max; set f 1e9; set t1 5.1e-9; set c1 [expr {$t1 + $v / $f}]
        set fh [open $log w]
        puts $fh "RESULT max_end [sim::seconds $corebench::tstop_max]\nRESULT max_span [expr {$n / $f}]\nRESULT max_t1 $t1\nRESULT max_i -0.0004"
        puts $fh "EDGECOUNT ch=0 first=[format %.12e $c1] last=[format %.12e [expr {$c1 + $n / $f}]] count=[expr {$n + 1}] skip=0 t0=5.000000e-09"
        close $fh
        set fg [corebench::corner_figures "" [dict create rc 0 results [sim::parse [sim::slurp $log]] errors {} stopped 0 out $log] tt]
        string is double -strict [dict get $fg cnt_pct]
    }]
}
proc chk_r5xcheck {ip} {
    set bad [gate_problems $ip R5 xcheck_periods {
        expr {![llength [corebench::xcheck_misses [list [list - tt/all-low "start-up (periods)" "meas crossings" 5.0 "waveform (Tcl)" [expr {5.0 + $v}] $v]]]]}
    }]
    # no start-up figure from the waveform: a miss, never a pass
    foreach e {"failed: no waveform" ""} {
        if {[llength [$ip eval [list corebench::xcheck_misses [list [list - tt/all-low "start-up (periods)" "meas crossings" 5.0 "waveform (Tcl)" - $e]]]]] != 1} { lappend bad "a start-up cross-check of '$e' is not a miss" }
    }
    return $bad
}
# the checks of each file
set filechecks {
    cells/ring5/bench/signoff_sim.tcl    {signoff}
    labs/lab1-ring/config.tcl            {parse}
    tests/test_edgecount.tcl             {edgecount_test}
    cells/core2/bench/vt_sigma.tcl       {vtsigma}
    cells/ring5/bench/ring5.tcl          {g4 g5window g5first_t0 g5first_cf ring5decks}
    cells/ring5/bench/ring5_tran.spice.in {ring5decks}
    lib/edgecount.tcl                    {ecwindow ecdeck}
    cells/ring5/bench/edgecount.spice.in {ecdeck}
    cells/core/bench/core.tcl            {c2window r5xcheck coredecks}
    cells/core/bench/core_bench.spice.in {coredecks}
}
set gates {g4 g5window g5first_t0 g5first_cf ecwindow c2window r5xcheck}
# run a file's checks on its copy cp, loaded twice: at spec/'s table, then (the condition checks)
# with every VDD moved to vmove x spec/'s (load_copy): dict check -> problems (those of the moved
# run marked so). A copy that does not load is a problem of every check.
set vmove 0.95
proc run_checks {file cp} {
    set res {}
    foreach scale [list 1 $::vmove] {
        set ::vscale $scale
        set cs [lmap c [dict get $::filechecks $file] {expr {$scale != 1 && $c in $::gates ? [continue] : $c}}]
        set ip ""
        if {[llength $cs] && [catch {load_copy $file $cp} ip]} {
            foreach c $cs { dict lappend res $c "the copy does not load: [lindex [split $ip \n] 0]" }
            continue
        }
        foreach c $cs {
            if {[catch {chk_$c $ip} p]} { set p [list "error: [lindex [split $p \n] 0]"] }
            if {$scale != 1} { set p [lmap x $p {string cat "with VDD moved to $scale x spec/'s: " $x}] }
            dict lappend res $c {*}$p
        }
        if {$ip ne ""} { interp delete $ip }
    }
    set ::vscale 1
    return $res
}

# the files as they are (copies without a bug): every check passes
dict for {file cs} $filechecks {
    dict for {c p} [run_checks $file [scratch::copy $root $copydir pristine_[string map {/ _} $file] $file]] {
        check "$file holds spec/'s [expr {$c in $gates ? "gating limit" : "conditions (at spec/'s VDD and at VDD moved)"}] ($c)" {![llength $p]} [join $p "; "]
    }
}
# the planted bugs: each applied to a copy of its file, caught by the check it names
set cases [lsort [glob -nocomplain -directory [file join $root tests cases conditions] *.tcl]]
set seen {}
foreach cf $cases {
    set name [file rootname [file tail $cf]]
    set head [lindex [split [sim::slurp $cf] \n] 0]
    set ci [interp create]
    set rc [catch {$ci eval [list source $cf]; $ci eval {array get bug}} bug]
    interp delete $ci
    if {$rc || ![string match "# DELIBERATE TEST BUG*" $head]} {
        check "case $name: read, its first line says it is a deliberate test bug" 0 [expr {$rc ? $bug : $head}]
        continue
    }
    # a bug given as a diff (bug(diff), a path under the repository): its file and its hunks
    if {[dict exists $bug diff]} {
        if {[catch {scratch::diff_edits [file join $root [dict get $bug diff]]} fe]} {
            check "case $name: its diff is read" 0 $fe
            continue
        }
        lassign $fe f edits
        if {[dict exists $bug file] && [dict get $bug file] ne $f} {
            check "case $name: its diff is of its file" 0 "diff of $f, case of [dict get $bug file]"
            continue
        }
        dict set bug file $f
    } else {
        set edits [list [dict get $bug from] [dict get $bug to]]
    }
    set file [dict get $bug file]
    if {![dict exists $filechecks $file] || [llength [lmap c [dict get $bug caught] {expr {$c in [dict get $filechecks $file] ? [continue] : $c}}]]} {
        check "case $name: names checks of its file" 0 "$file, caught by [dict get $bug caught]"
        continue
    }
    if {[catch {scratch::copy $root $copydir $name $file $edits} cp]} {
        check "case $name ([dict get $bug side]) is applied to its copy" 0 $cp
        continue
    }
    set res [run_checks $file $cp]
    set missed [lmap c [dict get $bug caught] {expr {[llength [dict get $res $c]] ? [continue] : $c}}]
    set got [lmap c [dict get $bug caught] {expr {[llength [dict get $res $c]] ? "$c: [lindex [dict get $res $c] 0]" : [continue]}}]
    check "case $name ([dict get $bug side], $file) is caught by [join [dict get $bug caught] {, }]" {![llength $missed]} "not caught by $missed"
    if {![llength $missed]} { puts "  ([join $got {; }])" }
    foreach c [dict get $bug caught] { dict lappend seen $c [dict get $bug side] }
}
# a bug's diff that is missing or garbled is no bug applied: scratch::diff_edits fails (and the case with it)
set fx [sim::slurp [file join $root tests fixtures c-supply-lines hardcoded-supply.diff]]
set fl [split $fx \n]
foreach {what t} [list "cut mid-hunk" [join [lrange $fl 0 12] \n] \
        "a second file's header after its hunk" "$fx+++ b/cells/core/bench/core_bench.spice.in\n" \
        "a line of no kind in its hunk" [string map [list "\n-Vddb vddb" "\n?Vddb vddb"] $fx] \
        "its hunk removed" [join [lrange $fl 0 7] \n] \
        "no such file" ""] {
    set f [file join $copydir garbled.diff]
    file delete -force $f
    if {$what ne "no such file"} { set h [open $f w]; puts -nonewline $h $t; close $h }
    set rc [catch {scratch::diff_edits $f} e]
    check "the bug-diff reader fails on issue 24's fixture with $what" {$rc} "read as [string range $e 0 80]"
}
# every gate has a bug eased just past, tightened just inside and the old literal; every
# condition check a case of its own
foreach c $gates {
    set sides [expr {[dict exists $seen $c] ? [lsort -unique [dict get $seen $c]] : {}}]
    check "gate $c has planted bugs eased, tightened and literal" {$sides eq {eased literal tightened}} "sides: $sides"
}
foreach c {signoff parse edgecount_test vtsigma ring5decks coredecks ecdeck} {
    check "condition check $c has planted bugs" {[dict exists $seen $c]} "none"
}

puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
