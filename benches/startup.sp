* startup.sp - nanobias settling after power-up
*------------------------------------------------------------------------------
* startup.sp
* Output settling after supply ramps and from rails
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

.control
set num_threads=1
foreach case 1 2 3
  if $case = 1
    alterparam ramp = 10u
    alterparam preset = 0
    set stop = 2.5m
    set label = "10 us ramp"
  end
  if $case = 2
    alterparam ramp = 1m
    alterparam preset = 0
    set stop = 3.5m
    set label = "1 ms ramp"
  end
  if $case = 3
    alterparam ramp = 10u
    alterparam preset = 1
    set stop = 2.5m
    set label = "supply up, decapped gates at their rails"
  end
  reset
  save i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) v(supply) v(x1.xcore.r2)
  tran 1u $stop 0 2u

  let last = length(time) - 1
  let ok = 0
  if time[last] ge $stop - 1u
    let ok = 1
  end
  if ok = 0
    echo "ERROR transient $case stopped early"
    quit 1
  end
  let core = v(x1.xcore.r2)[last]
  echo "# run $case ends with $&core V across RP"
  let ok = 0
  if v(x1.xcore.r2)[last] > 1m
    let ok = 1
  end
  if ok = 0
    echo "ERROR the PTAT loop is off at the end of run $case"
    quit 1
  end

  * supply reaches 1.5 V, final value over the last 100 us
  let above = v(supply) ge 1.5 - 1m
  let crossing = time[length(time) - length(time) * mean(above)]
  let first = length(time) * mean(time lt time[last] - 100u)
  let span = time[last] - time[first]
  let index = vector(length(time))
  let crossing_us = 1e6 * crossing
  echo "# run $case, $label, supply at 1.5 V from $&crossing_us us"

  * ammeter 4 is the sink at k = 15 into the held on-time node
  foreach out 0 1 2 3 4
    set name = "out$out"
    if $out = 4
      set name = "sink"
    end
    let charge = integ(i(vm{$out}))
    let final = (charge[last] - charge[first]) / span
    let ok = 0
    if final > 1n
      let ok = 1
    end
    if ok = 0
      echo "ERROR $name carries no current"
      quit 1
    end
    let outside = abs(i(vm{$out}) - final) gt 0.02 * final
    let leave = vecmax(outside * index)
    if leave ge last
      echo "# run $case $name has not settled by the end, settle_us is a lower bound"
      let leave = last - 1
    end
    let settle = 1e6 * (time[leave + 1] - crossing)
    if settle < 0
      let settle = 0
    end
    let final_na = 1e9 * final
    echo "# run $case $name final $&final_na nA"
    echo "settle_us = $&settle"
  end
end
.endc

.end
