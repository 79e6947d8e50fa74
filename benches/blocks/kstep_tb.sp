* kstep_tb.sp
*------------------------------------------------------------------------------
* kstep_tb.sp
* On-times right after each change of k, ideal itrim
*------------------------------------------------------------------------------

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
* k program
*------------------------------------------------------------------------------
* The order, the 2 us from each change of k to its release, the 1.5 times
* ramp limit and the 2 us recharge are those of the ontime bench, for a
* 2 pF capacitor. The pins see its fixture's 1k and 1 pF.
Vset_k0  set_k0  0  PWL(
+ 0 1 2e-05 1 2.0002e-05 1 3.4002e-05 1 3.4004e-05 1 0.000188004 1 0.000188006 0 0.000202720286
+ 0 0.000202722286 0 0.000281722286 0 0.000281724286 1 0.000297262747 1 0.000297264747 1 0.000351264747
+ 1 0.000351266747 0 0.000367766747 0 0.000367768747 0 0.000409268747 0 0.000409270747 1 0.000426907111
+ 1 0.000426909111 1 0.000460909111 1 0.000460911111 0 0.000479911111 0 0.000479913111 0 0.000508913111
+ 0 0.000508915111 1 0.000529581778 1 0.000529583778 1 0.000555012349 1 0.000555014349 0)
Vset_k1  set_k1  0  PWL(
+ 0 0 2e-05 0 2.0002e-05 1 3.4002e-05 1 3.4004e-05 0 0.000188004 0 0.000188006 1 0.000202720286
+ 1 0.000202722286 1 0.000281722286 1 0.000281724286 0 0.000297262747 0 0.000297264747 1 0.000351264747
+ 1 0.000351266747 0 0.000367766747 0 0.000367768747 0 0.000409268747 0 0.000409270747 1 0.000426907111
+ 1 0.000426909111 0 0.000460909111 0 0.000460911111 1 0.000479911111 1 0.000479913111 1 0.000508913111
+ 1 0.000508915111 0 0.000529581778 0 0.000529583778 1 0.000555012349 1 0.000555014349 0)
Vset_k2  set_k2  0  PWL(
+ 0 0 2e-05 0 2.0002e-05 1 3.4002e-05 1 3.4004e-05 0 0.000188004 0 0.000188006 1 0.000202720286
+ 1 0.000202722286 0 0.000281722286 0 0.000281724286 1 0.000297262747 1 0.000297264747 0 0.000351264747
+ 0 0.000351266747 1 0.000367766747 1 0.000367768747 1 0.000409268747 1 0.000409270747 0 0.000426907111
+ 0 0.000426909111 1 0.000460909111 1 0.000460911111 0 0.000479911111 0 0.000479913111 1 0.000508913111
+ 1 0.000508915111 0 0.000529581778 0 0.000529583778 1 0.000555012349 1 0.000555014349 0)
Vset_k3  set_k3  0  PWL(
+ 0 0 2e-05 0 2.0002e-05 1 3.4002e-05 1 3.4004e-05 0 0.000188004 0 0.000188006 1 0.000202720286
+ 1 0.000202722286 0 0.000281722286 0 0.000281724286 1 0.000297262747 1 0.000297264747 0 0.000351264747
+ 0 0.000351266747 1 0.000367766747 1 0.000367768747 0 0.000409268747 0 0.000409270747 1 0.000426907111
+ 1 0.000426909111 0 0.000460909111 0 0.000460911111 1 0.000479911111 1 0.000479913111 0 0.000508913111
+ 0 0.000508915111 1 0.000529581778 1 0.000529583778 0 0.000555012349 0 0.000555014349 1)
Vpre_on  pre_on  0  PWL(
+ 0 1 2.2e-05 1 2.2002e-05 0 3.2e-05 0 3.2002e-05 1 3.6002e-05 1 3.6004e-05 0 0.000186002 0
+ 0.000186004 1 0.000190004 1 0.000190006 0 0.000200718286 0 0.000200720286 1 0.000204720286
+ 1 0.000204722286 0 0.000279720286 0 0.000279722286 1 0.000283722286 1 0.000283724286 0 0.000295260747
+ 0 0.000295262747 1 0.000299262747 1 0.000299264747 0 0.000349262747 0 0.000349264747 1 0.000353264747
+ 1 0.000353266747 0 0.000365764747 0 0.000365766747 1 0.000369766747 1 0.000369768747 0 0.000407266747
+ 0 0.000407268747 1 0.000411268747 1 0.000411270747 0 0.000424905111 0 0.000424907111 1 0.000428907111
+ 1 0.000428909111 0 0.000458907111 0 0.000458909111 1 0.000462909111 1 0.000462911111 0 0.000477909111
+ 0 0.000477911111 1 0.000481911111 1 0.000481913111 0 0.000506911111 0 0.000506913111 1 0.000510913111
+ 1 0.000510915111 0 0.000527579778 0 0.000527581778 1 0.000531581778 1 0.000531583778 0 0.000553010349
+ 0 0.000553012349 1 0.000557012349 1 0.000557014349 0 0.000575762349 0 0.000575764349 1)

