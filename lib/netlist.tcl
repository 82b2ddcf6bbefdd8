# lib/netlist.tcl - the hardened reader for student SPICE netlists (pure Tcl 8.6).
#
#   netlist::check <path> <require>  -> {ok 1 text <checked copy> fets {subckt n ..} params {name value ..} lines <n>}
#                                    or {ok 0 reason "<file tail>:<line>: <why>"}   (line 0: the whole file)
#   netlist::write <dict> <path>     writes the checked copy of a passing dict
#
# The student's file is never handed to ngspice. It is parsed, checked against a whitelist and
# regenerated from validated tokens only: node and cell names that passed the name grammar (lower
# case), the two kit FETs, whitelisted FET parameters, numbers re-printed from their value,
# student .param names renamed stu_<name> everywhere, and so are the student's helper subckts
# (all but the required ones and ring cells), so that no student name can meet a kit or bench
# name (a helper called chain4 cannot replace the bench's chain4). Nothing is run, sourced or
# evaluated by Tcl; nothing is opened but the given file and, read-only, the kit's
# sky130.lib.spice and continuous/models_fet.spice (parsed once per process). check never
# raises and never prints. Non-ASCII is accepted in comments (comment lines and the stripped
# inline comments), never in what is kept. The flattened FET count is sum(mult * m) through
# nested subckts, bounded for every subckt of the file (nf not counted).
#
# require: subckts {name {pin ..} ..}   required subckts with their exact pin order
#          ring    {{ringcell stagecell} ..}  (a single pair {ring5 stage} is accepted as well)
#          kit     the kit folder ($PDK_ROOT/sky130A)
#          bounds  {key value ..} overriding the defaults below
# Order of the checks: file bytes; text (binary data, UTF-8); lines; characters per line; the
# counts (subckts, instances per subckt, params, flattened FETs as far as literal mult/m tell);
# then statement by statement in file order (the first offence is reported); then instance
# cycles, the exact flattened FET count, the required subckts and pin orders, empty subckts, the
# ring rule.

namespace eval netlist {
    variable defaults {bytes 65536 lines 2000 line_chars 1000 subckts 32 instances_per_subckt 64
        fets_flat 200 params 64 nf 64 mult 64}
    variable kitcache [dict create]
    # kit FET -> its model bins in models_fet.spice
    variable fetmodels {sky130_fd_pr__nfet_01v8 nshort_model sky130_fd_pr__pfet_01v8 pshort_model}
    variable fetparams {w l nf ad as pd ps nrd nrs sa sb sd mult m}
    variable fetneeded {w l nf ad as pd ps}
    variable funcs {sqrt 1 abs 1 min 2 max 2}
    # always reserved, whatever the kit's sky130.lib.spice says (its .lib sections are read too)
    variable switches {mc_mm_switch mc_pr_switch corner_factor process_mc_factor mismatch_factor}
    variable elements {
        a {XSPICE code model} b {behavioural source} c capacitor d diode
        e {voltage-controlled voltage source} f {current-controlled current source}
        g {voltage-controlled current source} h {current-controlled voltage source}
        i {current source} j JFET k {inductor coupling} l inductor m MOSFET
        n {OSDI / Verilog-A device} o {lossy transmission line} p {coupled transmission lines}
        q {bipolar transistor} r resistor s switch t {transmission line} u {RC line}
        v {voltage source} w {current-controlled switch} y {transmission line} z MESFET
    }
    variable st
}

# ---------------------------------------------------------------- public

proc netlist::check {path require} {
    set tail [Clean [file tail $path]]
    try {
        return [Check $path $require]
    } trap {NETLIST REFUSE} {msg} {
        lassign $msg line why
        return [dict create ok 0 reason "$tail:$line: [q $why 400]"]
    } on error {msg} {
        return [dict create ok 0 reason "$tail:0: cannot read: [Oneline [lindex [split $msg \n] 0]]"]
    }
}

proc netlist::write {d path} {
    if {![dict exists $d ok] || ![dict get $d ok] || ![dict exists $d text]} {
        error "netlist::write: not a checked netlist (ok 0)"
    }
    set f [open $path w]
    fconfigure $f -translation lf -encoding ascii
    puts -nonewline $f [dict get $d text]
    close $f
    return $path
}

# ---------------------------------------------------------------- helpers

# A refusal: caught by check and turned into "<file>:<line>: <why>".
proc netlist::Refuse {line why} {
    return -code error -errorcode {NETLIST REFUSE} [list $line $why]
}

# printable ASCII only (file names, quotes)
proc netlist::Clean {s} {
    regsub -all {[^\x20-\x7E]} $s ? s
    return $s
}

proc netlist::Oneline {s} {
    regsub -all {[\r\n]+} $s " " s
    return [Clean $s]
}

# quote at most n characters of the offending text
proc netlist::q {s {n 60}} {
    set s [string trim [Clean $s]]
    regsub -all {\s+} $s " " s
    if {[string length $s] > $n} { set s "[string range $s 0 [expr {$n-4}]]..." }
    return $s
}

# a number re-printed from its value: integers as integers, else Tcl's shortest round-trip form
proc netlist::Fmt {v} {
    if {$v == 0} { return 0 }
    if {$v == floor($v) && abs($v) < 1e15} { return [expr {wide($v)}] }
    return [expr {double($v)}]
}

# ---------------------------------------------------------------- the kit

