*------------------------------------------------------------------------------
* nanobias_mirror.spice
* Cascoded 20 nA output mirror and sink reference
*------------------------------------------------------------------------------

.subckt nanobias_mirror vdd vss itrim rep_en out0 out1 out2 out3 rep vnr vnrc

* Every PMOS main device is a series stack of W = 1.5, L = 20 segments (the kit's
* longest L). Seven segments make one 20 nA device of 210 um2 at gm/ID near 8
* (sigma 0.30 % typical, 0.32 % at ss 0 C with 5.856 mV um). Stack nodes are
* shared diffusion and carry no wire load.
* PMOS cascode gates sit on vp. The long main runs about 0.3 V above the short
* cascode, which sets each main's VSD near 0.3 V, above its 0.24 V knee, without
* a second stacked diode. Cascode bodies are tied to their sources to keep that
* margin at ss, 0 C.

*------------------------------------------------------------------------------
* NMOS reference, 10 nA from itrim
*------------------------------------------------------------------------------
XMN1C    itrim   vnrc    xn1     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; long cascode, keeps xn1 low under vp at ss
XMN1     xn1     itrim   vss     vss   sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58           ; weak inversion, itrim node 0.48 V at ss 0 C

*------------------------------------------------------------------------------
* NMOS copy, 2 x 10 nA into the PMOS reference
*------------------------------------------------------------------------------
XMN2C    vp      vnrc    xn2     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; matches XMN1C
XMN2     xn2     itrim   vss     vss   sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58           ; unit of XMN1
XMN3C    vp      vnrc    xn3     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; matches XMN1C
XMN3     xn3     itrim   vss     vss   sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58           ; unit of XMN1

*------------------------------------------------------------------------------
* PMOS reference, 20 nA
*------------------------------------------------------------------------------
XMP_1    sp1     vp      vdd     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58      ; 7 x 30 um2, same stack as each output
XMP_2    sp2     vp      sp1     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP_3    sp3     vp      sp2     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP_4    sp4     vp      sp3     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP_5    sp5     vp      sp4     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP_6    sp6     vp      sp5     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP_7    yp      vp      sp6     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPC     vp      vp      yp      yp    sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58         ; weak inversion, VSG 0.3 V below the main

*------------------------------------------------------------------------------
* Output out0, 20 nA
*------------------------------------------------------------------------------
XMO0_1   so0_1   vp      vdd     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58      ; 210 um2 for 0.32 % sigma
XMO0_2   so0_2   vp      so0_1   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO0_3   so0_3   vp      so0_2   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO0_4   so0_4   vp      so0_3   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO0_5   so0_5   vp      so0_4   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO0_6   so0_6   vp      so0_5   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO0_7   yo0     vp      so0_6   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO0C    out0    vp      yo0     yo0   sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58         ; matches XMPC

*------------------------------------------------------------------------------
* Output out1, 20 nA
*------------------------------------------------------------------------------
XMO1_1   so1_1   vp      vdd     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58      ; 210 um2 for 0.32 % sigma
XMO1_2   so1_2   vp      so1_1   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO1_3   so1_3   vp      so1_2   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO1_4   so1_4   vp      so1_3   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO1_5   so1_5   vp      so1_4   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO1_6   so1_6   vp      so1_5   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO1_7   yo1     vp      so1_6   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO1C    out1    vp      yo1     yo1   sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58         ; matches XMPC

*------------------------------------------------------------------------------
* Output out2, 20 nA
*------------------------------------------------------------------------------
XMO2_1   so2_1   vp      vdd     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58      ; 210 um2 for 0.32 % sigma
XMO2_2   so2_2   vp      so2_1   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO2_3   so2_3   vp      so2_2   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO2_4   so2_4   vp      so2_3   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO2_5   so2_5   vp      so2_4   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO2_6   so2_6   vp      so2_5   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO2_7   yo2     vp      so2_6   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO2C    out2    vp      yo2     yo2   sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58         ; matches XMPC

*------------------------------------------------------------------------------
* Output out3, 20 nA
*------------------------------------------------------------------------------
XMO3_1   so3_1   vp      vdd     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58      ; 210 um2 for 0.32 % sigma
XMO3_2   so3_2   vp      so3_1   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO3_3   so3_3   vp      so3_2   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO3_4   so3_4   vp      so3_3   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO3_5   so3_5   vp      so3_4   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO3_6   so3_6   vp      so3_5   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO3_7   yo3     vp      so3_6   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO3C    out3    vp      yo3     yo3   sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58         ; matches XMPC

