# Magic DRC of one top cell, full rule set, euclidean distances.
# Inputs (environment): PATAP_GDS (absolute path), PATAP_TOP (cell name), PATAP_OUT (folder for the results).
# Writes into PATAP_OUT: drc_why.txt (one box a line: rule <tab> llx lly urx ury in um), drc_count.txt (the
# `drc list count total` number), drc_done.txt (written last: its presence proves the script ran to the end).
set out $::env(PATAP_OUT)

source [file join [file dirname [info script]] load_top.tcl]
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup

# `drc listall why` gives {why {box box ...} why {...}} in internal units; convert with the cif output scale.
set scale [cif scale out]
set fh [open [file join $out drc_why.txt] w]
foreach {why boxes} [drc listall why] {
    foreach box $boxes {
        set um {}
        foreach v $box { lappend um [format %.3f [expr {$v * $scale}]] }
        puts $fh "$why\t[join $um { }]"
    }
}
close $fh

set fh [open [file join $out drc_count.txt] w]
puts $fh [drc list count total]
close $fh

set fh [open [file join $out drc_done.txt] w]
puts $fh "done"
close $fh
quit -noprompt
