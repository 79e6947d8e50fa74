* loop_zero_state.sp - loop bench from the zero state, must fail
*------------------------------------------------------------------------------
* loop_zero_state.sp
* Loop bench with its operating point in the zero state
*------------------------------------------------------------------------------

.include $ROOT/ip/nanobias.spice
.option method=gear noinit

*------------------------------------------------------------------------------
* Core with both self-bias loops broken out
*------------------------------------------------------------------------------
* Copy of nanobias_core in which the gates of M2 (PTAT loop) and MP3 (CTAT
* loop) sit on their own ports, vn1b and vpcb. It must be refreshed whenever
* nanobias_core changes.
.subckt loop_core vdd vss trim0 trim1 trim2 trim3 trim4 itrim vpp vpc vn1 vctat vcn vn1b vpcb

*------------------------------------------------------------------------------
* PTAT loop, I = VT ln 8 / RP, 6 nA a branch
*------------------------------------------------------------------------------
XM1      n1s    vn1     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; weak inversion at 1.5 nA/um, 32 um2 for 1 mV sigma
XM2_0    n2s    vn1b    r2     vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; unit of K = 8, body at vss
XM2_1    n2s    vn1b    r2     vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_2    n2s    vn1b    r2     vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_3    n2s    vn1b    r2     vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_4    n2s    vn1b    r2     vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_5    n2s    vn1b    r2     vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_6    n2s    vn1b    r2     vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_7    n2s    vn1b    r2     vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
XMC1     vn1    vcn     n1s    vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; cascode, keeps M1 and M2 at equal VDS
XMC2     vpp    vcn     n2s    vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  ; cascode at the M2 density of M1
XMP1     p1s    vpp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=4     l=16   ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 1:1 mirror, 64 um2 for 1.4 % ratio sigma
XMP2     p2s    vpp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=4     l=16   ad=1.16   as=1.16   pd=8.58   ps=8.58   ; diode side
XMPC1    vn1    vcp     p1s    vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; cascode, line regulation
XMPC2    vpp    vcp     p2s    vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; cascode

* RP, 5 segments of 1.84 MOhm
XRP0    r2     rp1    vss  sky130_fd_pr__res_xhigh_po_0p35 l=250 ; 9.2 MOhm sets 6 nA at 27 C
XRP1    rp1    rp2    vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRP2    rp2    rp3    vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRP3    rp3    rp4    vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRP4    rp4    vss    vss  sky130_fd_pr__res_xhigh_po_0p35 l=250

*------------------------------------------------------------------------------
* CTAT loop, I = VGS3 / RC, 4 nA a branch
*------------------------------------------------------------------------------
XM3      n3s    va      vss    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=4    ad=4.64   as=4.64   pd=32.58  ps=32.58  ; wide for a low VGS and a short RC
XMC3     vctat  vcn     n3s    vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; cascode, same VDS as its sum copy
XM4      vpc    vctat   va     vss  sky130_fd_pr__nfet_01v8     w=1     l=8    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; follower, long against DIBL
XMP3     p3s    vpcb    vdd    vdd  sky130_fd_pr__pfet_01v8     w=4     l=16   ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 1:1 mirror as the PTAT loop
XMP4     p4s    vpc     vdd    vdd  sky130_fd_pr__pfet_01v8     w=4     l=16   ad=1.16   as=1.16   pd=8.58   ps=8.58   ; diode side
XMPC3    vctat  vcp     p3s    vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; cascode
XMPC4    vpc    vcp     p4s    vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; cascode

* RC, 30 segments of 1.84 MOhm
XRC0   va     rc1    vss  sky130_fd_pr__res_xhigh_po_0p35 l=250 ; 55 MOhm for 4 nA at VGS3 near 0.22 V
XRC1   rc1    rc2    vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC2   rc2    rc3    vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC3   rc3    rc4    vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC4   rc4    rc5    vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC5   rc5    rc6    vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC6   rc6    rc7    vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC7   rc7    rc8    vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC8   rc8    rc9    vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC9   rc9    rc10   vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC10  rc10   rc11   vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC11  rc11   rc12   vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC12  rc12   rc13   vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC13  rc13   rc14   vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC14  rc14   rc15   vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC15  rc15   rc16   vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC16  rc16   rc17   vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC17  rc17   rc18   vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC18  rc18   rc19   vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC19  rc19   rc20   vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC20  rc20   rc21   vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC21  rc21   rc22   vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC22  rc22   rc23   vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC23  rc23   rc24   vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC24  rc24   rc25   vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC25  rc25   rc26   vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC26  rc26   rc27   vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC27  rc27   rc28   vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC28  rc28   rc29   vss  sky130_fd_pr__res_xhigh_po_0p35 l=250
XRC29  rc29   vss    vss  sky130_fd_pr__res_xhigh_po_0p35 l=250