Bk0      k0_in   0       V={v(set_k0)*vdd}
Bk1      k1_in   0       V={v(set_k1)*vdd}
Bk2      k2_in   0       V={v(set_k2)*vdd}
Bk3      k3_in   0       V={v(set_k3)*vdd}
Rk0      k0_in   k0      1k
Rk1      k1_in   k1      1k
Rk2      k2_in   k2      1k
Rk3      k3_in   k3      1k
Ck0      k0      0       1p
Ck1      k1      0       1p
Ck2      k2      0       1p
Ck3      k3      0       1p

*------------------------------------------------------------------------------
* Sink on the on-time capacitor, held at 0.8 V between ramps
*------------------------------------------------------------------------------
X2 vdd vss vnr vnrc k0 k1 k2 k3 ton nanobias_ontime
XCt      ton     vss     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Vpre     pre     0       0.8
Spre     pre     ton     pre_on  0  precharge
.model precharge sw vt=0.5 vh=0 ron=1 roff=1e15

XCm      cm      vss     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Vcm      cm      0       DC 0.55 AC 1

.control
set num_threads=1
option numdgt=7

* capacitor alone, and the k = 1 sink at 0.8 V from the operating point
* Each on-time is read against the capacitor and k times this unit, so the
* leg ratios and the sink's output impedance add a few tenths of a percent
* that do not depend on the change of k.
ac lin 1 10k 10k
let capvalue = abs(imag(i(vcm))) / (2 * pi * 10k)
set capval = "$&capvalue"
op
let unit = -i(vpre)
set unitval = "$&unit"
echo "capacitor $capval F, unit $unitval A"

* vnr and vrest steps from 0.1 us before each change to its release
tran 1u 0.000577764349 0 1u
let tc0 = -1
meas tran tc0 when v(ton)=0.3 fall=1 td=2.2e-05
meas tran vnrb0 find v(vnr) at=1.99e-05
meas tran vnra0 find v(vnr) at=2.2e-05
meas tran vnrmin0 min v(vnr) from=2e-05 to=2.2e-05
meas tran vnrmax0 max v(vnr) from=2e-05 to=2.2e-05
meas tran vrb0 find v(x2.vrest) at=1.99e-05
meas tran vrmin0 min v(x2.vrest) from=2e-05 to=2.2e-05
meas tran vra0 find v(x2.vrest) at=2.2e-05
let dvnr0 = (vnra0 - vnrb0) * 1000
let dvnrpk0 = (vnrmin0 - vnrb0) * 1000
let dvnrpp0 = (vnrmax0 - vnrb0) * 1000
let dvr0 = (vrmin0 - vrb0) * 1000
let dvra0 = (vra0 - vrb0) * 1000
if tc0 < 0
  echo "ERROR no crossing after k 1 to 15"
