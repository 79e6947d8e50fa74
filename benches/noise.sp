* noise.sp - nanobias integrated output noise
*------------------------------------------------------------------------------
* noise.sp
* Integrated output noise from 1 Hz to 10 kHz
*------------------------------------------------------------------------------

.include $ROOT/ip/nanobias.spice
.option method=gear noinit sparse

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
X1       vdd 0 out0 out1 out2 out3 rep rep_en trim0 trim1 trim2 trim3 trim4 k0 k1 k2 k3 ton nanobias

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
Vm0      out0      d0      DC 0 AC 1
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
* Output current as a voltage
*------------------------------------------------------------------------------
Hsense0  sense0    0       Vm0     1
Hsense1  sense1    0       Vm1     1
Hsense2  sense2    0       Vm2     1
Hsense3  sense3    0       Vm3     1

*------------------------------------------------------------------------------
* Thermal noise of the core resistors
*------------------------------------------------------------------------------
* The kit's res_xhigh_po body is a behavioural resistor and is silent in
* .noise. Each 250 um segment gets an ideal 1e15 Ohm resistor in parallel,
* held at kelvin * huge / segment, so that its 4kT/R equals the segment's. It
* carries under 1e-8 of the segment's current. The segment value is the kit's
* body resistance at the corner without the head resistors (already noisy)
* and the voltage coefficient. A negative resistor that cancels an ideal one
* of the segment's value is avoided, because it moved the transient to a
* false state.
.param segment={sw_sky130_fd_pr__res_xhigh_po_rs*(250-0.0592)/(0.35-0.056+2*sw_polycd-0.0672*(0.69-0.35))}
.param huge=1e15  kelvin=300.15
.param hot={kelvin*huge/segment - 273.15}
RnoiseP0   x1.xcore.r2      x1.xcore.rp1     {huge} temp={hot}
RnoiseP1   x1.xcore.rp1     x1.xcore.rp2     {huge} temp={hot}
RnoiseP2   x1.xcore.rp2     x1.xcore.rp3     {huge} temp={hot}
RnoiseP3   x1.xcore.rp3     x1.xcore.rp4     {huge} temp={hot}
RnoiseP4   x1.xcore.rp4     0                {huge} temp={hot}
RnoiseC0   x1.xcore.va      x1.xcore.rc1     {huge} temp={hot}
RnoiseC1   x1.xcore.rc1     x1.xcore.rc2     {huge} temp={hot}
RnoiseC2   x1.xcore.rc2     x1.xcore.rc3     {huge} temp={hot}
RnoiseC3   x1.xcore.rc3     x1.xcore.rc4     {huge} temp={hot}
RnoiseC4   x1.xcore.rc4     x1.xcore.rc5     {huge} temp={hot}
RnoiseC5   x1.xcore.rc5     x1.xcore.rc6     {huge} temp={hot}
RnoiseC6   x1.xcore.rc6     x1.xcore.rc7     {huge} temp={hot}
RnoiseC7   x1.xcore.rc7     x1.xcore.rc8     {huge} temp={hot}
RnoiseC8   x1.xcore.rc8     x1.xcore.rc9     {huge} temp={hot}
RnoiseC9   x1.xcore.rc9     x1.xcore.rc10    {huge} temp={hot}
RnoiseC10  x1.xcore.rc10    x1.xcore.rc11    {huge} temp={hot}
RnoiseC11  x1.xcore.rc11    x1.xcore.rc12    {huge} temp={hot}
RnoiseC12  x1.xcore.rc12    x1.xcore.rc13    {huge} temp={hot}
RnoiseC13  x1.xcore.rc13    x1.xcore.rc14    {huge} temp={hot}
RnoiseC14  x1.xcore.rc14    x1.xcore.rc15    {huge} temp={hot}
RnoiseC15  x1.xcore.rc15    x1.xcore.rc16    {huge} temp={hot}
RnoiseC16  x1.xcore.rc16    x1.xcore.rc17    {huge} temp={hot}
RnoiseC17  x1.xcore.rc17    x1.xcore.rc18    {huge} temp={hot}
RnoiseC18  x1.xcore.rc18    x1.xcore.rc19    {huge} temp={hot}
RnoiseC19  x1.xcore.rc19    x1.xcore.rc20    {huge} temp={hot}
RnoiseC20  x1.xcore.rc20    x1.xcore.rc21    {huge} temp={hot}
RnoiseC21  x1.xcore.rc21    x1.xcore.rc22    {huge} temp={hot}
RnoiseC22  x1.xcore.rc22    x1.xcore.rc23    {huge} temp={hot}
RnoiseC23  x1.xcore.rc23    x1.xcore.rc24    {huge} temp={hot}
RnoiseC24  x1.xcore.rc24    x1.xcore.rc25    {huge} temp={hot}
RnoiseC25  x1.xcore.rc25    0                {huge} temp={hot}

