#!/usr/bin/env tclsh
# The specification table (spec/spec.tcl) and its checker (lib/spec.tcl), on figures the test
# writes from the table itself (no simulation, no second copy of the limits):
#   every binding ring5 row (G1-G9) and every binding core row (R1-R6, C1-C6) fails 0.1 % past
#   its limit at each of its keys and passes just inside and at the limit; Inf, -Inf, NaN,
#   "failed", "" and Tcl-looking strings fail every row with a reason and no Tcl error (and are
#   never run); negative, non-positive and fractional counts fail; a key of the row's conds not
#   measured fails; a key that is no condition of the row fails; the unmet-list rules (listed
#   row that passes, unknown or stretch id, release); the keys of the rows (the core's against
#   lists built from the condition table, per netlist kind: schematic and extracted) and the
#   condition table hold together; ring5's rows hold no key of the extracted seeds (pex-mc*);
#   spec::released: 0 without a v* tag (and with only x1), 1 with v1, and a one-line error (never
#   0) for a folder that is no repository, git absent from PATH and a git that crashes
#   (tests/cases/failclosed_h2_git_crash.sh); spec::report stops on that error.
# The checker is judged against unmet lists this test writes (none listed, or one row), so the
# cases hold whatever the real spec/unmet.txt lists today; the real list is checked on its own.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib spec.tcl]
source [file join $root lib sim.tcl]
# like every test here: no kit, no pass (the table is the kit's figures' judge)
sim::need_kit
set pass 0; set fail 0
# this test's run folder (the unmet lists it writes)
set rundir [file join $root build test_spec]
file delete -force $rundir
file mkdir $rundir
# An unmet list holding these lines (each "id reason"), written to the run folder; its path.
# Unless bare is 1, the list also holds the real list's entries that are not binding rows (the
# brief's parts not built, stretch rows not measured), so the row cases below meet the parts'
# rules whatever is built today; those rules have cases of their own (bare lists).
set nunmet 0
proc unmet_file {lines {bare 0}} {
    set path [file join $::rundir unmet-[incr ::nunmet].txt]
    set f [open $path w]
    puts $f "# written by tests/test_spec.tcl"
    foreach l $lines { puts $f $l }
    if {!$bare} {
        dict for {id why} [spec::unmet] {
            if {![dict exists $spec::rows $id] || [spec::field $id kind] ne "binding"} { puts $f "$id $why" }
        }
    }
    close $f
    return $path
}
# an empty file at dir/rel (its folders made)
proc touch {dir rel} { file mkdir [file dirname [file join $dir $rel]]; close [open [file join $dir $rel] w] }
set nolist [unmet_file {}]
set reallist [file join $root spec unmet.txt]

# judge quietly: the report's table goes to the null device
set spec::out [open /dev/null w]
# The report's failures (against the empty unmet list unless one is given); a Tcl error inside
# the checker comes back as a failure "TCL ERROR ..." which no case expects, so it fails the
# case that met it.
proc judge {measured {unmetfile {}} {released 0}} {
    if {$unmetfile eq ""} { set unmetfile $::nolist }
    if {[catch {spec::report $measured $unmetfile $released} fails]} { return [list "TCL ERROR $fails"] }
    return $fails
}
proc result {name ok detail} {
    if {$ok} { puts "PASS $name"; incr ::pass } else { puts "FAIL $name: $detail"; incr ::fail }
}
# fails must be empty (pattern "") or hold a message matching the pattern
proc expect {name fails pattern} {
    if {$pattern eq ""} {
        set ok [expr {[llength $fails] == 0}]
    } else {
        set ok [expr {[llength [lsearch -all -regexp $fails $pattern]] > 0}]
    }
    result $name $ok "got [list $fails]"
}
# a copy of the figures with one entry set (the figures themselves stay as they are)
proc with {m args} { dict set m {*}$args; return $m }
proc safe_judge {id key value} {
    if {[catch {spec::judge $id $key $value} why]} { return "TCL ERROR $why" }
    return $why
}

# ---- the rows under test: every binding ring5 row, found in the table ---------------------
set gates {}
dict for {id r} $spec::rows {
    if {[dict get $r block] eq "ring5" && [dict get $r kind] eq "binding"} { lappend gates $id }
}
result "the binding ring5 rows are G1..G9" [expr {$gates eq {G1 G2 G3 G4 G5 G6 G7 G8 G9}}] "got $gates"
# ... and every binding core row
set coregates {}
dict for {id r} $spec::rows {
    if {[dict get $r block] eq "core" && [dict get $r kind] eq "binding"} { lappend coregates $id }
}
result "the binding core rows are R1..R6, C1..C6" [expr {$coregates eq {R1 R2 R3 R4 R5 R6 C1 C2 C3 C4 C5 C6}}] "got $coregates"
set binding [lmap {id r} $spec::rows { expr {[dict get $r kind] eq "binding" ? $id : [continue]} }]
result "every binding row of the table is under test (ring5 or core)" \
    [expr {[lsort $binding] eq [lsort [concat $gates $coregates]]}] "binding rows: $binding"
set allgates [concat $gates $coregates]

# A value 0.1 % past the row's limit, on its failing side ("" when the row has no such case).
proc past {id} {
    set lim [spec::field $id limit]
    switch -- [spec::field $id cmp] {
        >= { return [expr {$lim*0.999}] }
        <= {
            if {$lim != 0} { return [expr {$lim*1.001}] }
            if {[spec::field $id valid] eq "count"} { return 1 }
        }
    }
    return ""
}
# Values that meet the row: 0.1 % inside, and the limit itself.
proc inside {id} {
    set lim [spec::field $id limit]
    switch -- [spec::field $id cmp] {
        >= { return [list [expr {$lim*1.001}] $lim] }
        <= {
            if {$lim != 0} { return [list [expr {$lim*0.999}] $lim] }
            if {[spec::field $id valid] eq "count"} { return [list 0] }
        }
    }
    return ""
}
foreach id $allgates {
    result "$id has a just-past and a just-inside case" [expr {[past $id] ne "" && [inside $id] ne ""}] \
        "cmp [spec::field $id cmp] limit [spec::field $id limit] valid [spec::field $id valid]: no case written"
}