else
  let err0 = ((tc0 - 2.2e-05) * 15 * $unitval / ($capval * 0.5) - 1) * 100
  echo "k 1 to 15: error_pct $&err0  vnr at release $&dvnr0 mV, low $&dvnrpk0 mV, high $&dvnrpp0 mV  vrest low $&dvr0 mV, at release $&dvra0 mV"
end
let tc1 = -1
meas tran tc1 when v(ton)=0.3 fall=1 td=3.6002e-05
meas tran vnrb1 find v(vnr) at=3.3902e-05
meas tran vnra1 find v(vnr) at=3.6002e-05
meas tran vnrmin1 min v(vnr) from=3.4002e-05 to=3.6002e-05
meas tran vnrmax1 max v(vnr) from=3.4002e-05 to=3.6002e-05
meas tran vrb1 find v(x2.vrest) at=3.3902e-05
meas tran vrmin1 min v(x2.vrest) from=3.4002e-05 to=3.6002e-05
meas tran vra1 find v(x2.vrest) at=3.6002e-05
let dvnr1 = (vnra1 - vnrb1) * 1000
let dvnrpk1 = (vnrmin1 - vnrb1) * 1000
let dvnrpp1 = (vnrmax1 - vnrb1) * 1000
let dvr1 = (vrmin1 - vrb1) * 1000
let dvra1 = (vra1 - vrb1) * 1000
if tc1 < 0
  echo "ERROR no crossing after k 15 to 1"
else
  let err1 = ((tc1 - 3.6002e-05) * 1 * $unitval / ($capval * 0.5) - 1) * 100
  echo "k 15 to 1: error_pct $&err1  vnr at release $&dvnr1 mV, low $&dvnrpk1 mV, high $&dvnrpp1 mV  vrest low $&dvr1 mV, at release $&dvra1 mV"
end
let tc2 = -1
meas tran tc2 when v(ton)=0.3 fall=1 td=0.000190004
meas tran vnrb2 find v(vnr) at=0.000187904
meas tran vnra2 find v(vnr) at=0.000190004
meas tran vnrmin2 min v(vnr) from=0.000188004 to=0.000190004
meas tran vnrmax2 max v(vnr) from=0.000188004 to=0.000190004
meas tran vrb2 find v(x2.vrest) at=0.000187904
meas tran vrmin2 min v(x2.vrest) from=0.000188004 to=0.000190004
meas tran vra2 find v(x2.vrest) at=0.000190004
let dvnr2 = (vnra2 - vnrb2) * 1000
let dvnrpk2 = (vnrmin2 - vnrb2) * 1000
let dvnrpp2 = (vnrmax2 - vnrb2) * 1000
let dvr2 = (vrmin2 - vrb2) * 1000
let dvra2 = (vra2 - vrb2) * 1000
if tc2 < 0
  echo "ERROR no crossing after k 1 to 14"
else
  let err2 = ((tc2 - 0.000190004) * 14 * $unitval / ($capval * 0.5) - 1) * 100
  echo "k 1 to 14: error_pct $&err2  vnr at release $&dvnr2 mV, low $&dvnrpk2 mV, high $&dvnrpp2 mV  vrest low $&dvr2 mV, at release $&dvra2 mV"
end
let tc3 = -1
meas tran tc3 when v(ton)=0.3 fall=1 td=0.000204720286
meas tran vnrb3 find v(vnr) at=0.000202620286
meas tran vnra3 find v(vnr) at=0.000204720286
meas tran vnrmin3 min v(vnr) from=0.000202720286 to=0.000204720286
meas tran vnrmax3 max v(vnr) from=0.000202720286 to=0.000204720286
meas tran vrb3 find v(x2.vrest) at=0.000202620286
meas tran vrmin3 min v(x2.vrest) from=0.000202720286 to=0.000204720286
meas tran vra3 find v(x2.vrest) at=0.000204720286
let dvnr3 = (vnra3 - vnrb3) * 1000
let dvnrpk3 = (vnrmin3 - vnrb3) * 1000
let dvnrpp3 = (vnrmax3 - vnrb3) * 1000
let dvr3 = (vrmin3 - vrb3) * 1000
let dvra3 = (vra3 - vrb3) * 1000
if tc3 < 0
  echo "ERROR no crossing after k 14 to 2"
