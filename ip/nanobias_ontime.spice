*------------------------------------------------------------------------------
* nanobias_ontime.spice
* Coded 10 nA unit sink for the on-time ramp
*------------------------------------------------------------------------------

.subckt nanobias_ontime vdd vss vnr vnrc k0 k1 k2 k3 ton

* Each unit copies the sink reference in nanobias_mirror device for device:
* a minimum cascode on ton, a main stack of six W = 4, L = 20 segments
* (480 um2, current sigma 0.31 % typical, 0.33 % at ss 0 C, from 3.356 mV um
* and gm/ID near 20) and a switch at the source. The switch drops microvolts,
* so it costs no drain headroom. Stack nodes are shared diffusion.
* The short L = 2 segment at the drain end keeps the cascode's source node
* light. As ton ramps, that node follows through the cascode's DIBL, and its
* charge comes out of the sink current, which lengthens the ramp at high k.

*------------------------------------------------------------------------------
* Leg k0, 1 x 10 nA
*------------------------------------------------------------------------------
XU1C     ton    vnrc   a1     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum drain on ton
XU1T     a1     vnr    m1_0   vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; short drain segment
XU1_1    m1_0   vnr    m1_1   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 480 um2 for 0.31 % sigma
XU1_2    m1_1   vnr    m1_2   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU1_3    m1_2   vnr    m1_3   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU1_4    m1_3   vnr    m1_4   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU1_5    m1_4   vnr    m1_5   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU1_6    m1_5   vnr    s1     vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU1S     s1     k0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source switch

*------------------------------------------------------------------------------
* Leg k1, 2 x 10 nA
*------------------------------------------------------------------------------
XU2C     ton    vnrc   a2     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum drain on ton
XU2T     a2     vnr    m2_0   vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2_1    m2_0   vnr    m2_1   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 480 um2 for 0.31 % sigma
XU2_2    m2_1   vnr    m2_2   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2_3    m2_2   vnr    m2_3   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2_4    m2_3   vnr    m2_4   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2_5    m2_4   vnr    m2_5   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2_6    m2_5   vnr    s2     vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2S     s2     k1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source switch
XU3C     ton    vnrc   a3     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum drain on ton
XU3T     a3     vnr    m3_0   vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU3_1    m3_0   vnr    m3_1   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 480 um2 for 0.31 % sigma
XU3_2    m3_1   vnr    m3_2   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU3_3    m3_2   vnr    m3_3   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU3_4    m3_3   vnr    m3_4   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU3_5    m3_4   vnr    m3_5   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU3_6    m3_5   vnr    s3     vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU3S     s3     k1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source switch

*------------------------------------------------------------------------------
* Leg k2, 4 x 10 nA
*------------------------------------------------------------------------------
XU4C     ton    vnrc   a4     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum drain on ton
XU4T     a4     vnr    m4_0   vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU4_1    m4_0   vnr    m4_1   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 480 um2 for 0.31 % sigma
XU4_2    m4_1   vnr    m4_2   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU4_3    m4_2   vnr    m4_3   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU4_4    m4_3   vnr    m4_4   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU4_5    m4_4   vnr    m4_5   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU4_6    m4_5   vnr    s4     vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU4S     s4     k2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source switch
XU5C     ton    vnrc   a5     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum drain on ton
XU5T     a5     vnr    m5_0   vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU5_1    m5_0   vnr    m5_1   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 480 um2 for 0.31 % sigma
XU5_2    m5_1   vnr    m5_2   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU5_3    m5_2   vnr    m5_3   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU5_4    m5_3   vnr    m5_4   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU5_5    m5_4   vnr    m5_5   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU5_6    m5_5   vnr    s5     vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU5S     s5     k2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source switch
XU6C     ton    vnrc   a6     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum drain on ton
XU6T     a6     vnr    m6_0   vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU6_1    m6_0   vnr    m6_1   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 480 um2 for 0.31 % sigma
XU6_2    m6_1   vnr    m6_2   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU6_3    m6_2   vnr    m6_3   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU6_4    m6_3   vnr    m6_4   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU6_5    m6_4   vnr    m6_5   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU6_6    m6_5   vnr    s6     vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU6S     s6     k2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source switch
XU7C     ton    vnrc   a7     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum drain on ton
XU7T     a7     vnr    m7_0   vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU7_1    m7_0   vnr    m7_1   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 480 um2 for 0.31 % sigma
XU7_2    m7_1   vnr    m7_2   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU7_3    m7_2   vnr    m7_3   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU7_4    m7_3   vnr    m7_4   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU7_5    m7_4   vnr    m7_5   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU7_6    m7_5   vnr    s7     vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU7S     s7     k2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source switch

