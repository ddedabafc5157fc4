# Shared by patap's Magic scripts: read PATAP_GDS and load PATAP_TOP, refusing a top cell that is not in the GDS
# (`load` of an unknown name makes an empty cell, and DRC or extraction of it then reports nothing).
set gds $::env(PATAP_GDS)
set top $::env(PATAP_TOP)
gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    puts stderr "PATAP-ERROR: top cell $top is not in $gds"
    quit -noprompt
}
load $top
