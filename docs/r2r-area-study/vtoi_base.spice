* V-to-I area study, variant vtoi_base (scratch)
* vtoi_ota_b5: one-stage OTA of the V-to-I: pfet_01v8 pair (bodies on vdd), nfet_01v8 mirror load, pfet tail
* at vbp (2e-06 A). pins: vdd vss vbp inp inn out.
* m=N mult=N: N parallel fingers whose mismatch is drawn once for their total area.
.subckt vtoi_ota_b5 vdd vss vbp inp inn out
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.3 l=6.0
Xinp d1 inp tail vdd sky130_fd_pr__pfet_01v8 w=7.9 l=1.6 m=8 mult=8
Xinn out inn tail vdd sky130_fd_pr__pfet_01v8 w=7.9 l=1.6 m=8 mult=8
Xld d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=8.0
Xlo out d1 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=8.0
.ends vtoi_ota_b5

* vtoi_b5: V-to-I, iout = v(vin) / R_vi
* R_vi = 2 x sky130_fd_pr__res_high_po_0p35 l=19.13 in parallel (9999 ohm at tt/27 C);
* full scale 4e-05 A at v(vin) = 0.4 V.
* pins: vdd vss; iref (reference current into the pin, sunk by the nfet diode); vin (pfet gate); iout (the output
* nfet's drain: the current sunk from the tap); vbp (the pfet diode's gate, for the host's pfet current sources).
* The OTA drives the output nfet's gate (net gate, loaded by the MOS capacitor cc); x is its source and R_vi's top.
.subckt vtoi_b5 vdd vss iref vin iout vbp
Xnref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=8.0
Xnmir vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=8.0
Xpdio vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.3 l=6.0
Xota vdd vss vbp vin x gate vtoi_ota_b5
Xout iout gate x vss sky130_fd_pr__nfet_01v8 w=9.47 l=1.0 m=8 mult=8
Xrvi0 x vss vss sky130_fd_pr__res_high_po_0p35 l=19.13
Xrvi1 x vss vss sky130_fd_pr__res_high_po_0p35 l=19.13
Xrvidum0 vss vss vss sky130_fd_pr__res_high_po_0p35 l=19.13
Xrvidum1 vss vss vss sky130_fd_pr__res_high_po_0p35 l=19.13
Xcc vss gate vss vss sky130_fd_pr__nfet_01v8 w=7.4 l=7.4
.ends vtoi_b5
