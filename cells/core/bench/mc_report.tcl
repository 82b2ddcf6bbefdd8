# cells/core/bench/mc_report.tcl - the machine-readable block of a full Monte Carlo report (spec
# condition of kind "report", mc50: cells/core/bench/mc.tcl writes the committed report of a
# Monte Carlo block, below) and its reader. CI never runs the 50 seeds: a datasheet reads R2's
# and R3's figures at that key from the block and checks its stamp against the inputs.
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
#   mcrep::rows mb ?file? ?root?  the figures at the report keys of the block's rows, failures, lines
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
    if {[catch {set fh [open $file]; set text [::read $fh]; close $fh} err]} { return [{*}$fail "$name cannot be read: $err; $fix"] }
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

# The figures of Monte Carlo block mb at the report keys of the binding rows of its spec block
# (mcrep::def's rows: core for both): dict measured {id {cond value}} (a report that cannot be
# read gives "failed: <why>" at each of its keys), fails (one line each: a missing, garbled or
# stale report fails the datasheet whatever the unmet list says, never a pass or a skip) and
# lines (what the datasheet prints). file/dir: the report and the folder the inputs are hashed in
# (tests; default mcrep::report_file, the repository).
proc mcrep::rows {mb {file {}} {dir {}}} {
    set block [dict get [def $mb] rows]
    set conds {}
    dict for {id r} $spec::rows {
        if {[dict get $r block] ne $block || [dict get $r kind] ne "binding"} continue
        foreach k [spec::keys $id] {
            if {[dict exists [spec::condition_of [spec::base $k]] report]} { dict lappend conds $k $id }
        }
    }
    set m {}; set fails {}; set lines {}
    dict for {c ids} $conds {
        set r [read $c $file $dir $mb]
        set why [dict get $r why]
        if {$why eq ""} {
            set st [dict get $r stamp]
            lappend lines "$c ([report_file $mb $c], [dict get $r n] seeds [dict get $r seeds]): [join [lmap id $ids {expr {[dict exists $r figures $id] ? "$id [dict get $r figures $id]" : "$id -"}}] {, }] deg" \
                "  run: commit [string range [dict get $st commit] 0 6] (inputs [expr {[dict get $st inputs_dirty] ? "CHANGED from the commit" : "as committed"}]), `[dict get $st command]`, [dict get $st date]; stamp checked: sha1 of [llength [inputs $mb]] files and spec/'s conditions equal"
        } else {
            lappend lines "$c: $why"
        }
        foreach id $ids {
            if {$why ne ""} {
                dict set m $id $c "failed: $why"
            } elseif {![dict exists $r figures $id]} {
                set w "[file tail [report_file $mb $c]]: no figure for $id in its block"
                dict set m $id $c "failed: $w"
                lappend fails $w
            } else { dict set m $id $c [dict get $r figures $id] }
        }
        if {$why ne ""} { lappend fails $why }
    }
    return [dict create measured $m fails $fails lines $lines]
}