*------------------------------------------------------------------------------
* Output rep, 20 nA
*------------------------------------------------------------------------------
XMOr_1   sor_1   vp      vdd     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58      ; 210 um2 for 0.32 % sigma
XMOr_2   sor_2   vp      sor_1   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMOr_3   sor_3   vp      sor_2   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMOr_4   sor_4   vp      sor_3   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMOr_5   sor_5   vp      sor_4   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMOr_6   sor_6   vp      sor_5   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMOr_7   yor     vp      sor_6   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMOrC    rep     repc    yor     yor   sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58         ; matches XMPC

*------------------------------------------------------------------------------
* Replica enable
*------------------------------------------------------------------------------
XMIN     repb    rep_en  vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; long L for low leakage
XMIP     repb    rep_en  vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; long L for low leakage
XMTN     repc    rep_en  vp      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; passe vp, which sits low
XMTP     repc    repb    vp      vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; completes the gate at ff
XMTU     repc    rep_en  vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; turns the replica cascode off

*------------------------------------------------------------------------------
* Sink reference source, 10 nA
*------------------------------------------------------------------------------
XMS_1    sk1     vp      vdd     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58      ; two output stacks in series for exactly half
XMS_2    sk2     vp      sk1     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS_3    sk3     vp      sk2     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS_4    sk4     vp      sk3     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS_5    sk5     vp      sk4     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS_6    sk6     vp      sk5     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS_7    sk7     vp      sk6     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS_8    sk8     vp      sk7     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS_9    sk9     vp      sk8     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS_10   sk10    vp      sk9     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS_11   sk11    vp      sk10    vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS_12   sk12    vp      sk11    vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS_13   sk13    vp      sk12    vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS_14   ys      vp      sk13    vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSC     vnr     vp      ys      ys    sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58           ; half of XMPC at the same density

*------------------------------------------------------------------------------
* Sink reference, one on-time unit
*------------------------------------------------------------------------------
XMRC     vnr     vnrc    xr      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum drain, as every sink cascode finger
XMR_1    sr      vnr     sr1     vss   sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; string of eight sink cells, 480 um2 for 0.31 % sigma
XMR_2    sr1     vnr     sr2     vss   sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR_3    sr2     vnr     sr3     vss   sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR_4    sr3     vnr     sr4     vss   sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR_5    sr4     vnr     sr5     vss   sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR_6    sr5     vnr     sr6     vss   sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR_7    sr6     vnr     sr7     vss   sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR_8    sr7     vnr     srb     vss   sky130_fd_pr__nfet_01v8 w=4 l=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRS     xr      vdd     sr      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; always-on copy of the leg's top switch
XMRD     srb     vdd     vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; always-on copy of the leg's bottom switch

