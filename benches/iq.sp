* iq.sp - nanobias quiescent current
*------------------------------------------------------------------------------
* iq.sp
* Quiescent supply current less the delivered outputs
*------------------------------------------------------------------------------

.include $ROOT/ip/nanobias.spice
.option method=gear noinit

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
X1       vdd 0 out0 out1 out2 out3 rep rep_en trim0 trim1 trim2 trim3 trim4 k0 k1 k2 k3 ton nanobias

*------------------------------------------------------------------------------
* Supply ramp
*------------------------------------------------------------------------------
.param ramp=10u
Vsupply  supply    0       PWL(0 0 {ramp} {vdd})
Rsupply  supply    vdd     10

*------------------------------------------------------------------------------
* Code pins, code 16, replica off, k = 0
*------------------------------------------------------------------------------
Vlow     low       0       0
Vhigh    high      0       PWL(0 0 {ramp} {vdd})
Rtrim0   low       trim0   1k
Rtrim1   low       trim1   1k
Rtrim2   low       trim2   1k
Rtrim3   low       trim3   1k
Rtrim4   high      trim4   1k
Rrep_en  low       rep_en  1k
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

.control
set num_threads=1
save i(vsupply) i(vm0) i(vm1) i(vm2) i(vm3) i(vmr) i(vton) v(x1.xcore.r2) v(x1.xcore.va)
tran 10u 2.5m

* late window, 2.3 to 2.5 ms
let last = length(time) - 1
let first = length(time) * mean(time lt 2.3m)
let span = time[last] - time[first]
let ok = 0
if time[last] ge 2.499m
  let ok = 1
end
if ok = 0
  echo "ERROR transient stopped early"
  quit 1
end
let ok = 0
if v(x1.xcore.r2)[last] > 1m
  let ok = 1
end
if ok = 0
  echo "ERROR the PTAT loop is off"
  quit 1
end
let ok = 0
if v(x1.xcore.va)[last] > 0.1
  if v(x1.xcore.va)[last] < 1
    let ok = 1
  end
end
if ok = 0
  echo "ERROR the CTAT loop is off or at a false state"
  quit 1
end

let charge = integ(-i(vsupply))
let supply = (charge[last] - charge[first]) / span
let charge = integ(i(vm0) + i(vm1) + i(vm2) + i(vm3))
let delivered = (charge[last] - charge[first]) / span
let charge = integ(i(vmr))
let replica = (charge[last] - charge[first]) / span
let charge = integ(i(vton))
let sink = (charge[last] - charge[first]) / span
let ok = 0
if delivered > 4n
  let ok = 1
end
if ok = 0
  echo "ERROR outputs carry no current"
  quit 1
end

let iq = 1e9 * (supply - delivered)
let supply_na = 1e9 * supply
let delivered_na = 1e9 * delivered
let replica_na = 1e9 * replica
let sink_na = 1e9 * sink
echo "# supply $&supply_na nA, out0 to out3 $&delivered_na nA"
echo "# replica switched off $&replica_na nA, kept in iq"
echo "# on-time sink at k = 0 $&sink_na nA, fed from ton"
echo "iq_na = $&iq"
.endc

.end
