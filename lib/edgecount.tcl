# edgecount.tcl - ring5 frequency by ngspice meas and by an XSPICE/Icarus edge counter,
# in the same transient run, on the same rising edges of p0.
#
#   package: source lib/edgecount.tcl
#   edgecount::run <netlist> <corner> <vdd> <temp> <rundir> ?skip? ?nwin? ?tstop?
#     returns dict: f_meas f_digital err_pct edges skip t_first t_last t_a t_b
#                   analog_edges (rising crossings of p0 found in the digital window from
#                   the saved waveform) first_index (analog index of the first window edge)
#                   runtime_s rundir deck
#   Errors are raised as one-line messages (error -code error, no -errorinfo detail needed).
#
# Files written: <rundir>/edgecount.vvp, deck.spice, ngspice.log, p0.data.  Nothing in the repo.

source [file join [file dirname [file normalize [info script]]] sim.tcl]
source [file join [file dirname [file normalize [info script]]] spec.tcl]
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval edgecount {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable template [file join $root cells ring5 bench edgecount.spice.in]
    variable hdl [file join $root hdl edgecount.v]
}

proc edgecount::fail {msg} {
    return -code error -errorcode EDGECOUNT "edgecount: $msg"
}

proc edgecount::isnum {x} {
    return [expr {[string is double -strict $x]}]
}

# compile hdl/edgecount.v with the window parameters into $rundir (edgecount.vvp there)
proc edgecount::compile {rundir skip nwin {nch 1} {t0_ps 0}} {
    variable hdl
    set vvp [file join $rundir edgecount.vvp]
    if {[auto_execok iverilog] eq ""} { fail "iverilog not found in PATH" }
    if {[catch {exec iverilog -g2005 -Wall -o $vvp -P edgecount.NCH=$nch -P edgecount.T0_PS=$t0_ps \
                    -P edgecount.SKIP=$skip -P edgecount.NWIN=$nwin $hdl 2>@1} out]} {
        set line [lindex [split [string trim $out] \n] 0]
        fail "iverilog failed on $hdl: $line"
    }
    if {![file exists $vvp]} { fail "iverilog produced no $vvp" }
    return $vvp
}

# The counter's lines in an ngspice log: dict channel -> {first t last t count n skip k t0 t}.
# A channel whose window did not complete is absent.
proc edgecount::parse {text} {
    set d [dict create]
    foreach {- ch tf tl cnt sk t0} [regexp -all -line -inline \
            {^EDGECOUNT ch=(\d+) first=(\S+) last=(\S+) count=(\d+) skip=(\d+) t0=(\S+)\s*$} $text] {
        dict set d $ch [dict create first $tf last $tl count $cnt skip $sk t0 $t0]
    }
    return $d
}

