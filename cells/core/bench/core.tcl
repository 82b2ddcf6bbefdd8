# cells/core/bench/core.tcl - the core benches: decks per spec condition, what each measures
# (twice: ngspice meas and Tcl on the saved waveforms; the XSPICE counter at maximum tuning),
# and the spec rows R1-R5, C1-C4, on the schematic and on the extracted netlist.
#   source cells/core/bench/core.tcl
#   corebench::measure dut rundir                -> every key the core rows list for each netlist
#                                                   kind dut holds: dut {schematic F1 ?extracted F2?
#                                                   ?bench F3?} (bench: bench-only SPICE lines every
#                                                   deck of the dut holds after the netlist)
#   corebench::plan kind                         -> what spec/ asks of a kind: corners, group,
#                                                   seeds, nominal corner, start-up conditions
#   corebench::corner_decks dut rundir conds ?sweep? ?guess?
#                                                -> {cond-max deck cond deck ...}: max tuning (own
#                                                   deck), tuning curve (tt ss, unless sweep is 0),
#                                                   bias search for 433 MHz from guess (cond ->
#                                                   first Ibias; default ib0), final run
#   corebench::fixed_decks net rundir name cond ibias seeds ?bench? -> {name deck}  one session,
#                                                   one pass per mismatch seed (none: one pass, no
#                                                   mismatch); net a netlist file, bench as dut's
#   corebench::seed_sessions net rundir name cond ibias seeds jobs ?bench? -> {decks .. sessions ..}
#                                                   the seeds dealt to jobs sessions (fixed_decks each)
#   corebench::startup_decks net rundir ibias ?only? ?cond? ?bench? -> {state deck ...}  R5: one
#                                                   deck per start state at cond (default R5's
#                                                   schematic key)
#   corebench::bench_lines bench                 -> the deck's bench-only part (@BENCH@)
#   corebench::inode kind r s n                  -> the name of stage XR<r>.XS<s>'s internal node n
#                                                   (sp, sn) in a deck, per netlist kind (ONE place)
#   corebench::corner_figures run runmax cond / pass_figures run tag vdd / startup_figures run ?cond?
#                                                -> figures of a corner, a final run, a start-up
#   corebench::rows corners mcs startups         -> {rows {id {key value}} xcheck {...} errors {...}}
#   corebench::signoff_rows so                   -> C5 C6 R6 from a sign-off dict (lib/signoff.tcl)
#   corebench::listed_misses measured ?unmet?    -> schematic keys of listed core rows that miss
#   corebench::phase_map netlist / phase_map_md  -> the 20 phases' rings, nodes, drivers, couplers
# Conditions (section, VDD, temperature, seeds) come from spec/spec.tcl only; limits too.
#
# The extracted netlist (the core sign-off's PEX step, core_pex.spice): ONE flat subckt `core`
# with the schematic's ports in order, the kit's FETs, R and C, no .include; each stage's
# internal nodes labelled xr<r>_xs<s>_sp / _sn by the layout (corebench::inode).
set _here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname [file dirname $_here]]] lib bench.tcl]

namespace eval corebench {
    variable here $::_here
    variable template [file join $::_here core_bench.spice.in]
    variable tstep 5p
    # bias pins held at the mirror's operating point until trel (see the template)
    variable trel 5n
    # maximum tuning: rising edges of p0 from t0_max, ncyc_max periods
    variable t0_max 5n
    variable ncyc_max 8
    variable tstop_max 30n
    # bias search: f of p0 over ncyc_s falling-edge periods from t0_s; target within tol;
    # at most nbis runs; first guess ib0 (the tuning curve's bracket where there is one)
    variable target [expr {[spec::field R4 target_MHz] * 1e6}]
    variable tol [expr {[spec::field R4 tol_pct] / 100.0}]
    variable nbis 8
    variable ib0 2.2u
    variable t0_s 10n
    variable ncyc_s 3
    variable tstop_s 30n
    # tuning curve f(Ibias) at these conditions, these currents
    variable sweepconds {tt ss}
    variable sweep {0.8u 1.2u 1.6u 2.2u 3u 4u}
    # final run (DNL, quadrature, current): ncyc periods from the first edge after t0_l
    variable t0_l 10n
    variable ncyc_l 12
    variable tstop_l 45n
    # start-up: states drawn from this seed; R5's limit + 4 periods at 433 MHz simulated. 8
    # random states at tt: there were 16 until issue 22's wrong-mode states (at every R5
    # condition, the core's and core v2's) took CI to 58.5 of its 60 minutes on 2 cores (the
    # clean-clone run of 77d056e; 54.8 at 173eb8c, the same benches); the LCG draws states 1-8
    # as before, and 9-16 (1.77-2.91 periods at tt in the core run of 173eb8c, never the worst)
    # are no longer run
    variable su_seed 1
    variable su_random 8
    # the start states: R5's conditions in su_every run all of corebench::states (22 at tt), the
    # others (the ss and ff corners, every extracted corner) su_few: the four that sit farthest
    # from the mode (all nodes low or high, reverse order, 90-degree steps) and the two
    # alternating-index states (issue 14: p_k high for even k, or for odd k), and the six
    # wrong-mode states below. A start-up deck costs ~25-40 s on the schematic, ~56-70 s
    # extracted (one thread): 22 states at every corner (10 more at ss, ff, pex-tt and pex-ff)
    # would add ~16 min to CI on 2 cores. Seeded random states 1-2 ran there too in a
    # development run (1.96-2.93 periods, never a corner's worst: all-low or all-high was,
    # everywhere, before the wrong-mode states) and were dropped for CI's 60 minutes
    variable su_every {tt}
    variable su_few {all-low all-high reverse step90 alt-even alt-odd}
    # the other inter-ring modes (issue 22), run at EVERY R5 condition: in any mode of the four
    # coupled five-stage rings each ring's nodes are 216 deg apart and p_(k+4) follows p_k by 72
    # deg, so the step d between neighbouring phases satisfies 4d = 72 and 12d = 216 (mod 360):
    # 18 (the intended mode), 108, 198 or 288. Each wrong mode at each offset of su_offsets (p0's
    # angle at t=0), states mode<d>_o<offset> (corebench::mode_states). A copy of the core whose
    # couplers are too weak to pull it out stays in one of them and fails R5 by name (never
    # locked: tests/test_core_faults.tcl)
    variable su_modes {108 198 288}
    variable su_offsets {90 45}
    # bounded work: time points per analysis (the final run needs ~9,000)
    variable maxpts 40000
    # ngspice's linear solver per netlist kind: the extracted netlist (~1000-2000 R, 700-3000 C,
    # ~1900 nodes) solves 2.3-2.6 x faster with KLU than with the default Sparse 1.3 (measured:
    # 6 ns at max tuning, real core_pex.spice 7.0 s against 16.5 s, stand-in 6.8 against 17.8;
    # the same time points and Newton iterations); the schematic gains nothing (2.12 s either
    # way) and keeps the default, so its figures stay those of the datasheet
    variable solver {schematic {} extracted klu}
}
unset _here

# ---- decks --------------------------------------------------------------------------------
proc corebench::names {} {
    set l {}
    for {set k 0} {$k < 20} {incr k} { lappend l p$k }
    return $l
}
# The ONE map of internal node names: stage XR<r>.XS<s>'s node n (sp, sn) as a deck names it
# (the core is instance XC). Schematic: the hierarchy's path; extracted: the flat core's node,
# named by the layout's label xr<r>_xs<s>_<n>.
proc corebench::inode {kind r s n} {
    switch -- $kind {
        schematic { return xc.xr$r.xs$s.$n }
        extracted { return xc.xr${r}_xs${s}_$n }
        default   { error "corebench: no netlist kind '$kind' (schematic, extracted)" }
    }
}
# Internal nodes of a netlist kind: ring r (XR0..XR3), stage s (XS0..XS4), sp and sn.
proc corebench::internal {{kind schematic}} {
    set l {}
    for {set r 0} {$r < 4} {incr r} {
        for {set s 0} {$s < 5} {incr s} { lappend l [inode $kind $r $s sp] [inode $kind $r $s sn] }
    }
    return $l
}

# The .ic lines of a start state: dict node -> volts.
proc corebench::ic_lines {state} {
    set out {}
    set line ".ic"
    dict for {n v} $state {
        if {[string length $line] > 90} { lappend out $line; set line ".ic" }
        append line " v($n)=[format %.4g $v]"
    }
    if {$line ne ".ic"} { lappend out $line }
    return [join $out \n]
}
# The locked mode at t=0, p0 just past its falling edge: p_k is high while its phase angle
# (p0's minus 18k deg) is in [0, 180).
proc corebench::mode_state {vdd {step 18} {at 200}} {
    set st {}
    for {set k 0} {$k < 20} {incr k} {
        set a [expr {fmod($at - $step * $k + 7200.0, 360.0)}]
        dict set st p$k [expr {$a < 180 ? $vdd : 0.0}]
    }
    return $st
}
# The wrong inter-ring modes as start states (su_modes at su_offsets), in that order: dict
# mode<d>_o<offset> -> the 20 phases (mode_state); the stages' internal nodes are not set (left
# to the operating point that ngspice finds with the phases held).
proc corebench::mode_states {vdd} {
    variable su_modes; variable su_offsets
    set st {}
    foreach d $su_modes {
        foreach o $su_offsets { dict set st mode${d}_o$o [mode_state $vdd $d $o] }
    }
    return $st
}

