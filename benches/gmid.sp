* gmid.sp - gm/ID sweep of the core and mirror devices
*------------------------------------------------------------------------------
* gmid.sp
* gm/ID sweep of the core and mirror devices
*------------------------------------------------------------------------------

.param lg=1
.param vds=0.6

* devices under test, W = 1 um
XN  dn gn 0 0 sky130_fd_pr__nfet_01v8     w=1 l={lg} ad=0.29 as=0.29 pd=2.58 ps=2.58
XL  dl gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l={lg} ad=0.29 as=0.29 pd=2.58 ps=2.58
XP  dp gp vp vp sky130_fd_pr__pfet_01v8   w=1 l={lg} ad=0.29 as=0.29 pd=2.58 ps=2.58

VDN dn 0 {vds}
VDL dl 0 {vds}
VP  vp 0 1.8
VDP dp 0 {1.8-vds}
VGN gn 0 0
VGP gp 0 1.8

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach length 0.5 1 2 4 8
  alterparam lg=$length
  reset
  save @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[gm] @m.xn.msky130_fd_pr__nfet_01v8[gds] @m.xn.msky130_fd_pr__nfet_01v8[cgg]
  save @m.xl.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl.msky130_fd_pr__nfet_01v8_lvt[cgg]
  save @m.xp.msky130_fd_pr__pfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[gds] @m.xp.msky130_fd_pr__pfet_01v8[cgg]
  dc VGN 0 1.2 0.005
  wrdata gmid_n_{$length}.txt @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[gm] @m.xn.msky130_fd_pr__nfet_01v8[gds] @m.xn.msky130_fd_pr__nfet_01v8[cgg]
  wrdata gmid_l_{$length}.txt @m.xl.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl.msky130_fd_pr__nfet_01v8_lvt[cgg]
  dc VGP 1.8 0.3 -0.005
  wrdata gmid_p_{$length}.txt @m.xp.msky130_fd_pr__pfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[gds] @m.xp.msky130_fd_pr__pfet_01v8[cgg]
end
.endc
.end
