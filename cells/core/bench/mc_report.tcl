# cells/core/bench/mc_report.tcl - the machine-readable block of a full Monte Carlo report (spec
# condition of kind "report", mc50: cells/core/bench/mc.tcl writes the committed report of a
# Monte Carlo block, below), its reader, and the check CI makes of it: the datasheet runs the
# report's own command again (every seed, mcrep::remeasure), takes R2's and R3's figures at that
# key from that run, and fails when the committed report is not what the run wrote
# (mcrep::compare; the run's stamp aside) or its stamp is stale or names no commit that holds
# its inputs (mcrep::provenance).
# Monte Carlo blocks (mcrep::blocks; mb, default core): what ran the condition's seeds at its
# bias - the netlist, a bench-only file (corebench::bench_lines) or none, the report and its make
# target, the inputs it is stamped with, and the spec rows' block it gives figures for:
#   core   `make mc`: cells/core/core.spice, the report named by the condition (field file),
#          judged by the core's datasheet
#   core2  `make mc-core2`: cells/core2/core2.spice with the wiring allowance
#          cells/core2/bench/wiring.spice, report cells/core2/mc-report.md; the core rows' figures
#          of core v2, printed beside the core's by core2's datasheet (never the spec table's)
#   mcrep::inputs ?mb?            the files whose content determines the figures (repository paths)
#   mcrep::def mb                the block's dict: netlist bench report target rows inputs title
#   mcrep::report_file mb cond    the report's repository path (the block's, else the condition's)
#   mcrep::target mb cond         the make target that writes it (the block's, else the condition's)
#   mcrep::spec_text cond         the part of spec/ that does (as text): the report condition, its
#                                 bias and mismatch conditions, R4's target and tolerance (the bias)
#   mcrep::hashes cond ?root? ?mb?  dict name -> sha1 (tcllib) of every input file, then "spec/"
#   mcrep::seeds cond             the seeds the condition asks for (field seeds <first>..<last>)
#   mcrep::worst values           the worst over the seeds: the largest |x| (signed values in)
#   mcrep::block cond figs stamp  the block's text (figs: dnl_f_deg / quad_f_deg per seed, signed)
#   mcrep::stamp cond argv ?mb?   commit, tree/inputs dirty, command, date, hashes of this run
#   mcrep::read cond ?file? ?root? ?mb?  dict: why "" and figures {R2 v R3 v}, n, seeds, stamp; or
#                                 why "<one line: missing, garbled or stale; run make mc>"
#   mcrep::conds mb               the report keys of the block's binding rows: dict key -> {ids}
#   mcrep::remeasure mb cond dir  run the report's command now into dir: {why file log}
#   mcrep::compare a b ?max?      the lines where report a (and the histogram it links) is not
#                                 report b, the run's stamp aside; numbers within one unit of
#                                 their last printed digit or 1e-9 of their value
#   mcrep::provenance stamp ?root? ?mb?  "" or why the stamp's commit does not hold its inputs
#   mcrep::rows mb fresh ?file? ?root?  the figures at the report keys of the block's rows (from
#                                 the run now, fresh), failures, lines
# The block (a fenced text block of the report, one "key value" a line):
#   mc-block 1 / report_condition mc50 / n 50 / seeds 1..50 / worst_dnl_f_deg x / worst_quad_f_deg x
#   / dnl_f_deg <n signed values> / quad_f_deg <n signed values> / commit <40 hex> / tree_dirty 0|1
#   / inputs_dirty 0|1 / command <text> / date <UTC> / sha1 <input> <40 hex> (one per input)
#   / mc-block end
package require sha1
namespace eval mcrep {
    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
    # what determines the figures (inputs): the netlists (core.spice includes ring5.spice), the
    # bench-only file, the bench that writes and reads the decks, its deck template, the Monte Carlo
    # script, lib/sim.tcl (renders the template, expands the netlist's .include, parses the RESULT
    # lines). report/target "": the condition's file / report fields. rows: the block of the spec
    # rows whose report keys the figures are of.
    variable blocks {
        core {
            title core netlist cells/core/core.spice bench {} report {} target {} rows core
            inputs {cells/core/core.spice cells/ring5/ring5.spice cells/core/bench/core.tcl
                cells/core/bench/core_bench.spice.in cells/core/bench/mc.tcl lib/sim.tcl}
        }
        core2 {
            title core2 netlist cells/core2/core2.spice bench cells/core2/bench/wiring.spice
            report cells/core2/mc-report.md target mc-core2 rows core
            inputs {cells/core2/core2.spice cells/core2/bench/wiring.spice cells/core/bench/core.tcl
                cells/core/bench/core_bench.spice.in cells/core/bench/mc.tcl lib/sim.tcl}
        }
    }
    # the row each figure of the block is judged by
    variable fields {R2 worst_dnl_f_deg R3 worst_quad_f_deg}
    variable required {report_condition n seeds worst_dnl_f_deg worst_quad_f_deg dnl_f_deg quad_f_deg
        commit tree_dirty inputs_dirty command date}
}