*------------------------------------------------------------------------------
* Cascode bias
*------------------------------------------------------------------------------
XMB1     vcn    vpp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=16   ad=0.58   as=0.58   pd=4.58   ps=4.58   ; half a PTAT branch, 3 nA
XMB2     vcn    vcn     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; regular VT, vcn near VGS1 + 0.2 V
XMB3     vcp    vn1     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; half of M1, 3 nA
XMB4A    vcp    vcp     mb4    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; 40 um stack, 50x the mirror density, vcp near vdd - 1 V
XMB4B    mb4    vcp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

*------------------------------------------------------------------------------
* Sum, 3.3 nA PTAT plus 1.7 nA CTAT into the DAC diode
*------------------------------------------------------------------------------
XMSP     sps    vn1     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=2.1   l=8    ad=0.609  as=0.609  pd=4.78   ps=4.78   ; 0.525 of M1
XMSPC    vps    vcn     sps    vss  sky130_fd_pr__nfet_01v8_lvt w=2.1   l=2    ad=0.609  as=0.609  pd=4.78   ps=4.78   ; 0.525 of MC1
XMSC     scs    va      vss    vss  sky130_fd_pr__nfet_01v8_lvt w=6.4   l=4    ad=1.856  as=1.856  pd=13.38  ps=13.38  ; 0.4 of M3, flat sum at 66 % PTAT
XMSCC    vps    vcn     scs    vss  sky130_fd_pr__nfet_01v8_lvt w=1.6   l=2    ad=0.464  as=0.464  pd=3.78   ps=3.78   ; 0.4 of MC3
XMSDC    vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=14    l=2    ad=4.06   as=4.06   pd=28.58  ps=28.58  ; cascode, 0.5 um a unit as every DAC cascode
XMSD0    psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; diode unit, 28 x 0.167 nA
XMSD1    psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD2    psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD3    psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD4    psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD5    psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD6    psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD7    psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD8    psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD9    psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD10   psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD11   psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD12   psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD13   psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD14   psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD15   psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD16   psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD17   psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD18   psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD19   psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD20   psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD21   psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD22   psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD23   psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD24   psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD25   psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD26   psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSD27   psc    vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58

*------------------------------------------------------------------------------
* Trim DAC, itrim = Iu (45 + code)
*------------------------------------------------------------------------------
* Fixed part, 45 units
XMF0     gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; unit cell, 16 um2 for 2.7 % sigma, 0.15 of a step at the carry
XMF1     gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF2     gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF3     gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF4     gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF5     gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF6     gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF7     gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF8     gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF9     gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF10    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF11    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF12    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF13    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF14    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF15    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF16    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF17    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF18    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF19    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF20    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF21    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF22    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF23    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF24    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF25    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF26    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF27    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF28    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF29    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF30    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF31    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF32    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF33    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF34    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF35    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF36    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF37    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF38    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF39    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF40    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF41    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF42    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF43    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMF44    gf     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMFC     itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=22.5  l=2    ad=6.525  as=6.525  pd=45.58  ps=45.58  ; cascode, 0.5 um a unit