*------------------------------------------------------------------------------
* Sink start-up boost
*------------------------------------------------------------------------------
* From power-up until the timer fires, an 80 nA copy of the sink source
* feeds two copies of the sink's k2 leg. vnr then moves about seven times
* faster and sits where the reference alone holds it. The source is four
* output stacks and the legs are built as in the sink, so the ratio tracks
* over the corners. Strings of four carry less than strings of eight, so
* their cells are 4.08 um wide against the sink's 4 um, which held the
* boosted sink within 0.2 % of its settled value at tt and with ff and high
* resistors. At 4.06 um it sat 0.5 % high and stepped down at the end of the
* boost. A scaled source of two short stacks and a single wide cell held the
* boosted sink 2 % low with ss and low resistors and 0.7 % high with ff and
* high resistors, and no width of the cell suited both.
* Equal copies in parallel are one instance with m, and mult gives their
* mismatch draw the sigma of the copies' mean. Drawn as separate instances
* they added about 110 devices and 660 circuit equations to every
* whole-macro run, and each Newton iteration cost about 45 % more.
* The boost ends in three steps. bst1 isolates the boost gates vpb, vnb and
* vcb from vp, vnr and vnrc, bst2 opens the one switch that joins the boost
* source and legs to vnr, and bst2n and bst3 park the gates at their rails.
* The source and legs balance each other behind the open switch, and their
* channel charge stays off vp, vnr and vnrc, which see only the charge of
* minimum switches. Their join bsb is parked at vdd too. Left floating, it
* took that charge, fell to -0.36 V and drained vnr through XMBD, and the
* sink dropped by 2.6 %.
* tmr rises with the supply on its capacitor to vdd and is discharged by a
* small copy of the sink reference on vnb, which conducts only once the core
* runs. The keeper latches tmr at vss once it crosses the inverter. The
* boost is then off for good and draws nothing, and supply ripple can't
* restart it. The copy hangs on vnb, not vnr, because the collapse of tmr
* would otherwise pull its gate charge out of vnr.
* The keeper pulls tmr straight to vss. A keeper held to a few nA by a bias
* of its own, or a kick detector that held tmr at vdd while vnrc sat near
* vdd, left tmr and the timer stack within microvolts of vss on nanoamps.
* With the speed-up parked, ngspice then took 20 to 30 Newton iterations a
* time point for tens of microseconds after a trim code step, and the trim
* bench at ff_hot ran for minutes. Timed from power-up, the boost still ends
* after the sink has settled, 1.1 ms after power-up with ff and high
* resistors.
* bst1 comes through two more inverters to keep its edge square. On a slow
* edge bst2n parked itd while XMEG still passed itrim, which pulled itrim
* down by 150 mV. The chain and the PMOS parks are long devices, because
* short ones drew enough from the supply to put 8 % spikes on the outputs.
XMSB_1   sb1     vpb     vdd     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4          ; four output stacks in one, 80 nA
XMSB_2   sb2     vpb     sb1     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
XMSB_3   sb3     vpb     sb2     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
XMSB_4   sb4     vpb     sb3     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
XMSB_5   sb5     vpb     sb4     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
XMSB_6   sb6     vpb     sb5     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
XMSB_7   yb      vpb     sb6     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
XMSBC    bsb     vpb     yb      yb    sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4             ; four of XMPC
XMBD     vnr     bst2    bsb     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; one switch for source and legs, long against leakage into vnr
XMBU     bsb     bst3    vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58       ; then parks the join at vdd, which holds XMBD at VGS below 0
XMRBC    bsb     vcb     xb      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=8 mult=8        ; eight cascode fingers as XMRC, on a switched copy of vnrc
XMRBS    xb      vdd     tb      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8     ; the legs' eight top switches, always on
XMRB_1   tb      vnb     mb1     vss   sky130_fd_pr__nfet_01v8 w=4.08 l=15 ad=1.183 as=1.183 pd=8.74 ps=8.74 m=4 mult=4         ; four strings of four cells as two k2 legs, widened as short strings carry less
XMRB_2   mb1     vnb     mb2     vss   sky130_fd_pr__nfet_01v8 w=4.08 l=15 ad=1.183 as=1.183 pd=8.74 ps=8.74 m=4 mult=4
XMRB_3   mb2     vnb     mb3     vss   sky130_fd_pr__nfet_01v8 w=4.08 l=15 ad=1.183 as=1.183 pd=8.74 ps=8.74 m=4 mult=4
XMRB_4   mb3     vnb     bb      vss   sky130_fd_pr__nfet_01v8 w=4.08 l=15 ad=1.183 as=1.183 pd=8.74 ps=8.74 m=4 mult=4
XMRBG    bb      vdd     vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8      ; the legs' eight bottom switches, always on
XMPG     vpb     bst1    vp      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passe vp while boosting, short for little channel charge
XMPU     vpb     bst3    vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58       ; then parks the source at VSG = 0
XMNG     vnb     bst1    vnr     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passe vnr while boosting, short for little channel charge
XMND     vnb     bst2n   vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; then parks the legs at VGS = 0
XMCG     vcb     bst1    vnrc    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passe vnrc while boosting, short for little channel charge
XMCD     vcb     bst2n   vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; then parks the cascode fingers

XMT_1    tmr     vnb     st1     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58      ; seven in series, near 1 nA out of tmr
XMT_2    st1     vnb     st2     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT_3    st2     vnb     st3     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT_4    st3     vnb     st4     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT_5    st4     vnb     st5     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT_6    st5     vnb     st6     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT_7    st6     vnb     vss     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTK     tmr     bst2n   vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; keeper
XMTI1    bstn    tmr     vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58       ; long pair, small crossbar current on the slow edge
XMTI2    bstn    tmr     vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTJ1    bsj     bstn    vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58       ; two more stages square the edge of bst1
XMTJ2    bsj     bstn    vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTJ3    bsk     bsj     vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTJ4    bsk     bsj     vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI3    bst1    bsk     vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTI4    bst1    bsk     vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD1    bstd    bst1    vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58       ; slow pair, bst2 follows bst1 some tens of ns late
XMTD2    bstd    bst1    vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD3    bst2    bstd    vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTD4    bst2    bstd    vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD5    bst2n   bst2    vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTD6    bst2n   bst2    vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD7    bst3    bst2n   vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTD8    bst3    bst2n   vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* Reference speed-up
*------------------------------------------------------------------------------
* While the boost runs, three more PMOS reference stacks and six NMOS feed
* units join vp. vp then carries four times the reference's current at the
* same density and settles faster, and its level holds because the copies
* are the unit devices themselves. Their gates vpd and itd and their drains
* vq are switched, so bst1 cuts them off vp and itrim at once and vp sees the
* charge of minimum switches only. With the drains on vp, the gate step of
* the copies' cascodes reached vp through their overlap and dropped the
* outputs by 0.5 % at the end of the boost.
XMNE     xe      itd     vss     vss   sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 mult=6               ; six units of XMN1
XMNEC    vq      vcb     xe      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 mult=6        ; six of XMN1C
XMPE_1   se1     vpd     vdd     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=3 mult=3          ; three reference stacks in one
XMPE_2   se2     vpd     se1     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=3 mult=3
XMPE_3   se3     vpd     se2     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=3 mult=3
XMPE_4   se4     vpd     se3     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=3 mult=3
XMPE_5   se5     vpd     se4     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=3 mult=3
XMPE_6   se6     vpd     se5     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=3 mult=3
XMPE_7   ye      vpd     se6     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=3 mult=3
XMPEC    vq      vpd     ye      ye    sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3             ; three of XMPC
XMEG     itd     bst1    itrim   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passe itrim while boosting, short for little channel charge
XMED     itd     bst2n   vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; then parks the feed at VGS = 0
XMEPG    vpd     bst1    vp      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passe vp while boosting, short for little channel charge
XMEPU    vpd     bst3    vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58       ; then parks the stacks at VSG = 0
XMEQ     vq      bst1    vp      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; joins the copies' drains to vp while boosting
XMEQU    vq      bst3    vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58       ; then parks them at vdd, which holds XMEQ at VGS below 0