proc mcrep::def {mb} {
    variable blocks
    if {![dict exists $blocks $mb]} { error "mcrep: no Monte Carlo block '$mb' (blocks: [dict keys $blocks])" }
    return [dict get $blocks $mb]
}
proc mcrep::inputs {{mb core}} { return [dict get [def $mb] inputs] }
proc mcrep::report_file {mb cond} {
    set p [dict get [def $mb] report]
    return [expr {$p ne "" ? $p : [dict get [spec::condition_of $cond] file]}]
}
proc mcrep::target {mb cond} {
    set t [dict get [def $mb] target]
    return [expr {$t ne "" ? $t : [dict get [spec::condition_of $cond] report]}]
}

# The seeds of a report condition: "<first>..<last>" -> {first ... last}.
proc mcrep::seeds {cond} {
    set c [spec::condition_of $cond]
    if {![dict exists $c report] || ![dict exists $c seeds]} { error "mcrep: $cond is no report condition with seeds" }
    if {![regexp {^([0-9]+)\.\.([0-9]+)$} [dict get $c seeds] -> a b] || $a < 1 || $b < $a} {
        error "mcrep: $cond: seeds '[dict get $c seeds]' is not <first>..<last>"
    }
    set l {}
    for {set s [scan $a %d]} {$s <= [scan $b %d]} {incr s} { lappend l $s }
    return $l
}

# The part of spec/ that determines the figures, as text: the report condition, the conditions
# named by its bias and mismatch fields, and R4's target and tolerance (the bias search's).
proc mcrep::spec_text {cond} {
    set c [spec::condition_of $cond]
    set t [list $cond $c]
    foreach f {bias mismatch} { lappend t [dict get $c $f] [spec::condition_of [dict get $c $f]] }
    lappend t R4 [list target_MHz [spec::field R4 target_MHz] tol_pct [spec::field R4 tol_pct]]
    return $t
}

# sha1 of a file, kept for this process while its path, size and mtime stay (the hash is pure Tcl:
# ~0.2 s for the inputs; the tests read reports many times)
proc mcrep::sha1_of {f} {
    variable cache
    set k [list [file normalize $f] [file size $f] [file mtime $f]]
    if {![info exists cache] || ![dict exists $cache $k]} { dict set cache $k [sha1::sha1 -hex -file $f] }
    return [dict get $cache $k]
}
# sha1 of every input file of block mb (under root; "missing" when absent), then of spec_text as
# "spec/".
proc mcrep::hashes {cond {dir {}} {mb core}} {
    variable root
    if {$dir eq ""} { set dir $root }
    set h {}
    foreach p [inputs $mb] {
        set f [file join $dir $p]
        dict set h $p [expr {[file isfile $f] ? [sha1_of $f] : "missing"}]
    }
    dict set h spec/ [sha1::sha1 -hex [encoding convertto utf-8 [spec_text $cond]]]
    return $h
}

# The worst over the seeds: the largest magnitude (signed values in, |x| out).
proc mcrep::worst {values} {
    if {![llength $values]} { error "mcrep: no values" }
    set w 0.0
    foreach x $values { if {abs($x) > $w} { set w [expr {abs($x)}] } }
    return $w
}