# FET size ranges (um) of the nshort/pshort model bins, and the kit's .param switch names.
proc netlist::Kit {kit} {
    variable kitcache; variable switches
    set kit [file normalize $kit]
    if {[dict exists $kitcache $kit]} { return [dict get $kitcache $kit] }
    set mf [file join $kit libs.tech combined continuous models_fet.spice]
    set lf [file join $kit libs.tech combined sky130.lib.spice]
    foreach f [list $mf $lf] {
        if {![file isfile $f]} { error "kit: no [file tail $f] in [file tail $kit]" }
    }
    set f [open $mf r]; fconfigure $f -encoding iso8859-1; set text [read $f]; close $f
    set info [dict create]
    foreach {w g} [regexp -all -inline -indices -nocase {\n\.model[ \t]+([np])short_model[. \t\r\n]} $text] {
        set kind [string tolower [string range $text {*}$g]]
        set a [lindex $w 0]
        set b [string first "\n." $text [expr {$a + 2}]]
        if {$b < 0} { set b [string length $text] }
        set seg [string range $text $a $b]
        regsub -all -line {^\s*\*.*$} $seg "" seg
        foreach {- key val} [regexp -all -inline -nocase {\m(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)} $seg] {
            if {![string is double -strict $val]} continue
            set key [string tolower $key]
            set um [expr {round($val * 1e12) / 1e6}]
            set k "$kind,$key"
            if {![dict exists $info $k]} {
                dict set info $k $um
            } elseif {[string match *min $key]} {
                dict set info $k [expr {min([dict get $info $k], $um)}]
            } else {
                dict set info $k [expr {max([dict get $info $k], $um)}]
            }
        }
    }
    foreach kind {n p} {
        foreach key {lmin lmax wmin wmax} {
            if {![dict exists $info $kind,$key]} {
                error "kit: no ${kind}short_model $key in models_fet.spice"
            }
        }
    }
    # the .param names the kit's .lib sections set (mc_mm_switch, corner_factor, ...)
    set f [open $lf r]; fconfigure $f -encoding iso8859-1; set text [read $f]; close $f
    set names $switches
    set inlib 0; set inparam 0
    foreach line [split $text \n] {
        set l [string trim $line]
        if {[regexp -nocase {^\.lib\s} $l]} { set inlib 1; set inparam 0; continue }
        if {[regexp -nocase {^\.endl} $l]} { set inlib 0; set inparam 0; continue }
        if {!$inlib} continue
        if {[regexp -nocase {^\.param\M(.*)$} $l -> rest]} {
            set inparam 1
        } elseif {$inparam && [string index $l 0] eq "+"} {
            set rest [string range $l 1 end]
        } else {
            if {$l ne "" && [string index $l 0] ne "*"} { set inparam 0 }
            continue
        }
        foreach {- n} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=} $rest] {
            set n [string tolower $n]
            if {$n ni $names} { lappend names $n }
        }
    }
    dict set info switches $names
    dict set kitcache $kit $info
    return $info
}

# ---------------------------------------------------------------- the check

proc netlist::Check {path require} {
    variable defaults; variable st
    array unset st
    # the caller's require (a malformed one is a Tcl error: "cannot read")
    set B $defaults
    if {[dict exists $require bounds]} {
        dict for {k v} [dict get $require bounds] {
            if {![dict exists $B $k]} { error "unknown bound '$k'" }
            if {![string is entier -strict $v] || $v < 0} { error "bound $k must be a whole number, not '$v'" }
            dict set B $k $v
        }
    }
    set st(B) $B
    if {![dict exists $require kit]} { error "require names no kit" }
    set st(kit) [Kit [dict get $require kit]]
    set req {}
    if {[dict exists $require subckts]} {
        dict for {n pins} [dict get $require subckts] {
            dict set req [string tolower $n] [lmap p $pins {string tolower $p}]
        }
    }
    set rings {}
    set st(keep) [dict keys $req]
    if {[dict exists $require ring]} {
        set r [dict get $require ring]
        if {[llength $r] == 2 && [llength [lindex $r 0]] == 1 && [llength [lindex $r 1]] == 1} {
            set r [list $r]
        }
        foreach p $r {
            if {[llength $p] != 2} { error "ring pair '$p' is not {ringcell stagecell}" }
            lappend rings [string tolower $p]
            foreach c [string tolower $p] { if {$c ni $st(keep)} { lappend st(keep) $c } }
        }
    }

    # 1. bytes (never read more than the bound + 1)
    if {![file exists $path]} { error "no such file" }
    if {![file isfile $path]} { error "not a regular file" }
    if {![file readable $path]} { error "not readable" }
    set f [open $path r]
    fconfigure $f -translation binary
    try { set data [read $f [expr {[dict get $B bytes] + 1}]] } finally { close $f }
    if {[string length $data] > [dict get $B bytes]} {
        Refuse 0 "file is [file size $path] bytes, over the bound of [dict get $B bytes] bytes"
    }
    # 2. a text file: no control character but tab, CR, LF; valid UTF-8
    if {[regexp -indices {[\x00-\x08\x0B\x0C\x0E-\x1F\x7F]} $data m]} {
        set at [lindex $m 0]
        Refuse [LineOfByte $data $at] "not a text file (binary data at byte [expr {$at + 1}])"
    }
    set at [BadUtf8 $data]
    if {$at >= 0} {
        Refuse [LineOfByte $data $at] "not a text file (binary data at byte [expr {$at + 1}]: not UTF-8)"
    }
    set text [encoding convertfrom utf-8 $data]
    if {[string index $text 0] eq "\uFEFF"} { set text [string range $text 1 end] }
    # 3. lines, 4. characters per line
    set lines [split $text \n]
    if {[llength $lines] && [lindex $lines end] eq ""} { set lines [lrange $lines 0 end-1] }
    set st(nlines) [llength $lines]
    if {$st(nlines) > [dict get $B lines]} {
        Refuse 0 "$st(nlines) lines, over the bound of [dict get $B lines] lines"
    }
    set n 0
    foreach raw $lines {
        incr n
        set len [string length [string trimright $raw \r]]
        if {$len > [dict get $B line_chars]} {
            Refuse $n "line is $len characters long, over the bound of [dict get $B line_chars]"
        }
    }
    # statements (comments stripped, continuations joined); lexical errors wait for the counts
    lassign [Lex $lines] stmts lexerr
    Counts $stmts
    if {[llength $lexerr]} { Refuse {*}$lexerr }

    # 5. statement by statement
    set st(cur) ""
    set st(subs) [dict create]
    set st(order) {}
    set st(top) [dict create]
    set st(params) [dict create]
    set st(out) {}
    foreach s $stmts { Statement $s }
    if {$st(cur) ne ""} {
        Refuse [dict get $st(subs) $st(cur) line] "subckt '[q [dict get $st(subs) $st(cur) name] 30]' has no .ends"
    }

    # 6. whole-file rules
    Cycles
    set fets [dict create]
    foreach s $st(order) { dict set fets $s [Flat $s] }
    dict for {s nf} $fets {
        if {$nf > [dict get $B fets_flat]} {
            Refuse [dict get $st(subs) $s line] "subckt '[q [dict get $st(subs) $s name] 30]' holds $nf FETs flattened (mult and m counted), over the bound of [dict get $B fets_flat]"
        }
    }
    dict for {name pins} $req {
        if {![dict exists $st(subs) $name]} {
            Refuse 0 "subckt '$name' is missing: the lab needs .subckt $name $pins"
        }
        set have [dict get $st(subs) $name pins]
        if {$have ne $pins} {
            Refuse [dict get $st(subs) $name line] "subckt $name pins must be '$pins' (you have '[q $have]')"
        }
    }
    dict for {s nf} $fets {
        if {$nf == 0} {
            Refuse [dict get $st(subs) $s line] "subckt '[q [dict get $st(subs) $s name] 30]' holds no devices: a block needs at least one FET"
        }
    }
    foreach pair $rings { Ring {*}$pair }

    set head [list \
        "* checked copy of '[q [file tail $path] 80]' made by udon-rings lib/netlist.tcl: rebuilt from validated tokens only" \
        "* (the student's file itself is never simulated; params and helper subckts renamed stu_<name>, numbers re-printed, comments dropped)"]
    set text "[join [concat $head $st(out)] \n]\n"
    return [dict create ok 1 text $text fets $fets params $st(params) lines $st(nlines)]
}