else
  let err3 = ((tc3 - 0.000204720286) * 2 * $unitval / ($capval * 0.5) - 1) * 100
  echo "k 14 to 2: error_pct $&err3  vnr at release $&dvnr3 mV, low $&dvnrpk3 mV, high $&dvnrpp3 mV  vrest low $&dvr3 mV, at release $&dvra3 mV"
end
let tc4 = -1
meas tran tc4 when v(ton)=0.3 fall=1 td=0.000283722286
meas tran vnrb4 find v(vnr) at=0.000281622286
meas tran vnra4 find v(vnr) at=0.000283722286
meas tran vnrmin4 min v(vnr) from=0.000281722286 to=0.000283722286
meas tran vnrmax4 max v(vnr) from=0.000281722286 to=0.000283722286
meas tran vrb4 find v(x2.vrest) at=0.000281622286
meas tran vrmin4 min v(x2.vrest) from=0.000281722286 to=0.000283722286
meas tran vra4 find v(x2.vrest) at=0.000283722286
let dvnr4 = (vnra4 - vnrb4) * 1000
let dvnrpk4 = (vnrmin4 - vnrb4) * 1000
let dvnrpp4 = (vnrmax4 - vnrb4) * 1000
let dvr4 = (vrmin4 - vrb4) * 1000
let dvra4 = (vra4 - vrb4) * 1000
if tc4 < 0
  echo "ERROR no crossing after k 2 to 13"
else
  let err4 = ((tc4 - 0.000283722286) * 13 * $unitval / ($capval * 0.5) - 1) * 100
  echo "k 2 to 13: error_pct $&err4  vnr at release $&dvnr4 mV, low $&dvnrpk4 mV, high $&dvnrpp4 mV  vrest low $&dvr4 mV, at release $&dvra4 mV"
end
let tc5 = -1
meas tran tc5 when v(ton)=0.3 fall=1 td=0.000299262747
meas tran vnrb5 find v(vnr) at=0.000297162747
meas tran vnra5 find v(vnr) at=0.000299262747
meas tran vnrmin5 min v(vnr) from=0.000297262747 to=0.000299262747
meas tran vnrmax5 max v(vnr) from=0.000297262747 to=0.000299262747
meas tran vrb5 find v(x2.vrest) at=0.000297162747
meas tran vrmin5 min v(x2.vrest) from=0.000297262747 to=0.000299262747
meas tran vra5 find v(x2.vrest) at=0.000299262747
let dvnr5 = (vnra5 - vnrb5) * 1000
let dvnrpk5 = (vnrmin5 - vnrb5) * 1000
let dvnrpp5 = (vnrmax5 - vnrb5) * 1000
let dvr5 = (vrmin5 - vrb5) * 1000
let dvra5 = (vra5 - vrb5) * 1000
if tc5 < 0
  echo "ERROR no crossing after k 13 to 3"
else
  let err5 = ((tc5 - 0.000299262747) * 3 * $unitval / ($capval * 0.5) - 1) * 100
  echo "k 13 to 3: error_pct $&err5  vnr at release $&dvnr5 mV, low $&dvnrpk5 mV, high $&dvnrpp5 mV  vrest low $&dvr5 mV, at release $&dvra5 mV"
end
let tc6 = -1
meas tran tc6 when v(ton)=0.3 fall=1 td=0.000353264747
meas tran vnrb6 find v(vnr) at=0.000351164747
meas tran vnra6 find v(vnr) at=0.000353264747
meas tran vnrmin6 min v(vnr) from=0.000351264747 to=0.000353264747
meas tran vnrmax6 max v(vnr) from=0.000351264747 to=0.000353264747
meas tran vrb6 find v(x2.vrest) at=0.000351164747
meas tran vrmin6 min v(x2.vrest) from=0.000351264747 to=0.000353264747
meas tran vra6 find v(x2.vrest) at=0.000353264747
let dvnr6 = (vnra6 - vnrb6) * 1000
let dvnrpk6 = (vnrmin6 - vnrb6) * 1000
let dvnrpp6 = (vnrmax6 - vnrb6) * 1000
let dvr6 = (vrmin6 - vrb6) * 1000
let dvra6 = (vra6 - vrb6) * 1000
if tc6 < 0
  echo "ERROR no crossing after k 3 to 12"
