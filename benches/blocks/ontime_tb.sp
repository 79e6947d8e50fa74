* ontime_tb.sp - nanobias_ontime fed by nanobias_mirror at one corner
*------------------------------------------------------------------------------
* ontime_tb.sp
* On-time against C dV / (k 10 nA), ideal itrim
*------------------------------------------------------------------------------

.param b0 = 1
.param b1 = 0
.param b2 = 0
.param b3 = 0
.param vheld = 0.55
.param release = 10u

*------------------------------------------------------------------------------
* Supply and stimulus
*------------------------------------------------------------------------------
Vdd      vdd     0       {vdd}
Vss      vss     0       0
Iref     vdd     itrim   10n
Ven      en_src  0       {vdd}
Ren      en_src  rep_en  1k
Vk0      k0_src  0       {b0*vdd}
Vk1      k1_src  0       {b1*vdd}
Vk2      k2_src  0       {b2*vdd}
Vk3      k3_src  0       {b3*vdd}
Rk0      k0_src  k0      1k
Rk1      k1_src  k1      1k
Rk2      k2_src  k2      1k
Rk3      k3_src  k3      1k
Vall     all_src 0       {vdd}
Rall     all_src kall    1k

*------------------------------------------------------------------------------
* Mirror, held outputs
*------------------------------------------------------------------------------
X1 vdd vss itrim rep_en out0 out1 out2 out3 rep vnr vnrc nanobias_mirror
Vo0      out0    0       0.6
Vo1      out1    0       0.6
Vo2      out2    0       0.6
Vo3      out3    0       0.6
Vor      rep     0       0.6

*------------------------------------------------------------------------------
* Sink on the on-time capacitor
*------------------------------------------------------------------------------
X2 vdd vss vnr vnrc k0 k1 k2 k3 ton nanobias_ontime
XCt      ton     vss     sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* The precharge switch opens at the release time and leaves ton to the sink
Vpre     pre_src 0       0.8
Rpre     pre_src pre     1k
Spre     pre     ton     sw_ctrl 0 precharge
Vsw      sw_ctrl 0       PWL(0 1 {release} 1 {release+1n} 0)
.model precharge sw vt=0.5 vh=0.1 ron=1 roff=1e16

*------------------------------------------------------------------------------
* Held copy for the end-of-ramp current and the sink's own capacitance
*------------------------------------------------------------------------------
X3 vdd vss vnr vnrc kall kall kall kall ton2 nanobias_ontime
Vt2      ton2    0       DC {vheld} AC 1

*------------------------------------------------------------------------------
* Capacitor alone, for its value at this corner
*------------------------------------------------------------------------------
XCm      cm      vss     sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Vcm      cm      0       DC 0.55 AC 1

.control
set num_threads=1
option numdgt=7

* capacitance at this corner, at the rates of the k = 1 and k = 15 ramps
* Below about 1 kHz, the pole of vnr on its 10 nA diode, the sink reads
* several times more, which a ramp of 100 us or less never sees.
ac lin 1 10k 10k
let capvalue = abs(imag(i(vcm))) / (2 * pi * 10k)
let csinklow = abs(imag(i(vt2))) / (2 * pi * 10k)
set capval = "$&capvalue"
set lowval = "$&csinklow"
ac lin 1 100k 100k
let csinkhigh = abs(imag(i(vt2))) / (2 * pi * 100k)
echo "capacitor = $capval  sink on ton2 at k = 15 = $lowval at 10 kHz, $&csinkhigh at 100 kHz"

* sink current at both ends of the ramp, k = 15
op
let ihigh = i(vt2)
set highval = "$&ihigh"
let ratiopct = (-ihigh / (7.5 * i(vor)) - 1) * 100
echo "k = 15 sink at 0.55 V against 7.5 times the replica ratio_pct = $&ratiopct"
alterparam vheld = 0.3
reset
op
let ilow = i(vt2)
let endpct = (ilow / $highval - 1) * 100
echo "k = 15 sink at 0.55 V = $highval  at 0.3 V = $&ilow  change_pct = $&endpct"
alterparam vheld = 0.55

* on-time for k = 1, 2, 4, 8, 15
foreach code 1 2 4 8 15
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit3 = floor($code / 8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset
  let ideal = $capval * 0.5 / ($code * 10n)
  let stop = 10u + 1.3 * ideal
  set idealval = "$&ideal"
  set stopval = "$&stop"
  tran 5n $stopval 0 20n
  let tcross = -1
  meas tran tcross when v(ton)=0.3 fall=1
  if tcross < 0
    echo "ERROR no crossing at k = $code"
  else
    let ontime = tcross - 10u
    let errpct = (ontime / $idealval - 1) * 100
    echo "k = $code on-time = $&ontime ideal = $idealval error_pct = $&errpct"
  end
end
.endc
.end