# line number (1-based) of byte offset at
proc netlist::LineOfByte {data at} {
    return [expr {[regexp -all \n [string range $data 0 [expr {$at - 1}]]] + 1}]
}

# offset of the first byte that is not part of a valid UTF-8 sequence, or -1
proc netlist::BadUtf8 {data} {
    if {![regexp {[\x80-\xFF]} $data]} { return -1 }
    set re {^(?:[\xC2-\xDF][\x80-\xBF]|\xE0[\xA0-\xBF][\x80-\xBF]|[\xE1-\xEC\xEE\xEF][\x80-\xBF][\x80-\xBF]|\xED[\x80-\x9F][\x80-\xBF]|\xF0[\x90-\xBF][\x80-\xBF][\x80-\xBF]|[\xF1-\xF3][\x80-\xBF][\x80-\xBF][\x80-\xBF]|\xF4[\x80-\x8F][\x80-\xBF][\x80-\xBF])}
    set i 0
    while {[regexp -indices -start $i {[\x80-\xFF]} $data m]} {
        set i [lindex $m 0]
        if {![regexp $re [string range $data $i [expr {$i + 3}]] seq]} { return $i }
        incr i [string length $seq]
    }
    return -1
}

# Lines -> statements {line n text .. segs {{offset line} ..} nonascii n}. Comment lines
# (* first), blank lines and inline comments (; // and a $ after a blank) are dropped; a line
# with + first continues the statement before it. Returns {stmts firstLexicalError}.
proc netlist::Lex {lines} {
    set stmts {}; set err {}; set ended 0; set n 0
    foreach raw $lines {
        incr n
        set t [string trim $raw " \t\r"]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        set cut [string length $t]
        foreach re {{;} {//} {(?:^|[ \t])\$}} {
            if {[regexp -indices $re $t m] && [lindex $m 0] < $cut} { set cut [lindex $m 0] }
        }
        set t [string trim [string range $t 0 [expr {$cut - 1}]] " \t\r"]
        if {$t eq ""} continue
        set na [regexp {[^\x00-\x7F]} $t]
        if {$ended} {
            if {![llength $err]} { set err [list $n "'[q $t]' after .end: nothing may follow .end"] }
            continue
        }
        if {[string index $t 0] eq "+"} {
            if {![llength $stmts]} {
                if {![llength $err]} { set err [list $n "a '+' continuation line with no statement before it"] }
                continue
            }
            set s [lindex $stmts end]
            set text "[dict get $s text] "
            dict lappend s segs [list [string length $text] $n]
            dict set s text "$text[string range $t 1 end]"
            if {$na && ![dict get $s nonascii]} { dict set s nonascii $n }
            lset stmts end $s
            continue
        }
        lappend stmts [dict create line $n text $t segs [list [list 0 $n]] nonascii [expr {$na ? $n : 0}]]
        if {[string tolower [lindex [regexp -inline {^\S+} $t] 0]] eq ".end"} { set ended 1 }
    }
    return [list $stmts $err]
}

# The count bounds, before anything else: subckts, instances per subckt, params, and the
# flattened FET count as far as literal mult/m values tell (the exact count comes later).
proc netlist::Counts {stmts} {
    variable st; variable fetmodels
    set B $st(B)
    set nsub 0; set nparam 0; set cur ""
    set pins [dict create]; set lines [dict create]; set fets [dict create]; set kids [dict create]
    foreach s $stmts {
        set text [dict get $s text]
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $text =]]
        set w0 [string tolower [lindex $words 0]]
        if {$w0 eq ".subckt"} {
            incr nsub
            if {$nsub > [dict get $B subckts]} {
                Refuse [dict get $s line] "more than [dict get $B subckts] subckts (bound)"
            }
            set cur [string tolower [lindex $words 1]]
            set p [lsearch -all -inline -not [lrange $words 2 end] *=*]
            if {![dict exists $pins $cur]} {
                dict set pins $cur [llength $p]
                dict set lines $cur [dict get $s line]
                dict set fets $cur 0
                dict set kids $cur {}
                set ninst($cur) 0
            }
        } elseif {$w0 eq ".ends"} {
            set cur ""
        } elseif {$w0 eq ".param"} {
            incr nparam [regexp -all {[A-Za-z_][A-Za-z0-9_]*\s*=} $text]
            if {$nparam > [dict get $B params]} {
                Refuse [dict get $s line] "more than [dict get $B params] params (bound)"
            }
        } elseif {$cur ne "" && [string index $w0 0] ne "."} {
            if {[incr ninst($cur)] > [dict get $B instances_per_subckt]} {
                Refuse [dict get $s line] "subckt '[q $cur 40]' holds more than [dict get $B instances_per_subckt] instances (bound)"
            }
            if {[string index $w0 0] ne "x"} continue
            set pos [lsearch -all -inline -not [lrange $words 1 end] *=*]
            set model [string tolower [lindex $pos end]]
            if {[dict exists $fetmodels $model]} {
                set k 1
                foreach w $words {
                    if {[regexp -nocase {^(m|mult)=0*([0-9]+)$} $w -> - v]} { set k [expr {$k * $v}] }
                }
                dict incr fets $cur $k
            } else {
                dict lappend kids $cur $model
            }
        }
    }
    set st(pre,pins) $pins
    set memo [dict create]
    dict for {s -} $pins {
        set n [Estimate $s $fets $kids memo {}]
        if {$n > [dict get $B fets_flat]} {
            Refuse [dict get $lines $s] "subckt '[q $s 40]' holds $n FETs flattened (mult and m counted), over the bound of [dict get $B fets_flat]"
        }
    }
}