# The bench-only part of a deck (@BENCH@, after the core's instance): the SPICE lines of file
# bench (a dut's entry bench, e.g. a lumped wiring allowance on the phase nets p0..p19, the deck's
# top-level names), its .include lines expanded, under a comment naming the file; without a
# bench file one comment line. A bench file that does not exist is a one-line error.
proc corebench::bench_lines {bench} {
    if {$bench eq ""} { return "* (no bench-only elements)" }
    if {![file isfile $bench]} { error "corebench: no bench file $bench" }
    set f [file normalize $bench]
    set root [file normalize $sim::root]/
    set name [expr {[string first $root $f] == 0 ? [string range $f [string length $root] end] : $f}]
    return "* ---- bench-only elements from $name (not part of the netlist under test)\n[string trimright [sim::expand $bench]]\n* ---- end of $name"
}
# A dut's bench file ("" when it has none).
proc corebench::bench_of {dut} { expr {[dict exists $dut bench] ? [dict get $dut bench] : ""} }

proc corebench::subst_for {cname c what ibias ic control {counter 0} {bench {}}} {
    variable trel; variable maxpts; variable solver
    set vdd [dict get $c vdd]
    set sol [dict get $solver [dict get $c netlist]]
    set vmid [expr {$vdd / 2.0}]
    return [dict create KIT [sim::kit] COND $cname WHAT $what SECTION [dict get $c section] VDD $vdd \
        TEMP [dict get $c temp] IBIAS $ibias \
        SEED [expr {[dict exists $c seed] ? ".option seed=[dict get $c seed]" : "* no .option seed (mismatch draws, if any, by setseed in the control script)"}] \
        TREL $trel TREL2 [format %.6gn [expr {[sim::seconds $trel] * 1e9 + 0.01}]] \
        OPTIONS [expr {$sol ne "" ? ".options $sol" : "* (ngspice's default linear solver)"}] \
        MAXPTS $maxpts IC $ic CONTROL $control COUNTER [expr {$counter ? [counter_lines $vmid] : "* (no XSPICE counter in this deck)"}] \
        BENCH [bench_lines $bench]]
}
# The XSPICE edge counter on p0 (hdl/edgecount.v, compiled for the max-tuning window): only in
# a deck of ONE analysis. A d_cosim model runs once a session; analyses after it (an op
# included) see a spent model, and a transient after an op has hung in Icarus (futex wait).
proc corebench::counter_lines {vmid} {
    return "* XSPICE edge counter on p0: narrow band around VDD/2, 1 ps delays
AADC \[p0\] \[p0_d\] adc_mid
.model adc_mid adc_bridge(in_low=[format %.6g [expr {$vmid - 0.0001}]] in_high=[format %.6g [expr {$vmid + 0.0001}]] rise_delay=1p fall_delay=1p)
ACNT \[p0_d\] \[cnt_done\] edgecnt
.model edgecnt d_cosim(simulation=\"ivlng\" sim_args=\[\"edgecount.vvp\"\] delay=1p)"
}

# Control script pieces (ngspice control language). Vectors that must live across analyses
# are made first, before any analysis (they live in the constants plot).
proc corebench::ctl_prologue {{ib {}}} {
    variable target; variable ib0
    if {$ib eq ""} { set ib $ib0 }
    return "let tgt = $target\nlet ibv = $ib\nlet ilo = 0\nlet glo = 0\nlet ihi = 0\nlet ghi = 0
let haslo = 0\nlet hashi = 0\nlet side = 0\nlet nstep = 0\nlet found = 0\nlet fx = 0\nlet g = 0
let iprev = 0\nlet fprev = 0\nlet inew = 0\nlet nruns = 0"
}
proc corebench::ctl_max {vdd} {
    variable tstep; variable t0_max; variable ncyc_max; variable tstop_max
    set vm [format %.4g [expr {$vdd / 2.0}]]
    return "* ---- maximum tuning (vbn=VDD, vbp=0 through the hold): the session's first analysis,
* also counted by the XSPICE counter (rising edges of p0 after $t0_max)
alter vmax dc = 1
alter vhn dc = $vdd
alter vhp dc = 0
tran $tstep $tstop_max
let tend = time\[length(time)-1\]
echo RESULT max_end \$&tend
meas tran pmx trig v(p0) val=$vm rise=1 td=$t0_max targ v(p0) val=$vm rise=[expr {$ncyc_max + 1}] td=$t0_max
meas tran tmx1 when v(p0)=$vm rise=1 from=$t0_max
let tmx2 = tmx1 + pmx
meas tran imx avg i(vdd) from=\$&tmx1 to=\$&tmx2
echo RESULT max_span \$&pmx
echo RESULT max_t1 \$&tmx1
echo RESULT max_i \$&imx
wrdata wave_max.txt v(p0) i(vdd)
alter vmax dc = 0"
}
# One run at the current bias: op of the mirror, hold at its values, transient.
proc corebench::ctl_run {tag tstop} {
    variable tstep
    return "op
let vbn0 = v(vbn)
let vbp0 = v(vbp)
alter vhn dc = vbn0
alter vhp dc = vbp0
tran $tstep $tstop
let tend = time\[length(time)-1\]
echo RESULT ${tag}_end \$&tend"
}
# A short run for the search and the tuning curve: sets fx (0 when p0 gives no full window).
proc corebench::ctl_short {tag tstop vdd} {
    variable t0_s; variable ncyc_s
    set vm [format %.4g [expr {$vdd / 2.0}]]
    return "[ctl_run $tag $tstop]
let per = -1
meas tran per trig v(p0) val=$vm fall=1 td=$t0_s targ v(p0) val=$vm fall=[expr {$ncyc_s + 1}] td=$t0_s
let fx = 0
if per > 0
  let fx = $ncyc_s / per
end"
}
proc corebench::ctl_sweep {vdd} {
    variable sweep; variable tstop_s
    set out "* ---- tuning curve f(Ibias)"
    set i 0
    foreach ib $sweep {
        append out "\nalter ibias dc = $ib\n[ctl_short tune$i $tstop_s $vdd]\necho TUNE $ib \$&fx
let g = fx - tgt
if g < 0
  let ilo = $ib
  let glo = g
  let haslo = 1
else
  if hashi < 1
    let ihi = $ib
    let ghi = g
    let hashi = 1
  end
end"
        incr i
    }
    return $out
}
# Bias search for the target: until the target is bracketed a secant step on the last two runs
# (the first: proportional), each within a factor 2; once bracketed (or bracketed by the tuning
# curve) Illinois regula falsi; at most nbis runs. Leaves the bias at the result.
proc corebench::ctl_search {vdd} {
    variable nbis; variable tol; variable tstop_s
    set out "* ---- bias search: f(p0) within [expr {$tol * 100}] % of [format %g $corebench::target] Hz, at most $nbis runs"
    append out "
* a bracket from the tuning curve: start inside it
if haslo * hashi > 0
  let ibv = ilo - glo * (ihi - ilo) / (ghi - glo)
end
let nstep = 0
while nstep < $nbis
  alter ibias dc = ibv
[ctl_short search $tstop_s $vdd]
  let g = fx - tgt
  echo STEP \$&nstep \$&ibv \$&fx
  if abs(g) <= $tol * tgt
    let found = 1
    break
  end
  if g < 0
    let ilo = ibv
    let glo = g
    let haslo = 1
    if side < 0
      let ghi = ghi / 2
    end
    let side = -1
  else
    let ihi = ibv
    let ghi = g
    let hashi = 1
    if side > 0
      let glo = glo / 2
    end
    let side = 1
  end
  if haslo * hashi > 0
    let ibv = ilo - glo * (ihi - ilo) / (ghi - glo)
  else
    let inew = 2 * ibv
    if fx > 0
      let inew = ibv * tgt / fx
      if fprev > 0
        if abs(fx - fprev) > 0
          let inew = ibv + (tgt - fx) * (ibv - iprev) / (fx - fprev)
        end
      end
    end
    if inew > 2 * ibv
      let inew = 2 * ibv
    end
    if inew < ibv / 2
      let inew = ibv / 2
    end
    let iprev = ibv
    let fprev = fx
    let ibv = inew
  end
  let nstep = nstep + 1
end
let nruns = nstep + found
echo RESULT search_found \$&found
echo RESULT search_runs \$&nruns
echo RESULT ibias \$&ibv
alter ibias dc = ibv"
    return $out
}
# The final run of a pass: every crossing of both edges of the 20 phases after t0_l by meas
# (printed by `print`, 13 digits: echo keeps 6, 0.1 ps at 40 ns),
# the supply currents over whole periods, the waveforms for Tcl.
proc corebench::ctl_long {tag vdd} {
    variable t0_l; variable ncyc_l; variable tstop_l
    set vm [format %.4g [expr {$vdd / 2.0}]]
    set out "[ctl_run $tag $tstop_l]
meas tran pf trig v(p0) val=$vm fall=1 td=$t0_l targ v(p0) val=$vm fall=[expr {$ncyc_l + 1}] td=$t0_l
meas tran tf1 when v(p0)=$vm fall=1 from=$t0_l
let tf2 = tf1 + pf
meas tran icore avg i(vdd) from=\$&tf1 to=\$&tf2
meas tran ibr avg i(vbia) from=\$&tf1 to=\$&tf2
echo RESULT ${tag}_span \$&pf
echo RESULT ${tag}_t1 \$&tf1
echo RESULT ${tag}_icore \$&icore
echo RESULT ${tag}_ibias_branches \$&ibr
echo RESULT ${tag}_ib \$&ibv"
    foreach {e edge} {f fall r rise} {
        for {set k 0} {$k < 20} {incr k} {
            for {set j 1} {$j <= $ncyc_l + 2} {incr j} {
                set v ${tag}_c$e${k}_$j
                append out "\nmeas tran $v when v(p$k)=$vm $edge=$j from=$t0_l\nprint $v"
            }
        }
    }
    append out "\nwrdata wave_$tag.txt [join [lmap n [names] {expr {"v($n)"}}]] i(vdd) i(vbia)"
    return $out
}

# Deck folders: deck.spice, dut.spice (the netlist with its includes expanded), edgecount.vvp.
proc corebench::_folder {dut dir} {
    file mkdir $dir
    set f [open [file join $dir dut.spice] w]; puts -nonewline $f [sim::expand $dut]; close $f
}

# Two decks per corner (conditions without a seed), run in parallel: <cond>-max (maximum tuning,
# one analysis, counted by the XSPICE counter too) and <cond> (the tuning curve where asked, the
# bias search, the final run at the bias found). dut: netlist kind -> file; guess: cond -> the
# search's first Ibias (default ib0; the extracted corners start from the schematic's bias).
proc corebench::corner_decks {dut rundir conds {sweep 1} {guess {}}} {
    set decks {}
    foreach cname $conds {
        lappend decks {*}[max_deck $dut $rundir $cname] {*}[search_deck $dut $rundir $cname $sweep $guess]
    }
    return $decks
}
# The netlist file of a condition's kind, or a one-line error.
proc corebench::netlist_for {dut c cname} {
    set kind [dict get $c netlist]
    if {![dict exists $dut $kind]} { error "corebench: no $kind netlist for condition $cname" }
    return [dict get $dut $kind]
}
# <cond>-max: maximum tuning, the XSPICE counter beside it (its vvp compiled into rundir).
proc corebench::max_deck {dut rundir cname} {
    variable template; variable t0_max; variable ncyc_max; variable ib0
    set c [spec::condition_of $cname]
    if {[dict exists $c seed]} { error "corebench: corner deck for $cname, a mismatch condition" }
    set vdd [dict get $c vdd]
    set net [netlist_for $dut $c $cname]
    file mkdir $rundir
    set vvp [edgecount::compile $rundir 0 [expr {$ncyc_max + 1}] 1 [expr {round([sim::seconds $t0_max] * 1e12)}]]
    set dir [file join $rundir $cname-max]
    _folder $net $dir
    file copy -force $vvp [file join $dir edgecount.vvp]
    sim::render $template [file join $dir deck.spice] \
        [subst_for $cname $c "corner: maximum tuning" $ib0 [ic_lines [mode_state $vdd]] \
            "[ctl_prologue]\n[ctl_max $vdd]" 1 [bench_of $dut]]
    return [list $cname-max [file join $dir deck.spice]]
}
# <cond>: the tuning curve (sweepconds, when sweep), the bias search from the first guess, the
# final run at the bias found.
proc corebench::search_deck {dut rundir cname {sweep 1} {guess {}}} {
    variable template; variable sweepconds; variable ib0
    set c [spec::condition_of $cname]
    if {[dict exists $c seed]} { error "corebench: corner deck for $cname, a mismatch condition" }
    set vdd [dict get $c vdd]
    set net [netlist_for $dut $c $cname]
    set ib [expr {[dict exists $guess $cname] ? [dict get $guess $cname] : $ib0}]
    if {![string is double -strict [sim::seconds $ib]] || [sim::seconds $ib] <= 0} {
        error "corebench: first guess '$ib' for $cname is not a positive current"
    }
    set dir [file join $rundir $cname]
    _folder $net $dir
    set ctl "[ctl_prologue $ib]"
    if {$sweep && $cname in $sweepconds} { append ctl "\n[ctl_sweep $vdd]" }
    append ctl "\n[ctl_search $vdd]\n* ---- final run at the bias found\n[ctl_long fin $vdd]"
    sim::render $template [file join $dir deck.spice] \
        [subst_for $cname $c "corner: bias search for 433 MHz from [format %.5g [sim::seconds $ib]] A, final run" $ib [ic_lines [mode_state $vdd]] $ctl 0 [bench_of $dut]]
    return [list $cname [file join $dir deck.spice]]
}

# One session of final runs at a fixed bias: one pass per seed (setseed N + mc_source: the
# same draw as .option seed=N), or one pass without mismatch when seeds is empty.
# net: the netlist file; cond: the condition whose section/VDD/temperature the session runs at
# (tt_mm for seeds); bench: the dut's bench file (corebench::bench_lines), "" for none.
proc corebench::fixed_decks {net rundir name cond ibias seeds {bench {}}} {
    variable template
    set c [spec::condition_of $cond]
    dict unset c seed
    set dir [file join $rundir $name]
    _folder $net $dir
    set vdd [dict get $c vdd]
    set ctl "[ctl_prologue]\nlet ibv = $ibias\nalter ibias dc = ibv"
    if {![llength $seeds]} {
        append ctl "\n[ctl_long fix $vdd]"
    }
    foreach s $seeds {
        if {![string is integer -strict $s] || $s < 1} { error "corebench: seed '$s' is not a positive integer" }
        append ctl "\n* ---- mismatch seed $s (mc_source re-reads the circuit: the bias is set again)\nsetseed $s\nmc_source\nalter ibias dc = ibv\n[ctl_long s$s $vdd]"
    }
    sim::render $template [file join $dir deck.spice] \
        [subst_for [expr {[llength $seeds] ? "$cond section, seeds $seeds" : $cond}] $c "fixed bias [format %.5g $ibias] A, [expr {[llength $seeds] ? "mismatch seeds $seeds" : "no mismatch"}]" \
            $ibias [ic_lines [mode_state $vdd]] $ctl 0 $bench]
    return [list $name [file join $dir deck.spice]]
}

# The sessions of a Monte Carlo: the seeds dealt round-robin to jobs sessions (one model load a
# session, one session a worker), each a fixed_decks deck <name><i> (i = 0, 1, .. over the sessions
# that hold a seed) at cond's section, VDD and temperature, at bias ibias, with the dut's bench file.
# Returns {decks {<name><i> deck ...} sessions {<name><i> {seed ...} ...}}.
proc corebench::seed_sessions {net rundir name cond ibias seeds jobs {bench {}}} {
    if {![string is integer -strict $jobs] || $jobs < 1} { error "corebench: jobs '$jobs' is not a whole number >= 1" }
    set groups [lrepeat $jobs {}]
    set i 0
    foreach s $seeds { lset groups [expr {$i % $jobs}] end+1 $s; incr i }
    set decks {}; set sessions {}
    set g 0
    foreach grp $groups {
        if {![llength $grp]} continue
        lappend decks {*}[fixed_decks $net $rundir $name$g $cond $ibias $grp $bench]
        dict set sessions $name$g $grp
        incr g
    }
    return [dict create decks $decks sessions $sessions]
}

# ---- reading a run -------------------------------------------------------------------------
# Values printed by `print` ("name = value", 13 digits): dict name -> value. meas's own lines
# ("name    =  value", 7 digits) have more blanks and are not read.
proc corebench::printed {text} {
    set d {}
    foreach {- k v} [regexp -all -line -inline {^(\S+) = (\S+)$} $text] {
        if {[string is double -strict $v]} { dict set d $k $v }
    }
    return $d
}
# Crossing times of one pass and edge (e = f|r) by meas: dict k -> list (ascending).
proc corebench::meas_crossings {pr tag e} {
    set xs {}
    for {set k 0} {$k < 20} {incr k} {
        set l {}
        for {set j 1} {[dict exists $pr ${tag}_c$e${k}_$j]} {incr j} { lappend l [dict get $pr ${tag}_c$e${k}_$j] }
        dict set xs $k $l
    }
    return $xs
}
# The same crossings read in Tcl from a wave file (linear interpolation), after t0.
proc corebench::wave_crossings {w e vmid t0} {
    set t [dict get $w time]
    set xs {}
    for {set k 0} {$k < 20} {incr k} {
        dict set xs $k [wave::crossings $t [dict get $w v(p$k)] $vmid [dict get {f fall r rise} $e] $t0]
    }
    return $xs
}
proc corebench::from {l t} { return [lmap x $l {expr {$x >= $t ? $x : [continue]}}] }
# The signed value of largest magnitude (the worst), "" for an empty list.
proc corebench::worst {l} {
    set w ""
    foreach x $l { if {$w eq "" || abs($x) > abs($w)} { set w $x } }
    return $w
}

# Phase statistics of one edge over ncyc periods of p0 from its first crossing at or after t0:
#   T (s), dnl {20: gap k = p_k -> p_(k+1), (gap / T x 360 - 18) averaged over the periods},
#   quad {20: pair k = p_k -> p_(k+5), (difference / T x 360 - 90) averaged}
# or {why "..."} when a phase lacks crossings or the phases come out of order (p_k's edge must
# lie between p_(k-1)'s and p_(k+1)'s in every period).
proc corebench::phase_stats {xs t0 ncyc} {
    set l0 [from [dict get $xs 0] $t0]
    if {[llength $l0] < $ncyc + 1} {
        return [dict create why "p0 has [llength $l0] crossings after [format %.4g $t0] s, [expr {$ncyc + 1}] needed"]
    }
    set tref [lindex $l0 0]
    set T [expr {([lindex $l0 $ncyc] - $tref) / double($ncyc)}]
    set L [list $l0]
    for {set k 1} {$k < 20} {incr k} {
        set lk [from [dict get $xs $k] [expr {$tref - $T / 40}]]
        if {[llength $lk] < $ncyc} { return [dict create why "p$k has [llength $lk] crossings in the window, $ncyc needed"] }
        lappend L $lk
    }
    for {set j 0} {$j < $ncyc} {incr j} {
        set prev [lindex $L 0 $j]
        for {set k 1} {$k <= 20} {incr k} {
            set x [expr {$k < 20 ? [lindex $L $k $j] : [lindex $L 0 [expr {$j + 1}]]}]
            if {!($x > $prev)} {
                return [dict create why "phase order wrong in period [expr {$j + 1}]: p[expr {$k % 20}]'s edge does not follow p[expr {$k - 1}]'s"]
            }
            set prev $x
        }
    }
    set dnl {}; set quad {}
    for {set k 0} {$k < 20} {incr k} {
        foreach {n width} {1 18 5 90} {
            set s 0.0
            for {set j 0} {$j < $ncyc} {incr j} {
                set kk [expr {$k + $n}]
                set b [expr {$kk < 20 ? [lindex $L $kk $j] : [lindex $L [expr {$kk - 20}] [expr {$j + 1}]]}]
                set s [expr {$s + $b - [lindex $L $k $j]}]
            }
            set v [expr {$s / $ncyc / $T * 360.0 - $width}]
            if {$n == 1} { lappend dnl $v } else { lappend quad $v }
        }
    }
    return [dict create T $T dnl $dnl quad $quad]
}

# Figures of one final run (tag) of a session: dict with
#   f_MHz (meas, falling periods of p0), f_w_MHz (Tcl), i_core_uA i_bias_uA (meas avg over whole
#   periods), i_core_q_uA i_bias_q_uA (charge integral in Tcl), and per edge e in {f r}, method
#   m in {meas wave}: dnl_<e>_<m>, quad_<e>_<m> (20 values each), worst_dnl_<e>_<m>,
#   worst_quad_<e>_<m>; xdiff_deg (worst |meas - wave| over all of them), charge_pct;
#   why: reasons for what is missing.
proc corebench::pass_figures {run tag vdd} {
    variable t0_l; variable ncyc_l; variable tstop_l
    set fg [dict create why {}]
    set res [dict get $run results]
    set text [sim::slurp [dict get $run out]]
    if {[dict get $run stopped]} { dict lappend fg why [lindex [dict get $run errors] 0]; return $fg }
    if {![dict exists $res ${tag}_end] || [dict get $res ${tag}_end] < [sim::seconds $tstop_l] * (1 - 1e-9)} {
        set e [lindex [dict get $run errors] 0]
        dict lappend fg why "did not converge / too slow: the run ended early[expr {$e ne "" ? " ($e)" : ""}]"
        return $fg
    }
    if {[dict exists $res ${tag}_span] && [dict get $res ${tag}_span] > 0} {
        dict set fg f_MHz [expr {$ncyc_l / [dict get $res ${tag}_span] * 1e-6}]
    } else { dict lappend fg why "p0 gave no $ncyc_l full periods after $t0_l" }
    foreach {k r} {i_core_uA icore i_bias_uA ibias_branches} {
        if {[dict exists $res ${tag}_$r]} { dict set fg $k [expr {abs([dict get $res ${tag}_$r]) * 1e6}] }
    }
    if {[dict exists $res ${tag}_ib]} { dict set fg ibias [dict get $res ${tag}_ib] }
    set pr [printed $text]
    set T0 [sim::seconds $t0_l]
    set vmid [expr {$vdd / 2.0}]
    set wf [file join [file dirname [dict get $run out]] wave_$tag.txt]
    set w ""
    if {![file exists $wf]} {
        dict lappend fg why "no waveform file $wf"
    } elseif {[catch {wave::read $wf} w]} {
        dict lappend fg why $w; set w ""
    } elseif {[set why [wave::need $w $wf [concat time [lmap n [names] {string cat v( $n )}] i(vdd) i(vbia)] [sim::seconds $tstop_l] $tstop_l]] ne ""} {
        # every column read here, to the run's end (wave::read: every value a number)
        dict lappend fg why $why; set w ""
    }
    set diffs {}
    foreach e {f r} {
        set src [dict create meas [meas_crossings $pr $tag $e]]
        if {$w ne ""} { dict set src wave [wave_crossings $w $e $vmid $T0] }
        dict for {m xs} $src {
            set st [phase_stats $xs $T0 $ncyc_l]
            if {[dict exists $st why]} {
                dict lappend fg why "[dict get {f falling r rising} $e] edges ($m): [dict get $st why]"
                continue
            }
            dict set fg dnl_${e}_$m [dict get $st dnl]
            dict set fg quad_${e}_$m [dict get $st quad]
            dict set fg worst_dnl_${e}_$m [worst [dict get $st dnl]]
            dict set fg worst_quad_${e}_$m [worst [dict get $st quad]]
            if {$m eq "wave" && $e eq "f"} { dict set fg f_w_MHz [expr {1e-6 / [dict get $st T]}] }
        }
        foreach q {dnl quad} {
            if {[dict exists $fg ${q}_${e}_meas] && [dict exists $fg ${q}_${e}_wave]} {
                foreach a [dict get $fg ${q}_${e}_meas] b [dict get $fg ${q}_${e}_wave] { lappend diffs [expr {abs($a - $b)}] }
            } else { set diffs [list "failed"] ; break }
        }
    }
    dict set fg xdiff_deg [expr {[llength $diffs] && "failed" ni $diffs ? [tcl::mathfunc::max {*}$diffs] : "failed: no DNL by both methods"}]
    # charge integral over the same whole periods (falling crossings of p0, Tcl)
    if {$w ne "" && [dict exists $fg i_core_uA]} {
        set t [dict get $w time]
        set x0 [from [wave::crossings $t [dict get $w v(p0)] $vmid fall $T0] $T0]
        if {[llength $x0] > $ncyc_l} {
            set a [lindex $x0 0]; set b [lindex $x0 $ncyc_l]
            dict set fg i_core_q_uA [expr {abs([wave::integral $t [dict get $w i(vdd)] $a $b]) / ($b - $a) * 1e6}]
            dict set fg i_bias_q_uA [expr {abs([wave::integral $t [dict get $w i(vbia)] $a $b]) / ($b - $a) * 1e6}]
            dict set fg charge_pct [expr {abs([dict get $fg i_core_q_uA] - [dict get $fg i_core_uA]) / [dict get $fg i_core_uA] * 100}]
        }
    }
    if {![dict exists $fg charge_pct]} { dict set fg charge_pct "failed: no charge integral" }
    return $fg
}

# Figures of a corner deck: the final run's (pass_figures) and
#   fmax_MHz (meas, rising periods of p0 at maximum tuning), fmax_cnt_MHz (XSPICE counter),
#   fmax_w_MHz (Tcl), imax_uA, cnt_pct (|counter - meas| / meas, or why not), tune {{ib f} ...},
#   steps {{n ib f} ...}, search_found, search_runs, f433_pct (final f against 433 MHz),
#   itotal_uA (R4: core + bias branches + the reserve of spec row R4)
proc corebench::corner_figures {run runmax cname} {
    variable ncyc_max; variable t0_max; variable target; variable tol; variable tstop_max
    set c [spec::condition_of $cname]
    set vdd [dict get $c vdd]
    # run "": no search deck ran (maximum tuning does not reach the target: measure says why)
    if {$run eq ""} {
        set fg [dict create why {}]; set res {}; set text ""
    } else {
        set fg [pass_figures $run fin $vdd]
        set res [dict get $run results]
        set text [sim::slurp [dict get $run out]]
    }
    # ---- maximum tuning (its own deck)
    set resm [dict get $runmax results]
    set textm [sim::slurp [dict get $runmax out]]
    if {[dict get $runmax stopped]} {
        dict lappend fg why "maximum tuning: [lindex [dict get $runmax errors] 0]"
    } elseif {![dict exists $resm max_end] || [dict get $resm max_end] < [sim::seconds $tstop_max] * (1 - 1e-9)} {
        dict lappend fg why "maximum tuning: the run ended early"
    } elseif {[dict exists $resm max_span] && [dict get $resm max_span] > 0} {
        dict set fg fmax_MHz [expr {$ncyc_max / [dict get $resm max_span] * 1e-6}]
        if {[dict exists $resm max_i]} { dict set fg imax_uA [expr {abs([dict get $resm max_i]) * 1e6}] }
    } else { dict lappend fg why "maximum tuning: p0 gave no $ncyc_max full periods after $t0_max" }
    set cnt [edgecount::parse $textm]
    if {[dict exists $cnt 0]} {
        dict with cnt 0 {
            if {$last > $first} { dict set fg fmax_cnt_MHz [expr {($count - 1) / ($last - $first) * 1e-6}] }
            dict set fg cnt_first $first
        }
    }
    set wf [file join [file dirname [dict get $runmax out]] wave_max.txt]
    if {[file exists $wf] && ![catch {wave::read $wf} w]} {
        set xs [wave::crossings [dict get $w time] [dict get $w v(p0)] [expr {$vdd / 2.0}] rise [sim::seconds $t0_max]]
        if {[llength $xs] > $ncyc_max} {
            set a [lindex $xs 0]; set b [lindex $xs $ncyc_max]
            dict set fg fmax_w_MHz [expr {$ncyc_max / ($b - $a) * 1e-6}]
            dict set fg imax_q_uA [expr {abs([wave::integral [dict get $w time] [dict get $w i(vdd)] $a $b]) / ($b - $a) * 1e6}]
        }
    }
    # C2: the counter against meas, and the counter's window is meas's (its first stamp within C2's
    # window_periods of meas's first edge, spec/)
    if {![dict exists $fg fmax_MHz]} {
        dict set fg cnt_pct "failed: no frequency by meas"
    } elseif {![dict exists $fg fmax_cnt_MHz]} {
        dict set fg cnt_pct "failed: the counter printed no window"
    } elseif {![dict exists $resm max_t1] || abs([dict get $fg cnt_first] - [dict get $resm max_t1]) > [spec::gate C2 window_periods] * 1e-6 / [dict get $fg fmax_MHz]} {
        dict set fg cnt_pct "failed: the counter's window does not start at meas's first edge (within C2's window_periods [spec::gate C2 window_periods])"
    } else {
        dict set fg cnt_pct [expr {abs([dict get $fg fmax_cnt_MHz] - [dict get $fg fmax_MHz]) / [dict get $fg fmax_MHz] * 100}]
    }
    # ---- tuning curve and search
    dict set fg tune [lmap {- ib f} [regexp -all -line -inline {^TUNE (\S+) (\S+)\s*$} $text] {list [sim::seconds $ib] $f}]
    dict set fg steps [lmap {- n ib f} [regexp -all -line -inline {^STEP (\S+) (\S+) (\S+)\s*$} $text] {list $n $ib $f}]
    foreach k {search_found search_runs} { if {[dict exists $res $k]} { dict set fg $k [dict get $res $k] } }
    if {[dict exists $fg f_MHz]} {
        dict set fg f433_pct [expr {([dict get $fg f_MHz] * 1e6 - $target) / $target * 100}]
        if {abs([dict get $fg f433_pct]) > $tol * 100} {
            dict lappend fg why "the bias search ended [format %+.2f [dict get $fg f433_pct]] % off 433 MHz (limit [expr {$tol * 100}] %) after [dict get $res search_runs] runs"
        } elseif {[dict exists $fg i_core_uA] && [dict exists $fg i_bias_uA]} {
            dict set fg itotal_uA [expr {[dict get $fg i_core_uA] + [dict get $fg i_bias_uA] + [spec::field R4 reserve]}]
        }
    }
    return $fg
}

# ---- start-up (R5) --------------------------------------------------------------------------
# The start states, in order: dict name -> {node volts ...} over all 60 nodes (20 phases, each
# stage's sp and sn, named for the netlist kind: corebench::inode). Random states from a fixed
# seed (a 31-bit LCG, reproducible anywhere; the same values node for node on either kind);
# then all-low, all-high, states in wrong orders, the two alternating-index states, and the
# wrong inter-ring modes (corebench::mode_states: the 20 phases only).
proc corebench::states {vdd {kind schematic}} {
    variable su_seed; variable su_random
    set nodes [concat [names] [internal $kind]]
    set st {}
    set x $su_seed
    for {set i 1} {$i <= $su_random} {incr i} {
        set s {}
        foreach n $nodes {
            set x [expr {(1103515245 * $x + 12345) % 2147483648}]
            dict set s $n [expr {$vdd * $x / 2147483648.0}]
        }
        dict set st random$i $s
    }
    # the internal nodes at rest: sp at VDD, sn at 0
    set quiet {}
    for {set r 0} {$r < 4} {incr r} {
        for {set s 0} {$s < 5} {incr s} {
            dict set quiet [inode $kind $r $s sp] $vdd
            dict set quiet [inode $kind $r $s sn] 0.0
        }
    }
    dict set st all-low [dict create {*}[concat {*}[lmap n $nodes {list $n 0.0}]]]
    dict set st all-high [dict create {*}[concat {*}[lmap n $nodes {list $n $vdd}]]]
    # reverse order (p_k leads p0 by 18k), 54 deg and 90 deg steps, and the four rings in phase
    dict set st reverse [dict merge [mode_state $vdd -18] $quiet]
    dict set st step54 [dict merge [mode_state $vdd 54] $quiet]
    dict set st step90 [dict merge [mode_state $vdd 90] $quiet]
    set inph {}
    for {set k 0} {$k < 20} {incr k} {
        set j [expr {2 * ($k / 4) % 5}]
        dict set inph p$k [expr {$j % 2 ? $vdd : 0.0}]
    }
    dict set st rings-in-phase [dict merge $inph $quiet]
    # alternating index (issue 14): alt-even has p_k high for even k and low for odd k, alt-odd
    # the inverse; the internal nodes at rest
    foreach {name hi} {alt-even 0 alt-odd 1} {
        set alt {}
        for {set k 0} {$k < 20} {incr k} { dict set alt p$k [expr {$k % 2 == $hi ? $vdd : 0.0}] }
        dict set st $name [dict merge $alt $quiet]
    }
    # the wrong inter-ring modes (issue 22): the phases only
    return [dict merge $st [mode_states $vdd]]
}
proc corebench::tstop_su {} {
    variable target
    return [format %.4gn [expr {([spec::field R5 limit] + 4) / $target * 1e9}]]
}
# Falling crossings a start-up deck measures on each phase (meas ... fall=1..su_nmax): twice
# the run's periods at 433 MHz. A state may start faster than the locked mode (a wrong
# inter-ring mode, an early transient: the deliberately weak copy of issue 22 stays in the
# d = 288 mode at ~670 MHz, 37-38 periods in the run), and 28 crossings once cut p0's list short
# while later phases still had edges in its last period. A phase that crosses su_nmax times may
# have more edges than were measured: startup_figures fails it by name, never judges a cut
# list. (Every meas past a phase's last edge scans the whole run: 48 a phase cost ~0.6 s of a
# ~15 s deck less than 72.)
proc corebench::su_nmax {} {
    return [expr {2 * int(ceil([spec::field R5 limit] + 4))}]
}
# R5's start states at condition cname (default: R5's schematic key), one deck each, at a fixed
# bias; net: the netlist file of cname's kind, bench: the dut's bench file ("" for none).
# Folders <cname>-su-<state>.
proc corebench::startup_decks {net rundir ibias {only {}} {cname {}} {bench {}}} {
    variable template
    if {$cname eq ""} { set cname [spec::base [lindex [spec::keys R5 schematic] 0]] }
    set c [spec::condition_of $cname]
    set vdd [dict get $c vdd]
    set kind [dict get $c netlist]
    set vm [format %.4g [expr {$vdd / 2.0}]]
    set nmax [su_nmax]
    set decks {}
    dict for {name st} [states $vdd $kind] {
        if {[llength $only] && $name ni $only} continue
        set dir [file join $rundir $cname-su-$name]
        _folder $net $dir
        set ctl "[ctl_prologue]\nlet ibv = $ibias\nalter ibias dc = ibv\n* ---- start-up from state $name\n[ctl_run su [tstop_su]]"
        for {set k 0} {$k < 20} {incr k} {
            for {set j 1} {$j <= $nmax} {incr j} {
                append ctl "\nmeas tran su_cf${k}_$j when v(p$k)=$vm fall=$j\nprint su_cf${k}_$j"
            }
        }
        append ctl "\nwrdata wave_su.txt [join [lmap n [names] {expr {"v($n)"}}]]"
        sim::render $template [file join $dir deck.spice] \
            [subst_for $cname $c "start-up from state $name, fixed bias [format %.5g $ibias] A" $ibias [ic_lines $st] $ctl 0 $bench]
        lappend decks $name [file join $dir deck.spice]
    }
    return $decks
}

# The start states R5's condition cname runs: {} (all of corebench::states) for one in
# su_every, else su_few and the wrong inter-ring modes (every offset of su_offsets).
proc corebench::su_states {cname} {
    variable su_every; variable su_few
    return [expr {$cname in $su_every ? {} : [concat $su_few [dict keys [mode_states 0]]]}]
}

# Lock from t=0 on falling crossings (dict k -> times): a period of p0 (between two of its
# falling crossings) is locked when every other phase crosses exactly once inside it, in
# order, and every gap is within limit degrees of 18 (the gap over that period). Returns
# {cycles x t_lock t T T} (periods from t=0 to the end of the first period of the locked run
# that lasts to the end, at the last period's length) or {why "..."}.
proc corebench::lock {xs limit} {
    set l0 [dict get $xs 0]
    set n [expr {[llength $l0] - 1}]
    if {$n < 3} { return [dict create why "p0 gave [llength $l0] falling edges"] }
    set first ""; set whylast ""
    for {set c 0} {$c < $n} {incr c} {
        set a [lindex $l0 $c]; set b [lindex $l0 [expr {$c + 1}]]
        set T [expr {$b - $a}]
        set prev $a; set why ""
        for {set k 1} {$k <= 20 && $why eq ""} {incr k} {
            if {$k < 20} {
                set in [lmap x [dict get $xs $k] {expr {$x >= $a && $x < $b ? $x : [continue]}}]
                if {[llength $in] != 1} { set why "p$k has [llength $in] falling edges in the period"; break }
                set x [lindex $in 0]
                if {$x <= $prev} { set why "p$k's edge is before p[expr {$k - 1}]'s"; break }
            } else { set x $b }
            set d [expr {($x - $prev) / $T * 360.0 - 18}]
            if {abs($d) > $limit} { set why "gap p[expr {$k - 1}]-p[expr {$k % 20}] is [format %+.2f $d] deg off 18" }
            set prev $x
        }
        if {$why eq ""} {
            if {$first eq ""} { set first $c }
        } else { set first ""; set whylast "period [expr {$c + 1}]: $why" }
    }
    if {$first eq "" || $n - $first < 2} {
        return [dict create why "never locked in [format %.1f [expr {[lindex $l0 end] / ([lindex $l0 end] - [lindex $l0 end-1])}]] periods ($whylast)"]
    }
    set T [expr {[lindex $l0 end] - [lindex $l0 end-1]}]
    set tl [lindex $l0 [expr {$first + 1}]]
    return [dict create cycles [expr {$tl / $T}] t_lock $tl T $T]
}

# Figures of one start-up deck at condition cname (default R5's schematic key): cycles (meas
# crossings), cycles_w (Tcl), or why.
proc corebench::startup_figures {run {cname {}}} {
    if {$cname eq ""} { set cname [spec::base [lindex [spec::keys R5 schematic] 0]] }
    set fg [dict create why {}]
    set res [dict get $run results]
    if {[dict get $run stopped]} { dict lappend fg why [lindex [dict get $run errors] 0]; return $fg }
    if {![dict exists $res su_end] || [dict get $res su_end] < [sim::seconds [tstop_su]] * (1 - 1e-9)} {
        dict lappend fg why "did not converge / too slow: the run ended early"
        return $fg
    }
    set lim [spec::field R2 limit]
    set xs [meas_crossings [printed [sim::slurp [dict get $run out]]] su f]
    set cut [lmap {k l} $xs {expr {[llength $l] >= [su_nmax] ? "p$k" : [continue]}}]
    if {[llength $cut]} {
        dict lappend fg why "[join $cut {, }] crossed falling [su_nmax] times, as many as the deck measures (corebench::su_nmax): edges after them not measured"
    } else {
        set m [lock $xs $lim]
        if {[dict exists $m why]} { dict lappend fg why [dict get $m why] } else { dict set fg cycles [dict get $m cycles] }
    }
    # the second method (Tcl on the waveform): a missing or garbled file is its reason (why_w),
    # which R5's cross-check prints as a failure
    set wf [file join [file dirname [dict get $run out]] wave_su.txt]
    if {![file exists $wf]} {
        dict set fg why_w "no waveform file $wf"
    } elseif {[catch {wave::read $wf} w]} {
        dict set fg why_w $w
    } else {
        set m [lock [wave_crossings $w f [expr {[dict get [spec::condition_of $cname] vdd] / 2.0}] 0] $lim]
        if {[dict exists $m cycles]} { dict set fg cycles_w [dict get $m cycles] } else { dict set fg why_w [dict get $m why] }
    }
    return $fg
}

# ---- spec rows ------------------------------------------------------------------------------
# corners: cond -> corner figures; mcs: cond (mc1.., pex-mc1..) -> pass figures; startups:
# cond (R5's keys: tt ss ff pex-tt pex-ss pex-ff) -> {state -> figures}.
# Returns dict rows {id {key value}}, xcheck {{row key figure m1 v1 m2 v2 err} ...} (err a
# number in the row's unit or a reason), errors {what why}. A figure not measured is
# "failed: <why>".
proc corebench::rows {corners mcs startups} {
    set rows {}; set xc {}; set errs {}
    dict for {c fg} $corners {
        if {[llength [dict get $fg why]]} { dict set errs $c [join [dict get $fg why] "; "] }
        dict set rows R1 $c/max [val $fg fmax_MHz]
        dict set rows R4 $c/f433 [val $fg itotal_uA]
        dict set rows C2 $c/max [val $fg cnt_pct]
        # the f433 keys hold figures of a run at 433 MHz only (itotal_uA is set only then)
        if {[dict exists $fg itotal_uA]} {
            set w [val $fg worst_dnl_f_meas]
            dict set rows C1 $c/f433 [expr {[string is double -strict $w] ? abs($w) : $w}]
            dict set rows C3 $c/f433 [val $fg xdiff_deg]
            dict set rows C4 $c/f433 [val $fg charge_pct]
        } else {
            set why "failed: no run at 433 MHz: [join [dict get $fg why] {; }]"
            foreach id {C1 C3 C4} { dict set rows $id $c/f433 $why }
        }
        lappend xc [list C2 $c/max "f max (MHz)" meas [val $fg fmax_MHz] "XSPICE counter" [val $fg fmax_cnt_MHz] [val $fg cnt_pct]]
        lappend xc [list - $c/max "f max (MHz)" meas [val $fg fmax_MHz] "waveform (Tcl)" [val $fg fmax_w_MHz] [pct [val $fg fmax_MHz] [val $fg fmax_w_MHz]]]
        # the figures of the final run, by two methods; where there is no run at 433 MHz the
        # rows R4, C1, C3 and C4 fail at this key and say why (nothing to cross-check)
        if {[dict exists $fg itotal_uA]} {
            lappend xc [list C3 $c/f433 "worst DNL fall (deg)" meas [val $fg worst_dnl_f_meas] "waveform (Tcl)" [val $fg worst_dnl_f_wave] [val $fg xdiff_deg]]
            lappend xc [list C4 $c/f433 "I core (uA)" "meas avg" [val $fg i_core_uA] "charge integral (Tcl)" [val $fg i_core_q_uA] [val $fg charge_pct]]
            lappend xc [list - $c/f433 "f (MHz)" meas [val $fg f_MHz] "waveform (Tcl)" [val $fg f_w_MHz] [pct [val $fg f_MHz] [val $fg f_w_MHz]]]
            lappend xc [list - $c/f433 "I bias branches (uA)" "meas avg" [val $fg i_bias_uA] "charge integral (Tcl)" [val $fg i_bias_q_uA] [pct [val $fg i_bias_uA] [val $fg i_bias_q_uA]]]
        }
    }
    # C3/C4 per seed; R2/R3 per group of R2's keys (mc, pex-mc): the worst over its seeds of the
    # worst falling gap / pair (meas); a group none of whose seeds was measured is not measured
    dict for {c fg} $mcs {
        if {[llength [dict get $fg why]]} { dict set errs $c [join [dict get $fg why] "; "] }
        dict set rows C3 $c/nom [val $fg xdiff_deg]
        dict set rows C4 $c/nom [val $fg charge_pct]
        lappend xc [list C3 $c/nom "worst DNL fall (deg)" meas [val $fg worst_dnl_f_meas] "waveform (Tcl)" [val $fg worst_dnl_f_wave] [val $fg xdiff_deg]]
        lappend xc [list C4 $c/nom "I core (uA)" "meas avg" [val $fg i_core_uA] "charge integral (Tcl)" [val $fg i_core_q_uA] [val $fg charge_pct]]
    }
    foreach g [spec::keys R2] {
        # a report key (mc50: make mc's 50 seeds) is read from its report by the datasheet
        if {![dict exists [spec::condition_of $g] group]} continue
        set members [dict get [spec::condition_of $g] group]
        set got [lmap m $members {expr {[dict exists $mcs $m] ? $m : [continue]}}]
        if {![llength $got]} continue
        set w2 [lmap m $got {val [dict get $mcs $m] worst_dnl_f_meas}]
        set w3 [lmap m $got {val [dict get $mcs $m] worst_quad_f_meas}]
        foreach {id l} [list R2 $w2 R3 $w3] {
            set bad [lsearch -inline -not -regexp $l {^[-+0-9.eE]+$}]
            if {[llength $got] < [llength $members]} {
                dict set rows $id $g "failed: seeds [join [lmap m $members {expr {$m in $got ? [continue] : $m}}] {, }] of $g not measured"
            } elseif {$bad ne ""} {
                dict set rows $id $g $bad
            } else { dict set rows $id $g [tcl::mathfunc::max {*}[lmap x $l {expr {abs($x)}}]] }
        }
    }
    # R5 per start-up condition (its keys): the worst state; a state that never locks fails the
    # row by name
    dict for {cond sts} $startups {
        set worst ""; set failed {}
        dict for {s fg} $sts {
            if {[dict exists $fg cycles]} {
                if {$worst eq "" || [dict get $fg cycles] > [lindex $worst 1]} { set worst [list $s [dict get $fg cycles]] }
                set e [expr {[dict exists $fg cycles_w] ? abs([dict get $fg cycles_w] - [dict get $fg cycles]) : "failed: [expr {[dict exists $fg why_w] ? [dict get $fg why_w] : {no waveform}}]"}]
                lappend xc [list - $cond/$s "start-up (periods)" "meas crossings" [dict get $fg cycles] "waveform (Tcl)" [val $fg cycles_w] $e]
            } else {
                lappend failed "$s: [join [dict get $fg why] {; }]"
            }
        }
        if {[llength $failed]} {
            dict set rows R5 $cond "failed: [join $failed { | }]"
        } elseif {$worst eq ""} {
            dict set rows R5 $cond "failed: no start-up state"
        } else { dict set rows R5 $cond [lindex $worst 1] }
    }
    return [dict create rows $rows xcheck $xc errors $errs]
}
# {max mean sample-sigma} of a list of numbers ({- - -} when empty; sigma 0 for one value).
proc corebench::stats {l} {
    set n [llength $l]
    if {!$n} { return {- - -} }
    set m [expr {[tcl::mathop::+ {*}$l] / double($n)}]
    set q 0.0
    foreach x $l { set q [expr {$q + ($x - $m) ** 2}] }
    return [list [tcl::mathfunc::max {*}$l] $m [expr {$n > 1 ? sqrt($q / ($n - 1)) : 0.0}]]
}
# A figure, or "failed: <why>" when it was not measured.
proc corebench::val {fg k} { expr {[dict exists $fg $k] ? [dict get $fg $k] : "failed: [join [dict get $fg why] {; }]"} }
proc corebench::pct {a b} {
    if {![string is double -strict $a] || ![string is double -strict $b] || $a == 0} { return "failed: $a / $b" }
    return [expr {abs($b - $a) / abs($a) * 100}]
}
# Cross-checks that no spec row judges (f, bias current, f max by Tcl; start-up by Tcl):
# failures as one-line messages. Limits (spec/): f and currents as C2/C4; start-up R5's field
# xcheck_periods (both methods find the same period; a different one is >= 1 period apart).
proc corebench::xcheck_misses {xc} {
    set bad {}
    foreach x $xc {
        lassign $x id key what m1 v1 m2 v2 e
        if {$id ne "-"} continue
        switch -glob -- $what {
            "f*"       { set lim [spec::field C2 limit] }
            "I*"       { set lim [spec::field C4 limit] }
            "start-up*" { set lim [spec::gate R5 xcheck_periods] }
            default    { set lim 0 }
        }
        if {![string is double -strict $e] || $e > $lim} {
            lappend bad "$key $what: $m2 $v2 vs $m1 $v1, [expr {[string is double -strict $e] ? [format %.3g $e] : $e}] apart (limit $lim)"
        }
    }
    return $bad
}

# ---- what spec/ asks of each netlist kind ----------------------------------------------------
# The plan of one netlist kind, from the binding core rows' keys of that kind (spec/): dict
#   corners  the simulation conditions without a seed a key names at max or f433 (table order):
#            each gets its maximum-tuning deck and its bias-search deck
#   group    the Monte Carlo group R2 is judged at ("" when none), members its conditions in
#            order, seeds their seeds
#   nominal  the corner whose bias for 433 MHz the seeds run at: the members' section without
#            the kit's "_mm" (local mismatch) suffix, their VDD and temperature (tt for tt_mm)
#   startup  R5's conditions of that kind (each runs the start states at its own bias)
proc corebench::plan {kind} {
    set used {}
    dict for {id r} $spec::rows {
        if {[dict get $r block] ne "core" || [dict get $r kind] ne "binding"} continue
        foreach k [spec::keys $id $kind] {
            lassign [split $k /] b m
            if {$m in {max f433}} { lappend used $b }
        }
    }
    set corners {}
    foreach n [spec::conditions $kind] {
        set c [spec::condition_of $n]
        if {$n in $used && [dict exists $c section] && ![dict exists $c seed]} { lappend corners $n }
    }
    set groups [lmap k [spec::keys R2 $kind] {expr {[dict exists [spec::condition_of $k] group] ? $k : [continue]}}]
    if {[llength $groups] > 1} { error "corebench: R2 names [llength $groups] $kind groups ($groups), one expected" }
    set group [lindex $groups 0]
    set members [expr {$group eq "" ? {} : [dict get [spec::condition_of $group] group]}]
    set seeds [lmap m $members {dict get [spec::condition_of $m] seed}]
    set nominal ""
    if {[llength $members]} {
        set m0 [spec::condition_of [lindex $members 0]]
        set want [list [regsub {_mm$} [dict get $m0 section] ""] [dict get $m0 vdd] [dict get $m0 temp]]
        foreach n $corners {
            set c [spec::condition_of $n]
            if {[list [dict get $c section] [dict get $c vdd] [dict get $c temp]] eq $want} { set nominal $n; break }
        }
        if {$nominal eq ""} { error "corebench: no $kind corner at section [lindex $want 0], [lindex $want 1] V, [lindex $want 2] C for the seeds of $group" }
    }
    set startup [lmap k [spec::keys R5 $kind] {spec::base $k}]
    foreach n $startup {
        if {$n ni $corners} { error "corebench: R5's condition $n is no corner with a bias search" }
    }
    return [dict create corners $corners group $group members $members seeds $seeds nominal $nominal startup $startup]
}
# The schematic condition an extracted one is the twin of (same section, VDD, temperature and
# seed; "" when there is none).
proc corebench::twin {cname} {
    set c [spec::condition_of $cname]
    foreach n [spec::conditions schematic] {
        set s [spec::condition_of $n]
        if {![dict exists $s section]} continue
        set same 1
        foreach f {section vdd temp seed} {
            if {[dict exists $c $f] != [dict exists $s $f] || ([dict exists $c $f] && [dict get $c $f] ne [dict get $s $f])} { set same 0 }
        }
        if {$same} { return $n }
    }
    return ""
}
# The bias for 433 MHz a corner's search found ("" when its final run is not within tolerance).
proc corebench::bias {corners cname} {
    variable tol
    if {![dict exists $corners $cname ibias] || ![dict exists $corners $cname f433_pct]} { return "" }
    if {abs([dict get $corners $cname f433_pct]) > $tol * 100} { return "" }
    return [dict get $corners $cname ibias]
}
# The seeds' session and the start-up decks of one kind at the biases its corners found: {decks
# {...} mcs {cond figures} startups {cond {none figures}}}, the figures only for what cannot run.
proc corebench::kind_decks {dut rundir kind plan corners} {
    set decks {}; set mcs {}; set sus {}
    set net [dict get $dut $kind]
    if {[llength [dict get $plan members]]} {
        set nom [dict get $plan nominal]
        set ib [bias $corners $nom]
        if {$ib eq ""} {
            foreach m [dict get $plan members] { dict set mcs $m [dict create why [list "no $nom bias for 433 MHz"]] }
        } else {
            lappend decks {*}[fixed_decks $net $rundir [dict get $plan group] [lindex [dict get $plan members] 0] $ib [dict get $plan seeds] [bench_of $dut]]
        }
    }
    foreach su [dict get $plan startup] {
        set ib [bias $corners $su]
        if {$ib eq ""} {
            dict set sus $su none [dict create why [list "no $su bias for 433 MHz"]]
            continue
        }
        foreach {name d} [startup_decks $net $rundir $ib [su_states $su] $su [bench_of $dut]] { lappend decks su:$su:$name $d }
    }
    return [dict create decks $decks mcs $mcs startups $sus]
}
# Figures of a kind's seeds' session and start-up decks from a sim::run result.
proc corebench::kind_figures {plan res mcsvar susvar} {
    upvar 1 $mcsvar mcs $susvar sus
    set g [dict get $plan group]
    if {$g ne "" && [dict exists $res $g]} {
        foreach m [dict get $plan members] s [dict get $plan seeds] {
            dict set mcs $m [pass_figures [dict get $res $g] s$s [dict get [spec::condition_of $m] vdd]]
        }
    }
    dict for {name r} $res {
        if {[regexp {^su:([^:]+):(.+)$} $name -> su st]} { dict set sus $su $st [startup_figures $r $su] }
    }
}
proc corebench::_run {what decks} {
    set t0 [clock milliseconds]
    puts "== core: $what ([expr {[llength $decks] / 2}] decks, [sim::jobs] workers)"
    set res [sim::run $decks]
    puts "   [format %.1f [expr {([clock milliseconds] - $t0) / 60000.0}]] min"
    return $res
}

# The frequency at maximum tuning of a <cond>-max run by meas (Hz), "" when not measured.
proc corebench::max_reach {runmax} {
    variable ncyc_max
    set r [dict get $runmax results]
    if {[dict get $runmax stopped] || ![dict exists $r max_span] || [dict get $r max_span] <= 0} { return "" }
    return [expr {$ncyc_max / [dict get $r max_span]}]
}

# ---- the whole measurement -------------------------------------------------------------------
# dut: netlist kind -> file, {schematic F1 ?extracted F2?}. For each kind it holds, exactly what
# the core rows list for that kind (corebench::plan): its corners (maximum tuning and the bias
# search), its seeds (one session at its nominal corner's bias), R5's start states at R5's
# condition's bias. The extracted corners start their search from the schematic's bias at the
# same corner and sweep no tuning curve. Three steps (each waits for the biases it needs):
#   1. schematic corners (both decks), extracted maximum-tuning decks
#   2. extracted bias searches (first), schematic seeds and start states
#   3. extracted seeds and start states
# Returns dict corners mcs startups (figures, keyed by condition), plans (kind -> plan), rows.
proc corebench::measure {dut rundir} {
    variable target
    file mkdir $rundir
    set kinds [lmap k {schematic extracted} {expr {[dict exists $dut $k] ? $k : [continue]}}]
    if {![llength $kinds]} { error "corebench: no netlist to measure (dut: schematic FILE ?extracted FILE?)" }
    set plans {}
    foreach k $kinds { dict set plans $k [plan $k] }
    set sch [expr {"schematic" in $kinds}]
    set ext [expr {"extracted" in $kinds}]
    set corners {}; set mcs {}; set sus {}
    # ---- 1
    set decks {}
    if {$sch} { lappend decks {*}[corner_decks $dut $rundir [dict get $plans schematic corners]] }
    if {$ext} { foreach c [dict get $plans extracted corners] { lappend decks {*}[max_deck $dut $rundir $c] } }
    set res1 [_run "step 1: [join [concat [expr {$sch ? [dict get $plans schematic corners] : {}}] [expr {$ext ? [lmap c [dict get $plans extracted corners] {string cat $c -max}] : {}}]] { }]" $decks]
    if {$sch} {
        foreach c [dict get $plans schematic corners] {
            dict set corners $c [corner_figures [dict get $res1 $c] [dict get $res1 $c-max] $c]
        }
    }
    # ---- 2
    set decks {}
    if {$ext} {
        set guess {}
        foreach c [dict get $plans extracted corners] {
            set t [twin $c]
            set ib [expr {$t ne "" ? [bias $corners $t] : ""}]
            if {$ib ne ""} { dict set guess $c $ib }
        }
        # a corner whose maximum tuning stays below the target gets no search (no bias reaches it)
        set unreach {}
        foreach c [dict get $plans extracted corners] {
            set fm [max_reach [dict get $res1 $c-max]]
            if {$fm ne "" && $fm < $target} {
                dict set unreach $c $fm
                continue
            }
            lappend decks {*}[search_deck $dut $rundir $c 0 $guess]
        }
        puts "   extracted searches start from [expr {[dict size $guess] ? [join [lmap {c ib} $guess {format "%s %.5g A" $c $ib}] {, }] : "ib0 (no schematic bias)"}]"
    }
    if {$sch} {
        set kd [kind_decks $dut $rundir schematic [dict get $plans schematic] $corners]
        lappend decks {*}[dict get $kd decks]
        set mcs [dict merge $mcs [dict get $kd mcs]]
        set sus [dict merge $sus [dict get $kd startups]]
    }
    if {[llength $decks]} {
        set res2 [_run "step 2: [expr {$ext ? "extracted bias searches, " : ""}][expr {$sch ? "schematic seeds and start states" : ""}]" $decks]
        if {$sch} { kind_figures [dict get $plans schematic] $res2 mcs sus }
        if {$ext} {
            foreach c [dict get $plans extracted corners] {
                if {[dict exists $unreach $c]} {
                    set fg [corner_figures "" [dict get $res1 $c-max] $c]
                    dict lappend fg why "maximum tuning gives [format %.1f [expr {[dict get $unreach $c] * 1e-6}]] MHz, below [format %g [expr {$target * 1e-6}]] MHz: no bias reaches it, no search run"
                    dict set corners $c $fg
                } else {
                    dict set corners $c [corner_figures [dict get $res2 $c] [dict get $res1 $c-max] $c]
                }
            }
        }
    }
    # ---- 3
    if {$ext} {
        set kd [kind_decks $dut $rundir extracted [dict get $plans extracted] $corners]
        set mcs [dict merge $mcs [dict get $kd mcs]]
        set sus [dict merge $sus [dict get $kd startups]]
        if {[llength [dict get $kd decks]]} {
            set res3 [_run "step 3: extracted seeds and start states" [dict get $kd decks]]
            kind_figures [dict get $plans extracted] $res3 mcs sus
        }
    }
    return [dict create corners $corners mcs $mcs startups $sus plans $plans rows [rows $corners $mcs $sus]]
}

# ---- the core's sign-off (the layout's: lib/signoff.tcl core), judged by C5, C6 and R6 ---------
# From the sign-off dict (signoff.txt: drc_count, klayout_drc_items, lvs_pass, cell_area_um2):
# {id {key value}} for C5 (drc(full), klayout), C6 (netgen: 0 = LVS passes, 1 = fails) and R6
# (layout: the top cell's area); a figure the dict lacks is "failed: no <what> in the sign-off".
proc corebench::signoff_rows {so} {
    return [spec::signoff_figures $so {C5 drc(full) drc_count "Magic DRC count" C5 klayout klayout_drc_items "KLayout DRC count"
                                       C6 netgen lvs_pass "LVS verdict" R6 layout cell_area_um2 "cell area"}]
}
# A row on the unmet list (spec/unmet.txt or unmetfile) is listed for the conditions its reason
# names (whole words: "pex-ss"); every other key of the row still gates: one line per measured
# key of a listed core row that fails spec::judge at a condition the reason does not name
# (measured: id -> {key value}).
proc corebench::listed_misses {measured {unmetfile {}}} {
    set bad {}
    set names [spec::conditions]
    dict for {id why} [spec::unmet $unmetfile] {
        if {![dict exists $spec::rows $id] || [spec::field $id block] ne "core" || ![dict exists $measured $id]} continue
        set named [lmap n $names {expr {[regexp "(^|\\s|\\(|,)[string map {( \\( ) \\)} $n](\\s|:|,|\\)|$)" $why] ? $n : [continue]}}]
        dict for {k v} [dict get $measured $id] {
            if {[spec::base $k] in $named} continue
            set j [spec::judge $id $k $v]
            if {$j ne ""} { lappend bad "$id misses at $k (a condition its unmet-list reason does not name): $j" }
        }
    }
    return $bad
}

# ---- the phase map, read from the netlist (the datasheet's table is checked against it) -----
# Rows {phase ring node driver couplers} per phase p0..p19: ring r and node j of the core's ring
# instance XR<r> (the ring cell the four XR lines instantiate, read from them: ring5 in
# cells/core/core.spice, core2_ring in cells/core2/core2.spice), the stage that drives the node
# (the ring cell's instance whose port `out` is on node j, read from the ring cell: XR<r>.XS<j-1>),
# and every coupler touching the node as "name (pa-pb, gate pg)".
proc corebench::phase_map {netlist} {
    set text [regsub -all {\n\+} [sim::expand $netlist] " "]
    set body [lindex [regexp -inline {\.subckt core .*?\.ends core} $text] 0]
    if {$body eq ""} { error "phase map: no subckt core in $netlist" }
    set at {}; set cpl {}; set cells {}
    foreach line [split $body \n] {
        if {[regexp {^XR(\d+)\s+(.*)$} $line -> r rest]} {
            # five ring nodes, vbn vbp vdd vss, the ring cell
            set tok [regexp -all -inline {\S+} $rest]
            if {[llength $tok] != 10} { error "phase map: XR$r has [llength $tok] fields after its name, 10 expected (5 ring nodes, vbn vbp vdd vss, the ring cell)" }
            dict lappend cells [lindex $tok end] XR$r
            set j 0
            foreach n [lrange $tok 0 4] { dict set at $n [list $r $j]; incr j }
        } elseif {[regexp {^(XC\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__nfet_01v8} $line -> name d g s]} {
            foreach n [list $d $s] { dict lappend cpl $n "$name ($d-$s, gate $g)" }
        }
    }
    if {[dict size $cells] != 1} {
        error "phase map: the XR lines instantiate [dict size $cells] ring cells ([join [lmap {c i} $cells {string cat $c " (" [join $i { }] ")"}] {, }]), one expected"
    }
    set drv [ring_drivers $text [lindex [dict keys $cells] 0]]
    set rows {}
    for {set k 0} {$k < 20} {incr k} {
        if {![dict exists $at p$k]} { error "phase map: p$k is on no ring" }
        lassign [dict get $at p$k] r j
        lappend rows [list p$k $r $j "XR$r.[dict get $drv $j]" [expr {[dict exists $cpl p$k] ? [dict get $cpl p$k] : {}}]]
    }
    return $rows
}
# The ports of subckt cell in a netlist's text (continuation lines joined), "" when undefined.
proc corebench::subckt_ports {text cell} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> c ports] && $c eq $cell} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    return ""
}
# The driver of each node of ring cell ring: dict j -> the instance (of the ring cell's body)
# whose port `out` is on the ring's port j (j = 0..4), exactly one a node.
proc corebench::ring_drivers {text ring} {
    set ports [subckt_ports $text $ring]
    if {[llength $ports] < 5} { error "phase map: no subckt $ring with 5 ring nodes (the ring cell of the XR lines)" }
    set drv {}
    set in 0
    foreach line [split $text \n] {
        set tok [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $tok 0] .subckt]} { set in [expr {[lindex $tok 1] eq $ring}]; continue }
        if {[string equal -nocase [lindex $tok 0] .ends]} { set in 0; continue }
        if {!$in || ![string match -nocase X* [lindex $tok 0]]} continue
        set cp [subckt_ports $text [lindex $tok end]]
        set o [lsearch -exact $cp out]
        if {$o < 0} continue
        set j [lsearch -exact [lrange $ports 0 4] [lindex $tok [expr {$o + 1}]]]
        if {$j < 0} continue
        if {[dict exists $drv $j]} { error "phase map: ring cell $ring: node [lindex $ports $j] driven by [dict get $drv $j] and [lindex $tok 0]" }
        dict set drv $j [lindex $tok 0]
    }
    for {set j 0} {$j < 5} {incr j} {
        if {![dict exists $drv $j]} { error "phase map: ring cell $ring: node [lindex $ports $j] is no stage's output (port out)" }
    }
    return $drv
}
# The map as the Markdown table of the datasheet.
proc corebench::phase_map_md {netlist} {
    set out "| phase | ring | node | driven by | couplers on it (drain-source, gate) |\n|---|---|---|---|---|"
    foreach row [phase_map $netlist] {
        lassign $row p r j drv cs
        append out "\n| $p | XR$r | $j | $drv | [join $cs {; }] |"
    }
    return $out
}
