*------------------------------------------------------------------------------
* nanobias_ontime.spice
* Coded 10 nA unit sink for the on-time ramp
*------------------------------------------------------------------------------

.subckt nanobias_ontime vdd vss vnr vnrc k0 k1 k2 k3 ton

* Every leg is built from one cell, W = 4, L = 15 (60 um2), the cell of the
* sink reference in nanobias_mirror. The reference is one string of eight
* cells (W/L = 4/120, 480 um2, current sigma 0.31 % typical from 3.356 mV um
* and gm/ID near 20). A leg of N parallel strings of S cells copies it
* N x N x 8 / S times, so legs of 2, 4 and 8 units hold about one unit's area
* and one unit's sigma with exact cell ratios. This keeps the gate line vnr
* near 25 pF instead of 65 pF.
* Each leg has one cascode at the unit's current density, so every cascode
* source sits near the reference's xr. Cascode fingers and switches are unit
* devices, one for each 10 nA, because the kit scales a device's threshold
* corner shift with its width. All cascodes drain into cd, under one stack
* of lvt devices that takes ton.
* Each leg is switched between its cascode and its strings (top) and at the
* source (bottom). An off leg's strings are held at a rest level through a
* tap at about half their length, so that a string's charge spreads to its
* rest level inside the string rather than through the rest node.
* The bottom switch opens before the top one and closes after it, so that an
* opening leg keeps the charge of its running strings and a closing leg
* fills from its rest level. Opened in the other order, the strings went on
* conducting into their collapsed drain, filled to twice their running
* charge from vss, and dragged vrest and vnr down at every change.
* The top switches are at minimum length. At L = 2 each one left about 4 fC
* in its string as it opened, and vrest dipped by 30 mV at each change.

*------------------------------------------------------------------------------
* Leg k0, 1 x 10 nA, one string of eight cells
*------------------------------------------------------------------------------
XU1C     cd     vnrc   a1     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; unit cascode, one drain stripe
XU1_1    t1     vnr    m1_1   vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58             ; 480 um2 for 0.31 % sigma
XU1_2    m1_1   vnr    m1_2   vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU1_3    m1_2   vnr    m1_3   vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU1_4    m1_3   vnr    m1_4u  vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU1_5    m1_4   vnr    m1_5   vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU1_6    m1_5   vnr    m1_6   vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU1_7    m1_6   vnr    m1_7   vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU1_8    m1_7   vnr    b1     vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU1S     a1     kt0    t1     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; top switch, short against switch charge, as XMRS
XU1G     b1     kg0    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; bottom switch, as the reference's XMRD
XU1M     m1_4u  kt0    m1_4   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; splits the off string in halves, as the top switch
XU1RL    m1_6   kr0    vrest_lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; rests the lower half from its middle
XU1RU    m1_2   kr0    vrest_upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; rests the upper half from its middle

