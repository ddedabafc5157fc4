* cs_dac_b5: 5-bit binary current-steering DAC, self-cascode nfet_01v8 units (patap schematic, LVS reference)
* unit current 1.29e-06 A; cs 1.35/4.89, cas 1.35/1.63, switch 1.35/0.15 um
* pins: vss, iref (reference current in; the reference unit is diode-connected), iout/ioutn (current out),
* d<i>/db<i> (bit i and its complement, rail to rail). No vdd: the array takes no current from the supply (the
* common interface has vdd only where a DAC draws from it). Body of every device is vss (the p+ guard ring).
.subckt cs_dac_b5 IOUT ioutn db4 db3 VSUBS
+ iref d2 D3 VSS d4
* pins continue after a comment, as some extractors write them
+ db1 d1 db2 d0 db0
* reference unit: gate and cascode drain tied to iref
Xref_cs ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xref_cas iref iref ref_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
* its switch pair is drawn for an identical neighbourhood and held off: every terminal on vss
Xref_swp vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xref_swn vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b4u0 (bit 4, slot 0)
Xb4u0_cs b4u0_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb4u0_cas b4u0_x iref b4u0_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb4u0_swp iout d4 b4u0_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb4u0_swn ioutn db4 b4u0_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b3u0 (bit 3, slot 1)
Xb3u0_cs b3u0_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb3u0_cas b3u0_x iref b3u0_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb3u0_swp iout d3 b3u0_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb3u0_swn ioutn db3 b3u0_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b4u1 (bit 4, slot 2)
Xb4u1_cs b4u1_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb4u1_cas b4u1_x iref b4u1_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb4u1_swp iout d4 b4u1_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb4u1_swn ioutn db4 b4u1_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b2u0 (bit 2, slot 3)
Xb2u0_cs b2u0_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb2u0_cas b2u0_x iref b2u0_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb2u0_swp iout d2 b2u0_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb2u0_swn ioutn db2 b2u0_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b4u2 (bit 4, slot 4)
Xb4u2_cs b4u2_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb4u2_cas b4u2_x iref b4u2_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb4u2_swp iout d4 b4u2_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb4u2_swn ioutn db4 b4u2_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b3u1 (bit 3, slot 5)
Xb3u1_cs b3u1_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb3u1_cas b3u1_x iref b3u1_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb3u1_swp iout d3 b3u1_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb3u1_swn ioutn db3 b3u1_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b4u3 (bit 4, slot 6)
Xb4u3_cs b4u3_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb4u3_cas b4u3_x iref b4u3_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb4u3_swp iout d4 b4u3_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb4u3_swn ioutn db4 b4u3_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b1u0 (bit 1, slot 7)
Xb1u0_cs b1u0_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb1u0_cas b1u0_x iref b1u0_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb1u0_swp iout d1 b1u0_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb1u0_swn ioutn db1 b1u0_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b4u4 (bit 4, slot 8)
Xb4u4_cs b4u4_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb4u4_cas b4u4_x iref b4u4_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb4u4_swp iout d4 b4u4_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb4u4_swn ioutn db4 b4u4_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b3u2 (bit 3, slot 9)
Xb3u2_cs b3u2_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb3u2_cas b3u2_x iref b3u2_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb3u2_swp iout d3 b3u2_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb3u2_swn ioutn db3 b3u2_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b4u5 (bit 4, slot 10)
Xb4u5_cs b4u5_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb4u5_cas b4u5_x iref b4u5_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb4u5_swp iout d4 b4u5_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb4u5_swn ioutn db4 b4u5_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b2u1 (bit 2, slot 11)
Xb2u1_cs b2u1_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb2u1_cas b2u1_x iref b2u1_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb2u1_swp iout d2 b2u1_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb2u1_swn ioutn db2 b2u1_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b4u6 (bit 4, slot 12)
Xb4u6_cs b4u6_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb4u6_cas b4u6_x iref b4u6_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb4u6_swp iout d4 b4u6_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb4u6_swn ioutn db4 b4u6_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b3u3 (bit 3, slot 13)
Xb3u3_cs b3u3_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb3u3_cas b3u3_x iref b3u3_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb3u3_swp iout d3 b3u3_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb3u3_swn ioutn db3 b3u3_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b4u7 (bit 4, slot 14)
Xb4u7_cs b4u7_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb4u7_cas b4u7_x iref b4u7_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb4u7_swp iout d4 b4u7_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb4u7_swn ioutn db4 b4u7_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b0u0 (bit 0, slot 15)
Xb0u0_cs b0u0_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb0u0_cas b0u0_x iref b0u0_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb0u0_swp iout d0 b0u0_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb0u0_swn ioutn db0 b0u0_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b4u8 (bit 4, slot 17)
Xb4u8_cs b4u8_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb4u8_cas b4u8_x iref b4u8_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb4u8_swp iout d4 b4u8_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb4u8_swn ioutn db4 b4u8_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b3u4 (bit 3, slot 18)
Xb3u4_cs b3u4_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb3u4_cas b3u4_x iref b3u4_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb3u4_swp iout d3 b3u4_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb3u4_swn ioutn db3 b3u4_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b4u9 (bit 4, slot 19)
Xb4u9_cs b4u9_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb4u9_cas b4u9_x iref b4u9_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb4u9_swp iout d4 b4u9_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb4u9_swn ioutn db4 b4u9_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b2u2 (bit 2, slot 20)
Xb2u2_cs b2u2_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb2u2_cas b2u2_x iref b2u2_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb2u2_swp iout d2 b2u2_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb2u2_swn ioutn db2 b2u2_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b4u10 (bit 4, slot 21)
Xb4u10_cs b4u10_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb4u10_cas b4u10_x iref b4u10_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb4u10_swp iout d4 b4u10_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb4u10_swn ioutn db4 b4u10_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b3u5 (bit 3, slot 22)
Xb3u5_cs b3u5_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb3u5_cas b3u5_x iref b3u5_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb3u5_swp iout d3 b3u5_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb3u5_swn ioutn db3 b3u5_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b4u11 (bit 4, slot 23)
Xb4u11_cs b4u11_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb4u11_cas b4u11_x iref b4u11_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb4u11_swp iout d4 b4u11_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb4u11_swn ioutn db4 b4u11_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b1u1 (bit 1, slot 24)
Xb1u1_cs b1u1_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb1u1_cas b1u1_x iref b1u1_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb1u1_swp iout d1 b1u1_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb1u1_swn ioutn db1 b1u1_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b4u12 (bit 4, slot 25)
Xb4u12_cs b4u12_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb4u12_cas b4u12_x iref b4u12_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb4u12_swp iout d4 b4u12_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb4u12_swn ioutn db4 b4u12_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b3u6 (bit 3, slot 26)
Xb3u6_cs b3u6_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb3u6_cas b3u6_x iref b3u6_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb3u6_swp iout d3 b3u6_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb3u6_swn ioutn db3 b3u6_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b4u13 (bit 4, slot 27)
Xb4u13_cs b4u13_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb4u13_cas b4u13_x iref b4u13_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb4u13_swp iout d4 b4u13_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb4u13_swn ioutn db4 b4u13_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b2u3 (bit 2, slot 28)
Xb2u3_cs b2u3_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb2u3_cas b2u3_x iref b2u3_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb2u3_swp iout d2 b2u3_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb2u3_swn ioutn db2 b2u3_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b4u14 (bit 4, slot 29)
Xb4u14_cs b4u14_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb4u14_cas b4u14_x iref b4u14_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb4u14_swp iout d4 b4u14_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb4u14_swn ioutn db4 b4u14_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b3u7 (bit 3, slot 30)
Xb3u7_cs b3u7_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb3u7_cas b3u7_x iref b3u7_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb3u7_swp iout d3 b3u7_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb3u7_swn ioutn db3 b3u7_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* unit b4u15 (bit 4, slot 31)
Xb4u15_cs b4u15_mid iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xb4u15_cas b4u15_x iref b4u15_mid vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xb4u15_swp iout d4 b4u15_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xb4u15_swn ioutn db4 b4u15_x vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* dummy 0: every terminal on vss
Xdum0_cs vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xdum0_cas vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xdum0_swp vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xdum0_swn vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
* dummy 1: every terminal on vss
Xdum1_cs vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=4.89
Xdum1_cas vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=1.63
Xdum1_swp vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
Xdum1_swn vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
.ends cs_dac_b5
