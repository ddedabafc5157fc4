* signoff_nfet: LVS reference of the test cell drawn by signoff_nfet_cell.py (one nfet_01v8, body on the ring)
.subckt signoff_nfet d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends signoff_nfet