* Bit 0, 1 unit
XMD0_0   g0     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMDC0    h0     vcp     g0     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58   ; cascode at minimum width
XMT0     h0     trim0   itrim  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; steer to itrim
XMX0     h0     trimb0  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; steer to vss
XMIP0    trimb0 trim0   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMIN0    trimb0 trim0   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Bit 1, 2 units
XMD1_0   g1     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD1_1   g1     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMDC1    h1     vcp     g1     vdd  sky130_fd_pr__pfet_01v8     w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; cascode, 0.5 um a unit
XMT1     h1     trim1   itrim  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; steer to itrim
XMX1     h1     trimb1  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; steer to vss
XMIP1    trimb1 trim1   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMIN1    trimb1 trim1   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Bit 2, 4 units
XMD2_0   g2     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD2_1   g2     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD2_2   g2     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD2_3   g2     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMDC2    h2     vcp     g2     vdd  sky130_fd_pr__pfet_01v8     w=2     l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; cascode, 0.5 um a unit
XMT2     h2     trim2   itrim  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; steer to itrim
XMX2     h2     trimb2  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; steer to vss
XMIP2    trimb2 trim2   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMIN2    trimb2 trim2   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Bit 3, 8 units
XMD3_0   g3     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD3_1   g3     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD3_2   g3     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD3_3   g3     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD3_4   g3     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD3_5   g3     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD3_6   g3     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD3_7   g3     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMDC3    h3     vcp     g3     vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; cascode, 0.5 um a unit
XMT3     h3     trim3   itrim  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; steer to itrim
XMX3     h3     trimb3  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; steer to vss
XMIP3    trimb3 trim3   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMIN3    trimb3 trim3   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Bit 4, 16 units
XMD4_0   g4     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD4_1   g4     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD4_2   g4     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD4_3   g4     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD4_4   g4     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD4_5   g4     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD4_6   g4     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD4_7   g4     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD4_8   g4     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD4_9   g4     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD4_10  g4     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD4_11  g4     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD4_12  g4     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD4_13  g4     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD4_14  g4     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD4_15  g4     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMDC4    h4     vcp     g4     vdd  sky130_fd_pr__pfet_01v8     w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  ; cascode, 0.5 um a unit
XMT4     h4     trim4   itrim  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; steer to itrim
XMX4     h4     trimb4  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; steer to vss
XMIP4    trimb4 trim4   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMIN4    trimb4 trim4   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

*------------------------------------------------------------------------------
* Decaps
*------------------------------------------------------------------------------
XCPP vpp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF, coupling 30 over the gate's drain side
XCPC vpc vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; same as vpp
XCPS vps vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; beside about 4 pF of DAC gate
XCN1 vn1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* wire loads (estimate)
Cw_vn1    vn1    vss 5f
Cw_vpp    vpp    vss 5f
Cw_vcn    vcn    vss 5f
Cw_vcp    vcp    vss 8f
Cw_mb4    mb4    vss 1f
Cw_n1s    n1s    vss 1f
Cw_n2s    n2s    vss 2f
Cw_r2     r2     vss 2f
Cw_p1s    p1s    vss 1f
Cw_p2s    p2s    vss 1f
Cw_va     va     vss 3f
Cw_vctat  vctat  vss 2f
Cw_vpc    vpc    vss 3f
Cw_n3s    n3s    vss 1f
Cw_p3s    p3s    vss 1f
Cw_p4s    p4s    vss 1f
Cw_sps    sps    vss 1f
Cw_scs    scs    vss 1f
Cw_vps    vps    vss 20f
Cw_psc    psc    vss 10f
Cw_gf     gf     vss 8f
Cw_itrim  itrim  vss 10f
Cw_g0     g0     vss 2f
Cw_g1     g1     vss 2f
Cw_g2     g2     vss 2f
Cw_g3     g3     vss 2f
Cw_g4     g4     vss 2f
Cw_h0     h0     vss 1f
Cw_h1     h1     vss 1f
Cw_h2     h2     vss 1f
Cw_h3     h3     vss 1f
Cw_h4     h4     vss 1f
Cw_trimb0 trimb0 vss 1f
Cw_trimb1 trimb1 vss 1f
Cw_trimb2 trimb2 vss 1f
Cw_trimb3 trimb3 vss 1f
Cw_trimb4 trimb4 vss 1f

.ends loop_core

*------------------------------------------------------------------------------
* Macro around the broken core
*------------------------------------------------------------------------------
Xstartup vdd 0 vpp vpc vn1 vctat vcn vnrc nanobias_startup
Xcore    vdd 0 trim0 trim1 trim2 trim3 trim4 itrim vpp vpc vn1 vctat vcn vn1b vpcb loop_core
Xmirror  vdd 0 itrim rep_en out0 out1 out2 out3 rep vnr vnrc nanobias_mirror
Xontime  vdd 0 vnr vnrc k0 k1 k2 k3 ton nanobias_ontime

* wire loads between blocks (estimate)
Cw_itrim itrim 0     10f
Cw_vnr   vnr   0     10f
Cw_vnrc  vnrc  0     10f
Cw_vpp   vpp   0     5f
Cw_vpc   vpc   0     5f
Cw_vn1   vn1   0     5f
Cw_vctat vctat 0     5f
Cw_vcn   vcn   0     5f