*------------------------------------------------------------------------------
* Leg k3, 8 x 10 nA
*------------------------------------------------------------------------------
XU8C     ton    vnrc   a8     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum drain on ton
XU8T     a8     vnr    m8_0   vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU8_1    m8_0   vnr    m8_1   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 480 um2 for 0.31 % sigma
XU8_2    m8_1   vnr    m8_2   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU8_3    m8_2   vnr    m8_3   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU8_4    m8_3   vnr    m8_4   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU8_5    m8_4   vnr    m8_5   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU8_6    m8_5   vnr    s8     vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU8S     s8     k3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source switch
XU9C     ton    vnrc   a9     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum drain on ton
XU9T     a9     vnr    m9_0   vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU9_1    m9_0   vnr    m9_1   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 480 um2 for 0.31 % sigma
XU9_2    m9_1   vnr    m9_2   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU9_3    m9_2   vnr    m9_3   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU9_4    m9_3   vnr    m9_4   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU9_5    m9_4   vnr    m9_5   vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU9_6    m9_5   vnr    s9     vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU9S     s9     k3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source switch
XU10C    ton    vnrc   a10    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum drain on ton
XU10T    a10    vnr    m10_0  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU10_1   m10_0  vnr    m10_1  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 480 um2 for 0.31 % sigma
XU10_2   m10_1  vnr    m10_2  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU10_3   m10_2  vnr    m10_3  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU10_4   m10_3  vnr    m10_4  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU10_5   m10_4  vnr    m10_5  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU10_6   m10_5  vnr    s10    vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU10S    s10    k3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source switch
XU11C    ton    vnrc   a11    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum drain on ton
XU11T    a11    vnr    m11_0  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU11_1   m11_0  vnr    m11_1  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 480 um2 for 0.31 % sigma
XU11_2   m11_1  vnr    m11_2  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU11_3   m11_2  vnr    m11_3  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU11_4   m11_3  vnr    m11_4  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU11_5   m11_4  vnr    m11_5  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU11_6   m11_5  vnr    s11    vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU11S    s11    k3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source switch
XU12C    ton    vnrc   a12    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum drain on ton
XU12T    a12    vnr    m12_0  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU12_1   m12_0  vnr    m12_1  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 480 um2 for 0.31 % sigma
XU12_2   m12_1  vnr    m12_2  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU12_3   m12_2  vnr    m12_3  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU12_4   m12_3  vnr    m12_4  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU12_5   m12_4  vnr    m12_5  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU12_6   m12_5  vnr    s12    vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU12S    s12    k3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source switch
XU13C    ton    vnrc   a13    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum drain on ton
XU13T    a13    vnr    m13_0  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU13_1   m13_0  vnr    m13_1  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 480 um2 for 0.31 % sigma
XU13_2   m13_1  vnr    m13_2  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU13_3   m13_2  vnr    m13_3  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU13_4   m13_3  vnr    m13_4  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU13_5   m13_4  vnr    m13_5  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU13_6   m13_5  vnr    s13    vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU13S    s13    k3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source switch
XU14C    ton    vnrc   a14    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum drain on ton
XU14T    a14    vnr    m14_0  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU14_1   m14_0  vnr    m14_1  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 480 um2 for 0.31 % sigma
XU14_2   m14_1  vnr    m14_2  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU14_3   m14_2  vnr    m14_3  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU14_4   m14_3  vnr    m14_4  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU14_5   m14_4  vnr    m14_5  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU14_6   m14_5  vnr    s14    vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU14S    s14    k3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source switch
XU15C    ton    vnrc   a15    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum drain on ton
XU15T    a15    vnr    m15_0  vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU15_1   m15_0  vnr    m15_1  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 480 um2 for 0.31 % sigma
XU15_2   m15_1  vnr    m15_2  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU15_3   m15_2  vnr    m15_3  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU15_4   m15_3  vnr    m15_4  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU15_5   m15_4  vnr    m15_5  vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU15_6   m15_5  vnr    s15    vss  sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU15S    s15    k3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source switch

*------------------------------------------------------------------------------
* Wire loads (estimate)
*------------------------------------------------------------------------------
Cw_ton     ton    vss 3f
Cw_vnr     vnr    vss 10f
Cw_vnrc    vnrc   vss 5f
Cw_k0      k0     vss 2f
Cw_k1      k1     vss 2f
Cw_k2      k2     vss 2f
Cw_k3      k3     vss 2f
Cw_a1      a1     vss 0.5f
Cw_s1      s1     vss 0.5f
Cw_a2      a2     vss 0.5f
Cw_s2      s2     vss 0.5f
Cw_a3      a3     vss 0.5f
Cw_s3      s3     vss 0.5f
Cw_a4      a4     vss 0.5f
Cw_s4      s4     vss 0.5f
Cw_a5      a5     vss 0.5f
Cw_s5      s5     vss 0.5f
Cw_a6      a6     vss 0.5f
Cw_s6      s6     vss 0.5f
Cw_a7      a7     vss 0.5f
Cw_s7      s7     vss 0.5f
Cw_a8      a8     vss 0.5f
Cw_s8      s8     vss 0.5f
Cw_a9      a9     vss 0.5f
Cw_s9      s9     vss 0.5f
Cw_a10     a10    vss 0.5f
Cw_s10     s10    vss 0.5f
Cw_a11     a11    vss 0.5f
Cw_s11     s11    vss 0.5f
Cw_a12     a12    vss 0.5f
Cw_s12     s12    vss 0.5f
Cw_a13     a13    vss 0.5f
Cw_s13     s13    vss 0.5f
Cw_a14     a14    vss 0.5f
Cw_s14     s14    vss 0.5f
Cw_a15     a15    vss 0.5f
Cw_s15     s15    vss 0.5f

.ends nanobias_ontime