*------------------------------------------------------------------------------
* Leg k1, 2 x 10 nA, two strings of eight cells
*------------------------------------------------------------------------------
* Two strings of four would hold half the area at 0.44 % sigma, which the
* k = 2 on-time can't spare.
XU2C1    cd     vnrc   a2     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42       ; unit cascode finger, drain stripe shared in pairs
XU2C2    cd     vnrc   a2     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XU2A_1   t2     vnr    m2a_1  vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58             ; 960 um2, 0.22 % sigma
XU2A_2   m2a_1  vnr    m2a_2  vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2A_3   m2a_2  vnr    m2a_3  vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2A_4   m2a_3  vnr    m2a_4u vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2A_5   m2a_4  vnr    m2a_5  vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2A_6   m2a_5  vnr    m2a_6  vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2A_7   m2a_6  vnr    m2a_7  vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2A_8   m2a_7  vnr    b2     vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2B_1   t2     vnr    m2b_1  vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2B_2   m2b_1  vnr    m2b_2  vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2B_3   m2b_2  vnr    m2b_3  vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2B_4   m2b_3  vnr    m2b_4u vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2B_5   m2b_4  vnr    m2b_5  vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2B_6   m2b_5  vnr    m2b_6  vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2B_7   m2b_6  vnr    m2b_7  vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2B_8   m2b_7  vnr    b2     vss  sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2S1    a2     kt1    t2     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; unit switch, one for each 10 nA
XU2S2    a2     kt1    t2     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2G1    b2     kg1    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; bottom switch, as the reference's XMRD
XU2G2    b2     kg1    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2MA    m2a_4u kt1    m2a_4  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; splits each off string in halves
XU2MB    m2b_4u kt1    m2b_4  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2RLA   m2a_6  kr1    vrest_lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; rests each half from its middle
XU2RLB   m2b_6  kr1    vrest_lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2RUA   m2a_2  kr1    vrest_upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2RUB   m2b_2  kr1    vrest_upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* Leg k2, 4 x 10 nA, two strings of four cells
*------------------------------------------------------------------------------
XU4C1    cd     vnrc   a4     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42       ; unit cascode finger, drain stripe shared in pairs
XU4C2    cd     vnrc   a4     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XU4C3    cd     vnrc   a4     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XU4C4    cd     vnrc   a4     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XU4A_1   t4     vnr    m4a_1  vss  sky130_fd_pr__nfet_01v8 w=4.10 l=15 ad=1.189 as=1.189 pd=8.78 ps=8.78        ; 480 um2, 0.31 % sigma
XU4A_2   m4a_1  vnr    m4a_2  vss  sky130_fd_pr__nfet_01v8 w=4.10 l=15 ad=1.189 as=1.189 pd=8.78 ps=8.78
XU4A_3   m4a_2  vnr    m4a_3  vss  sky130_fd_pr__nfet_01v8 w=4.10 l=15 ad=1.189 as=1.189 pd=8.78 ps=8.78
XU4A_4   m4a_3  vnr    b4     vss  sky130_fd_pr__nfet_01v8 w=4.10 l=15 ad=1.189 as=1.189 pd=8.78 ps=8.78
XU4B_1   t4     vnr    m4b_1  vss  sky130_fd_pr__nfet_01v8 w=4.10 l=15 ad=1.189 as=1.189 pd=8.78 ps=8.78
XU4B_2   m4b_1  vnr    m4b_2  vss  sky130_fd_pr__nfet_01v8 w=4.10 l=15 ad=1.189 as=1.189 pd=8.78 ps=8.78
XU4B_3   m4b_2  vnr    m4b_3  vss  sky130_fd_pr__nfet_01v8 w=4.10 l=15 ad=1.189 as=1.189 pd=8.78 ps=8.78
XU4B_4   m4b_3  vnr    b4     vss  sky130_fd_pr__nfet_01v8 w=4.10 l=15 ad=1.189 as=1.189 pd=8.78 ps=8.78
XU4S1    a4     kt2    t4     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; unit switch, one for each 10 nA
XU4S2    a4     kt2    t4     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU4S3    a4     kt2    t4     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU4S4    a4     kt2    t4     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU4G1    b4     kg2    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; bottom switch, as the reference's XMRD
XU4G2    b4     kg2    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU4G3    b4     kg2    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU4G4    b4     kg2    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU4R     m4a_2  kr2    vrest  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; holds the off strings at vrest from their middle

*------------------------------------------------------------------------------
* Leg k3, 8 x 10 nA, three strings of three cells
*------------------------------------------------------------------------------
XU8C1    cd     vnrc   a8     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42       ; unit cascode finger, drain stripe shared in pairs
XU8C2    cd     vnrc   a8     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XU8C3    cd     vnrc   a8     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XU8C4    cd     vnrc   a8     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XU8C5    cd     vnrc   a8     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XU8C6    cd     vnrc   a8     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XU8C7    cd     vnrc   a8     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XU8C8    cd     vnrc   a8     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XU8A_1   t8     vnr    m8a_1  vss  sky130_fd_pr__nfet_01v8 w=4.15 l=15 ad=1.204 as=1.204 pd=8.88 ps=8.88        ; 540 um2, 0.29 % sigma
XU8A_2   m8a_1  vnr    m8a_2  vss  sky130_fd_pr__nfet_01v8 w=4.15 l=15 ad=1.204 as=1.204 pd=8.88 ps=8.88
XU8A_3   m8a_2  vnr    b8     vss  sky130_fd_pr__nfet_01v8 w=4.15 l=15 ad=1.204 as=1.204 pd=8.88 ps=8.88
XU8B_1   t8     vnr    m8b_1  vss  sky130_fd_pr__nfet_01v8 w=4.15 l=15 ad=1.204 as=1.204 pd=8.88 ps=8.88
XU8B_2   m8b_1  vnr    m8b_2  vss  sky130_fd_pr__nfet_01v8 w=4.15 l=15 ad=1.204 as=1.204 pd=8.88 ps=8.88
XU8B_3   m8b_2  vnr    b8     vss  sky130_fd_pr__nfet_01v8 w=4.15 l=15 ad=1.204 as=1.204 pd=8.88 ps=8.88
XU8C_1   t8     vnr    m8c_1  vss  sky130_fd_pr__nfet_01v8 w=4.15 l=15 ad=1.204 as=1.204 pd=8.88 ps=8.88
XU8C_2   m8c_1  vnr    m8c_2  vss  sky130_fd_pr__nfet_01v8 w=4.15 l=15 ad=1.204 as=1.204 pd=8.88 ps=8.88
XU8C_3   m8c_2  vnr    b8     vss  sky130_fd_pr__nfet_01v8 w=4.15 l=15 ad=1.204 as=1.204 pd=8.88 ps=8.88
XU8S1    a8     kt3    t8     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; unit switch, one for each 10 nA
XU8S2    a8     kt3    t8     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8S3    a8     kt3    t8     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8S4    a8     kt3    t8     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8S5    a8     kt3    t8     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8S6    a8     kt3    t8     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8S7    a8     kt3    t8     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8S8    a8     kt3    t8     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8G1    b8     kg3    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; bottom switch, as the reference's XMRD
XU8G2    b8     kg3    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8G3    b8     kg3    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8G4    b8     kg3    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8G5    b8     kg3    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8G6    b8     kg3    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8G7    b8     kg3    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8G8    b8     kg3    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU8R     m8a_1  kr3    vrest8 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; taps at a third and two thirds, averaging near half
XU8R2    m8b_2  kr3    vrest8 vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; holds the off strings at vrest from their middle