*------------------------------------------------------------------------------
* Loop breaks
*------------------------------------------------------------------------------
* While a break is off its resistor shorts the inductor, so the transient
* sees the closed loop. Switched on, the loop is closed at DC through 1 TH and
* driven at AC through 1 F, open down to 1 mHz against the 7 MOhm diode nodes.
* The driving node keeps the gate capacitance that the break takes from it in
* a capacitor set from the devices' cgg at the operating point.
.param open_ptat=0  open_ctat=0  gate_ptat=0  gate_ctat=0
Cgate_p  vn1       0       {1e-18 + open_ptat*gate_ptat}
Cgate_c  vpc       vdd     {1e-18 + open_ctat*gate_ctat}
Lptat    vn1       vn1b    1e12
Rptat    vn1       vn1b    {1m + open_ptat*1e15}
Cptat    vn1b      drive_p {1e-18 + open_ptat}
Vptat    drive_p   0       DC 0 AC {open_ptat}
Lctat    vpc       vpcb    1e12
Rctat    vpc       vpcb    {1m + open_ctat*1e15}
Cctat    vpcb      drive_c {1e-18 + open_ctat}
Vctat    drive_c   0       DC 0 AC {open_ctat}

*------------------------------------------------------------------------------
* Supply ramp
*------------------------------------------------------------------------------
* The operating point takes each PWL source at t = 0, so settled=1 puts the
* supply and the high pins at their final values for .op, .ac and .noise.
.param ramp=10u  settled=0
Vsupply  supply    0       PWL(0 {settled*vdd} {ramp} {vdd})
Rsupply  supply    vdd     10

*------------------------------------------------------------------------------
* Code pins, code 16
*------------------------------------------------------------------------------
Vlow     low       0       0
Vhigh    high      0       PWL(0 {settled*vdd} {ramp} {vdd})
Rtrim0   low       trim0   1k
Rtrim1   low       trim1   1k
Rtrim2   low       trim2   1k
Rtrim3   low       trim3   1k
Rtrim4   high      trim4   1k
Rrep_en  high      rep_en  1k
Rk0      low       k0      1k
Rk1      low       k1      1k
Rk2      low       k2      1k
Rk3      low       k3      1k

*------------------------------------------------------------------------------
* Comparator input mirror on each output
*------------------------------------------------------------------------------
Vm0      out0      d0      0
Vm1      out1      d1      0
Vm2      out2      d2      0
Vm3      out3      d3      0
Vmr      rep       dr      0
XL0      d0  d0  0  0  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1      d1  d1  0  0  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2      d2  d2  0  0  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL3      d3  d3  0  0  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLr      dr  dr  0  0  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

*------------------------------------------------------------------------------
* On-time node held at 0.55 V
*------------------------------------------------------------------------------
Vhold    hold      0       0.55
Vton     ton       hold    0

*------------------------------------------------------------------------------
* Operating point from the transient
*------------------------------------------------------------------------------
* Every value is 0 V during the transient, which starts at zero supply.
.param set_vn1=0 set_vn1b=0 set_vpp=0 set_vpc=0 set_vpcb=0 set_vctat=0 set_vcn=0 set_vcp=0 set_va=0 set_r2=0 set_vps=0 set_itrim=0 set_vp=0 set_vnrc=0 set_vnr=0 set_run=0
.nodeset v(vn1)={set_vn1}
.nodeset v(vn1b)={set_vn1b}
.nodeset v(vpp)={set_vpp}
.nodeset v(vpc)={set_vpc}
.nodeset v(vpcb)={set_vpcb}
.nodeset v(vctat)={set_vctat}
.nodeset v(vcn)={set_vcn}
.nodeset v(xcore.vcp)={set_vcp}
.nodeset v(xcore.va)={set_va}
.nodeset v(xcore.r2)={set_r2}
.nodeset v(xcore.vps)={set_vps}
.nodeset v(itrim)={set_itrim}
.nodeset v(xmirror.vp)={set_vp}
.nodeset v(vnrc)={set_vnrc}
.nodeset v(vnr)={set_vnr}
.nodeset v(xstartup.run)={set_run}

.control
set num_threads=1
setplot const
let ptat = 0
let ctat = 0
let margin = vector(2) * 0