*------------------------------------------------------------------------------
* Operating point from the transient
*------------------------------------------------------------------------------
* Every value is 0 V during the transient, which starts at zero supply.
.param set_vn1=0 set_vpp=0 set_vpc=0 set_vctat=0 set_vcn=0 set_vcp=0 set_va=0 set_r2=0 set_vps=0 set_itrim=0 set_vp=0 set_vnrc=0 set_vnr=0 set_run=0 set_tmr=0 set_vrest=0 set_vrest8=0 set_vrest_lower=0 set_vrest_upper=0
.nodeset v(x1.vn1)={set_vn1}
.nodeset v(x1.vpp)={set_vpp}
.nodeset v(x1.vpc)={set_vpc}
.nodeset v(x1.vctat)={set_vctat}
.nodeset v(x1.vcn)={set_vcn}
.nodeset v(x1.vcp)={set_vcp}
.nodeset v(x1.xcore.va)={set_va}
.nodeset v(x1.xcore.r2)={set_r2}
.nodeset v(x1.vps)={set_vps}
.nodeset v(x1.itrim)={set_itrim}
.nodeset v(x1.xmirror.vp)={set_vp}
.nodeset v(x1.vnrc)={set_vnrc}
.nodeset v(x1.vnr)={set_vnr}
.nodeset v(x1.xstartup.run)={set_run}
.nodeset v(x1.xmirror.tmr)={set_tmr}
.nodeset v(x1.xontime.vrest)={set_vrest}
.nodeset v(x1.xontime.vrest8)={set_vrest8}
.nodeset v(x1.xontime.vrest_lower)={set_vrest_lower}
.nodeset v(x1.xontime.vrest_upper)={set_vrest_upper}

.control
set num_threads=1
setplot const
let ptat = 0
let ctat = 0
let current = vector(4) * 0

save v(vdd) i(vm0) i(vm1) i(vm2) i(vm3) v(x1.vn1) v(x1.vpp) v(x1.vpc) v(x1.vctat) v(x1.vcn) v(x1.vcp) v(x1.xcore.va) v(x1.xcore.r2) v(x1.vps) v(x1.itrim) v(x1.xmirror.vp) v(x1.vnrc) v(x1.vnr) v(x1.xstartup.run) v(x1.xmirror.tmr) v(x1.xontime.vrest) v(x1.xontime.vrest8) v(x1.xontime.vrest_lower) v(x1.xontime.vrest_upper)
* The step is held to 2 us, as in the loop, start-up and ripple runs: with
* free steps the settled part at tt jumped into the resistor's false state
* 700 us into the run (design note 80).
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
let ptat[0] = v(x1.xcore.r2)[last]
let ctat[0] = v(x1.xcore.va)[last]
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

* output currents over 2.3 to 2.5 ms
let first = length(time) * mean(time lt 2.3m)
foreach out 0 1 2 3
  let charge = integ(i(vm{$out}))
  let current[$out] = (charge[last] - charge[first]) / (time[last] - time[first])
end

* final node voltages of the transient as nodesets, supply settled at t = 0
let value = v(x1.vn1)[last]
alterparam set_vn1 = $&value
let value = v(x1.vpp)[last]
alterparam set_vpp = $&value
let value = v(x1.vpc)[last]
alterparam set_vpc = $&value
let value = v(x1.vctat)[last]
alterparam set_vctat = $&value
let value = v(x1.vcn)[last]
alterparam set_vcn = $&value
let value = v(x1.vcp)[last]
alterparam set_vcp = $&value
let value = v(x1.xcore.va)[last]
alterparam set_va = $&value
let value = v(x1.xcore.r2)[last]
alterparam set_r2 = $&value
let value = v(x1.vps)[last]
alterparam set_vps = $&value
let value = v(x1.itrim)[last]
alterparam set_itrim = $&value
let value = v(x1.xmirror.vp)[last]
alterparam set_vp = $&value
let value = v(x1.vnrc)[last]
alterparam set_vnrc = $&value
let value = v(x1.vnr)[last]
alterparam set_vnr = $&value
let value = v(x1.xstartup.run)[last]
alterparam set_run = $&value
let value = v(x1.xmirror.tmr)[last]
alterparam set_tmr = $&value
let value = v(x1.xontime.vrest)[last]
alterparam set_vrest = $&value
let value = v(x1.xontime.vrest8)[last]
alterparam set_vrest8 = $&value
let value = v(x1.xontime.vrest_lower)[last]
alterparam set_vrest_lower = $&value
let value = v(x1.xontime.vrest_upper)[last]
alterparam set_vrest_upper = $&value
let kelvin = @rsupply[temp] + 273.15
alterparam kelvin = $&kelvin
alterparam settled = 1
reset
op

* the operating point must hold the transient's loop currents
let ptat_error = 100 * abs(v(x1.xcore.r2) / ptat - 1)
let ctat_error = 100 * abs(v(x1.xcore.va) / ctat - 1)
let hot = @rnoisep0[temp]
echo "# PTAT current off by $&ptat_error %, CTAT current off by $&ctat_error %"
echo "# 4kT/R added for 35 segments, resistors at $&hot C"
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

foreach out 0 1 2 3
  noise v(sense$out) vm0 dec 20 1 10k
  let rms = onoise_total
  let share = 100 * rms / current[$out]
  let ok = 0
  if share > 0
    let ok = 1
  end
  if ok = 0
    echo "ERROR no noise figure for out$out"
    quit 1
  end

  let rms_pa = 1e12 * rms
  echo "# out$out $&rms_pa pA rms from 1 Hz to 10 kHz"
  echo "noise_pct = $&share"
end
.endc

.end
