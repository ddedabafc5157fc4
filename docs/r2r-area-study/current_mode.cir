* Attack (a): current-mode (inverted) 5-bit R-2R, res_high_po_0p35 units L = 33.61 um (2R = two units), nfet_01v8
* switches 10.12/0.15 (to sum) and 5.66/0.15 (to dump) with gates at the corner's vdd. The reference node r is fed
* by a current: Iideal (2 uA, ideal) or, in the second copy, a pfet_01v8 12.3/6 copy of a pfet diode fed with 2 uA
* (the V-to-I's vbp unit). Each leg is steered to node sum or node dump; both are held by ideal sources at VG,
* dump DV above sum (the offset of whatever holds them equal). Every code by alter; DV swept in an outer loop.
* Reads: v(r) (is the reference constant over the codes: no buffer needed?), the current into sum.
* make_current_mode.py fills CORNER and VDD and unrolls the codes per corner (current_mode_<corner>.cir); run each
* in a folder whose .spiceinit sets ngbehavior=hsa and num_threads=1.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.param vdd_v=VDD
.subckt lad r sum dump d0 d1 d2 d3 d4 db0 db1 db2 db3 db4
Xa0 n0 m0 0 sky130_fd_pr__res_high_po_0p35 l=33.61
Xb0 m0 s0 0 sky130_fd_pr__res_high_po_0p35 l=33.61
Xa1 n1 m1 0 sky130_fd_pr__res_high_po_0p35 l=33.61
Xb1 m1 s1 0 sky130_fd_pr__res_high_po_0p35 l=33.61
Xa2 n2 m2 0 sky130_fd_pr__res_high_po_0p35 l=33.61
Xb2 m2 s2 0 sky130_fd_pr__res_high_po_0p35 l=33.61
Xa3 n3 m3 0 sky130_fd_pr__res_high_po_0p35 l=33.61
Xb3 m3 s3 0 sky130_fd_pr__res_high_po_0p35 l=33.61
Xa4 r m4 0 sky130_fd_pr__res_high_po_0p35 l=33.61
Xb4 m4 s4 0 sky130_fd_pr__res_high_po_0p35 l=33.61
Xs0 n0 n1 0 sky130_fd_pr__res_high_po_0p35 l=33.61
Xs1 n1 n2 0 sky130_fd_pr__res_high_po_0p35 l=33.61
Xs2 n2 n3 0 sky130_fd_pr__res_high_po_0p35 l=33.61
Xs3 n3 r 0 sky130_fd_pr__res_high_po_0p35 l=33.61
* termination 2R from n0 to dump (the LSB end's constant leg)
Xta n0 t0 0 sky130_fd_pr__res_high_po_0p35 l=33.61
Xtb t0 dump 0 sky130_fd_pr__res_high_po_0p35 l=33.61
Xp0 s0 d0 sum 0 sky130_fd_pr__nfet_01v8 w=10.12 l=0.15
Xq0 s0 db0 dump 0 sky130_fd_pr__nfet_01v8 w=5.66 l=0.15
Xp1 s1 d1 sum 0 sky130_fd_pr__nfet_01v8 w=10.12 l=0.15
Xq1 s1 db1 dump 0 sky130_fd_pr__nfet_01v8 w=5.66 l=0.15
Xp2 s2 d2 sum 0 sky130_fd_pr__nfet_01v8 w=10.12 l=0.15
Xq2 s2 db2 dump 0 sky130_fd_pr__nfet_01v8 w=5.66 l=0.15
Xp3 s3 d3 sum 0 sky130_fd_pr__nfet_01v8 w=10.12 l=0.15
Xq3 s3 db3 dump 0 sky130_fd_pr__nfet_01v8 w=5.66 l=0.15
Xp4 s4 d4 sum 0 sky130_fd_pr__nfet_01v8 w=10.12 l=0.15
Xq4 s4 db4 dump 0 sky130_fd_pr__nfet_01v8 w=5.66 l=0.15
.ends lad
Vdd vdd 0 {vdd_v}
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vdb0 db0 0 {vdd_v}
Vdb1 db1 0 {vdd_v}
Vdb2 db2 0 {vdd_v}
Vdb3 db3 0 {vdd_v}
Vdb4 db4 0 {vdd_v}
* copy 1: ideal current into r1; sum1 and dump1 held at VG (dump DV above)
Vsum1 sum1 0 0.3
Vdump1 dump1 0 0.3
Iref1 0 r1 2u
X1 r1 sum1 dump1 d0 d1 d2 d3 d4 db0 db1 db2 db3 db4 lad
* copy 2: the pfet copy of the vbp unit into r2
Ib 0 vbpn 0
Id vbp 0 2u
Xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.3 l=6
Xpc r2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.3 l=6
Vsum2 sum2 0 0.3
Vdump2 dump2 0 0.3
X2 r2 sum2 dump2 d0 d1 d2 d3 d4 db0 db1 db2 db3 db4 lad
.end