# figures that meet every binding row (ring5 and core) at every key
set good {}
foreach id $allgates {
    foreach k [spec::keys $id] { dict set good $id $k [lindex [inside $id] 0] }
}
expect "met rows pass (nothing listed)" [judge $good] ""
# the real list: figures meeting every binding row it does not list, none for the rows it lists
set listed [dict keys [spec::unmet]]
expect "the real spec/unmet.txt: met or listed rows pass (listed: [expr {[llength $listed] ? $listed : "none"}])" \
    [judge [dict remove $good {*}$listed] $reallist] ""

# ---- every gate fails just past its limit, at each of its keys, naming the row and key -----
foreach id $allgates {
    set v [past $id]
    if {$v eq ""} continue
    set lim [spec::field $id limit]
    set side [expr {[spec::field $id cmp] eq ">=" ? "<" : ">"}]
    set bad {}
    foreach k [spec::keys $id] {
        set fails [judge [with $good $id $k $v]]
        set mine [lsearch -all -inline -regexp $fails "^$id misses at [string map {( \\( ) \\)} $k]: .*$side $lim "]
        # the row fails, and nothing else does
        if {[llength $fails] != 1 || [llength $mine] != 1} { lappend bad "$k: [list $fails]" }
        set why [safe_judge $id $k $v]
        if {![string match "* $side $lim *" $why]} { lappend bad "judge $k: '$why'" }
        if {[spec::ok $id $v] || [spec::ok $id $v $k]} { lappend bad "spec::ok $k says 1" }
    }
    result "$id [spec::field $id cmp] $lim: [format %.6g $v] at each of its [llength [spec::keys $id]] keys fails, naming row and key" \
        [expr {![llength $bad]}] [join $bad "; "]
}

# ---- and passes just inside and at the limit, at every key at once ----------------------
foreach id $allgates {
    foreach v [inside $id] {
        set m $good
        foreach k [spec::keys $id] { dict set m $id $k $v }
        set fails [judge $m]
        set bad [expr {[llength $fails] ? "report: [list $fails]" : ""}]
        foreach k [spec::keys $id] {
            set why [safe_judge $id $k $v]
            if {$why ne ""} { set bad "judge $k: $why"; break }
            if {![spec::ok $id $v $k]} { set bad "spec::ok at $k says 0"; break }
        }
        if {$bad eq "" && ![spec::ok $id $v]} { set bad "spec::ok says 0" }
        result "$id [spec::field $id cmp] [spec::field $id limit]: [format %.6g $v] at every key passes" \
            [expr {$bad eq ""}] $bad
    }
}

# ---- figures that are no finite number fail every row with a reason, never a Tcl error ----
# the Tcl-looking strings would exit 3 or set ::pwned if anything ran them
foreach v [list Inf -Inf NaN failed "" {[exit 3]} {[set ::pwned 1]} {$::pass} "1 2" "{" "1e400" "0x10"] {
    set bad {}
    foreach id $gates {
        set k [lindex [spec::keys $id] end]
        set fails [judge [with $good $id $k $v]]
        if {[llength $fails] != 1 || ![regexp "^$id misses at \\S+: (not a number|not finite): " [lindex $fails 0]]} {
            lappend bad "$id: [list $fails]"
        }
        set why [safe_judge $id $k $v]
        if {![regexp {^(not a number|not finite): } $why]} { lappend bad "judge $id: '$why'" }
    }
    result "[spec::show $v] fails each of $gates with a reason, no Tcl error" [expr {![llength $bad]}] [join $bad "; "]
}
# the core rows at every one of their keys, with the core bench's own "failed: <why>" figures
set nkeys 0
foreach id $coregates { incr nkeys [llength [spec::keys $id]] }
foreach v [list Inf -Inf NaN "failed: no tt bias for 433 MHz" "failed: did not converge / too slow" failed "" \
               " 400" {[exit 3]} {[set ::pwned 1]} {$::pass} "1 2" "{" "1e400" "0x10"] {
    set bad {}
    foreach id $coregates {
        foreach k [spec::keys $id] {
            set fails [judge [with $good $id $k $v]]
            set mine "^$id misses at [string map {( \\( ) \\)} $k]: (not a number|not finite): "
            if {[llength $fails] != 1 || ![regexp $mine [lindex $fails 0]]} { lappend bad "$id $k: [list $fails]" }
            set why [safe_judge $id $k $v]
            if {![regexp {^(not a number|not finite): } $why]} { lappend bad "judge $id $k: '$why'" }
            if {[catch {spec::ok $id $v $k} ok] || $ok} { lappend bad "spec::ok $id $k: $ok" }
        }
    }
    result "[spec::show $v] fails each core row at each of its keys ($nkeys) with a reason, no Tcl error" \
        [expr {![llength $bad]}] [join $bad "; "]
}
result "no figure was run as a command" [expr {![info exists ::pwned]}] "::pwned was set"
expect "Inf reads: not finite: Inf" [list [safe_judge G1 tt Inf]] {^not finite: Inf$}
expect "NaN reads: not a number: NaN" [list [safe_judge G2 tt/max NaN]] {^not a number: NaN$}
expect "a failed run reads: not a number: failed" [list [safe_judge G3 ss failed]] {^not a number: failed$}