proc netlist::Estimate {s fets kids memoVar path} {
    upvar 1 $memoVar memo
    if {[dict exists $memo $s]} { return [dict get $memo $s] }
    if {![dict exists $fets $s] || $s in $path} { return 0 }
    set n [dict get $fets $s]
    foreach k [dict get $kids $s] { incr n [Estimate $k $fets $kids memo [concat $path [list $s]]] }
    dict set memo $s $n
    return $n
}

# statement text -> tokens {text line name value}; name is "" for a positional token.
# {..} and '..' groups are kept whole; "a = b" becomes one token a=b.
proc netlist::Tokens {s} {
    set text [dict get $s text]
    set segs [dict get $s segs]
    set k 0; set nseg [llength $segs]
    set raw {}; set pos 0
    foreach m [concat [regexp -all -inline -indices {(?:\{[^{}]*\}|'[^']*'|[^\s={}'])+|=} $text] [list [list [string length $text] -1]]] {
        lassign $m a b
        # the line of offset a: segs are in increasing offset order
        while {$k + 1 < $nseg && [lindex $segs $k+1 0] <= $a} { incr k }
        if {[string trim [string range $text $pos [expr {$a - 1}]]] ne ""} {
            Refuse [LineAt $s $pos] "unbalanced { } or ' ' in '[q [string range $text $pos end]]'"
        }
        if {$b < 0} break
        lappend raw [list [string range $text $a $b] [lindex $segs $k 1]]
        set pos [expr {$b + 1}]
    }
    set toks {}; set i 0; set n [llength $raw]
    while {$i < $n} {
        lassign [lindex $raw $i] t ln
        if {$t eq "="} { Refuse $ln "'=' with no name before it in '[q $text]'" }
        if {$i + 1 < $n && [lindex $raw $i+1 0] eq "="} {
            if {$i + 2 >= $n || [lindex $raw $i+2 0] eq "="} { Refuse $ln "'[q $t 30]=' has no value" }
            set v [lindex $raw $i+2 0]
            lappend toks [list "$t=$v" $ln $t $v]
            incr i 3
            continue
        }
        lappend toks [list $t $ln "" ""]
        incr i
    }
    return $toks
}

proc netlist::LineAt {s offset} {
    set line [dict get $s line]
    foreach seg [dict get $s segs] {
        if {[lindex $seg 0] <= $offset} { set line [lindex $seg 1] }
    }
    return $line
}

proc netlist::Statement {s} {
    variable st; variable elements
    set L [dict get $s line]
    if {[dict get $s nonascii]} {
        Refuse [dict get $s nonascii] "non-ASCII character in a statement (only comments may hold one): '[q [dict get $s text]]'"
    }
    # classify by the first word before anything else is read from the line
    regexp {^[^\s=]*} [dict get $s text] w0
    set k [string tolower $w0]
    set c [string index $k 0]
    if {$c eq "."} {
        if {$k ni {.subckt .ends .param .end}} { Refuse $L [DotWhy $k] }
    } elseif {$c ne "x"} {
        if {[dict exists $elements $c]} {
            set why "element '[q $w0 30]' ([dict get $elements $c]) is not allowed: only X instances of the kit FETs and of your own subckts"
            if {$L == 1} { append why " (a first line is not a title here: start it with '*')" }
            Refuse $L $why
        }
        Refuse $L "'[q [dict get $s text] 30]' does not start a statement this reader accepts (comments start with '*')"
    }
    set toks [Tokens $s]
    switch -- $k {
        .subckt { Subckt $L $toks }
        .ends   { Ends $L $toks }
        .param  { Param $L $toks }
        .end    { End $L $toks }
        default { Instance $L $toks }
    }
}

proc netlist::DotWhy {k} {
    set d [q $k 30]
    switch -- $k {
        .control - .endc { return "'$d' is not allowed: a netlist holds no commands (the grader writes the control blocks)" }
        .include - .inc - .lib { return "'$d' is not allowed: everything must be in this one file (the bench loads the kit)" }
        .model { return "'$d' is not allowed: use the kit FETs sky130_fd_pr__nfet_01v8 / pfet_01v8" }
        .option - .options - .temp { return "'$d' is not allowed: the bench sets options and temperature" }
        .global { return "'$d' is not allowed: a block connects only through its pins" }
        .func { return "'$d' is not allowed: use .param expressions (sqrt min max abs)" }
        .ic - .nodeset { return "'$d' is not allowed: the bench sets initial conditions" }
        .csparam { return "'$d' is not allowed: a netlist passes nothing to the control blocks" }
        .tran - .op - .dc - .ac - .noise - .meas - .measure - .print - .plot - .save - .probe -
        .four - .sens - .tf - .pz - .disto {
            return "'$d' is not allowed: the bench runs the analyses and writes the outputs"
        }
    }
    return "'$d' is not allowed: only .subckt, .ends, .param and a last .end"
}

# a subckt's name in the copy: the required ones (and ring cells) keep theirs, the student's own
# helpers become stu_<name>, so none can replace a subckt of a bench or of the kit (chain4, short)
proc netlist::Sname {lc} {
    variable st
    return [expr {$lc in $st(keep) ? $lc : "stu_$lc"}]
}

proc netlist::NameOk {s} { return [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $s] }

