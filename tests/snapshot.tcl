# tests/snapshot.tcl - what a folder holds, to see what a run wrote where it should not.
# Needs no kit (test_nokit.tcl sources it before anything checks the kit).
# snapshot dir ?files_only?: every entry under dir (recursively, links not followed) ->
# {type size mtime}; with files_only 1, files only (a folder's mtime changes whenever a file
# is written in it, which a check of "nothing written beside X" must not count).
proc snapshot {dir {files_only 0}} {
    set snap [dict create]
    set dirs [list $dir]
    while {[llength $dirs]} {
        set dirs [lassign $dirs d]
        foreach f [glob -nocomplain -directory $d * .*] {
            if {[file tail $f] in {. ..}} continue
            file lstat $f st
            if {$st(type) eq "directory"} {
                lappend dirs $f
                if {$files_only} continue
            }
            dict set snap $f [list $st(type) $st(size) $st(mtime)]
        }
    }
    return $snap
}
