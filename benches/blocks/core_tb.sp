* core_tb.sp - nanobias_core and start-up at one corner, itrim held
*------------------------------------------------------------------------------
* core_tb.sp
* Core shares and mid-code current, itrim held
*------------------------------------------------------------------------------
* Run it through python3 -m nanobias.kit with --tempco, so that RP and RC
* carry the resistor's temperature coefficient.

.option method=gear noinit

*------------------------------------------------------------------------------
* Supply and code 16
*------------------------------------------------------------------------------
.param ramp=10u
Vsupply  supply  0       PWL(0 0 {ramp} {vdd})
Rsupply  supply  vdd     10
Vss      vss     0       0
Vhigh    high    0       PWL(0 0 {ramp} {vdd})
Rtrim0   vss     trim0   1k
Rtrim1   vss     trim1   1k
Rtrim2   vss     trim2   1k
Rtrim3   vss     trim3   1k
Rtrim4   high    trim4   1k

*------------------------------------------------------------------------------
* Device under test, itrim held at the mirror's diode voltage
*------------------------------------------------------------------------------
Xstartup vdd vss vpp vpc vcp vn1 vctat vcn vnrc vnr vps kick nanobias_startup
Xcore    vdd vss trim0 trim1 trim2 trim3 trim4 itrim vpp vpc vcp vn1 vctat vcn vps kick nanobias_core
Vitrim   itrim   0       0.5

* the mirror's gate lines, which the start-up also kicks
Cvnrc    vnrc    vss     1p
Rvnrc    vnrc    vss     100meg
Cvnr     vnr     vss     1p
Rvnr     vnr     vss     100meg

.control
set num_threads=1
option numdgt=7
save i(vitrim) v(xcore.va) v(xcore.r2) v(vctat) v(vpc) v(vpp) v(vcp) v(vcn) v(vps) v(xcore.n3s) v(xcore.psc)
save @m.xcore.xmspc.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xmscc.msky130_fd_pr__nfet_01v8_lvt[id]
* A 2 us step limit keeps the transient off the false res_xhigh_po state,
* which it reached at ss, 27 C with the default step.
tran 1u 2m 0 2u

let last = length(time) - 1
let ok = 0
if time[last] ge 1.999m
  let ok = 1
end
if ok = 0
  echo "ERROR transient stopped early"
  quit 1
end

* means over the last 200 us
let first = length(time) * mean(time lt 1.8m)
let span = time[last] - time[first]
let charge = integ(i(vitrim))
let code16 = (charge[last] - charge[first]) / span
let charge = integ(@m.xcore.xmspc.msky130_fd_pr__nfet_01v8_lvt[id])
let ptat = (charge[last] - charge[first]) / span
let charge = integ(@m.xcore.xmscc.msky130_fd_pr__nfet_01v8_lvt[id])
let ctat = (charge[last] - charge[first]) / span
let ok = 0
if code16 > 1n
  let ok = 1
end
if ok = 0
  echo "ERROR itrim carries no current"
  quit 1
end

* both loops on and at their true state
let ok = 0
if v(xcore.r2)[last] > 1m
  let ok = 1
end
if ok = 0
  echo "ERROR the PTAT loop is off"
  quit 1
end
let ok = 0
if v(xcore.va)[last] > 0.1
  if v(xcore.va)[last] < 1
    let ok = 1
  end
end
if ok = 0
  echo "ERROR the CTAT loop is off or at a false state"
  quit 1
end

* mid code, the mean of codes 15 and 16, from code 16's 61 units
let mid_na = 1e9 * code16 * 60.5 / 61
let ptat_na = 1e9 * ptat
let ctat_na = 1e9 * ctat
let share = 100 * ptat / (ptat + ctat)
echo "mid_na = $&mid_na"
echo "ptat_na = $&ptat_na"
echo "ctat_na = $&ctat_na"
echo "ptat_share_pct = $&share"
let value = v(xcore.va)[last]
echo "va_v = $&value"
let value = v(xcore.r2)[last]
echo "r2_v = $&value"
let value = v(vctat)[last]
echo "vctat_v = $&value"
let value = v(vpc)[last]
echo "vpc_v = $&value"
let value = v(vcp)[last]
echo "vcp_v = $&value"
let value = v(vcn)[last]
echo "vcn_v = $&value"
let value = v(xcore.n3s)[last]
echo "n3s_v = $&value"
let value = v(vps)[last]
echo "vps_v = $&value"
.endc

.end