# ---- signs and counts ----------------------------------------------------------------
expect "-60 uA fails G3 (negative)" [judge [with $good G3 tt -60]] {^G3 misses at tt: negative: -60 }
expect "a DRC count of -1 fails G6 (negative)" [judge [with $good G6 drc(full) -1]] {^G6 misses at drc\(full\): negative: -1 }
expect "an LVS figure of 0.5 fails G7 (not a count)" [judge [with $good G7 netgen 0.5]] {^G7 misses at netgen: not a count: 0.5 }
expect "a KLayout count of 0.5 fails G6 (not a count)" [judge [with $good G6 klayout 0.5]] {^G6 misses at klayout: not a count: 0.5 }
# the core's sign-off rows (count kind): 1 error fails, 0 passes, at each key; negative and
# fractional counts fail
foreach {id k} {C5 drc(full) C5 klayout C6 netgen} {
    set kre [string map {( \\( ) \\)} $k]
    expect "a core count of 1 at $k fails $id" [judge [with $good $id $k 1]] "^$id misses at $kre: 1 > 0 errors"
    expect "a core count of 0 at $k passes $id" [judge [with $good $id $k 0]] ""
    expect "a core count of -1 at $k fails $id (negative)" [judge [with $good $id $k -1]] "^$id misses at $kre: negative: -1 "
    expect "a core count of 0.5 at $k fails $id (not a count)" [judge [with $good $id $k 0.5]] "^$id misses at $kre: not a count: 0.5 "
}
expect "the core DRC row C5 not measured (G6, ring5's, measured) fails" [judge [dict remove $good C5]] {^C5 not measured at drc\(full\), klayout }
expect "a frequency of 0 fails G1 (not positive)" [judge [with $good G1 pex-ff 0]] {^G1 misses at pex-ff: not positive: 0 }
expect "-0.1 % fails G5 (negative)" [judge [with $good G5 ff/nom -0.1]] {^G5 misses at ff/nom: negative: -0.1 }
# the core rows' kinds, at every key: just below zero fails every row (negative); zero fails a
# positive row (R1, a frequency) and meets a nonneg row with an upper limit (a perfect figure)
foreach id $coregates {
    set valid [spec::field $id valid]
    set cmp [spec::field $id cmp]
    if {$valid eq "positive"} {
        set zero {^not positive: 0$}
    } elseif {$cmp eq "<=" && $valid in {nonneg count}} {
        set zero {^$}
    } else { set zero "" }
    set bad [expr {$zero eq "" ? [list "no case written for valid $valid cmp $cmp"] : {}}]
    foreach k [spec::keys $id] {
        set why [safe_judge $id $k -1e-9]
        if {$why ne "negative: -1e-9"} { lappend bad "judge $k -1e-9: '$why'" }
        set fails [judge [with $good $id $k -1e-9]]
        if {[llength $fails] != 1 || [string first "$id misses at $k: negative: -1e-9 " [lindex $fails 0]] != 0} {
            lappend bad "$k -1e-9: [list $fails]"
        }
        if {$zero eq ""} continue
        set why [safe_judge $id $k 0]
        if {![regexp $zero $why]} { lappend bad "judge $k 0: '$why'" }
        set fails [judge [with $good $id $k 0]]
        if {$zero eq {^$} ? [llength $fails] : ([llength $fails] != 1 || [string first "$id misses at $k: not positive: 0 " [lindex $fails 0]] != 0)} {
            lappend bad "$k 0: [list $fails]"
        }
    }
    result "$id ($valid, $cmp): -1e-9 fails (negative) at each of its keys, 0 [expr {$zero eq {^$} ? "passes" : "fails (not positive)"}]" \
        [expr {![llength $bad]}] [join $bad "; "]
}

# ---- every key measured, and no other -------------------------------------------------
set fails [judge [dict replace $good G1 [list tt [lindex [inside G1] 0]]]]
set miss [lsearch -inline -regexp $fails {^G1 not measured at }]
set named [lmap k [lrange [spec::keys G1] 1 end] { expr {[string first " $k" $miss] >= 0 ? $k : [continue]} }]
result "G1 measured only at tt fails, naming the 12 keys not measured" \
    [expr {[llength $fails] == 1 && [llength $named] == 12}] "got [list $fails]"
expect "G1 measured at an extra key (tt/max) fails" \
    [judge [with $good G1 tt/max [lindex [inside G1] 0]]] {^G1 measured at tt/max, not a condition of the row}
expect "G2 measured at a misspelt key (pex_ss/max) fails" \
    [judge [with $good G2 pex_ss/max 1]] {^G2 measured at pex_ss/max, not a condition of the row}
expect "G4 without mc/nom fails" [judge [with $good G4 [list mc/max 0]]] {^G4 not measured at mc/nom }
expect "G5 at tt alone (the old bench) fails" [judge [with $good G5 {tt 0.1}]] {^G5 measured at tt, not a condition of the row}
expect "a ring5 row not measured at all fails" [judge [dict remove $good G7]] {^G7 not measured at netgen }
expect "figures that are no key -> value list fail the row" [judge [with $good G1 {1000}]] {^G1 measured figures are not a key}
expect "figures for an id that is no row fail" [judge [with $good G01 {tt 1000}]] {^measured figures for G01, which is not a row}
expect "a measured table that is no dict fails" [judge "G1 {tt 1000} G2"] {^measured figures are not an id}
expect "judge: an unknown row is a reason, not an error" [list [safe_judge X9 tt 1]] {^no row X9 }
expect "judge: a key with brackets is a reason, not an error" [list [safe_judge G1 {[exit 3]} 1000]] {^\[exit 3\] is not a condition of row G1$}
# the core rows: a key of another mode, a seed for the group, the group for a seed
set fails [judge [dict replace $good R1 [list tt/max [lindex [inside R1] 0]]]]
set miss [lsearch -inline -regexp $fails {^R1 not measured at }]
set named [lmap k [lrange [spec::keys R1] 1 end] { expr {[string first " $k" $miss] >= 0 ? $k : [continue]} }]
result "R1 measured only at tt/max fails, naming the [expr {[llength [spec::keys R1]] - 1}] keys not measured" \
    [expr {[llength $fails] == 1 && [llength $named] == [llength [spec::keys R1]] - 1}] "got [list $fails]"