# a node: a name or all digits; the global ground (0, gnd) is refused inside a block
proc netlist::Node {tok} {
    lassign $tok text ln name
    if {$name ne ""} { Refuse $ln "'[q $text]' is not a node name" }
    set lc [string tolower $text]
    if {[regexp {^0+$} $lc] || $lc eq "gnd"} {
        Refuse $ln "node [q $lc 10] is the global ground: connect through the vss pin"
    }
    if {![NameOk $text] && ![regexp {^[0-9]+$} $text]} {
        Refuse $ln "node name '[q $text 30]' is not allowed: letters, digits and _ only"
    }
    return $lc
}

proc netlist::Subckt {L toks} {
    variable st
    if {$st(cur) ne ""} {
        Refuse $L "nested .subckt: subckt '[q [dict get $st(subs) $st(cur) name] 30]' (line [dict get $st(subs) $st(cur) line]) is still open: close it with .ends first"
    }
    if {[llength $toks] < 2} { Refuse $L "'.subckt' needs a name and its pins" }
    lassign [lindex $toks 1] name ln pname
    if {$pname ne ""} { Refuse $ln "'.subckt' needs a name first, not '[q $name]'" }
    if {![NameOk $name]} {
        Refuse $ln "subckt name '[q $name 30]' is not allowed: letters, digits and _, not starting with a digit"
    }
    set lc [string tolower $name]
    if {[string match sky130* $lc]} {
        Refuse $ln "subckt name '[q $name 40]' starts with sky130: kit device and cell names are reserved, name your own cell otherwise"
    }
    if {[dict exists $st(subs) $lc]} {
        Refuse $L "subckt '[q $name 30]' is defined twice (first at line [dict get $st(subs) $lc line])"
    }
    set pins {}
    foreach t [lrange $toks 2 end] {
        lassign $t text ln pname
        if {$pname ne "" || [string tolower $text] eq "params:"} {
            Refuse $ln "header parameters are not allowed on .subckt ('[q $text 30]'): use .param inside the subckt"
        }
        set p [Node $t]
        if {[info exists seen($p)]} { Refuse $ln "pin '[q $p 30]' appears twice on .subckt [q $name 30]" }
        set seen($p) 1
        lappend pins $p
    }
    if {![llength $pins]} { Refuse $L "subckt '[q $name 30]' has no pins: a block connects through its pins" }
    dict set st(subs) $lc [dict create name $name line $L pins $pins insts {} local [dict create]]
    lappend st(order) $lc
    set st(cur) $lc
    lappend st(out) ".subckt [Sname $lc] [join $pins]"
}

proc netlist::Ends {L toks} {
    variable st
    if {$st(cur) eq ""} { Refuse $L "'.ends' with no open .subckt" }
    if {[llength $toks] > 2} { Refuse $L "'.ends' takes at most the subckt name: '[q [join [lmap t $toks {lindex $t 0}]]]'" }
    if {[llength $toks] == 2} {
        set n [lindex $toks 1 0]
        if {[string tolower $n] ne $st(cur)} {
            Refuse $L "'.ends [q $n 30]' closes subckt '[q [dict get $st(subs) $st(cur) name] 30]' (opened at line [dict get $st(subs) $st(cur) line])"
        }
    }
    lappend st(out) ".ends [Sname $st(cur)]"
    set st(cur) ""
}

proc netlist::End {L toks} {
    variable st
    if {[llength $toks] > 1} { Refuse $L "'.end' takes nothing" }
    if {$st(cur) ne ""} {
        Refuse $L "'.end' inside subckt '[q [dict get $st(subs) $st(cur) name] 30]': close it with .ends first"
    }
}

proc netlist::Param {L toks} {
    variable st
    if {[llength $toks] < 2} { Refuse $L "'.param' needs name=value" }
    set kitsw [dict get $st(kit) switches]
    foreach t [lrange $toks 1 end] {
        lassign $t text ln name value
        if {$name eq ""} {
            Refuse $ln "'[q $text 30]' in .param is not name=value (an expression with blanks goes in { })"
        }
        if {![NameOk $name]} {
            Refuse $ln "param name '[q $name 30]' is not allowed: letters, digits and _, not starting with a digit"
        }
        set lc [string tolower $name]
        if {$lc in $kitsw} {
            Refuse $ln "'.param $name' sets a kit switch or kit parameter: the bench sets those, a netlist may not"
        }
        if {[string match sky130_* $lc] || [string match sw_* $lc]} {
            Refuse $ln "param name '[q $name 40]' is kit-reserved (names starting with sky130_ or sw_)"
        }
        if {$st(cur) eq ""} {
            set key $lc
            if {[dict exists $st(top) $lc]} {
                Refuse $ln "param '[q $name 30]' is defined twice (first at line [lindex [dict get $st(top) $lc] 1])"
            }
        } else {
            set key "$st(cur).$lc"
            if {[dict exists $st(subs) $st(cur) local $lc]} {
                Refuse $ln "param '[q $name 30]' is defined twice in subckt '[q $st(cur) 30]' (first at line [lindex [dict get $st(subs) $st(cur) local $lc] 1])"
            }
        }
        lassign [Value $value $ln] v out
        if {$st(cur) eq ""} {
            dict set st(top) $lc [list $v $ln]
        } else {
            dict set st(subs) $st(cur) local $lc [list $v $ln]
        }
        dict set st(params) $key [Fmt $v]
        lappend st(out) ".param stu_$lc=$out"
    }
}

proc netlist::Instance {L toks} {
    variable st; variable fetmodels
    lassign [lindex $toks 0] name
    set qn [q $name 30]
    if {$st(cur) eq ""} {
        Refuse $L "X instance '[q $name 30]' outside a subckt: outside .subckt .. .ends only comments, .param and .end (the bench places your cells)"
    }
    if {![regexp {^[Xx][A-Za-z0-9_]+$} $name]} {
        Refuse $L "instance name '[q $name 30]' is not allowed: X followed by letters, digits and _"
    }
    set iname [string tolower $name]
    foreach i [dict get $st(subs) $st(cur) insts] {
        if {[dict get $i iname] eq $iname} {
            Refuse $L "instance '$qn' appears twice in subckt '[q $st(cur) 30]' (first at line [dict get $i line])"
        }
    }
    set pos {}; set prm {}
    foreach t [lrange $toks 1 end] {
        if {[lindex $t 2] ne ""} {
            lappend prm $t
        } elseif {[llength $prm]} {
            Refuse [lindex $t 1] "'[q [lindex $t 0] 30]' after the parameters of '$qn': nodes, then the FET or subckt, then name=value"
        } else {
            lappend pos $t
        }
    }
    if {![llength $pos]} { Refuse $L "'$qn' has no FET or subckt name" }
    lassign [lindex $pos end] model mln
    set nodes [lrange $pos 0 end-1]
    set m [string tolower $model]
    if {[dict exists $fetmodels $m]} {
        Fet $L $name $m $nodes $prm
    } elseif {[string match sky130* $m]} {
        Refuse $mln "'$qn' uses '[q $model 40]': only nfet_01v8 / pfet_01v8 allowed (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8)"
    } else {
        Sub $L $name $model $mln $nodes $prm
    }
}

