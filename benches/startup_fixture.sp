* startup_fixture.sp - supply ramp, comparator loads and sink around nanobias
*------------------------------------------------------------------------------
* startup_fixture.sp
* Supply ramp and loads for the start-up bench
*------------------------------------------------------------------------------
* The start-up bench (nanobias/startup.py) includes this file after the
* models, the leaf cells and the top level, and sets ramp and preset with
* alterparam before each run.

.option method=gear noinit

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
X1       vdd 0 out0 out1 out2 out3 rep rep_en trim0 trim1 trim2 trim3 trim4 k0 k1 k2 k3 ton nanobias

*------------------------------------------------------------------------------
* Supply ramp and outages
*------------------------------------------------------------------------------
* After the power-up ramp the supply may fall to 0 V over fall, stay there
* for holdN and come back over backN, from downN on, four times in a run.
* The bench sets downN beyond the end of a run that has fewer outages.
.param ramp=10u  preset=0  fall=1m
.param down1=1  hold1=50u  back1=10u
.param down2=2  hold2=50u  back2=10u
.param down3=3  hold3=50u  back3=10u
.param down4=4  hold4=50u  back4=10u
Vsupply  supply    0       PWL(0 {preset*vdd} {ramp} {vdd}
+        {down1} {vdd} {down1+fall} 0 {down1+fall+hold1} 0 {down1+fall+hold1+back1} {vdd}
+        {down2} {vdd} {down2+fall} 0 {down2+fall+hold2} 0 {down2+fall+hold2+back2} {vdd}
+        {down3} {vdd} {down3+fall} 0 {down3+fall+hold3} 0 {down3+fall+hold3+back3} {vdd}
+        {down4} {vdd} {down4+fall} 0 {down4+fall+hold4} 0 {down4+fall+hold4+back4} {vdd})
Rsupply  supply    vdd     10

*------------------------------------------------------------------------------
* Decapped gates at their rails
*------------------------------------------------------------------------------
* With preset=1 the supply is up at t = 0 and the cascode gates, the sensed
* nodes and the sink's boost timer start from the state that the decaps hold
* after a fast ramp. With preset=0 every value below is 0 V, the state at
* zero supply.
.ic v(x1.vcp)={preset*vdd} v(x1.vcn)=0 v(x1.vpp)=0 v(x1.vpc)=0 v(x1.vn1)=0 v(x1.vctat)=0
+   v(x1.xmirror.tmr)={preset*vdd}

*------------------------------------------------------------------------------
* Code pins, code 16, k = 15
*------------------------------------------------------------------------------
* Pins tied high follow the supply source.
Vlow     low       0       0
Rtrim0   low       trim0   1k
Rtrim1   low       trim1   1k
Rtrim2   low       trim2   1k
Rtrim3   low       trim3   1k
Rtrim4   supply    trim4   1k
Rrep_en  supply    rep_en  1k
Rk0      supply    k0      1k
Rk1      supply    k1      1k
Rk2      supply    k2      1k
Rk3      supply    k3      1k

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
* On-time node held at 0.55 V, sink ammeter
*------------------------------------------------------------------------------
Vhold    hold      0       0.55
Vm4      hold      ton     0
