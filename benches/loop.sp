* loop.sp - nanobias self-bias loop gain margins
*------------------------------------------------------------------------------
* loop.sp
* Gain margin of the PTAT and CTAT loops
*------------------------------------------------------------------------------

.option method=gear noinit

*------------------------------------------------------------------------------
* Macro with both self-bias loops broken out
*------------------------------------------------------------------------------
* M2's gates sit on vn1b and MP3's gate on vpcb. The netlist is derived from
* the real core by nanobias/loopnet.py.
.include $ROOT/benches/loop_net.spice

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
.nodeset v(vcp)={set_vcp}
.nodeset v(xcore.va)={set_va}
.nodeset v(xcore.r2)={set_r2}
.nodeset v(vps)={set_vps}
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

save v(vdd) v(vn1) v(vn1b) v(vpp) v(vpc) v(vpcb) v(vctat) v(vcn) v(vcp) v(xcore.va) v(xcore.r2) v(vps) v(itrim) v(xmirror.vp) v(vnrc) v(vnr) v(xstartup.run)
* The step is held to 2 us, as in the start-up and ripple runs: with free
* steps of up to 50 us the power-up fell into the resistor's false state
* at ss, 0 C (design note 78).
tran 10u 2.5m 0 2u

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

* final node voltages of the transient as nodesets, supply settled at t = 0
let value = v(vn1)[last]
alterparam set_vn1 = $&value
let value = v(vn1b)[last]
alterparam set_vn1b = $&value
let value = v(vpp)[last]
alterparam set_vpp = $&value
let value = v(vpc)[last]
alterparam set_vpc = $&value
let value = v(vpcb)[last]
alterparam set_vpcb = $&value
let value = v(vctat)[last]
alterparam set_vctat = $&value
let value = v(vcn)[last]
alterparam set_vcn = $&value
let value = v(vcp)[last]
alterparam set_vcp = $&value
let value = v(xcore.va)[last]
alterparam set_va = $&value
let value = v(xcore.r2)[last]
alterparam set_r2 = $&value
let value = v(vps)[last]
alterparam set_vps = $&value
let value = v(itrim)[last]
alterparam set_itrim = $&value
let value = v(xmirror.vp)[last]
alterparam set_vp = $&value
let value = v(vnrc)[last]
alterparam set_vnrc = $&value
let value = v(vnr)[last]
alterparam set_vnr = $&value
let value = v(xstartup.run)[last]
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