# The stamp of a run made now: commit (git rev-parse HEAD), whether the tree and the input
# files differ from it, the command, the date (UTC), the inputs' hashes.
proc mcrep::stamp {cond command {mb core}} {
    variable root
    set commit unknown; set tree 1; set ins 1
    if {![catch {exec git -C $root rev-parse HEAD} c]} { set commit [string trim $c] }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} s]} { set tree [expr {[string trim $s] ne ""}] }
    if {![catch {exec git -C $root status --porcelain -- {*}[inputs $mb]} s]} { set ins [expr {[string trim $s] ne ""}] }
    return [dict create commit $commit tree_dirty $tree inputs_dirty $ins command $command \
        date [clock format [clock seconds] -format "%Y-%m-%d %H:%M:%S UTC" -gmt 1] sha1 [hashes $cond {} $mb]]
}

# The block's text. figs: dict dnl_f_deg {per seed} quad_f_deg {per seed} (signed, deg).
proc mcrep::block {cond seeds figs stamp} {
    set l [list "mc-block 1" "report_condition $cond" "n [llength $seeds]" "seeds [lindex $seeds 0]..[lindex $seeds end]"]
    foreach {w k} {worst_dnl_f_deg dnl_f_deg worst_quad_f_deg quad_f_deg} {
        lappend l "$w [format %.6f [worst [dict get $figs $k]]]"
    }
    foreach k {dnl_f_deg quad_f_deg} { lappend l "$k [join [lmap x [dict get $figs $k] {format %+.6f $x}] { }]" }
    foreach k {commit tree_dirty inputs_dirty command date} { lappend l "$k [dict get $stamp $k]" }
    dict for {n h} [dict get $stamp sha1] { lappend l "sha1 $n $h" }
    lappend l "mc-block end"
    return [join $l \n]
}