expect "R4 measured at tt/max (R1's mode, not f433) fails" \
    [judge [with $good R4 tt/max 150]] {^R4 measured at tt/max, not a condition of the row}
expect "R2 measured per seed (mc1) fails: its key is the group" \
    [judge [with $good R2 mc1 1]] {^R2 measured at mc1, not a condition of the row}
expect "C3 measured at the group (mc/nom) fails: its keys are the seeds" \
    [judge [with $good C3 mc/nom 0.01]] {^C3 measured at mc/nom, not a condition of the row}
set seedkeys [lsearch -all -inline -glob [spec::keys C4] mc*]
expect "C4 without its seed keys fails, naming them" \
    [judge [dict replace $good C4 [dict filter [dict get $good C4] script {k v} { expr {$k ni $seedkeys} }]]] \
    "^C4 not measured at [join $seedkeys {, }] "
expect "a core row not measured at all fails" [judge [dict remove $good R6]] {^R6 not measured at layout }
foreach {id k} {R1 tt/f433 R4 tt/max R5 tt/f433 R2 mc1 C3 mc/nom R6 tt C1 tt/max} {
    expect "judge: $id at $k is no condition of the row" [list [safe_judge $id $k 1]] "^[string map {/ /} $k] is not a condition of row $id\$"
}

# ---- the unmet list ------------------------------------------------------------------
# The lists under test are written by the test (one line each, the figures meet every other
# row): copies of the real list kept in tests/cases/unmet_*.txt go stale whenever a row is
# listed or met (they lacked C1-C4, then listed R1-R5 after they were met).
set g1list [unmet_file {{G1 listed although met}}]
set core1list [unmet_file {{R3 listed although met}}]
expect "a listed row that now passes fails" \
    [judge $good $g1list] {^G1 meets its limit but is still on the unmet list}
expect "a listed core row that now passes fails" \
    [judge $good $core1list] {^R3 meets its limit but is still on the unmet list}
expect "a listed row that misses passes (it is listed)" \
    [judge [with $good G1 ss 700] $g1list] ""
expect "a listed core row that misses passes (it is listed)" \
    [judge [with $good R3 mc [past R3]] $core1list] ""
expect "a listed row that misses fails after a release" \
    [judge [with $good G1 ss 700] $g1list 1] {^G1 misses after a release}
expect "the list names no row of the table -> fails" \
    [judge $good [unmet_file {{X9 no such row}}]] {names X9, which is neither a row nor a part}
expect "the list names a measured stretch row -> fails" \
    [judge [with $good S1 {tt 1.5}] [unmet_file {}]] {^S1 is measured but still on the unmet list}
expect "after a release, a listed row -> fails" \
    [judge [with $good G1 ss 700] $g1list 1] {release tag v\* exists while the unmet list holds entries}
expect "after a release, a list holding only parts not built / stretch rows not measured -> fails" \
    [judge $good $nolist 1] {release tag v\* exists while the unmet list holds entries}
# a folder where every part of the table is built (one file for each pattern, "*" as "x")
set allbuilt [file join $rundir parts_all]
dict for {id p} $spec::parts { foreach pat [dict get $p built] { touch $allbuilt [string map {* x} $pat] } }
set emptylist [unmet_file {} 1]
expect "nothing listed, every part built, S1 measured, after a release: every met row passes" \
    [spec::report [with $good S1 {tt 1.5}] $emptylist 1 $allbuilt] ""
# the real list's other entries without S1: S1 measured and not listed
set nos1 [unmet_file [lmap {id why} [spec::unmet] {expr {$id ne "S1" && (![dict exists $spec::rows $id] || [spec::field $id kind] ne "binding") ? "$id $why" : [continue]}}] 1]
expect "a stretch row that misses gates nothing" [judge [with $good S1 {tt 9.9}] $nos1] ""
expect "a stretch row with a bad figure and a wrong key gates nothing" [judge [with $good S1 {tt/x NaN}] $nos1] ""
set bad {}
dict for {id why} [spec::unmet] {
    if {!([dict exists $spec::rows $id] || [dict exists $spec::parts $id]) || [string trim $why] eq ""} { lappend bad $id }
}
expect "spec/unmet.txt names rows and parts of spec/ only, each with a reason" [lmap b $bad {list "bad entry $b"}] ""

# ---- the brief's parts and stretch rows on the unmet list (spec::parts_check) ----------------
# A folder of this test's own, with the files of one part laid out (a part "built" there), and
# a copy of the table's parts pointed at it: every rule on both sides, and a part one file short.
set pdir [file join $rundir parts]
file mkdir $pdir
set lab2files {labs/lab2-coupler/README.md labs/lab2-coupler/skeleton/core.spice labs/lab2-coupler/REFERENCE labs/lab2-coupler/grade.tcl}
foreach f $lab2files { touch $pdir $f }
result "part_status: lab2 built where its four files are" [dict get [spec::part_status lab2 $pdir] built] [spec::part_status lab2 $pdir]
result "part_status: lab3 not built there (nothing of it)" [expr {![dict get [spec::part_status lab3 $pdir] built]}] [spec::part_status lab3 $pdir]
set short [file join $rundir parts_short]
file mkdir $short
foreach f [lrange $lab2files 0 end-1] { touch $short $f }
set st [spec::part_status lab2 $short]
result "part_status: lab2 one file short (no grader) is not built, and the missing pattern is named" \
    [expr {![dict get $st built] && [dict get $st missing] eq {labs/lab2-*/grade.tcl}}] $st
