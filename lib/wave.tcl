# lib/wave.tcl - read ngspice waveforms in Tcl: the second, independent method behind the
# benches' figures (ngspice meas is the first).
#   wave::read file              -> dict  name -> list of values ("time" is the scale)
#                                   file: ngspice `wrdata` with wr_singlescale and wr_vecnames set;
#                                   a line with another count of values, a value that is not a
#                                   finite number, a time before the one above, or no values at
#                                   all is an error naming the file and line
#   wave::need w file names ?tend? ?tshow?  -> "" when the waveform w (read from file) has every column
#                                   of names, two time points or more, and (tend given, seconds)
#                                   reaches tend (tshow: tend as the deck wrote it); else one line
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
    # every line after the header: blank, or n numbers with the time not going back; anything
    # else (a line cut or run together, a word where a number belongs) is a garbled file, an
    # error naming the line - never a line left out
    set ln 1
    set tp ""
    foreach line $data {
        incr ln
        set xs [regexp -all -inline {\S+} $line]
        if {![llength $xs]} continue
        if {[llength $xs] != $n} {
            return -code error "wave: $file line $ln has [llength $xs] values, the header names $n"
        }
        foreach x $xs {
            if {![string is double -strict $x] || [string match -nocase *nan* $x] || [string match -nocase *inf* $x]} {
                return -code error "wave: $file line $ln: '[string range $x 0 40]' is not a number"
            }
        }
        set ti [lindex $xs 0]
        if {$tp ne "" && $ti < $tp} {
            return -code error "wave: $file line $ln: time $ti before the line above's $tp"
        }
        set tp $ti
        set i 0
        foreach x $xs { lset cols $i end+1 $x; incr i }
    }
    if {$tp eq ""} { return -code error "wave: $file has a header and no values" }
    set d [dict create]
    foreach nm $names col $cols { dict set d [string tolower $nm] $col }
    return $d
}

proc wave::need {w file names {tend ""} {tshow ""}} {
    set lack [lmap k $names {expr {[dict exists $w $k] ? [continue] : $k}}]
    if {[llength $lack]} { return "waveform file $file has no column [join $lack {, }]" }
    set t [dict get $w time]
    if {[llength $t] < 2} { return "waveform file $file has [llength $t] time point, two or more needed" }
    if {$tend ne "" && [lindex $t end] < $tend * (1 - 1e-9)} {
        return "waveform file $file ends at [lindex $t end] s, before the run's end [expr {$tshow ne "" ? $tshow : "$tend s"}]"
    }
    return ""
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