# Read and check the block of the report of condition cond written for Monte Carlo block mb
# (default file: mcrep::report_file, under root).
proc mcrep::read {cond {file {}} {dir {}} {mb core}} {
    variable root; variable fields; variable required
    if {$dir eq ""} { set dir $root }
    set c [spec::condition_of $cond]
    set path [report_file $mb $cond]
    if {$file eq ""} { set file [file join $dir $path] }
    set name [file tail $file]
    set make "make [target $mb $cond]"
    set fix "run $make"
    set fail [list apply {{why} { return [dict create why $why] }}]
    if {![file isfile $file]} { return [{*}$fail "$name is missing ($path); $fix"] }
    if {[catch {sim::slurp $file} text]} { return [{*}$fail "$name cannot be read: $text; $fix"] }
    set lines [split $text \n]
    set a [lsearch -all -exact $lines "mc-block 1"]
    set b [lsearch -all -exact $lines "mc-block end"]
    if {[llength $a] != 1 || [llength $b] != 1 || $b <= $a} {
        return [{*}$fail "$name has no machine-readable block (one 'mc-block 1' ... 'mc-block end'); $fix"]
    }
    set d {}; set h {}
    foreach line [lrange $lines [expr {$a + 1}] [expr {$b - 1}]] {
        if {![regexp {^([a-z0-9_]+) (.*)$} $line -> k v]} { return [{*}$fail "$name: garbled block line '[spec::show $line]'; $fix"] }
        if {$k eq "sha1"} {
            if {![regexp {^(\S+) ([0-9a-f]{40}|missing)$} $v -> n x] || [dict exists $h $n]} {
                return [{*}$fail "$name: garbled stamp line '[spec::show $line]'; $fix"]
            }
            dict set h $n $x
            continue
        }
        if {$k ni $required} { return [{*}$fail "$name: unknown block field '[spec::show $k]'; $fix"] }
        if {[dict exists $d $k]} { return [{*}$fail "$name: block field $k twice; $fix"] }
        dict set d $k $v
    }
    foreach k $required { if {![dict exists $d $k]} { return [{*}$fail "$name: the block has no field $k; $fix"] } }
    # the figures
    set n [dict get $d n]
    if {![regexp {^[0-9]+$} $n] || $n < 2} { return [{*}$fail "$name: block field n '[spec::show $n]' is not a count >= 2; $fix"] }
    if {![regexp {^([0-9]+)\.\.([0-9]+)$} [dict get $d seeds] -> s0 s1] || $s1 - $s0 + 1 != $n} {
        return [{*}$fail "$name: block field seeds '[spec::show [dict get $d seeds]]' is not <first>..<last> of n = $n seeds; $fix"]
    }
    foreach {w k} {worst_dnl_f_deg dnl_f_deg worst_quad_f_deg quad_f_deg} {
        set v [dict get $d $w]
        if {![spec::decimal $v] || $v < 0} { return [{*}$fail "$name: block field $w '[spec::show $v]' is not a number >= 0; $fix"] }
        set l [split [dict get $d $k] " "]
        if {[llength $l] != $n} { return [{*}$fail "$name: block field $k holds [llength $l] values, n = $n; $fix"] }
        foreach x $l { if {![spec::decimal $x]} { return [{*}$fail "$name: block field $k holds '[spec::show $x]', not a number; $fix"] } }
        if {abs([worst $l] - $v) > 1e-6} {
            return [{*}$fail "$name: block field $w $v is not the worst |x| of its $n seeds ([format %.6f [worst $l]]); $fix"]
        }
    }
    if {![regexp {^[0-9a-f]{40}$} [dict get $d commit]]} { return [{*}$fail "$name: block field commit '[spec::show [dict get $d commit]]' is no git commit; $fix"] }
    foreach k {tree_dirty inputs_dirty} {
        if {[dict get $d $k] ni {0 1}} { return [{*}$fail "$name: block field $k '[spec::show [dict get $d $k]]' is not 0/1; $fix"] }
    }
    if {![regexp {^\d{4}-\d\d-\d\d \d\d:\d\d:\d\d UTC$} [dict get $d date]]} { return [{*}$fail "$name: block field date '[spec::show [dict get $d date]]' is no UTC date; $fix"] }
    if {[string trim [dict get $d command]] eq ""} { return [{*}$fail "$name: block field command is empty; $fix"] }
    # what it ran against what spec/ asks, and the inputs now
    if {[dict get $d report_condition] ne $cond} {
        return [{*}$fail "$name is stale: its block is of condition '[spec::show [dict get $d report_condition]]', not $cond; $fix"]
    }
    set want [seeds $cond]
    if {$s0 != [lindex $want 0] || $s1 != [lindex $want end]} {
        return [{*}$fail "$name is stale: it ran seeds $s0..$s1, spec/'s $cond asks [lindex $want 0]..[lindex $want end]; $fix"]
    }
    set now [hashes $cond $dir $mb]
    set lacks [lmap k [dict keys $now] {expr {[dict exists $h $k] ? [continue] : $k}}]
    if {[llength $lacks]} { return [{*}$fail "$name is stale: its stamp has no hash of [join $lacks {, }]; $fix"] }
    set extra [lmap k [dict keys $h] {expr {[dict exists $now $k] ? [continue] : $k}}]
    if {[llength $extra]} { return [{*}$fail "$name is stale: its stamp hashes [join $extra {, }], no input now; $fix"] }
    set changed {}
    foreach k [dict keys $now] {
        if {[dict get $now $k] eq [dict get $h $k]} continue
        if {$k eq "spec/"} {
            lappend changed "spec/ ([join [lmap {x -} [spec_text $cond] {set x}] {, }])"
        } else { lappend changed [file tail $k] }
    }
    if {[llength $changed]} { return [{*}$fail "$name is stale: [join $changed {, }] changed since $make; $fix"] }
    set figs {}
    dict for {id w} $fields { dict set figs $id [dict get $d $w] }
    return [dict create why "" figures $figs n $n seeds "$s0..$s1" \
        stamp [dict filter $d script {k v} {expr {$k in {commit tree_dirty inputs_dirty command date}}}]]
}

# ---- what CI does with a report --------------------------------------------------------------
# The report keys of the binding rows of Monte Carlo block mb's spec block (mcrep::def's rows:
# core for both): dict key -> {ids}, in spec/'s order.
proc mcrep::conds {mb} {
    set block [dict get [def $mb] rows]
    set conds {}
    dict for {id r} $spec::rows {
        if {[dict get $r block] ne $block || [dict get $r kind] ne "binding"} continue
        foreach k [spec::keys $id] {
            if {[dict exists [spec::condition_of [spec::base $k]] report]} { dict lappend conds $k $id }
        }
    }
    return $conds
}