result "part_status: an unknown part is an error" [catch {spec::part_status nopart $pdir}] ""
# every part and stretch row of the table: built/measured or not, listed or not
set allparts [dict keys $spec::parts]
set none {}
foreach id $allparts { lappend none "$id not built" }
set lab2only [lsearch -all -inline -not -regexp $none {^lab2 }]
set measured_s1 [with $good S1 {tt 1.5}]
proc pfails {unmetlines measured dir} {
    set u {}
    foreach l $unmetlines { regexp {^(\S+)\s*(.*)$} $l -> id why; dict set u $id $why }
    if {[catch {spec::parts_check $u $measured $dir} f]} { return [list "TCL ERROR $f"] }
    return $f
}
expect "parts: lab2 built and not listed, the others listed, S1 measured: passes" [pfails $lab2only $measured_s1 $pdir] ""
expect "parts: lab2 built but still listed -> fails" [pfails $none $measured_s1 $pdir] {^lab2 is built .* but still on the unmet list}
expect "parts: lab2 not built (one file short) and not listed -> fails, naming the missing file" \
    [pfails $lab2only $measured_s1 $short] {^lab2 .* is not built \(no labs/lab2-\*/grade.tcl\) and not on the unmet list}
expect "parts: lab3 not built and not listed -> fails" \
    [pfails [lsearch -all -inline -not -regexp $lab2only {^lab3 }] $measured_s1 $pdir] {^lab3 .* is not built .* and not on the unmet list}
expect "parts: S1 not measured and not listed -> fails" [pfails $lab2only $good $pdir] {^S1 .* is not measured and not on the unmet list}
expect "parts: S1 not measured and listed -> passes" [pfails [concat $lab2only {{S1 no jitter bench}}] $good $pdir] ""
expect "parts: S1 measured and listed -> fails" [pfails [concat $lab2only {{S1 no jitter bench}}] $measured_s1 $pdir] {^S1 is measured but still on the unmet list}
expect "parts: an entry that is neither row nor part -> fails" [pfails [concat $lab2only {{lab9 a lab nobody asked for}}] $measured_s1 $pdir] {names lab9, which is neither a row nor a part}
expect "parts: an entry without a reason -> fails" [pfails [concat [lsearch -all -inline -not -regexp $lab2only {^lab3 }] {lab3}] $measured_s1 $pdir] {names lab3 without a reason}
# the report carries the parts' failures and prints the list's two kinds
set bare [unmet_file $lab2only 1]
expect "report: lab2 built in the parts folder, the rest listed, S1 measured: passes" [spec::report $measured_s1 $bare 0 $pdir] ""
expect "report: the same with lab2 listed fails" [spec::report $measured_s1 [unmet_file $none 1] 0 $pdir] {^lab2 is built}
expect "report: a part listed blocks a release" [spec::report $measured_s1 $bare 1 $pdir] {release tag v\* exists while the unmet list holds entries}
# the real table and list on the repository: the parts built today are not listed, the others are
expect "the real spec/unmet.txt against the repository's parts and the unmeasured stretch rows" \
    [spec::parts_check [spec::unmet] $good] ""

# ---- spec::keys ----------------------------------------------------------------------
proc keys_are {name got want} { result $name [expr {$got eq $want}] "got [list $got], want [list $want]" }
keys_are "G1 keys: 13" [llength [spec::keys G1]] 13
keys_are "G1 schematic keys: 10" [llength [spec::keys G1 schematic]] 10
keys_are "G1 extracted keys: pex-tt pex-ss pex-ff" [spec::keys G1 extracted] {pex-tt pex-ss pex-ff}
keys_are "G2 keys: 26" [llength [spec::keys G2]] 26
keys_are "G2 extracted keys: 6" [llength [spec::keys G2 extracted]] 6
keys_are "G3 keys: those of G1" [spec::keys G3] [spec::keys G1]
keys_are "G4 keys: mc/max mc/nom" [spec::keys G4] {mc/max mc/nom}
keys_are "G4 schematic keys: mc/max mc/nom (the group's netlist)" [spec::keys G4 schematic] {mc/max mc/nom}
set both [concat {*}[lmap c [spec::keys G1] {list $c/max $c/nom}]]
foreach id {G2 G5 G8 G9} { keys_are "$id keys: G1's conditions x {max nom}" [spec::keys $id] $both }
keys_are "G6 keys: drc(full) klayout" [spec::keys G6] {drc(full) klayout}
keys_are "G6 schematic keys: none" [spec::keys G6 schematic] {}
keys_are "G7 keys: netgen" [spec::keys G7] {netgen}
keys_are "condition mc3 has seed 3" [dict get [spec::condition_of mc3] seed] 3
keys_are "extracted conditions: pex-tt pex-ss pex-ff, the seeds pex-mc1-5 and their group" [spec::conditions extracted] \
    {pex-tt pex-ss pex-ff pex-mc1 pex-mc2 pex-mc3 pex-mc4 pex-mc5 pex-mc}
# ring5's rows: exactly the keys they had before the extracted seeds came (pex-mc* are the core's)
set pexmc [dict get [spec::condition_of pex-mc] group]
set bad {}
foreach id $gates {
    foreach k [spec::keys $id] { if {[spec::base $k] in [concat $pexmc pex-mc]} { lappend bad "$id $k" } }
}
keys_are "ring5's rows hold no key of the extracted seeds ($pexmc)" $bad {}
keys_are "ring5's simulation conditions: every one of spec/ but the extracted seeds" $spec::ring5_sims \
    [lmap c [spec::sims] {expr {$c in $pexmc ? [continue] : $c}}]
