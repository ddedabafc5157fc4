# Magic DRC of one top cell, full rule set, euclidean distances.
# Inputs (environment): PATAP_GDS (absolute path), PATAP_TOP (cell name), PATAP_OUT (folder for the results).
# Writes into PATAP_OUT: drc_why.txt (one box a line: rule <tab> llx lly urx ury in um), drc_count.txt (the
# `drc list count total` number), drc_done.txt (written last: its presence proves the script ran to the end).
set gds $::env(PATAP_GDS)
set top $::env(PATAP_TOP)
set out $::env(PATAP_OUT)

gds read $gds
# `load` of a name that is not in the GDS makes an empty cell and DRC then reports 0: refuse instead.
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    puts stderr "PATAP-ERROR: top cell $top is not in $gds"
    quit -noprompt
}
load $top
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