else
  let err6 = ((tc6 - 0.000353264747) * 12 * $unitval / ($capval * 0.5) - 1) * 100
  echo "k 3 to 12: error_pct $&err6  vnr at release $&dvnr6 mV, low $&dvnrpk6 mV, high $&dvnrpp6 mV  vrest low $&dvr6 mV, at release $&dvra6 mV"
end
let tc7 = -1
meas tran tc7 when v(ton)=0.3 fall=1 td=0.000369766747
meas tran vnrb7 find v(vnr) at=0.000367666747
meas tran vnra7 find v(vnr) at=0.000369766747
meas tran vnrmin7 min v(vnr) from=0.000367766747 to=0.000369766747
meas tran vnrmax7 max v(vnr) from=0.000367766747 to=0.000369766747
meas tran vrb7 find v(x2.vrest) at=0.000367666747
meas tran vrmin7 min v(x2.vrest) from=0.000367766747 to=0.000369766747
meas tran vra7 find v(x2.vrest) at=0.000369766747
let dvnr7 = (vnra7 - vnrb7) * 1000
let dvnrpk7 = (vnrmin7 - vnrb7) * 1000
let dvnrpp7 = (vnrmax7 - vnrb7) * 1000
let dvr7 = (vrmin7 - vrb7) * 1000
let dvra7 = (vra7 - vrb7) * 1000
if tc7 < 0
  echo "ERROR no crossing after k 12 to 4"
else
  let err7 = ((tc7 - 0.000369766747) * 4 * $unitval / ($capval * 0.5) - 1) * 100
  echo "k 12 to 4: error_pct $&err7  vnr at release $&dvnr7 mV, low $&dvnrpk7 mV, high $&dvnrpp7 mV  vrest low $&dvr7 mV, at release $&dvra7 mV"
end
let tc8 = -1
meas tran tc8 when v(ton)=0.3 fall=1 td=0.000411268747
meas tran vnrb8 find v(vnr) at=0.000409168747
meas tran vnra8 find v(vnr) at=0.000411268747
meas tran vnrmin8 min v(vnr) from=0.000409268747 to=0.000411268747
meas tran vnrmax8 max v(vnr) from=0.000409268747 to=0.000411268747
meas tran vrb8 find v(x2.vrest) at=0.000409168747
meas tran vrmin8 min v(x2.vrest) from=0.000409268747 to=0.000411268747
meas tran vra8 find v(x2.vrest) at=0.000411268747
let dvnr8 = (vnra8 - vnrb8) * 1000
let dvnrpk8 = (vnrmin8 - vnrb8) * 1000
let dvnrpp8 = (vnrmax8 - vnrb8) * 1000
let dvr8 = (vrmin8 - vrb8) * 1000
let dvra8 = (vra8 - vrb8) * 1000
if tc8 < 0
  echo "ERROR no crossing after k 4 to 11"
else
  let err8 = ((tc8 - 0.000411268747) * 11 * $unitval / ($capval * 0.5) - 1) * 100
  echo "k 4 to 11: error_pct $&err8  vnr at release $&dvnr8 mV, low $&dvnrpk8 mV, high $&dvnrpp8 mV  vrest low $&dvr8 mV, at release $&dvra8 mV"
