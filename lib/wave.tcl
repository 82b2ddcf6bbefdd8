# lib/wave.tcl - read ngspice waveforms in Tcl: the second, independent method behind the
# benches' figures (ngspice meas is the first).
#   wave::read file              -> dict  name -> list of values ("time" is the scale)
#                                   file: ngspice `wrdata` with wr_singlescale and wr_vecnames set
#   wave::crossings t v level dir ?from? -> times where v crosses level (dir rise|fall), linear
#                                   interpolation between samples, only at or after time `from`
#   wave::first_after xs t       -> first element of the sorted list xs at or after t ("" if none)
#   wave::integral t v t1 t2     -> integral of v over [t1, t2] (trapezoids; the end points
#                                   interpolated), i.e. charge when v is a current
namespace eval wave {}

proc wave::read {file} {
    set f [open $file r]
    set head [gets $f]
    set names [regexp -all -inline {\S+} $head]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        close $f
        return -code error "wave: $file has no 'time ...' header (wrdata needs wr_singlescale and wr_vecnames)"
    }
    set n [llength $names]
    set cols [lrepeat $n {}]
    set data [split [::read $f] \n]
    close $f
    foreach line $data {
        set xs [regexp -all -inline {\S+} $line]
        if {[llength $xs] != $n} continue
        set i 0
        foreach x $xs { lset cols $i end+1 $x; incr i }
    }
    set d [dict create]
    foreach nm $names col $cols { dict set d [string tolower $nm] $col }
    return $d
}

proc wave::crossings {t v level dir {from -1e99}} {
    set xs {}
    set pt ""; set pv ""
    foreach ti $t vi $v {
        if {$pv ne "" && $ti >= $from} {
            if {($dir eq "rise" && $pv < $level && $vi >= $level) ||
                ($dir eq "fall" && $pv > $level && $vi <= $level)} {
                set x [expr {$pt + ($level - $pv) * ($ti - $pt) / double($vi - $pv)}]
                if {$x >= $from} { lappend xs $x }
            }
        }
        set pt $ti; set pv $vi
    }
    return $xs
}

proc wave::first_after {xs t} {
    foreach x $xs { if {$x >= $t} { return $x } }
    return ""
}

proc wave::integral {t v t1 t2} {
    if {!($t2 > $t1)} { return -code error "wave::integral: empty interval $t1 .. $t2" }
    set q 0.0
    set pt ""; set pv ""
    foreach ti $t vi $v {
        if {$pt ne "" && $ti > $t1 && $pt < $t2} {
            # the part of this segment inside [t1, t2], values interpolated at its ends
            set a [expr {max($pt, $t1)}]
            set b [expr {min($ti, $t2)}]
            set k [expr {($vi - $pv) / double($ti - $pt)}]
            set va [expr {$pv + $k * ($a - $pt)}]
            set vb [expr {$pv + $k * ($b - $pt)}]
            set q [expr {$q + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set pt $ti; set pv $vi
    }
    if {[lindex $t 0] > $t1 || [lindex $t end] < $t2} {
        return -code error "wave::integral: \[$t1, $t2\] is not inside the waveform"
    }
    return $q
}