keys_are "G5 keys: 26 (13 conditions x max, nom)" [llength [spec::keys G5]] 26
keys_are "spec::sims_of ring5: the conditions ring5's datasheet runs (ring5_sims)" [spec::sims_of ring5] $spec::ring5_sims
keys_are "spec::sims_of ring5 extracted: pex-tt pex-ss pex-ff" [spec::sims_of ring5 extracted] {pex-tt pex-ss pex-ff}
keys_are "spec::sims_of core extracted: the extracted corners, then the seeds of group pex-mc" [spec::sims_of core extracted] \
    [concat {pex-tt pex-ss pex-ff} $pexmc]

# ---- the core rows' keys, against lists built from the condition table --------------------
# per netlist kind: corners = the simulation conditions without a seed; seeds = those with one
# (their group is the Monte Carlo key); typical = the corner on the kit's tt section; area: the
# layout tool that measures the bounding box
foreach kind {schematic extracted} {
    set corners($kind) {}; set seeded($kind) {}
    foreach n [spec::conditions $kind] {
        set c [spec::condition_of $n]
        if {![dict exists $c section]} continue
        if {[dict exists $c seed]} { lappend seeded($kind) $n } else { lappend corners($kind) $n }
    }
    set grp($kind) [lmap n [spec::conditions] {
        set c [spec::condition_of $n]
        expr {[dict exists $c group] && [dict get $c group] eq $seeded($kind) ? $n : [continue]} }]
    keys_are "$kind: one group holds the seeded conditions ($seeded($kind)) in table order" [llength $grp($kind)] 1
    set typ($kind) [lmap n $corners($kind) { expr {[dict get [spec::condition_of $n] section] eq "tt" ? $n : [continue]} }]
    keys_are "$kind: one corner runs the kit's typical section (tt)" [llength $typ($kind)] 1
    # the corners of the kit's tt, ss and ff sections (R5's: the brief's typical and the two
    # global corners, not the mixed sf/fs)
    set tsf($kind) [lmap n $corners($kind) { expr {[dict get [spec::condition_of $n] section] in {tt ss ff} ? $n : [continue]} }]
    keys_are "$kind: three corners run the kit's tt, ss, ff sections" [llength $tsf($kind)] 3
}
keys_are "the schematic corners without a seed: tt ss ff sf fs" $corners(schematic) {tt ss ff sf fs}
keys_are "the extracted corners without a seed: pex-tt pex-ss pex-ff" $corners(extracted) {pex-tt pex-ss pex-ff}
keys_are "the extracted seeds: pex-mc1 .. pex-mc5" $seeded(extracted) {pex-mc1 pex-mc2 pex-mc3 pex-mc4 pex-mc5}
set area [lmap n [spec::conditions layout] {
    set c [spec::condition_of $n]
    expr {[dict exists $c tool] && [string match "*bounding box*" [dict get $c tool]] ? $n : [continue]} }]
keys_are "one layout tool measures the bounding box" [llength $area] 1
foreach m {max f433 nom} { result "mode $m is defined in spec::modes" [dict exists $spec::modes $m] "modes: [dict keys $spec::modes]" }
proc at {conds mode} { return [lmap c $conds { string cat $c / $mode }] }
set allc [concat $corners(schematic) $corners(extracted)]
set alls [concat $seeded(schematic) $seeded(extracted)]
keys_are "R1 keys: the corners of both kinds ($allc) at max" [spec::keys R1] [at $allc max]
keys_are "C2 keys: the corners of both kinds at max" [spec::keys C2] [at $allc max]
keys_are "R4 keys: the corners of both kinds at f433" [spec::keys R4] [at $allc f433]
keys_are "C1 keys: the corners of both kinds at f433" [spec::keys C1] [at $allc f433]
keys_are "C3 keys: the corners at f433, then the seeds of both kinds ($alls) at nom" [spec::keys C3] [concat [at $allc f433] [at $alls nom]]
keys_are "C4 keys: the corners at f433, then the seeds of both kinds at nom" [spec::keys C4] [concat [at $allc f433] [at $alls nom]]
# the report conditions (make mc's full Monte Carlo: its own command, run again by the datasheet;
# never in the benches' decks)
set reports [lmap n [spec::conditions] { expr {[dict exists [spec::condition_of $n] report] ? $n : [continue]} }]
keys_are "one report condition (the full Monte Carlo, mc50)" $reports mc50
keys_are "R2 keys: the seeds' groups ($grp(schematic) $grp(extracted)), then the full Monte Carlo ($reports)" [spec::keys R2] [concat $grp(schematic) $grp(extracted) $reports]
keys_are "R3 keys: the seeds' groups, then the full Monte Carlo" [spec::keys R3] [concat $grp(schematic) $grp(extracted) $reports]
keys_are "spec::sims_of core: no report condition (the benches' decks never run the 50 seeds)" \
    [lmap c [spec::sims_of core] {expr {$c in $reports || ![dict exists [spec::condition_of $c] section] ? $c : [continue]}}] {}
keys_are "no row but R2/R3 is judged at a report condition" \
    [lmap {id r} $spec::rows {expr {$id ni {R2 R3} && [llength [lmap k [dict get $r conds] {expr {[spec::base $k] in $reports ? $k : [continue]}}]] ? $id : [continue]}}] {}
