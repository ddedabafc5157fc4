*ng_script
* Runs {{ deck }}: ngbehavior=hsa must be set before the netlist is parsed (else nf>1 devices get the wrong
* model bin); setseed before `source` fixes the Monte Carlo draws.
.control
set ngbehavior=hsa
set num_threads=1
setseed {{ seed }}
source {{ deck }}
.endc