*------------------------------------------------------------------------------
* Common stack on ton
*------------------------------------------------------------------------------
* With the cascodes alone on ton, their sources followed ton by about 1 %,
* and the strings' drain charge and the fifteen cascode drains put 13 fF to
* 17 fF on ton. The lvt devices on vnrc hold cd 60 mV to 86 mV above xr at
* k = 15 at the locked corners and at fs_hot, sf_cold and ss_hot, so a
* cascode source follows ton by 0.07 % to 0.27 %, and ton sees four drain
* stripes of 0.42 um. The cascode sources sit 4 mV to 8 mV below xr, which
* lowers the sink current by up to 0.2 %.
* These eight fingers are the macro's only lvt devices outside the core.
* Regular stacks of 16, 32 and 48 fingers of w = 0.42, l = 1 held cd -1 mV
* to 48 mV above xr, put 10 fF to 19 fF more on ton, and each moved the
* on-time after a change of k past 3 % at ss_cold. About 100 fingers would
* hold cd as far above xr as the lvt stack does.
* One stack for all legs runs at a lower density at small k and leaves the
* cascodes more drain voltage there. With a stack for each leg, the on-times
* at k = 2 to 4 read about 0.5 % longer at ff_hot.
XL1      ton    vnrc   cd     vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 ; lvt on vnrc, 19 nA a finger at k = 15, drain stripes shared in pairs
XL2      ton    vnrc   cd     vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XL3      ton    vnrc   cd     vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XL4      ton    vnrc   cd     vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XL5      ton    vnrc   cd     vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XL6      ton    vnrc   cd     vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XL7      ton    vnrc   cd     vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XL8      ton    vnrc   cd     vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

*------------------------------------------------------------------------------
* Rest level of the off strings
*------------------------------------------------------------------------------
* An off string must hold the gate charge of a running one, or every change
* of k steps vnr. That level is a fixed share of VT (about 1.34 VT for the
* long strings) at every corner, so it is read off a running copy of a leg
* string, at the node where the copy's channel potential equals it. The copy
* runs at the unit's density from vdd and follows temperature, corner and
* supply with the legs. A generated level near 36 mV, from two small devices
* on vnr, tracked neither temperature nor its own mismatch, and the on-times
* right after a change of k missed 3 % at hot corners and on one sample.
* A long string resting at one level still gives up drain charge for
* microseconds after it opens, so the strings of k0 and k1 rest in halves,
* each from the node of the copy that its own half matches. The strings of
* four and three cells want a level about 1.2 mV apart from each other, so
* k3 takes a tap one short cell above k2's. The taps were set from the
* on-times right after a change of k in benches/blocks/kstep_tb.sp.
XPC      vdd    vnrc   pa     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; as a leg's cascode finger
XPS      pa     vdd    p0     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; always-on copy of a top switch
XP_1     p0     vnr    p1     vss  sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58             ; copy of a leg string, 120 um in all
XP_2     p1     vnr    vrest_upper vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; upper halves' tap 96 um above the source
XP_3     vrest_upper vnr vrest8 vss sky130_fd_pr__nfet_01v8 w=4 l=18.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP_4     vrest8 vnr    vrest  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58            ; lifts k3's tap about 1.2 mV above k2's
XP_5     vrest  vnr    p5     vss  sky130_fd_pr__nfet_01v8 w=4 l=18.1 ad=1.16 as=1.16 pd=8.58 ps=8.58           ; k2's tap 76.2 um above the source
XP_6     p5     vnr    vrest_lower vss sky130_fd_pr__nfet_01v8 w=4 l=18.1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP_7     vrest_lower vnr p7   vss  sky130_fd_pr__nfet_01v8 w=4 l=13.333 ad=1.16 as=1.16 pd=8.58 ps=8.58         ; lower halves' tap 40 um above the source
XP_8     p7     vnr    p8     vss  sky130_fd_pr__nfet_01v8 w=4 l=13.333 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP_9     p8     vnr    pb     vss  sky130_fd_pr__nfet_01v8 w=4 l=13.333 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD      pb     vdd    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; always-on copy of a bottom switch
XCVL     vrest_lower vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                ; 0.2 pF
XCVU     vrest_upper vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                ; 0.2 pF
XCV      vrest  vss    sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                  ; 0.2 pF
XCV8     vrest8 vss    sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                  ; 0.2 pF