end
let tc9 = -1
meas tran tc9 when v(ton)=0.3 fall=1 td=0.000428907111
meas tran vnrb9 find v(vnr) at=0.000426807111
meas tran vnra9 find v(vnr) at=0.000428907111
meas tran vnrmin9 min v(vnr) from=0.000426907111 to=0.000428907111
meas tran vnrmax9 max v(vnr) from=0.000426907111 to=0.000428907111
meas tran vrb9 find v(x2.vrest) at=0.000426807111
meas tran vrmin9 min v(x2.vrest) from=0.000426907111 to=0.000428907111
meas tran vra9 find v(x2.vrest) at=0.000428907111
let dvnr9 = (vnra9 - vnrb9) * 1000
let dvnrpk9 = (vnrmin9 - vnrb9) * 1000
let dvnrpp9 = (vnrmax9 - vnrb9) * 1000
let dvr9 = (vrmin9 - vrb9) * 1000
let dvra9 = (vra9 - vrb9) * 1000
if tc9 < 0
  echo "ERROR no crossing after k 11 to 5"
else
  let err9 = ((tc9 - 0.000428907111) * 5 * $unitval / ($capval * 0.5) - 1) * 100
  echo "k 11 to 5: error_pct $&err9  vnr at release $&dvnr9 mV, low $&dvnrpk9 mV, high $&dvnrpp9 mV  vrest low $&dvr9 mV, at release $&dvra9 mV"
end
let tc10 = -1
meas tran tc10 when v(ton)=0.3 fall=1 td=0.000462909111
meas tran vnrb10 find v(vnr) at=0.000460809111
meas tran vnra10 find v(vnr) at=0.000462909111
meas tran vnrmin10 min v(vnr) from=0.000460909111 to=0.000462909111
meas tran vnrmax10 max v(vnr) from=0.000460909111 to=0.000462909111
meas tran vrb10 find v(x2.vrest) at=0.000460809111
meas tran vrmin10 min v(x2.vrest) from=0.000460909111 to=0.000462909111
meas tran vra10 find v(x2.vrest) at=0.000462909111
let dvnr10 = (vnra10 - vnrb10) * 1000
let dvnrpk10 = (vnrmin10 - vnrb10) * 1000
let dvnrpp10 = (vnrmax10 - vnrb10) * 1000
let dvr10 = (vrmin10 - vrb10) * 1000
let dvra10 = (vra10 - vrb10) * 1000
if tc10 < 0
  echo "ERROR no crossing after k 5 to 10"
else
  let err10 = ((tc10 - 0.000462909111) * 10 * $unitval / ($capval * 0.5) - 1) * 100
  echo "k 5 to 10: error_pct $&err10  vnr at release $&dvnr10 mV, low $&dvnrpk10 mV, high $&dvnrpp10 mV  vrest low $&dvr10 mV, at release $&dvra10 mV"
end
let tc11 = -1
meas tran tc11 when v(ton)=0.3 fall=1 td=0.000481911111
meas tran vnrb11 find v(vnr) at=0.000479811111
meas tran vnra11 find v(vnr) at=0.000481911111
meas tran vnrmin11 min v(vnr) from=0.000479911111 to=0.000481911111
meas tran vnrmax11 max v(vnr) from=0.000479911111 to=0.000481911111
meas tran vrb11 find v(x2.vrest) at=0.000479811111
meas tran vrmin11 min v(x2.vrest) from=0.000479911111 to=0.000481911111
meas tran vra11 find v(x2.vrest) at=0.000481911111
let dvnr11 = (vnra11 - vnrb11) * 1000
let dvnrpk11 = (vnrmin11 - vnrb11) * 1000
let dvnrpp11 = (vnrmax11 - vnrb11) * 1000
let dvr11 = (vrmin11 - vrb11) * 1000
let dvra11 = (vra11 - vrb11) * 1000
if tc11 < 0
  echo "ERROR no crossing after k 10 to 6"
else
  let err11 = ((tc11 - 0.000481911111) * 6 * $unitval / ($capval * 0.5) - 1) * 100
  echo "k 10 to 6: error_pct $&err11  vnr at release $&dvnr11 mV, low $&dvnrpk11 mV, high $&dvnrpp11 mV  vrest low $&dvr11 mV, at release $&dvra11 mV"
