# Magic extraction of the LVS view (devices and connectivity, no parasitics).
# Inputs (environment): PATAP_GDS (absolute path), PATAP_TOP (cell name). Magic runs with the run folder as its
# working directory, which must be fresh: every .ext and the netlist <top>_lvs.spice are written there.

source [file join [file dirname [info script]] load_top.tcl]
select top cell
# .ext files of every cell go to the working folder, not beside the GDS or into the kit's libraries
extract do local
extract all
ext2spice lvs
ext2spice -o ${top}_lvs.spice
quit -noprompt