*------------------------------------------------------------------------------
* Switch order of each leg
*------------------------------------------------------------------------------
* kd is k late by a few ns. kt = k or kd closes the top switch first and
* opens it last, kg = k and kd closes the bottom switch last and opens it
* first, and the rest switch takes kr, the inverse of kt.
* bit k0
XD0P1    kdn0   k0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58          ; long pair, slow edge into the delay
XD0N1    kdn0   k0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD0C     kdn0   vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                       ; about 30 fF, delay of kd
XD0P2    kd0    kdn0   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD0N2    kd0    kdn0   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA0P1    kn0    k0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XA0P2    kn0    kd0    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XA0N1    kn0    k0     an0    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA0N2    an0    kd0    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA0P3    kg0    kn0    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XA0N3    kg0    kn0    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO0P1    op0    k0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO0P2    kr0    kd0    op0    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO0N1    kr0    k0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO0N2    kr0    kd0    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO0P3    kt0    kr0    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO0N3    kt0    kr0    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit k1
XD1P1    kdn1   k1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58          ; long pair, slow edge into the delay
XD1N1    kdn1   k1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1C     kdn1   vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                       ; about 30 fF, delay of kd
XD1P2    kd1    kdn1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1N2    kd1    kdn1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA1P1    kn1    k1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XA1P2    kn1    kd1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XA1N1    kn1    k1     an1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA1N2    an1    kd1    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA1P3    kg1    kn1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XA1N3    kg1    kn1    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO1P1    op1    k1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO1P2    kr1    kd1    op1    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO1N1    kr1    k1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO1N2    kr1    kd1    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO1P3    kt1    kr1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO1N3    kt1    kr1    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit k2
XD2P1    kdn2   k2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58          ; long pair, slow edge into the delay
XD2N1    kdn2   k2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2C     kdn2   vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                       ; about 30 fF, delay of kd
XD2P2    kd2    kdn2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2N2    kd2    kdn2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA2P1    kn2    k2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XA2P2    kn2    kd2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XA2N1    kn2    k2     an2    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA2N2    an2    kd2    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA2P3    kg2    kn2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XA2N3    kg2    kn2    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO2P1    op2    k2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO2P2    kr2    kd2    op2    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO2N1    kr2    k2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO2N2    kr2    kd2    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO2P3    kt2    kr2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO2N3    kt2    kr2    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit k3
XD3P1    kdn3   k3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58          ; long pair, slow edge into the delay
XD3N1    kdn3   k3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3C     kdn3   vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                       ; about 30 fF, delay of kd
XD3P2    kd3    kdn3   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD3N2    kd3    kdn3   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA3P1    kn3    k3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XA3P2    kn3    kd3    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XA3N1    kn3    k3     an3    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA3N2    an3    kd3    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA3P3    kg3    kn3    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XA3N3    kg3    kn3    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO3P1    op3    k3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO3P2    kr3    kd3    op3    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO3N1    kr3    k3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO3N2    kr3    kd3    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO3P3    kt3    kr3    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO3N3    kt3    kr3    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* Wire loads (estimate)
*------------------------------------------------------------------------------
Cw_ton   ton    vss 3f
Cw_cd    cd     vss 3f
Cw_a1    a1     vss 1f
Cw_a2    a2     vss 1f
Cw_a4    a4     vss 1f
Cw_a8    a8     vss 1f
Cw_vrest vrest  vss 1f
Cw_vrest8 vrest8 vss 1f
Cw_vrestl vrest_lower vss 1f
Cw_vrestu vrest_upper vss 1f
Cw_pa    pa     vss 1f
Cw_kt0   kt0    vss 1f
Cw_kg0   kg0    vss 1f
Cw_kr0   kr0    vss 1f
Cw_kt1   kt1    vss 1f
Cw_kg1   kg1    vss 1f
Cw_kr1   kr1    vss 1f
Cw_kt2   kt2    vss 1f
Cw_kg2   kg2    vss 1f
Cw_kr2   kr2    vss 1f
Cw_kt3   kt3    vss 1f
Cw_kg3   kg3    vss 1f
Cw_kr3   kr3    vss 1f

.ends nanobias_ontime