# Run the command that writes block mb's report of condition cond now: cells/core/bench/mc.tcl
# -block mb <every seed of cond> dir dir/<the report's name> (mc.tcl runs condition mc50 only),
# its output in <dir>.log. Returns {why "" file <report> log <log>}; why is one line when the
# command cannot start, exits non-zero or writes no report.
proc mcrep::remeasure {mb cond dir} {
    variable root
    set dir [file normalize $dir]
    set file [file join $dir [file tail [report_file $mb $cond]]]
    set log $dir.log
    set r [dict create why "" file $file log $log]
    set cmd "tclsh cells/core/bench/mc.tcl -block $mb"
    if {$cond ne "mc50"} { dict set r why "no command runs report condition $cond ($cmd runs mc50)"; return $r }
    file delete -force $file $log
    file mkdir [file dirname $dir]
    if {[catch {exec tclsh [file join $root cells core bench mc.tcl] -block $mb [llength [seeds $cond]] $dir $file >& $log} err opts]} {
        set ec [dict get $opts -errorcode]
        set how [expr {[lindex $ec 0] eq "CHILDSTATUS" ? "exit [lindex $ec 2]" : [lindex [split $err \n] 0]}]
        set last {}
        if {![catch {sim::slurp $log} t]} { set last [lmap l [split $t \n] {expr {[string trim $l] eq "" ? [continue] : [string trim $l]}}] }
        # mc.tcl's own reason (MC FAILED and the first failure, or "mc: ..."), else a Tcl error's
        # message (the line before "while executing"), else the last line
        set i [lsearch -regexp $last {^MC FAILED|^mc: }]
        set j [lsearch -exact $last "while executing"]
        set line [expr {$i >= 0 ? [join [lrange $last $i [expr {$i + 1}]] " "] : ($j > 0 ? [lindex $last $j-1] : ([llength $last] ? [lindex $last end] : "no output"))}]
        dict set r why "$cmd failed ($how): $line (log [file tail $log])"
    } elseif {![file isfile $file]} {
        dict set r why "$cmd wrote no report $file (log [file tail $log])"
    }
    return $r
}

