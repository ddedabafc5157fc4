# Magic extraction of the R-C view in one extract style (a corner): ngspice() nominal, ngspice(hrhc), ngspice(lrlc)...
# Inputs (environment): PATAP_GDS (absolute path), PATAP_TOP (cell name), PATAP_STYLE (extract style),
# PATAP_RC_LUMPED (nets extracted with their capacitance but no resistance, space-separated; may be empty).
# Magic runs with a fresh run folder as its working directory; the netlist is <top>_rc.spice there.
set style $::env(PATAP_STYLE)

source [file join [file dirname [info script]] load_top.tcl]
# extresist only resists the nets of the cell it is given, not those inside subcells: flatten first. Only the top
# cell's labels are kept (-dotoplabels), so that nets of different instances never merge through a shared name.
select top cell
flatten -dotoplabels ${top}__flat
load ${top}__flat
cellname delete $top
cellname rename ${top}__flat $top
load $top
# without a selected top cell extresist finds nothing and ext2spice silently reuses a stale .res.ext
select top cell
extract style $style
# a style name Magic does not know leaves the previous one in force: the driver looks for Magic's
# 'Extraction style is now "<style>"' line in the log
extract do local
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
# supply nets the block lumps (its signoff says why): C to them stays, their R mesh (rings, rails) is left out
foreach net [split [string trim $::env(PATAP_RC_LUMPED)]] {
    if {$net ne ""} { extresist ignore $net }
}
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o ${top}_rc.spice
quit -noprompt