proc edgecount::run {netlist corner vdd temp rundir {skip 4} {nwin 40} {tstop 30n}} {
    variable template
    variable root
    if {[catch {sim::kit} msg]} { fail $msg }
    foreach {n v} [list vdd $vdd temp $temp skip $skip nwin $nwin] {
        if {![isnum $v]} { fail "$n '$v' is not a number" }
    }
    if {$nwin < 2 || $skip < 0} { fail "window needs skip >= 0 and nwin >= 2 (got $skip, $nwin)" }
    set netlist [file normalize $netlist]
    if {![file readable $netlist]} { fail "netlist $netlist not readable" }
    if {![file readable $template]} { fail "bench template $template not readable" }
    if {[auto_execok ngspice] eq ""} { fail "ngspice not found in PATH" }
    file mkdir $rundir
    set rundir [file normalize $rundir]

    set vvp [compile $rundir $skip $nwin]

    set vmid [expr {$vdd / 2.0}]
    set wave [file join $rundir p0.data]
    file delete -force $wave
    # the deck reads its netlist and writes its waveform by relative names: any folder name works
    file copy -force $netlist [file join $rundir dut.spice]
    set fh [open $template r]; set tpl [read $fh]; close $fh
    set deck [string map [list \
        @NETLIST@ dut.spice @CORNER@ $corner @VDD@ $vdd @TEMP@ $temp \
        @KIT@ [sim::kit] @VVP@ [file tail $vvp] @TSTOP@ $tstop @TSTEP@ 2p \
        @SKIP@ $skip @NWIN@ $nwin @EA@ [expr {$skip + 1}] @EB@ [expr {$skip + $nwin}] \
        @VMID@ $vmid @VLO@ [expr {$vmid - 0.0001}] @VHI@ [expr {$vmid + 0.0001}] \
        @WAVE@ p0.data] $tpl]
    if {[regexp {@[A-Z_]+@} $deck ph]} { fail "template placeholder $ph not substituted" }
    set deckfile [file join $rundir deck.spice]
    set fh [open $deckfile w]; puts -nonewline $fh $deck; close $fh

    set log [file join $rundir ngspice.log]
    set t0 [clock milliseconds]
    set rc [catch {exec env -C $rundir ngspice -n deck.spice </dev/null >$log 2>@1} msg]
    set runtime [expr {([clock milliseconds] - $t0) / 1000.0}]
    set out [sim::slurp $log]
    if {$rc} {
        set e [lsearch -inline -regexp [split $out \n] {(?i)error|fatal|abort}]
        if {$e eq ""} { set e [lindex [split [string trim $msg] \n] 0] }
        fail "ngspice failed (see $log): [string trim $e]"
    }

    # parse the .control results and the counter line
    set res [dict create]
    foreach line [split $out "\r\n"] {
        if {[regexp {^RESULT\s+(\S+)\s+(?:=\s*)?(\S+)\s*$} $line -> k v]} { dict set res $k $v }
    }
    foreach k {t_a t_b f_meas} {
        if {![dict exists $res $k] || ![isnum [dict get $res $k]]} {
            fail "meas result $k missing: fewer than [expr {$skip + $nwin}] p0 edges before $tstop? (see $log)"
        }
    }
    if {[regexp -line {EDGECOUNT_ERROR (.*)$} $out -> e]} { fail "counter: $e" }
    set hits [edgecount::parse $out]
    if {[dict size $hits] != 1 || ![dict exists $hits 0]} {
        fail "counter printed [dict size $hits] EDGECOUNT lines, expected 1 (window not completed before $tstop? see $log)"
    }
    if {![dict exists $res done]} { fail "ngspice did not finish the control block (see $log)" }
    dict with hits 0 { set tf $first; set tl $last; set cnt $count; set sk $skip }
    if {!($tl > $tf)} { fail "counter times not increasing: first=$tf last=$tl" }
    set f_dig [expr {($cnt - 1) / ($tl - $tf)}]
    set f_meas [dict get $res f_meas]
    set err [expr {100.0 * ($f_dig - $f_meas) / $f_meas}]

    # independent count: rising crossings of p0 in the saved waveform inside the digital
    # window (guard: a quarter period before t_first; the digital stamp lags the crossing
    # by the bridge delay + one step, a few ps)
    if {[catch {wave::read $wave} w]} { fail "cannot read waveform $wave: $w" }
    set xs [wave::crossings [dict get $w time] [dict get $w v(p0)] $vmid rise]
    set per [expr {($tl - $tf) / ($cnt - 1)}]
    set lo [expr {$tf - 0.25 * $per}]
    set inwin 0; set firstidx -1; set i 0
    foreach x $xs {
        incr i
        if {$x >= $lo && $x <= $tl} {
            incr inwin
            if {$firstidx < 0} { set firstidx $i }
        }
    }
    return [dict create f_meas $f_meas f_digital $f_dig err_pct $err edges $cnt skip $sk \
                t_first $tf t_last $tl t_a [dict get $res t_a] t_b [dict get $res t_b] \
                analog_edges $inwin first_index $firstidx analog_total [llength $xs] \
                runtime_s $runtime rundir $rundir deck $deckfile]
}

# Compare the two measurements in a result dict from edgecount::run (or a doctored copy).
# Returns a list of failure messages; empty means the counter agrees with meas:
#   - |f_digital - f_meas| / f_meas <= tol_pct (default: spec row G5's limit; f_digital recomputed)
#   - edges >= min_edges
#   - the counter's count equals the rising p0 crossings in its window (analog_edges)
#   - its first edge is analog edge skip+1, the one meas starts on (first_index)
#   - its first/last time stamps lie within 10 % of a period of meas t_a / t_b
proc edgecount::check {r {tol_pct ""} {min_edges 20}} {
    # the tolerance is spec row G5's limit unless given
    if {$tol_pct eq ""} { set tol_pct [spec::field G5 limit] }
    set bad {}
    set cnt [dict get $r edges]
    set tf [dict get $r t_first]; set tl [dict get $r t_last]
    set fm [dict get $r f_meas]
    set fd [expr {($cnt - 1) / ($tl - $tf)}]
    set err [expr {100.0 * abs($fd - $fm) / $fm}]
    if {$err > $tol_pct} {
        lappend bad [format "f_digital %.6g vs f_meas %.6g: error %.4f %% > %.3g %%" $fd $fm $err $tol_pct]
    }
    if {$cnt < $min_edges} { lappend bad "only $cnt edges counted (< $min_edges)" }
    if {[dict get $r analog_edges] != $cnt} {
        lappend bad "counter counted $cnt edges, p0 has [dict get $r analog_edges] rising crossings in its window"
    }
    if {[dict get $r first_index] != [dict get $r skip] + 1} {
        lappend bad "counter window starts on p0 edge [dict get $r first_index], meas on edge [expr {[dict get $r skip] + 1}]"
    }
    set per [expr {1.0 / $fm}]
    # the window's tolerance in periods: G5's window_periods (spec/spec.tcl)
    set w [spec::gate G5 window_periods]
    foreach {a b} {t_first t_a t_last t_b} {
        set d [expr {abs([dict get $r $a] - [dict get $r $b])}]
        if {$d > $w * $per} { lappend bad [format "%s %.6g and %s %.6g differ by %.3g s (> %s period, G5 window_periods)" $a [dict get $r $a] $b [dict get $r $b] $d $w] }
    }
    return $bad
}
