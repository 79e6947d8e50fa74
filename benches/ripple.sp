* ripple.sp - nanobias mean outputs and sink under supply ripple
*------------------------------------------------------------------------------
* ripple.sp
* Mean output and sink shift under 1 MHz ripple
*------------------------------------------------------------------------------

.include $ROOT/ip/nanobias.spice
.option method=gear noinit

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
X1       vdd 0 out0 out1 out2 out3 rep rep_en trim0 trim1 trim2 trim3 trim4 k0 k1 k2 k3 ton nanobias

*------------------------------------------------------------------------------
* Supply ramp and ripple
*------------------------------------------------------------------------------
.param ramp=10u  ripple=0.1  start=2.1m
Vsupply  supply    ripple  PWL(0 0 {ramp} {vdd})
Vripple  ripple    offset  PULSE(0 {ripple} {start} 2n 2n 498n 1u)
Voffset  offset    0       PWL(0 0 {start} 0 {start+2n} {-ripple/2})
Rsupply  supply    vdd     10

*------------------------------------------------------------------------------
* Code pins, code 16, k = 15
*------------------------------------------------------------------------------
Vlow     low       0       0
Vhigh    high      0       PWL(0 0 {ramp} {vdd})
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

.control
set num_threads=1
save i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) v(x1.xcore.r2) v(x1.xcore.va)

* The step is held to 2 us, which binds only before the ripple. At 10 us the
* core fell to the resistor's false state during the power-up (va near
* -0.95 V) and stayed there.
tran 10u 2.64m 0 2u

let last = length(time) - 1
let ok = 0
if time[last] ge 2.639m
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

* Each output's mean without ripple is taken over 2.0 to 2.1 ms, before the
* ripple starts, and with ripple over 2.2 to 2.3 ms, exactly 100 periods.
* The ripple edges are PULSE breakpoints, which hold the step near them
* below 1 ns.
let before_start = length(time) * mean(time lt 2.0m)
let before_end = length(time) * mean(time lt 2.1m) - 1
let during_start = length(time) * mean(time lt 2.2m)
let during_mid = length(time) * mean(time lt 2.25m)
let during_end = length(time) * mean(time lt 2.3m)

foreach out 0 1 2 3
  let charge = integ(i(vm{$out}))
  let still = (charge[before_end] - charge[before_start]) / (time[before_end] - time[before_start])
  let rippled = (charge[during_end] - charge[during_start]) / (time[during_end] - time[during_start])
  let early = (charge[during_mid] - charge[during_start]) / (time[during_mid] - time[during_start])
  let ok = 0
  if still > 1n
    let ok = 1
  end
  if ok = 0
    echo "ERROR out$out carries no current"
    quit 1
  end
  let shift = 100 * (rippled - still) / still
  let early_shift = 100 * (early - still) / still
  let still_na = 1e9 * still
  let rippled_na = 1e9 * rippled
  echo "# out$out without ripple $&still_na nA, with ripple $&rippled_na nA, $&early_shift % over the first 50 periods"
  echo "shift_pct = $&shift"
end

*------------------------------------------------------------------------------
* On-time sink at k = 15
*------------------------------------------------------------------------------
* The sink waits for vnr, whose time constant is 98 us at tt, 99 us at
* ss_cold and 102 us at ff_hot (the sink's answer to a 1 % current step into
* vnr). It is read 520 us after the ripple starts, five of the slowest, over
* 20 periods, and its mean there must agree within 0.05 % with the mean over
* the same span 100 us earlier. The without-ripple window is checked the same
* way between its halves.
let before_mid = length(time) * mean(time lt 2.05m)
let check_start = length(time) * mean(time lt 2.52m)
let check_end = length(time) * mean(time lt 2.54m)
let sink_start = length(time) * mean(time lt 2.62m)

* means without and with ripple
let charge = integ(i(vm4))
let still = (charge[before_end] - charge[before_start]) / (time[before_end] - time[before_start])
let rippled = (charge[last] - charge[sink_start]) / (time[last] - time[sink_start])
let check = (charge[check_end] - charge[check_start]) / (time[check_end] - time[check_start])
let still_early = (charge[before_mid] - charge[before_start]) / (time[before_mid] - time[before_start])
let still_late = (charge[before_end] - charge[before_mid]) / (time[before_end] - time[before_mid])
let ok = 0
if still > 1n
  let ok = 1
end
if ok = 0
  echo "ERROR the sink carries no current"
  quit 1
end

* settled before and under the ripple
let still_drift = 100 * (still_late - still_early) / still
let rippled_drift = 100 * (rippled - check) / still
let ok = 0
if abs(still_drift) < 0.05
  let ok = 1
end
if ok = 0
  echo "ERROR the sink moves $&still_drift % before the ripple starts"
  quit 1
end
let ok = 0
if abs(rippled_drift) < 0.05
  let ok = 1
end
if ok = 0
  echo "ERROR the sink has not settled under the ripple, $&rippled_drift % over the last 100 us"
  quit 1
end

let shift = 100 * (rippled - still) / still
let still_na = 1e9 * still
let rippled_na = 1e9 * rippled
echo "# sink without ripple $&still_na nA, with ripple $&rippled_na nA, $&rippled_drift % over the last 100 us"
echo "shift_pct = $&shift"
.endc

.end