*------------------------------------------------------------------------------
* NMOS cascode bias, 5 nA
*------------------------------------------------------------------------------
* Fed from itrim rather than from vp, because a line fed from vp has a zero
* state with the cascodes that it biases.
XMBN     bp      itrim   vss     vss   sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; half of XMN1, 5 nA whenever itrim flows
XMBP     bp      bp      vdd     vdd   sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; diode
XMBQ     vnrc    bp      vdd     vdd   sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; 1:1 into the stack
XMG_1    vnrc    vnrc    sg1     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58      ; moderate inversion, sets xr near 0.15 V
XMG_2    sg1     vnrc    sg2     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMG_3    sg2     vnrc    sg3     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMG_4    sg3     vnrc    sg4     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMG_5    sg4     vnrc    sg5     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMG_6    sg5     vnrc    sg6     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMG_7    sg6     vnrc    sg7     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMG_8    sg7     vnrc    vss     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

*------------------------------------------------------------------------------
* Gate decoupling
*------------------------------------------------------------------------------
XCP      vp      vdd     sky130_fd_pr__cap_mim_m3_1 w=25 l=25                                ; about 1.3 pF
XCR      vnr     vss     sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                ; about 0.8 pF
XCB      vnrc    vss     sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                ; about 0.45 pF
XCT      tmr     vdd     sky130_fd_pr__cap_mim_m3_1 w=21 l=21                                ; about 0.9 pF, sets the boost time
XCD      bstd    vss     sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                  ; about 30 fF, delay of bst2

*------------------------------------------------------------------------------
* Wire loads (estimate)
*------------------------------------------------------------------------------
Cw_vp      vp      vss 20f
Cw_itrim   itrim   vss 5f
Cw_vnrc    vnrc    vss 10f
Cw_vnr     vnr     vss 10f
Cw_xn1     xn1     vss 1f
Cw_xn2     xn2     vss 1f
Cw_xn3     xn3     vss 1f
Cw_yp      yp      vss 2f
Cw_ys      ys      vss 2f
Cw_xr      xr      vss 1f
Cw_bp      bp      vss 2f
Cw_sr      sr      vss 1f
Cw_yb      yb      vss 8f
Cw_vpb     vpb     vss 2f
Cw_vnb     vnb     vss 2f
Cw_tmr     tmr     vss 2f
Cw_bst1    bst1    vss 2f
Cw_bst2    bst2    vss 2f
Cw_bst2n   bst2n   vss 2f
Cw_bsb     bsb     vss 1f
Cw_xb      xb      vss 1f
Cw_tb      tb      vss 1f
Cw_bb      bb      vss 1f
Cw_vcb     vcb     vss 2f
Cw_bst3    bst3    vss 2f
Cw_itd     itd     vss 2f
Cw_vpd     vpd     vss 3f
Cw_vq      vq      vss 2f
Cw_ye      ye      vss 6f
Cw_bstn    bstn    vss 2f
Cw_bsj     bsj     vss 2f
Cw_bsk     bsk     vss 2f
Cw_repb    repb    vss 2f
Cw_repc    repc    vss 3f
Cw_yo0     yo0     vss 2f
Cw_yo1     yo1     vss 2f
Cw_yo2     yo2     vss 2f
Cw_yo3     yo3     vss 2f
Cw_yor     yor     vss 2f
Cw_out0    out0    vss 5f
Cw_out1    out1    vss 5f
Cw_out2    out2    vss 5f
Cw_out3    out3    vss 5f
Cw_rep     rep     vss 5f

.ends nanobias_mirror
