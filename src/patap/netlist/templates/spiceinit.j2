* ngspice init for this run folder: stops ~/.spiceinit being read; the ng_script sets the same again.
set ngbehavior=hsa
set num_threads=1