end
let tc12 = -1
meas tran tc12 when v(ton)=0.3 fall=1 td=0.000510913111
meas tran vnrb12 find v(vnr) at=0.000508813111
meas tran vnra12 find v(vnr) at=0.000510913111
meas tran vnrmin12 min v(vnr) from=0.000508913111 to=0.000510913111
meas tran vnrmax12 max v(vnr) from=0.000508913111 to=0.000510913111
meas tran vrb12 find v(x2.vrest) at=0.000508813111
meas tran vrmin12 min v(x2.vrest) from=0.000508913111 to=0.000510913111
meas tran vra12 find v(x2.vrest) at=0.000510913111
let dvnr12 = (vnra12 - vnrb12) * 1000
let dvnrpk12 = (vnrmin12 - vnrb12) * 1000
let dvnrpp12 = (vnrmax12 - vnrb12) * 1000
let dvr12 = (vrmin12 - vrb12) * 1000
let dvra12 = (vra12 - vrb12) * 1000
if tc12 < 0
  echo "ERROR no crossing after k 6 to 9"
else
  let err12 = ((tc12 - 0.000510913111) * 9 * $unitval / ($capval * 0.5) - 1) * 100
  echo "k 6 to 9: error_pct $&err12  vnr at release $&dvnr12 mV, low $&dvnrpk12 mV, high $&dvnrpp12 mV  vrest low $&dvr12 mV, at release $&dvra12 mV"
end
let tc13 = -1
meas tran tc13 when v(ton)=0.3 fall=1 td=0.000531581778
meas tran vnrb13 find v(vnr) at=0.000529481778
meas tran vnra13 find v(vnr) at=0.000531581778
meas tran vnrmin13 min v(vnr) from=0.000529581778 to=0.000531581778
meas tran vnrmax13 max v(vnr) from=0.000529581778 to=0.000531581778
meas tran vrb13 find v(x2.vrest) at=0.000529481778
meas tran vrmin13 min v(x2.vrest) from=0.000529581778 to=0.000531581778
meas tran vra13 find v(x2.vrest) at=0.000531581778
let dvnr13 = (vnra13 - vnrb13) * 1000
let dvnrpk13 = (vnrmin13 - vnrb13) * 1000
let dvnrpp13 = (vnrmax13 - vnrb13) * 1000
let dvr13 = (vrmin13 - vrb13) * 1000
let dvra13 = (vra13 - vrb13) * 1000
if tc13 < 0
  echo "ERROR no crossing after k 9 to 7"
else
  let err13 = ((tc13 - 0.000531581778) * 7 * $unitval / ($capval * 0.5) - 1) * 100
  echo "k 9 to 7: error_pct $&err13  vnr at release $&dvnr13 mV, low $&dvnrpk13 mV, high $&dvnrpp13 mV  vrest low $&dvr13 mV, at release $&dvra13 mV"
end
let tc14 = -1
meas tran tc14 when v(ton)=0.3 fall=1 td=0.000557012349
meas tran vnrb14 find v(vnr) at=0.000554912349
meas tran vnra14 find v(vnr) at=0.000557012349
meas tran vnrmin14 min v(vnr) from=0.000555012349 to=0.000557012349
meas tran vnrmax14 max v(vnr) from=0.000555012349 to=0.000557012349
meas tran vrb14 find v(x2.vrest) at=0.000554912349
meas tran vrmin14 min v(x2.vrest) from=0.000555012349 to=0.000557012349
meas tran vra14 find v(x2.vrest) at=0.000557012349
let dvnr14 = (vnra14 - vnrb14) * 1000
let dvnrpk14 = (vnrmin14 - vnrb14) * 1000
let dvnrpp14 = (vnrmax14 - vnrb14) * 1000
let dvr14 = (vrmin14 - vrb14) * 1000
let dvra14 = (vra14 - vrb14) * 1000
if tc14 < 0
  echo "ERROR no crossing after k 7 to 8"
else
  let err14 = ((tc14 - 0.000557012349) * 8 * $unitval / ($capval * 0.5) - 1) * 100
  echo "k 7 to 8: error_pct $&err14  vnr at release $&dvnr14 mV, low $&dvnrpk14 mV, high $&dvnrpp14 mV  vrest low $&dvr14 mV, at release $&dvra14 mV"
end
.endc
.end