proc netlist::Fet {L name m nodes prm} {
    variable st; variable fetparams; variable fetneeded; variable fetmodels
    set B $st(B)
    set qn [q $name 30]
    if {[llength $nodes] != 4} {
        Refuse $L "'$qn': a $m has 4 nodes (d g s b), you gave [llength $nodes]"
    }
    set ns [lmap t $nodes {Node $t}]
    set have [dict create]
    foreach t $prm {
        lassign $t text ln key value
        set key [string tolower $key]
        if {$key ni $fetparams} {
            Refuse $ln "'$qn': parameter '[q $key 30]' is not allowed (allowed: [join $fetparams])"
        }
        if {[dict exists $have $key]} { Refuse $ln "'$qn': '$key' is given twice" }
        dict set have $key [list $value $ln]
    }
    foreach key $fetneeded {
        if {![dict exists $have $key]} {
            Refuse $L "'$qn' has no $key= (give W, L, nf, ad, as, pd, ps on every FET)"
        }
    }
    set val [dict create mult 1 m 1]
    set out "[string tolower $name] [join $ns] $m"
    foreach key $fetparams {
        if {![dict exists $have $key]} continue
        lassign [dict get $have $key] value ln
        lassign [Value $value $ln] v o
        set shown "$key=[Fmt $v]"
        switch -- $key {
            w - l - ad - as - pd - ps {
                if {!($v > 0)} { Refuse $ln "'$qn' $shown: $key must be > 0" }
            }
            nrd - nrs - sa - sb - sd {
                if {!($v >= 0)} { Refuse $ln "'$qn' $shown: $key must be >= 0" }
            }
            nf - mult - m {
                set lim [dict get $B [expr {$key eq "nf" ? "nf" : "mult"}]]
                if {!($v > 0) || $v != floor($v)} {
                    Refuse $ln "'$qn' $shown: $key must be a positive integer"
                }
                if {$v > $lim} { Refuse $ln "'$qn' $shown: $key over the bound of $lim" }
            }
        }
        dict set val $key $v
        append out " $key=$o"
    }
    # sizes in the kit's bins (um)
    set kind [string index [dict get $fetmodels $m] 0]
    set k $st(kit)
    set lo [dict get $k $kind,lmin]; set hi [dict get $k $kind,lmax]
    set l [dict get $val l]
    set lline [lindex [dict get $have l] 1]
    if {$l < $lo * (1 - 1e-9)} { Refuse $lline "'$qn' L=[Fmt $l] um is below the kit range (L [Fmt $lo]..[Fmt $hi] um)" }
    if {$l > $hi * (1 + 1e-9)} { Refuse $lline "'$qn' L=[Fmt $l] um is above the kit range (L [Fmt $lo]..[Fmt $hi] um)" }
    set lo [dict get $k $kind,wmin]; set hi [dict get $k $kind,wmax]
    set wf [expr {[dict get $val w] / [dict get $val nf]}]
    set wline [lindex [dict get $have w] 1]
    if {$wf < $lo * (1 - 1e-9)} { Refuse $wline "'$qn' W/nf=[Fmt $wf] um is below the kit range (W per finger [Fmt $lo]..[Fmt $hi] um)" }
    if {$wf > $hi * (1 + 1e-9)} { Refuse $wline "'$qn' W/nf=[Fmt $wf] um is above the kit range (W per finger [Fmt $lo]..[Fmt $hi] um)" }
    set count [expr {wide([dict get $val mult]) * wide([dict get $val m])}]
    AddInst [dict create iname [string tolower $name] name $name line $L kind fet model $m nodes $ns count $count]
    lappend st(out) $out
}

proc netlist::Sub {L name model mln nodes prm} {
    variable st
    set qn [q $name 30]
    if {[llength $prm]} {
        Refuse [lindex $prm 0 1] "'$qn': parameters on an instance of your own subckt are not allowed ('[q [lindex $prm 0 0] 30]')"
    }
    if {![NameOk $model]} { Refuse $mln "'$qn': '[q $model 30]' is not a subckt name" }
    set c [string tolower $model]
    if {$c eq $st(cur)} { Refuse $L "subckt '[q $st(cur) 30]' instantiates itself ('$qn'): recursion is not allowed" }
    if {![dict exists $st(pre,pins) $c]} {
        Refuse $mln "'$qn' uses subckt '[q $model 40]', which is not defined in this file"
    }
    set np [dict get $st(pre,pins) $c]
    if {[llength $nodes] != $np} {
        Refuse $L "'$qn' connects [llength $nodes] nodes, subckt '[q $c 30]' has $np pins"
    }
    set ns [lmap t $nodes {Node $t}]
    AddInst [dict create iname [string tolower $name] name $name line $L kind sub model $c nodes $ns count 0]
    lappend st(out) "[string tolower $name] [join $ns] [Sname $c]"
}

proc netlist::AddInst {i} {
    variable st
    set insts [dict get $st(subs) $st(cur) insts]
    lappend insts $i
    dict set st(subs) $st(cur) insts $insts
}

# instance cycles (a subckt using itself directly is refused where it happens)
proc netlist::Cycles {} {
    variable st
    set color [dict create]
    foreach s $st(order) { dict set color $s 0 }
    foreach s $st(order) {
        if {[dict get $color $s] == 0} { Visit $s {} color }
    }
}

