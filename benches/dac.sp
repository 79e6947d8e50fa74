* dac.sp - nanobias trim DAC range and steps
*------------------------------------------------------------------------------
* dac.sp
* Trim DAC range and steps on the replica
*------------------------------------------------------------------------------

.include $ROOT/ip/nanobias.spice
.option method=gear noinit
* With the default trtol of 7 the step control fell into steps below 1 us for
* 2 ms after one code step at ff_hot and the run took 27 minutes; a tighter
* truncation error keeps it near 10 us there.
.option trtol=1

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
* Code pins, counting 0 to 31
*------------------------------------------------------------------------------
* Each bit is one square wave of a binary counter, so the code rises by one
* every {dwell} from {count} on. Code 0 holds from power-up until the first step.
.param count=2m  dwell=600u  edge=10n
Vlow     low       0       0
Vhigh    high      0       PWL(0 0 {ramp} {vdd})
Vtrim0   bit0      0       PULSE(0 {vdd} {count+dwell}    {edge} {edge} {dwell-edge}    {2*dwell})
Vtrim1   bit1      0       PULSE(0 {vdd} {count+2*dwell}  {edge} {edge} {2*dwell-edge}  {4*dwell})
Vtrim2   bit2      0       PULSE(0 {vdd} {count+4*dwell}  {edge} {edge} {4*dwell-edge}  {8*dwell})
Vtrim3   bit3      0       PULSE(0 {vdd} {count+8*dwell}  {edge} {edge} {8*dwell-edge}  {16*dwell})
Vtrim4   bit4      0       PULSE(0 {vdd} {count+16*dwell} {edge} {edge} {16*dwell-edge} {32*dwell})
Rtrim0   bit0      trim0   1k
Rtrim1   bit1      trim1   1k
Rtrim2   bit2      trim2   1k
Rtrim3   bit3      trim3   1k
Rtrim4   bit4      trim4   1k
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

.control
set num_threads=1
* Codes step in order, so every code sees a similar settling lag from its
* last step. The dwell is 600 us, because the drawn core's DAC drain nodes
* swing when a group switches and disturb the mirror's gate line, and a
* 300 us dwell read carry steps of up to 2.3 % at tt.
save i(vmr) v(x1.xcore.r2) v(x1.xcore.va)
tran 10u 21.2m

let last = length(time) - 1
let ok = 0
if time[last] ge 21.199m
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

* each code over the last 80 us of its dwell
let charge = integ(i(vmr))
let current = vector(32) * 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let finish = 2m + ($code + 1) * 600u
  let first = length(time) * mean(time lt finish - 80u)
  let final = length(time) * mean(time lt finish - 1n) - 1
  let current[$code] = (charge[final] - charge[first]) / (time[final] - time[first])
end

* code 0 follows the power-up, so its own settling is shown
let first = length(time) * mean(time lt 2.52m)
let middle = length(time) * mean(time lt 2.56m)
let final = length(time) * mean(time lt 2.6m - 1n) - 1
let early = (charge[middle] - charge[first]) / (time[middle] - time[first])
let late = (charge[final] - charge[middle]) / (time[final] - time[middle])
let drift = 100 * (late - early) / late
echo "# code 0 moves $&drift % between the halves of its window"

let mid = (current[15] + current[16]) / 2
let ok = 0
if mid > 1n
  let ok = 1
end
if ok = 0
  echo "ERROR replica carries no current"
  quit 1
end

let down = 100 * (mid - current[0]) / mid
let up = 100 * (current[31] - mid) / mid
let mid_na = 1e9 * mid
let low_na = 1e9 * current[0]
let high_na = 1e9 * current[31]
echo "# untrimmed mid-code current = $&mid_na nA"
echo "# code 0 = $&low_na nA"
echo "# code 31 = $&high_na nA"
echo "down_pct = $&down"
echo "up_pct = $&up"

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let step = 100 * (current[$code + 1] - current[$code]) / mid
  echo "# step from code $code"
  echo "step_pct = $&step"
end
.endc

.end