save v(vdd) v(vn1) v(vn1b) v(vpp) v(vpc) v(vpcb) v(vctat) v(vcn) v(xcore.vcp) v(xcore.va) v(xcore.r2) v(xcore.vps) v(itrim) v(xmirror.vp) v(vnrc) v(vnr) v(xstartup.run)
tran 10u 2.5m

let last = length(time) - 1
let ok = 0
if time[last] ge 2.499m
  let ok = 1
end
if ok = 0
  echo "ERROR transient stopped early"
  quit 1
end

* loop currents as the voltages on RP and RC
let ptat[0] = v(xcore.r2)[last]
let ctat[0] = v(xcore.va)[last]
let ok = 0
if ptat > 1m
  let ok = 1
end
if ok = 0
  echo "ERROR the PTAT loop is off at the end of the transient"
  quit 1
end
let ok = 0
if ctat > 1m
  let ok = 1
end
if ok = 0
  echo "ERROR the CTAT loop is off at the end of the transient"
  quit 1
end

* Zero state: every loop node at its off rail, the case that must fail
let rail = v(vdd)[last]
let value = 0
alterparam set_vn1 = $&value
let value = 0
alterparam set_vn1b = $&value
let value = rail
alterparam set_vpp = $&value
let value = rail
alterparam set_vpc = $&value
let value = rail
alterparam set_vpcb = $&value
let value = 0
alterparam set_vctat = $&value
let value = 0
alterparam set_vcn = $&value
let value = rail
alterparam set_vcp = $&value
let value = 0
alterparam set_va = $&value
let value = 0
alterparam set_r2 = $&value
let value = rail
alterparam set_vps = $&value
let value = rail
alterparam set_itrim = $&value
let value = rail
alterparam set_vp = $&value
let value = 0
alterparam set_vnrc = $&value
let value = 0
alterparam set_vnr = $&value
let value = rail
alterparam set_run = $&value
alterparam settled = 1
foreach loop 0 1
  if $loop = 0
    set name = PTAT
    alterparam open_ptat = 1
    alterparam open_ctat = 0
  else
    set name = CTAT
    alterparam open_ptat = 0
    alterparam open_ctat = 1
  end
  reset
  save all @m.xcore.xm2_0.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xcore.xmp3.msky130_fd_pr__pfet_01v8[cgg]
  op
  if $loop = 0
    let gate = 8 * @m.xcore.xm2_0.msky130_fd_pr__nfet_01v8_lvt[cgg]
    alterparam gate_ptat = $&gate
  else
    let gate = @m.xcore.xmp3.msky130_fd_pr__pfet_01v8[cgg]
    alterparam gate_ctat = $&gate
  end
  let gate_ff = 1e15 * gate
  echo "# $name break, $&gate_ff fF of gate load kept on the driving node"
  reset
  op

  * the operating point must hold the transient's loop currents
  let ptat_error = 100 * abs(v(xcore.r2) / ptat - 1)
  let ctat_error = 100 * abs(v(xcore.va) / ctat - 1)
  echo "# $name break, PTAT current off by $&ptat_error %, CTAT current off by $&ctat_error %"
  let ok = 0
  if ptat_error le 1
    let ok = 1
  end
  if ok = 0
    echo "ERROR operating point misses the transient's PTAT current"
    quit 1
  end
  let ok = 0
  if ctat_error le 1
    let ok = 1
  end
  if ok = 0
    echo "ERROR operating point misses the transient's CTAT current"
    quit 1
  end

  ac dec 10 1m 100meg
  if $loop = 0
    let gain = v(vn1) / v(vn1b)
  else
    let gain = v(vpc) / v(vpcb)
  end
  let peak = vecmax(mag(gain))
  let margin[$loop] = -20 * log10(peak)
  let peak_index = vecmax((mag(gain) ge peak) * vector(length(gain)))
  let peak_at = frequency[peak_index]
  let peak_phase = 180 / pi * ph(gain[peak_index])
  echo "# $name loop gain peaks at $&peak_at Hz with a phase of $&peak_phase degrees"
  let dc_gain = real(gain[0])
  echo "# $name loop gain at 1 mHz $&dc_gain"
end

let ptat_margin = margin[0]
let ctat_margin = margin[1]
echo "# PTAT loop"
echo "margin_db = $&ptat_margin"
echo "# CTAT loop"
echo "margin_db = $&ctat_margin"
.endc

.end