keys_are "R5 keys: the tt, ss, ff corners of both kinds ($tsf(schematic) $tsf(extracted))" [spec::keys R5] [concat $tsf(schematic) $tsf(extracted)]
keys_are "R6 keys: the bounding-box tool ($area)" [spec::keys R6] $area
keys_are "C5 keys: the DRC tools (G6's)" [spec::keys C5] [spec::keys G6]
keys_are "C6 keys: the LVS tool (G7's)" [spec::keys C6] [spec::keys G7]
foreach kind {schematic extracted} {
    keys_are "R1 $kind keys: its corners at max" [spec::keys R1 $kind] [at $corners($kind) max]
    keys_are "C3 $kind keys: its corners at f433, its seeds at nom" [spec::keys C3 $kind] [concat [at $corners($kind) f433] [at $seeded($kind) nom]]
    keys_are "R2 $kind keys: its group, then its report conditions" [spec::keys R2 $kind] \
        [concat $grp($kind) [lmap c $reports {expr {[dict get [spec::condition_of $c] netlist] eq $kind ? $c : [continue]}}]]
    keys_are "R4 $kind keys: its corners at f433" [spec::keys R4 $kind] [at $corners($kind) f433]
    keys_are "R5 $kind keys: its tt, ss, ff corners" [spec::keys R5 $kind] $tsf($kind)
}
keys_are "R6 schematic keys: none" [spec::keys R6 schematic] {}
keys_are "R6 layout keys: the bounding-box tool" [spec::keys R6 layout] $area
keys_are "C5 schematic and extracted keys: none" [concat [spec::keys C5 schematic] [spec::keys C5 extracted]] {}

# ---- the table holds together -----------------------------------------------------------
set bad {}
set fields {brief cmp limit unit valid kind cond conds block what}
dict for {id r} $spec::rows {
    set lacks [lmap f $fields { expr {[dict exists $r $f] ? [continue] : $f} }]
    if {[llength $lacks]} { lappend bad "$id has no $lacks"; continue }
    if {[dict get $r cmp] ni {<= >= range}} { lappend bad "$id cmp [dict get $r cmp]" }
    if {[dict get $r valid] ni {nonneg positive count}} { lappend bad "$id valid [dict get $r valid]" }
    if {[dict get $r kind] ni {binding stretch}} { lappend bad "$id kind [dict get $r kind]" }
    foreach l [dict get $r limit] { if {![string is double -strict $l]} { lappend bad "$id limit [dict get $r limit]" } }
    if {[dict get $r kind] eq "binding" && ![llength [dict get $r conds]]} { lappend bad "$id has no conds" }
    if {[llength [lsort -unique [dict get $r conds]]] != [llength [dict get $r conds]]} { lappend bad "$id repeats a key" }
    foreach k [dict get $r conds] {
        set parts [split $k /]
        if {[llength $parts] > 2} { lappend bad "$id key $k has two modes" }
        if {![dict exists $spec::conditions [lindex $parts 0]]} { lappend bad "$id key $k: no condition [lindex $parts 0]" }
        if {[llength $parts] == 2 && ![dict exists $spec::modes [lindex $parts 1]]} { lappend bad "$id key $k: no mode [lindex $parts 1]" }
    }
}
expect "every row has its fields, and its keys name defined conditions and modes" $bad ""

# the model sections of the kit's combined library
set lib [file join [sim::kit] libs.tech combined sky130.lib.spice]
set f [open $lib]; set sections [regexp -all -inline -line {^\.lib\s+(\S+)} [read $f]]; close $f
set sections [lmap {- s} $sections {set s}]
set bad {}; set seeds {schematic {} extracted {}}
dict for {name c} $spec::conditions {
    if {[dict exists $c section]} {
        set lacks [lmap f {section vdd temp netlist} { expr {[dict exists $c $f] ? [continue] : $f} }]
        if {[llength $lacks]} { lappend bad "$name has no $lacks"; continue }
        if {[dict get $c section] ni $sections} { lappend bad "$name: section [dict get $c section] not in [file tail $lib]" }
        if {![string is double -strict [dict get $c vdd]] || [dict get $c vdd] <= 0} { lappend bad "$name vdd [dict get $c vdd]" }
        if {![string is double -strict [dict get $c temp]]} { lappend bad "$name temp [dict get $c temp]" }
        if {[dict get $c netlist] ni {schematic extracted}} { lappend bad "$name netlist [dict get $c netlist]" }
        if {[dict get $c section] eq "tt_mm"} {
            if {![dict exists $c seed] || ![string is integer -strict [dict get $c seed]]} {
                lappend bad "$name (mismatch) has no integer seed"
            } elseif {[dict get $c seed] in [dict get $seeds [dict get $c netlist]]} {
                lappend bad "$name repeats seed [dict get $c seed] of its netlist kind"
            } else { dict lappend seeds [dict get $c netlist] [dict get $c seed] }
        } elseif {[dict exists $c seed]} { lappend bad "$name has a seed but no mismatch section" }
        if {[dict get $c netlist] eq "extracted"} {
            if {![regexp {^pex-(.+)$} $name -> x] || ![dict exists $spec::conditions $x]} {
                lappend bad "$name: extracted, but not pex-<a schematic condition>"
            } else {
                set s [dict get $spec::conditions $x]
                foreach f {section vdd temp} {
                    if {![dict exists $s $f] || [dict get $s $f] ne [dict get $c $f]} { lappend bad "$name $f differs from $x" }
                }
                if {[dict get $s netlist] ne "schematic"} { lappend bad "$x, the corner of $name, is not a schematic condition" }
            }
        }
    } elseif {[dict exists $c group]} {
        if {![dict exists $c netlist]} { lappend bad "group $name has no netlist"; continue }
        foreach m [dict get $c group] {
            if {![dict exists $spec::conditions $m section]} { lappend bad "group $name: $m is no simulation condition"; continue }
            if {[dict get $spec::conditions $m netlist] ne [dict get $c netlist]} { lappend bad "group $name: $m has another netlist" }
        }
        if {[llength [dict get $c group]] < 2} { lappend bad "group $name has fewer than 2 members" }
    } elseif {[dict exists $c tool]} {
        if {![dict exists $c netlist] || [dict get $c netlist] ne "layout"} { lappend bad "tool $name: netlist must be layout" }
    } elseif {[dict exists $c report]} {
        # a committed report of a make target (its command run again by the datasheet): its make target, file, seeds first..last,
        # the bias condition (a simulation condition without a seed) and the mismatch one (seeded)
        set lacks [lmap f {report file seeds bias mismatch netlist} { expr {[dict exists $c $f] ? [continue] : $f} }]
        if {[llength $lacks]} { lappend bad "report $name has no $lacks"; continue }
        if {![regexp {^[a-z][a-z0-9_-]*$} [dict get $c report]]} { lappend bad "report $name: make target '[dict get $c report]'" }
        if {![file isfile [file join $root [dict get $c file]]]} { lappend bad "report $name: no file [dict get $c file]" }
        if {![regexp {^([0-9]+)\.\.([0-9]+)$} [dict get $c seeds] -> s0 s1] || $s0 < 1 || $s1 <= $s0} { lappend bad "report $name: seeds '[dict get $c seeds]' not first..last" }
        set b [dict get $c bias]; set m [dict get $c mismatch]
        if {![dict exists $spec::conditions $b section] || [dict exists $spec::conditions $b seed]} { lappend bad "report $name: bias $b is no simulation condition without a seed" }
        if {![dict exists $spec::conditions $m seed]} { lappend bad "report $name: mismatch $m is no seeded simulation condition" }
        if {[dict exists $c section]} { lappend bad "report $name has a section: CI would simulate it" }
        if {[dict get $c netlist] ni {schematic extracted}} { lappend bad "report $name netlist [dict get $c netlist]" }
    } else {
        lappend bad "$name has neither section/vdd/temp, group, tool nor report"
    }
}
expect "every condition has section/vdd/temp (a kit section), a group, a tool or a report" $bad ""
result "mismatch conditions: 5 distinct seeds a netlist kind, the same seeds for both" \
    [expr {[llength [dict get $seeds schematic]] == 5 && [dict get $seeds schematic] eq [dict get $seeds extracted]}] "seeds $seeds"