proc netlist::Visit {s path colorVar} {
    variable st
    upvar 1 $colorVar color
    dict set color $s 1
    lappend path $s
    foreach i [dict get $st(subs) $s insts] {
        if {[dict get $i kind] ne "sub"} continue
        set c [dict get $i model]
        if {[dict get $color $c] == 1} {
            set loop [lrange $path [lsearch $path $c] end]
            Refuse [dict get $i line] "recursive subckts: [q "[join $loop { -> }] -> $c" 120] ('[q [dict get $i name] 30]' in [q $s 30])"
        }
        if {[dict get $color $c] == 0} { Visit $c $path color }
    }
    dict set color $s 2
}

proc netlist::Flat {s} {
    variable st
    if {[info exists st(flat,$s)]} { return $st(flat,$s) }
    set n 0
    foreach i [dict get $st(subs) $s insts] {
        if {[dict get $i kind] eq "fet"} {
            incr n [dict get $i count]
        } else {
            incr n [Flat [dict get $i model]]
        }
    }
    set st(flat,$s) $n
    return $n
}

# The ring rule: rc holds exactly N instances of sc; instance k connects p_k, p_(k+1 mod N),
# then rc's trailing pins in sc's order.
proc netlist::Ring {rc sc} {
    variable st
    foreach c [list $rc $sc] {
        if {![dict exists $st(subs) $c]} { Refuse 0 "subckt '$c' is missing (ring $rc of $sc)" }
    }
    set spins [dict get $st(subs) $sc pins]
    set rpins [dict get $st(subs) $rc pins]
    set s [llength $spins]
    set rline [dict get $st(subs) $rc line]
    if {$s < 2} { Refuse [dict get $st(subs) $sc line] "subckt '$sc' needs its pins in, out first" }
    set N [expr {[llength $rpins] - ($s - 2)}]
    if {$N < 2} { Refuse $rline "subckt '$rc' has too few pins for a ring of '$sc'" }
    set want [lrange $spins 2 end]
    set trail [lrange $rpins $N end]
    if {$trail ne $want} {
        Refuse $rline "$rc: its last pins must be '[join $want]' (the pins of $sc after in, out), you have '[q [join $trail]]'"
    }
    set ring [lrange $rpins 0 [expr {$N - 1}]]
    set insts [dict get $st(subs) $rc insts]
    foreach i $insts {
        if {[dict get $i kind] ne "sub" || [dict get $i model] ne $sc} {
            Refuse [dict get $i line] "$rc: '[q [dict get $i name] 30]' is a [dict get $i model]: a ring cell holds only $sc instances"
        }
    }
    if {[llength $insts] != $N} { Refuse $rline "$rc holds [llength $insts] $sc instances, needs $N" }
    set drivers [dict create]
    foreach i $insts {
        set name [q [dict get $i name] 30]
        set nodes [dict get $i nodes]
        lassign $nodes a b
        if {$a ni $ring} { Refuse [dict get $i line] "$rc: $name input '[q $a 30]' is not a ring node ([join $ring])" }
        if {$b ni $ring} { Refuse [dict get $i line] "$rc: $name output '[q $b 30]' is not a ring node ([join $ring]): the ring is not closed" }
        for {set j 2} {$j < $s} {incr j} {
            set got [lindex $nodes $j]
            set exp [lindex $rpins [expr {$N + $j - 2}]]
            if {$got ne $exp} {
                Refuse [dict get $i line] "$rc: $name connects [q $got 30] to the stage's [lindex $spins $j] pin (must be $exp)"
            }
        }
        dict lappend drivers $b $i
    }
    dict for {b is} $drivers {
        if {[llength $is] > 1} {
            Refuse [dict get [lindex $is 1] line] "$rc: [q $b 30] is driven by [llength $is] stages ([q [join [lmap i $is {dict get $i name}] {, }] 80])"
        }
    }
    foreach i $insts {
        lassign [dict get $i nodes] a b
        set k [lsearch $ring $a]
        set next [lindex $ring [expr {($k + 1) % $N}]]
        if {$b ne $next} {
            Refuse [dict get $i line] "$rc: [q [dict get $i name] 30] connects [q $a 30] to [q $b 30]: the stage on [q $a 30] must drive [q $next 30]"
        }
    }
}

# ---------------------------------------------------------------- values

# A value: a number (SPICE suffix, trailing unit letters ignored) or an expression of numbers,
# the student's params defined above (in this subckt, then at top level), + - * / ( ) and
# sqrt min max abs; optionally in {} or ''. Returns {value text-for-the-copy}.
proc netlist::Value {text ln} {
    variable st
    set body $text
    if {[regexp {^\{(.*)\}$} $text -> inner] || [regexp {^'(.*)'$} $text -> inner]} { set body $inner }
    set st(ex,toks) [ExprLex $body $text $ln]
    set st(ex,i) 0
    set st(ex,depth) 0
    set st(ex,text) $text
    set st(ex,ln) $ln
    if {![llength $st(ex,toks)]} { Refuse $ln "empty value '[q $text 30]'" }
    lassign [ExprSum] v out isnum
    if {$st(ex,i) < [llength $st(ex,toks)]} {
        Refuse $ln "unexpected '[lindex $st(ex,toks) $st(ex,i) 1]' in the value '[q $text 40]'"
    }
    if {$isnum} { return [list $v [Fmt $v]] }
    return [list $v "{$out}"]
}

