*------------------------------------------------------------------------------
* nanobias_core.spice
* PTAT plus CTAT reference with 5-bit trim DAC
*------------------------------------------------------------------------------
* Start-up nets: the start-up senses vpp, vpc and vcp, kicks vn1, vctat and vcn up
* and vps down, and drives kick, which shorts RP and RC while it is high.

.subckt nanobias_core vdd vss trim0 trim1 trim2 trim3 trim4 itrim vpp vpc vcp vn1 vctat vcn vps kick

*------------------------------------------------------------------------------
* PTAT loop, I = VT ln 8 / RP, 6 nA a branch
*------------------------------------------------------------------------------
XM1      n1s    vn1     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; weak inversion at 1.5 nA/um, 32 um2 for 1 mV sigma
XM2_0    n2s    vn1     r2     vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; unit of K = 8, body at vss
XM2_1    n2s    vn1     r2     vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_2    n2s    vn1     r2     vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_3    n2s    vn1     r2     vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_4    n2s    vn1     r2     vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_5    n2s    vn1     r2     vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_6    n2s    vn1     r2     vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
XM2_7    n2s    vn1     r2     vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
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
XMKP     r2     kick    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; shorts RP during the kick, so M2 slews vpp at microamps

*------------------------------------------------------------------------------
* CTAT loop, I = VGS3 / RC, 8 nA a branch
*------------------------------------------------------------------------------
XM3_0    n3s    va      vss    vss  sky130_fd_pr__nfet_01v8     w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; regular VT, VGS3 near 0.4 V against threshold corners of 15 to 27 mV
XM3_1    n3s    va      vss    vss  sky130_fd_pr__nfet_01v8     w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
XMC3     vctat  vcn     n3s    vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  ; cascode, same VDS as its sum copy
XM4      vpc    vctat   va     vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; follower, lvt keeps vctat clear of the cascode at ss, 1.5 V
XMP3     p3s    vpc     vdd    vdd  sky130_fd_pr__pfet_01v8     w=4     l=16   ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 1:1 mirror as the PTAT loop
XMP4     p4s    vpc     vdd    vdd  sky130_fd_pr__pfet_01v8     w=4     l=16   ad=1.16   as=1.16   pd=8.58   ps=8.58   ; diode side
XMPC3    vctat  vcp     p3s    vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; cascode
XMPC4    vpc    vcp     p4s    vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; cascode

* RC, 26 segments of 1.84 MOhm
XRC0   va     rc1    vss  sky130_fd_pr__res_xhigh_po_0p35 l=250 ; 48 MOhm for 8 nA at VGS3 near 0.4 V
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
XRC25  rc25   vss    vss  sky130_fd_pr__res_xhigh_po_0p35 l=250

XMKC     va     kick    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; shorts RC during the kick, so M4 slews vpc

*------------------------------------------------------------------------------
* Cascode bias
*------------------------------------------------------------------------------
XMB1     vcn    vpp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=16   ad=0.58   as=0.58   pd=4.58   ps=4.58   ; half a PTAT branch, 3 nA
XMB2     vcn    vcn     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; regular VT, vcn near VGS1 + 0.2 V
XMB3     vcp    vn1     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; half of M1, 3 nA
XMB4A    vcp    vcp     mb4    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   ; 40 um stack, 40x the mirror density, vcp near vdd - 1 V; w=0.42 at l=20 stops ngspice at ss
XMB4B    mb4    vcp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58

