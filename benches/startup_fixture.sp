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
* Supply ramp
*------------------------------------------------------------------------------
.param ramp=10u  preset=0
Vsupply  supply    0       PWL(0 {preset*vdd} {ramp} {vdd})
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
Vlow     low       0       0
Vhigh    high      0       PWL(0 {preset*vdd} {ramp} {vdd})
Rtrim0   low       trim0   1k
Rtrim1   low       trim1   1k
Rtrim2   low       trim2   1k
Rtrim3   low       trim3   1k
Rtrim4   high      trim4   1k
Rrep_en  high      rep_en  1k
Rk0      high      k0      1k
Rk1      high      k1      1k
Rk2      high      k2      1k
Rk3      high      k3      1k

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