foreach {g kind} {mc schematic pex-mc extracted} {
    result "condition $g groups the 5 $kind mismatch seeds" \
        [expr {[lsort [dict get [spec::condition_of $g] group]] eq [lsort [lmap {n c} $spec::conditions {
            expr {[dict exists $c seed] && [dict get $c netlist] eq $kind ? $n : [continue]}}]]}] "$g = [dict get [spec::condition_of $g] group]"
}

# ---- spec::released: git that cannot answer is an error (one line), never "not released"
# Each case in a child tclsh (its own PATH and environment): the result printed as "OK <0|1>" or
# "ERROR <message>". GIT_CEILING_DIRECTORIES keeps git from finding the project's repository
# above the folders made here.
set gdir [file join $rundir git]
file mkdir $gdir
proc released_in {dir {path {}}} {
    set script "source [list [file join $::root lib spec.tcl]]\n"
    append script "if {\[catch {spec::released [list $dir]} r\]} { puts \"ERROR \$r\" } else { puts \"OK \$r\" }\n"
    set env [list GIT_CEILING_DIRECTORIES $::gdir]
    if {$path ne ""} { lappend env PATH $path }
    return [string trimright [exec env {*}[lmap {k v} $env {string cat $k = $v}] [info nameofexecutable] << $script 2>@1] \n]
}
# a repository without a v* tag, then with tag x1 (outside the pattern), then with v1
set repo [file join $gdir repo]
file mkdir $repo
exec git -C $repo init -q 2>@1
exec git -C $repo -c user.name=test_spec -c user.email=test_spec@invalid commit -q --allow-empty -m "test_spec: an empty commit" 2>@1
set r [released_in $repo]
result "released: a repository with no tag is not released" [expr {$r eq "OK 0"}] $r
exec git -C $repo tag x1 2>@1
set r [released_in $repo]
result "released: a tag x1 (not v*) is no release" [expr {$r eq "OK 0"}] $r
exec git -C $repo tag v1 2>@1
set r [released_in $repo]
result "released: a tag v1 is a release" [expr {$r eq "OK 1"}] $r
# the project's own repository answers (whatever its tags)
set r [released_in $root]
result "released: the project's repository answers 0 or 1" [expr {$r in {"OK 0" "OK 1"}}] $r
# a folder that is no repository
set norepo [file join $gdir norepo]
file mkdir $norepo
set r [released_in $norepo]
result "released: a folder that is no repository is an error naming it, not 0" \
    [expr {[string match "ERROR spec: git cannot read the release tags (git -C $norepo tag -l v*): *" $r] && [llength [split $r \n]] == 1}] $r
# git absent from PATH (PATH holds only an empty folder)
set nogit [file join $gdir nogit]
file mkdir $nogit
set r [released_in $repo $nogit]
result "released: git not on PATH is an error naming what is missing, not 0" \
    [expr {[string match "ERROR spec: git not on PATH: *$repo" $r] && [llength [split $r \n]] == 1}] $r
# a git that crashes (tests/cases/failclosed_h2_git_crash.sh as `git`, first on PATH)
set crash [file join $gdir crash]
file mkdir $crash
file copy -force [file join $root tests cases failclosed_h2_git_crash.sh] [file join $crash git]
file attributes [file join $crash git] -permissions 0755
set r [released_in $repo $crash:$env(PATH)]
result "released: a git that crashes is an error with its first line, not 0" \
    [expr {[string match "ERROR spec: git cannot read the release tags *: fatal: stand-in git crashed *" $r] && [llength [split $r \n]] == 1}] $r
# spec::report asked to find out itself (released "") meets the same error: no table judged
set script "source [list [file join $root lib spec.tcl]]\nset spec::out \[open /dev/null w\]\n"
append script "if {\[catch {spec::report {} {} {}} r\]} { puts \"ERROR \$r\" } else { puts \"OK \$r\" }\n"
set r [string trimright [exec env PATH=$nogit [info nameofexecutable] << $script 2>@1] \n]
result "report: without git it stops with the error, no verdict" [string match "ERROR spec: git not on PATH: *" $r] [string range $r 0 120]

puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