proc netlist::ExprLex {body text ln} {
    set toks {}
    set pos 0
    set re {[ \t]+|(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?[A-Za-z]*|[A-Za-z_][A-Za-z0-9_]*|[-+*/(),]}
    foreach m [concat [regexp -all -inline -indices $re $body] [list [list [string length $body] -1]]] {
        lassign $m a b
        if {$a > $pos} {
            set c [string index $body $pos]
            Refuse $ln "[expr {$c eq {'} ? {a quote (')} : "'[q $c 5]'"}] is not allowed in the value '[q $text 40]' (numbers, your .param names, + - * / ( ) sqrt min max abs)"
        }
        if {$b < 0} break
        set pos [expr {$b + 1}]
        set tok [string range $body $a $b]
        set c [string index $tok 0]
        if {$c eq " " || $c eq "\t"} continue
        if {[string is digit $c] || $c eq "."} {
            regexp {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([A-Za-z]*)$} $tok -> mant units
            scan $mant %g v
            set u [string tolower $units]
            set f 1.0
            if {[string match meg* $u]} {
                set f 1e6
            } elseif {[string match mil* $u]} {
                Refuse $ln "suffix 'mil' in '[q $text 40]' is not allowed: use um"
            } else {
                switch -- [string index $u 0] {
                    t {set f 1e12} g {set f 1e9} k {set f 1e3} m {set f 1e-3} u {set f 1e-6}
                    n {set f 1e-9} p {set f 1e-12} f {set f 1e-15} a {set f 1e-18}
                }
            }
            lappend toks [list num [Arith {$a * $b} $v $f]]
        } elseif {[string is alpha $c] || $c eq "_"} {
            lappend toks [list id [string tolower $tok] $tok]
        } else {
            lappend toks [list op $tok]
        }
    }
    return $toks
}

proc netlist::Arith {e a b} {
    variable st
    set t [expr {[info exists st(ex,text)] ? $st(ex,text) : ""}]
    set ln [expr {[info exists st(ex,ln)] ? $st(ex,ln) : 0}]
    if {[string match */* $e] && $b == 0} { Refuse $ln "division by zero in '[q $t 40]'" }
    if {[catch {expr $e} r] || [catch {expr {abs($r) <= 1.7976931348623157e308}} fin] || !$fin} {
        Refuse $ln "a value out of range in '[q $t 40]'"
    }
    return $r
}

proc netlist::Peek {} {
    variable st
    return [lindex $st(ex,toks) $st(ex,i)]
}

proc netlist::Want {what} {
    variable st
    set t [Peek]
    if {$t eq ""} { Refuse $st(ex,ln) "the value '[q $st(ex,text) 40]' ends too early" }
    if {$what ne "" && [lindex $t 1] ne $what} {
        Refuse $st(ex,ln) "'$what' expected in the value '[q $st(ex,text) 40]'"
    }
    incr st(ex,i)
    return $t
}

proc netlist::ExprSum {} {
    variable st
    lassign [ExprProd] v out isnum wrapped
    while {[lindex [Peek] 0] eq "op" && [lindex [Peek] 1] in {+ -}} {
        set op [lindex [Want ""] 1]
        lassign [ExprProd] v2 out2
        set v [Arith [expr {$op eq "+" ? "\$a + \$b" : "\$a - \$b"}] $v $v2]
        append out $op $out2; set isnum 0; set wrapped 0
    }
    return [list $v $out $isnum $wrapped]
}

proc netlist::ExprProd {} {
    variable st
    lassign [ExprUnary] v out isnum wrapped
    while {[lindex [Peek] 0] eq "op" && [lindex [Peek] 1] in {* /}} {
        set op [lindex [Want ""] 1]
        lassign [ExprUnary] v2 out2
        set v [Arith [expr {$op eq "*" ? "\$a * \$b" : "double(\$a) / \$b"}] $v $v2]
        append out $op $out2; set isnum 0; set wrapped 0
    }
    return [list $v $out $isnum $wrapped]
}

proc netlist::ExprUnary {} {
    variable st
    if {[incr st(ex,depth)] > 100} { Refuse $st(ex,ln) "the value '[q $st(ex,text) 40]' is nested too deep" }
    set r [ExprUnary1]
    incr st(ex,depth) -1
    return $r
}

proc netlist::ExprUnary1 {} {
    set t [Peek]
    if {[lindex $t 0] eq "op" && [lindex $t 1] in {+ -}} {
        Want ""
        lassign [ExprUnary] v out isnum wrapped
        if {[lindex $t 1] eq "+"} { return [list $v $out $isnum $wrapped] }
        return [list [expr {-$v}] "(-$out)" $isnum 1]
    }
    return [ExprAtom]
}

proc netlist::ExprAtom {} {
    variable st; variable funcs
    set t [Want ""]
    lassign $t kind a b
    switch -- $kind {
        num { return [list $a [Fmt $a] 1 0] }
        op {
            if {$a ne "("} { Refuse $st(ex,ln) "unexpected '$a' in the value '[q $st(ex,text) 40]'" }
            lassign [ExprSum] v out isnum wrapped
            Want ")"
            # "((x))" and "(-x)" stay as they are: the copy read again gives the same copy
            return [list $v [expr {$wrapped ? $out : "($out)"}] $isnum 1]
        }
        id {
            if {[lindex [Peek] 0] eq "op" && [lindex [Peek] 1] eq "("} {
                if {![dict exists $funcs $a]} {
                    Refuse $st(ex,ln) "function '[q $b 20]' is not allowed in '[q $st(ex,text) 40]' (only sqrt min max abs)"
                }
                Want "("
                set args {}; set outs {}
                while 1 {
                    lassign [ExprSum] v out
                    lappend args $v; lappend outs $out
                    if {[lindex [Peek] 1] eq ","} { Want ","; continue }
                    Want ")"
                    break
                }
                if {[llength $args] != [dict get $funcs $a]} {
                    Refuse $st(ex,ln) "$a takes [dict get $funcs $a] argument[expr {[dict get $funcs $a] > 1 ? "s" : ""}] in '[q $st(ex,text) 40]'"
                }
                switch -- $a {
                    sqrt {
                        if {[lindex $args 0] < 0} { Refuse $st(ex,ln) "sqrt of a negative number in '[q $st(ex,text) 40]'" }
                        set v [expr {sqrt([lindex $args 0])}]
                    }
                    abs { set v [expr {abs([lindex $args 0])}] }
                    min { set v [expr {min([lindex $args 0], [lindex $args 1])}] }
                    max { set v [expr {max([lindex $args 0], [lindex $args 1])}] }
                }
                return [list $v "$a\([join $outs ,]\)" 0 0]
            }
            set cur $st(cur)
            if {$cur ne "" && [dict exists $st(subs) $cur local $a]} {
                set v [lindex [dict get $st(subs) $cur local $a] 0]
            } elseif {[dict exists $st(top) $a]} {
                set v [lindex [dict get $st(top) $a] 0]
            } else {
                Refuse $st(ex,ln) "unknown name '[q $b 30]' in '[q $st(ex,text) 40]' (only numbers and your own .param names defined above)"
            }
            return [list $v "stu_$a" 0 0]
        }
    }
}
