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
XMTN     repc    rep_en  vp      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; passes vp, which sits low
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
* From power-up until the timer fires, an 80 nA copy of the sink source feeds
* one sink cell at the reference's current density. vnr then moves nine times
* faster and sits where the reference alone holds it. The boost ends in
* three steps. bst1 isolates the boost gates vpb, vnb and vcb from vp, vnr
* and vnrc, bst2 opens the one switch that joins the boost source and cell
* to vnr, and bst2n and bst3 park the gates at their rails. The source and
* cell balance each other behind the open switch, and their channel charge
* stays off vp, vnr and vnrc, which see only the charge of minimum switches.
* tmr rises with the supply on its capacitor to vdd and is discharged by a
* small copy of the sink reference on vnb, which conducts only once the core
* runs. The keeper latches tmr at vss once it crosses the inverter. The boost
* is then off for good and draws nothing, and supply ripple can't restart it.
* After a supply outage bstd and bst2n keep their charge, and bst2n would
* open the keeper during the next ramp, before bstn settles low, and empty
* tmr. A guard gated by bstn, in series with the keeper, prevents that.
* The copy hangs on vnb, not vnr, because the collapse of tmr would otherwise
* pull its gate charge out of vnr.
XMSB_1   sb1     vpb     vdd     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=17.5 ad=0.435 as=0.435 pd=3.58 ps=3.58    ; W/L of eight sink sources
XMSB_2   yb      vpb     sb1     vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=17.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSBC    bsb     vpb     yb      yb    sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58        ; self-cascode at XMSC's density
XMBD     vnr     bst2    bsb     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; one switch for source and cell, long against leakage into vnr
XMRBC1   bsb     vcb     xb      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42    ; eight cascode fingers as XMRC, on a switched copy of vnrc
XMRBC2   bsb     vcb     xb      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMRBC3   bsb     vcb     xb      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMRBC4   bsb     vcb     xb      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMRBC5   bsb     vcb     xb      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMRBC6   bsb     vcb     xb      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMRBC7   bsb     vcb     xb      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMRBC8   bsb     vcb     xb      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XMRB     xb      vnb     vss     vss   sky130_fd_pr__nfet_01v8 w=4.45 l=15 ad=1.291 as=1.291 pd=9.48 ps=9.48     ; one sink cell, widened to take 80 nA at the reference's vnr
XMPG     vpb     bst1    vp      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; passes vp while boosting
XMPU     vpb     bst3    vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58     ; then parks the copy at VSG = 0
XMNG     vnb     bst1    vnr     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; passes vnr while boosting
XMND     vnb     bst2n   vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; then parks the cell at VGS = 0
XMCG     vcb     bst1    vnrc    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; passes vnrc while boosting
XMCD     vcb     bst2n   vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; then parks the cascode fingers

XMT_1    tmr     vnb     st1     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58      ; seven in series, near 1 nA out of tmr
XMT_2    st1     vnb     st2     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT_3    st2     vnb     st3     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT_4    st3     vnb     st4     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT_5    st4     vnb     st5     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT_6    st5     vnb     st6     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT_7    st6     vnb     vss     vss   sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTK     tmr     bst2n   tk      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; keeper
XMTKG    tk      bstn    vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; guard, holds the keeper off while tmr is high
XMTI1    bstn    tmr     vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58       ; long pair, small crossbar current on the slow edge
XMTI2    bstn    tmr     vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTI3    bst1    bstn    vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTI4    bst1    bstn    vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD1    bstd    bst1    vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58       ; slow pair, bst2 follows bst1 a few ns late
XMTD2    bstd    bst1    vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD3    bst2    bstd    vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTD4    bst2    bstd    vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD5    bst2n   bst2    vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTD6    bst2n   bst2    vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD7    bst3    bst2n   vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTD8    bst3    bst2n   vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
Cw_yb      yb      vss 1f
Cw_vpb     vpb     vss 2f
Cw_vnb     vnb     vss 2f
Cw_tmr     tmr     vss 2f
Cw_tk      tk      vss 1f
Cw_bst1    bst1    vss 2f
Cw_bst2    bst2    vss 2f
Cw_bst2n   bst2n   vss 2f
Cw_bsb     bsb     vss 1f
Cw_xb      xb      vss 1f
Cw_vcb     vcb     vss 2f
Cw_bst3    bst3    vss 2f
Cw_bstn    bstn    vss 2f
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
