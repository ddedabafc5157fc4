# Magic extraction of the LVS view (devices and connectivity, no parasitics).
# Inputs (environment): PATAP_GDS (absolute path), PATAP_TOP (cell name). Magic runs with the run folder as its
# working directory, which must be fresh: every .ext and the netlist <top>_lvs.spice are written there.
set gds $::env(PATAP_GDS)
set top $::env(PATAP_TOP)

gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    puts stderr "PATAP-ERROR: top cell $top is not in $gds"
    quit -noprompt
}
load $top
select top cell
# .ext files of every cell go to the working folder, not beside the GDS or into the kit's libraries
extract do local
extract all
ext2spice lvs
ext2spice -o ${top}_lvs.spice
quit -noprompt