# A line as words and separators; a word that is a number as mc.tcl prints it is compared as a
# number. The unit of a number: one unit of its last printed digit (0: a whole number, exact).
proc mcrep::unit {x} {
    if {![regexp {^[-+]?[0-9]+(?:\.([0-9]+))?(?:[eE]([-+]?[0-9]+))?$} $x -> frac e]} { return "" }
    if {$frac eq "" && $e eq ""} { return 0 }
    if {$e eq ""} { set e 0 }
    return [expr {10.0 ** ([scan $e %d] - [string length $frac])}]
}
# 1 when lines a and b are the same but for numbers that differ by at most one unit of the
# finer last printed digit of the two (a rounding of the same value) or 1e-9 of the value (the
# last bits of a double printed in full, as the histogram's bin edges are), else 0. A whole
# number (seed, count) must be equal.
proc mcrep::same_line {a b} {
    if {$a eq $b} { return 1 }
    set re {[^\s|()\[\],;=\"<>:/]+|[\s|()\[\],;=\"<>:/]+}
    set ta [regexp -all -inline $re $a]
    set tb [regexp -all -inline $re $b]
    if {[llength $ta] != [llength $tb]} { return 0 }
    foreach x $ta y $tb {
        if {$x eq $y} continue
        set ux [unit $x]; set uy [unit $y]
        if {$ux eq "" || $uy eq "" || $ux == 0 || $uy == 0} { return 0 }
        if {abs(double($x) - double($y)) > max(min($ux, $uy) * (1 + 1e-9), 1e-9 * abs(double($x)))} { return 0 }
    }
    return 1
}
# The lines of a report with the run's stamp masked: the "Run:" line (commit, tree, command,
# date, minutes) and, inside the block, the fields commit, tree_dirty, inputs_dirty, command and
# date. Everything else is determined by the inputs the stamp hashes.
proc mcrep::masked {text} {
    set out {}; set in 0
    foreach l [split $text \n] {
        if {$l eq "mc-block 1"} { set in 1 } elseif {$l eq "mc-block end"} { set in 0 }
        if {[regexp {^Run: } $l]} {
            set l "Run: (the run's stamp)"
        } elseif {$in && [regexp {^(commit|tree_dirty|inputs_dirty|command|date) } $l -> k]} {
            set l "$k (the run's stamp)"
        }
        lappend out $l
    }
    return $out
}
# The differences between two texts, line by line (same_line): "<what> line <n>: '<a>' / '<b>'",
# a line the one has and the other has not, at most max of them, then the count.
proc mcrep::line_diffs {what la lb max} {
    set d {}; set n 0
    set len [expr {max([llength $la], [llength $lb])}]
    for {set i 0} {$i < $len} {incr i} {
        if {$i < [llength $la] && $i < [llength $lb] && [same_line [lindex $la $i] [lindex $lb $i]]} continue
        incr n
        if {[llength $d] >= $max} continue
        set show [lmap l [list [lindex $la $i] [lindex $lb $i]] {expr {[string length $l] > 90 ? "[string range $l 0 86]..." : $l}}]
        if {$i >= [llength $la]} {
            lappend d "$what line [expr {$i + 1}]: none / '[lindex $show 1]'"
        } elseif {$i >= [llength $lb]} {
            lappend d "$what line [expr {$i + 1}]: '[lindex $show 0]' / none"
        } else { lappend d "$what line [expr {$i + 1}]: '[lindex $show 0]' / '[lindex $show 1]'" }
    }
    if {$n > [llength $d]} { lappend d "$what: [expr {$n - [llength $d]}] more line(s) differ" }
    return $d
}
# Where report a (the committed one) is not report b (what its command wrote now): its lines
# (masked), then the histogram each links (![...](plots/<name>.svg), the file beside the report).
# Returns {} or one entry a difference (line_diffs; a file that is missing or unreadable is one).
proc mcrep::compare {a b {max 3}} {
    set t {}
    foreach f [list $a $b] {
        if {[catch {sim::slurp $f} x]} { return [list "[file tail $f] cannot be read: $x"] }
        lappend t $x
    }
    set d [line_diffs [file tail $a] [masked [lindex $t 0]] [masked [lindex $t 1]] $max]
    set links [lmap x $t {regexp -inline {!\[[^]]*\]\((plots/[^)]+\.svg)\)} $x}]
    if {[llength $d] || ![llength [lindex $links 0]]} {
        if {![llength [lindex $links 0]]} { lappend d "[file tail $a] links no histogram (plots/*.svg)" }
        return $d
    }
    set rel [lindex $links 0 1]
    set sv {}
    foreach f [list $a $b] {
        set p [file join [file dirname $f] $rel]
        if {[catch {sim::slurp $p} x]} { return [list "$rel beside [file tail $f] cannot be read: $x"] }
        lappend sv [split $x \n]
    }
    return [line_diffs $rel {*}$sv $max]
}

# The stamp's commit (a report's block, mcrep::read's stamp) is a commit of the repository at
# root and, when the stamp says the inputs were as committed (inputs_dirty 0), that commit's
# input files are the files now (whose sha1 the stamp holds: mcrep::read checked them). Returns
# "" or one line (git that cannot run is one).
proc mcrep::provenance {stamp {dir {}} {mb core}} {
    variable root
    if {$dir eq ""} { set dir $root }
    set c [dict get $stamp commit]
    if {[catch {exec git -C $dir cat-file -e "$c^{commit}" 2>@1} err]} {
        return "its stamp's commit [string range $c 0 6] is no commit of this repository ([lindex [split $err \n] 0])"
    }
    if {[dict get $stamp inputs_dirty]} { return "" }
    set differ {}
    foreach p [inputs $mb] {
        if {[catch {
            set fh [open |[list git -C $dir show $c:$p 2>@1] rb]
            set x [::read $fh]
            close $fh
        } err]} {
            return "its stamp's commit [string range $c 0 6] has no $p ([lindex [split $err \n] 0])"
        }
        set f [file join $dir $p]
        if {![file isfile $f] || [sha1::sha1 -hex $x] ne [sha1_of $f]} { lappend differ [file tail $p] }
    }
    if {[llength $differ]} {
        return "its stamp says the inputs were as committed at [string range $c 0 6], but [join $differ {, }] there [expr {[llength $differ] > 1 ? "are" : "is"}] not the file now"
    }
    return ""
}