*------------------------------------------------------------------------------
* Sum, 0.45 nA PTAT plus 4.15 nA CTAT into the DAC diode
*------------------------------------------------------------------------------
* With the resistor's temperature coefficient in place, VGS3 / RC falls only
* 3 % from 27 C to 70 C, so about 10 % PTAT flattens the sum. The corners want
* 9 % at tt, 5.5 % at ss with high and 13 % at ff with low resistors. In the
* drawn core 10.3 % balances ss at 0 C against ff at 70 C, both within 0.8 %.
XMSPA    sps    vn1     spm    vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=11.8 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; stack of two, 0.085 of M1, 10.3 % PTAT at tt
XMSPB    spm    vn1     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=11.8 ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSPC    vps    vcn     sps    vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   ; cascode
XMSC_0   scs    va      vss    vss  sky130_fd_pr__nfet_01v8     w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; one M3 unit, half the loop current
XMSCC    vps    vcn     scs    vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   ; cascode at the density of MC3
XMSDC_0  vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58   ; one cascode unit per diode unit, so every unit sees the same VSD
XMSDC_1  vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_2  vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_3  vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_4  vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_5  vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_6  vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_7  vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_8  vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_9  vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_10 vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_11 vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_12 vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_13 vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_14 vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_15 vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_16 vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_17 vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_18 vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_19 vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_20 vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_21 vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_22 vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_23 vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_24 vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_25 vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_26 vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSDC_27 vps    vcp     psc    vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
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
XMFC_0   itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58   ; one cascode unit per DAC unit
XMFC_1   itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_2   itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_3   itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_4   itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_5   itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_6   itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_7   itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_8   itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_9   itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_10  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_11  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_12  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_13  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_14  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_15  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_16  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_17  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_18  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_19  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_20  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_21  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_22  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_23  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_24  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_25  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_26  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_27  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_28  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_29  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_30  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_31  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_32  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_33  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_34  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_35  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_36  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_37  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_38  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_39  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_40  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_41  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_42  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_43  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMFC_44  itrim  vcp     gf     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58

* Bit 0, 1 unit
XMD0_0   g0     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMDC0_0  h0     vcp     g0     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMT0     h0     trim0   itrim  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; steer to itrim
XMX0     h0     trimb0  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; steer to vss
XMIP0    trimb0 trim0   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMIN0    trimb0 trim0   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Bit 1, 2 units
XMD1_0   g1     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD1_1   g1     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMDC1_0  h1     vcp     g1     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC1_1  h1     vcp     g1     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMT1     h1     trim1   itrim  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; steer to itrim
XMX1     h1     trimb1  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; steer to vss
XMIP1    trimb1 trim1   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMIN1    trimb1 trim1   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Bit 2, 4 units
XMD2_0   g2     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD2_1   g2     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD2_2   g2     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMD2_3   g2     vps     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2     l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMDC2_0  h2     vcp     g2     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC2_1  h2     vcp     g2     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC2_2  h2     vcp     g2     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC2_3  h2     vcp     g2     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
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
XMDC3_0  h3     vcp     g3     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC3_1  h3     vcp     g3     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC3_2  h3     vcp     g3     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC3_3  h3     vcp     g3     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC3_4  h3     vcp     g3     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC3_5  h3     vcp     g3     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC3_6  h3     vcp     g3     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC3_7  h3     vcp     g3     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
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
XMDC4_0  h4     vcp     g4     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC4_1  h4     vcp     g4     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC4_2  h4     vcp     g4     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC4_3  h4     vcp     g4     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC4_4  h4     vcp     g4     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC4_5  h4     vcp     g4     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC4_6  h4     vcp     g4     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC4_7  h4     vcp     g4     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC4_8  h4     vcp     g4     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC4_9  h4     vcp     g4     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC4_10 h4     vcp     g4     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC4_11 h4     vcp     g4     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC4_12 h4     vcp     g4     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC4_13 h4     vcp     g4     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC4_14 h4     vcp     g4     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
XMDC4_15 h4     vcp     g4     vdd  sky130_fd_pr__pfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58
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
XCCT vctat vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, dominant pole of the M3, M4 local loop
XCCA vctat va  sky130_fd_pr__cap_mim_m3_1 w=5  l=5  ; 50 fF across M4, so va falls with vctat when the kick releases

.ends nanobias_core
