* tonload_tb.sp
*------------------------------------------------------------------------------
* tonload_tb.sp
* Sink capacitance on ton and leg ratios, ideal itrim
*------------------------------------------------------------------------------

.param b0 = 1
.param b1 = 1
.param b2 = 1
.param b3 = 1
.param vheld = 0.55
.param triangle = 1

*------------------------------------------------------------------------------
* Supply and reference
*------------------------------------------------------------------------------
Vdd      vdd     0       {vdd}
Vss      vss     0       0
Iref     vdd     itrim   10n
Ven      rep_en  0       {vdd}

X1 vdd vss itrim rep_en out0 out1 out2 out3 rep vnr vnrc nanobias_mirror
Vo0      out0    0       0.6
Vo1      out1    0       0.6
Vo2      out2    0       0.6
Vo3      out3    0       0.6
Vor      rep     0       0.6

*------------------------------------------------------------------------------
* Sink, k pins and ton
*------------------------------------------------------------------------------
Vk0      k0      0       {b0*vdd}
Vk1      k1      0       {b1*vdd}
Vk2      k2      0       {b2*vdd}
Vk3      k3      0       {b3*vdd}

X2 vdd vss vnr vnrc k0 k1 k2 k3 ton nanobias_ontime

* The triangle falls, rises and falls between 0.8 V and 0.3 V in 20 us sides,
* the ontime bench's sides, after 50 us at 0.8 V from the operating point.
Vton     ton     0       PWL(0 {vheld} 1u {vheld + triangle*(0.8-vheld)} 50u {vheld + triangle*(0.8-vheld)}
+                            70u {vheld + triangle*(0.3-vheld)} 90u {vheld + triangle*(0.8-vheld)}
+                            110u {vheld + triangle*(0.3-vheld)} 120u {vheld + triangle*(0.3-vheld)})

.control
set num_threads=1
option numdgt=7

* capacitance on ton at k = 15 from the triangle
* On a falling side the source supplies the sink current less C |dV/dt|, on a
* rising side plus it, at the same voltages. The windows keep 0.35 V to
* 0.75 V, the ontime bench's, and the two falling sides are averaged.
tran 0.1u 120u 0 0.1u
let ifall1 = -1
let irise = -1
let ifall2 = -1
meas tran ifall1 avg i(vton) from=52u to=68u
meas tran irise avg i(vton) from=72u to=88u
meas tran ifall2 avg i(vton) from=92u to=108u
if ifall1 = -1 or irise = -1 or ifall2 = -1
  echo "ERROR a triangle side was not measured"
else
  let slope = 0.5 / 20u
  let csink = ((ifall1 + ifall2) / 2 - irise) / (2 * slope)
  let csinkff = csink * 1e15
  if csinkff <= 0 or csinkff > 100
    echo "ERROR the sink on ton reads $&csinkff fF"
  else
    echo "sink on ton at k = 15: $&csinkff fF"
  end
end
destroy all

* leg currents against k times the reference, ton held at 0.55 V
alterparam triangle = 0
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
  save all @m.x1.xmrc.msky130_fd_pr__nfet_01v8[id]
  op
  if length(v(ton)) = 0
    echo "ERROR operating point failed at k = $code"
  else
    let unit = @m.x1.xmrc.msky130_fd_pr__nfet_01v8[id]
    let ratio = (-i(vton) / ($code * unit) - 1) * 100
    echo "k = $code  sink $&i(vton) A  reference $&unit A  ratio_pct $&ratio"
    echo "  xr $&v(x1.xr)  a1 $&v(x2.a1)  a2 $&v(x2.a2)  a4 $&v(x2.a4)  a8 $&v(x2.a8)  cd $&v(x2.cd)"
  end
  destroy all
end

* k = 15 sink at the 0.3 V end against 0.55 V
alterparam vheld = 0.3
reset
op
if length(v(ton)) = 0
  echo "ERROR operating point failed at 0.3 V"
else
  let low = i(vton)
  set lowval = "$&low"
  alterparam vheld = 0.55
  reset
  op
  if length(v(ton)) = 0
    echo "ERROR operating point failed at 0.55 V"
  else
    let change = ($lowval / i(vton) - 1) * 100
    echo "k = 15 sink at 0.3 V against 0.55 V change_pct $&change"
  end
end
.endc
.end