# The figures of Monte Carlo block mb at the report keys of the binding rows of its spec block
# (mcrep::conds), from the run of the report's command made now: fresh, dict key -> what
# mcrep::remeasure returned (a key it lacks: not run). Returns dict measured {id {key value}}
# (the run's worst; "failed: <why>" when the run failed or its report cannot be read), fails
# (one line each, whatever the unmet list says: the run failed; the committed report is missing,
# garbled or stale, its stamp's commit does not hold its inputs, or it is not what the run wrote)
# and lines (what the datasheet prints). file/dir: the committed report and the folder the inputs
# are hashed in (tests; default mcrep::report_file, the repository).
proc mcrep::rows {mb fresh {file {}} {dir {}}} {
    set m {}; set fails {}; set lines {}
    dict for {c ids} [conds $mb] {
        set path [report_file $mb $c]
        set committed [expr {$file ne "" ? $file : [file join [expr {$dir ne "" ? $dir : $::mcrep::root}] $path]}]
        set fix "run make [target $mb $c]"
        # the run now: its figures are the key's
        set fr [expr {[dict exists $fresh $c] ? [dict get $fresh $c] : [dict create why "its command was not run"]}]
        set fw [dict get $fr why]
        if {$fw eq ""} {
            set r [read $c [dict get $fr file] $dir $mb]
            if {[dict get $r why] ne ""} { set fw "its report: [dict get $r why]" }
        }
        if {$fw eq ""} {
            lappend lines "$c (run now: [dict get $r n] seeds [dict get $r seeds], [dict get $fr file]): [join [lmap id $ids {expr {[dict exists $r figures $id] ? "$id [dict get $r figures $id]" : "$id -"}}] {, }] deg"
            foreach id $ids {
                if {[dict exists $r figures $id]} {
                    dict set m $id $c [dict get $r figures $id]
                } else {
                    dict set m $id $c "failed: the run's report has no figure for $id"
                    lappend fails "$c: the run's report has no figure for $id"
                }
            }
        } else {
            set w "$c: make [target $mb $c]'s command, run now, gave no figures: $fw"
            lappend lines $w
            lappend fails $w
            foreach id $ids { dict set m $id $c "failed: $w" }
        }
        # the committed report: it reads, its stamp is current and names a commit that holds its
        # inputs, and it is what the run wrote
        set r0 [read $c $committed $dir $mb]
        set why [dict get $r0 why]
        if {$why eq ""} {
            set p [provenance [dict get $r0 stamp] $dir $mb]
            if {$p ne ""} { set why "[file tail $committed]: $p; $fix" }
        }
        set ran [expr {$fw eq ""}]
        if {$why eq "" && $ran} {
            set d [compare $committed [dict get $fr file]]
            if {[llength $d]} { set why "[file tail $committed] is not what make [target $mb $c]'s command writes now (committed / now): [join $d {; }]; $fix" }
        }
        if {$why eq "" && !$ran} {
            lappend lines "  committed $path: reads, its stamp current; not held against a run (the run gave no figures)"
        } elseif {$why eq ""} {
            set st [dict get $r0 stamp]
            lappend lines "  committed $path: the run's text and histogram, the stamp aside; its run: commit [string range [dict get $st commit] 0 6] (inputs [expr {[dict get $st inputs_dirty] ? "CHANGED from the commit" : "as committed"}]), `[dict get $st command]`, [dict get $st date]; sha1 of [llength [inputs $mb]] files and spec/'s conditions equal"
        } else {
            lappend lines "  committed $path: $why"
            lappend fails $why
        }
    }
    return [dict create measured $m fails $fails lines $lines]
}
