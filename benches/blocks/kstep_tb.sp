* kstep_tb.sp - vnr step and on-times right after each change of k, both sinks
*------------------------------------------------------------------------------
* kstep_tb.sp
* Change of k with the replica and the generated rest level
*------------------------------------------------------------------------------
* Written by kstep_tb.py from program() of nanobias/ontime.py, so that the
* order of k, the 2 us from each change to its release, the 400 us waits and
* the ramp windows are those of the ontime bench. Each sink has its own
* mirror, fed 10 nA on itrim. Run it with
* python3 -m nanobias.kit benches/blocks/kstep_tb.sp --process tt
* and the corner's process, temperature and supply.

.include $ROOT/benches/blocks/ontime_restgen.spice
.option method=gear

*------------------------------------------------------------------------------
* Supplies, references and mirrors
*------------------------------------------------------------------------------
Vdd      vdd     0       {vdd}
Vss      vss     0       0
Ven      rep_en  0       {vdd}
Iref     vdd     itrim   10n
Iref_old vdd     itrim_old 10n
X1       vdd vss itrim rep_en out0 out1 out2 out3 rep vnr vnrc nanobias_mirror
X3       vdd vss itrim_old rep_en oo0 oo1 oo2 oo3 orep vnr_old vnrc_old nanobias_mirror
Vo0      out0    0       0.6
Vo1      out1    0       0.6
Vo2      out2    0       0.6
Vo3      out3    0       0.6
Vor      rep     0       0.6
Voo0     oo0     0       0.6
Voo1     oo1     0       0.6
Voo2     oo2     0       0.6
Voo3     oo3     0       0.6
Voor     orep    0       0.6

*------------------------------------------------------------------------------
* Sinks on their on-time capacitors, held at 0.8 V between ramps
*------------------------------------------------------------------------------
X2       vdd vss vnr vnrc k0 k1 k2 k3 ton nanobias_ontime
X4       vdd vss vnr_old vnrc_old k0 k1 k2 k3 ton_old nanobias_ontime_restgen
XCt      ton     vss     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCt_old  ton_old vss     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Vpre     pre     0       0.8
Spre     pre     ton     pre_on  0  precharge
Spre_old pre     ton_old pre_on  0  precharge
.model precharge sw vt=0.5 vh=0 ron=1 roff=1e15

*------------------------------------------------------------------------------
* k pins and release, through the fixture's 1 kOhm and 1 pF
*------------------------------------------------------------------------------

Vset_k0  set_k0  0  PWL( 0 1 2e-05 1 2.0002e-05 1 0.000444004 1 0.000444006 1 0.001148008 1 0.00114801 0
+ 0.001573440571 0 0.001573442571 0 0.002127444571 0 0.002127446571 1 0.002554525495 1
+ 0.002554527495 1 0.003058529495 1 0.003058531495 0 0.003487533495 0 0.003487535495 0
+ 0.003966537495 0 0.003966539495 1 0.004397814222 1 0.004397816222 1 0.004861818222 1
+ 0.004861820222 0 0.005295822222 0 0.005295824222 0 0.005749826222 0 0.005749828222 1
+ 0.006187163555 1 0.006187165555 1 0.006634024698 1 0.006634026698 0 )
Vset_k1  set_k1  0  PWL( 0 0 2e-05 0 2.0002e-05 1 0.000444004 1 0.000444006 0 0.001148008 0 0.00114801 1
+ 0.001573440571 1 0.001573442571 1 0.002127444571 1 0.002127446571 0 0.002554525495 0
+ 0.002554527495 1 0.003058529495 1 0.003058531495 0 0.003487533495 0 0.003487535495 0
+ 0.003966537495 0 0.003966539495 1 0.004397814222 1 0.004397816222 0 0.004861818222 0
+ 0.004861820222 1 0.005295822222 1 0.005295824222 1 0.005749826222 1 0.005749828222 0
+ 0.006187163555 0 0.006187165555 1 0.006634024698 1 0.006634026698 0 )
Vset_k2  set_k2  0  PWL( 0 0 2e-05 0 2.0002e-05 1 0.000444004 1 0.000444006 0 0.001148008 0 0.00114801 1
+ 0.001573440571 1 0.001573442571 0 0.002127444571 0 0.002127446571 1 0.002554525495 1
+ 0.002554527495 0 0.003058529495 0 0.003058531495 1 0.003487533495 1 0.003487535495 1
+ 0.003966537495 1 0.003966539495 0 0.004397814222 0 0.004397816222 1 0.004861818222 1
+ 0.004861820222 0 0.005295822222 0 0.005295824222 1 0.005749826222 1 0.005749828222 0
+ 0.006187163555 0 0.006187165555 1 0.006634024698 1 0.006634026698 0 )
Vset_k3  set_k3  0  PWL( 0 0 2e-05 0 2.0002e-05 1 0.000444004 1 0.000444006 0 0.001148008 0 0.00114801 1
+ 0.001573440571 1 0.001573442571 0 0.002127444571 0 0.002127446571 1 0.002554525495 1
+ 0.002554527495 0 0.003058529495 0 0.003058531495 1 0.003487533495 1 0.003487535495 0
+ 0.003966537495 0 0.003966539495 1 0.004397814222 1 0.004397816222 0 0.004861818222 0
+ 0.004861820222 1 0.005295822222 1 0.005295824222 0 0.005749826222 0 0.005749828222 1
+ 0.006187163555 1 0.006187165555 0 0.006634024698 0 0.006634026698 1 )
Bk0      k0_in   0  V={v(set_k0)*vdd}
Rk0      k0_in   k0  1k
Ck0      k0      0  1p
Bk1      k1_in   0  V={v(set_k1)*vdd}
Rk1      k1_in   k1  1k
Ck1      k1      0  1p
Bk2      k2_in   0  V={v(set_k2)*vdd}
Rk2      k2_in   k2  1k
Ck2      k2      0  1p
Bk3      k3_in   0  V={v(set_k3)*vdd}
Rk3      k3_in   k3  1k
Ck3      k3      0  1p
Vpre_on  pre_on  pre_on1  PWL( 0 1 2.2e-05 1 2.2002e-05 0 3.2e-05 0 3.2002e-05 1 0.000432002 1 0.000432004 0
+ 0.000442002 0 0.000442004 1 0.000446004 1 0.000446006 0 0.000596004 0 0.000596006 1
+ 0.000996006 1 0.000996008 0 0.001146006 0 0.001146008 1 0.001150008 1 0.00115001 0
+ 0.001160722286 0 0.001160724286 1 0.001560724286 1 0.001560726286 0 0.001571438571 0
+ 0.001571440571 1 0.001575440571 1 0.001575442571 0 0.001650440571 0 0.001650442571 1
+ 0.002050442571 1 0.002050444571 0 0.002125442571 0 0.002125444571 1 )
Vpre_on1  pre_on1  pre_on2  PWL( 0 0 0.002129444571 0 0.002129446571 -1 0.002140983033 -1 0.002140985033 0 0.002540985033 0
+ 0.002540987033 -1 0.002552523495 -1 0.002552525495 0 0.002556525495 0 0.002556527495 -1
+ 0.002606525495 -1 0.002606527495 0 0.003006527495 0 0.003006529495 -1 0.003056527495 -1
+ 0.003056529495 0 0.003060529495 0 0.003060531495 -1 0.003073029495 -1 0.003073031495 0
+ 0.003473031495 0 0.003473033495 -1 0.003485531495 -1 0.003485533495 0 0.003489533495 0
+ 0.003489535495 -1 0.003527033495 -1 0.003527035495 0 )
Vpre_on2  pre_on2  pre_on3  PWL( 0 0 0.003927035495 0 0.003927037495 -1 0.003964535495 -1 0.003964537495 0 0.003968537495 0
+ 0.003968539495 -1 0.003982173858 -1 0.003982175858 0 0.004382175858 0 0.004382177858 -1
+ 0.004395812222 -1 0.004395814222 0 0.004399814222 0 0.004399816222 -1 0.004429814222 -1
+ 0.004429816222 0 0.004829816222 0 0.004829818222 -1 0.004859816222 -1 0.004859818222 0
+ 0.004863818222 0 0.004863820222 -1 0.004878818222 -1 0.004878820222 0 0.005278820222 0
+ 0.005278822222 -1 0.005293820222 -1 0.005293822222 0 0.005297822222 0 0.005297824222 -1
+ 0.005322822222 -1 0.005322824222 0 )
Vpre_on3  pre_on3  0  PWL( 0 0 0.005722824222 0 0.005722826222 -1 0.005747824222 -1 0.005747826222 0 0.005751826222 0
+ 0.005751828222 -1 0.005768492888 -1 0.005768494888 0 0.006168494888 0 0.006168496888 -1
+ 0.006185161555 -1 0.006185163555 0 0.006189163555 0 0.006189165555 -1 0.006210592127 -1
+ 0.006210594127 0 0.006610594127 0 0.006610596127 -1 0.006632022698 -1 0.006632024698 0
+ 0.006636024698 0 0.006636026698 -1 0.006654774698 -1 0.006654776698 0 0.007054776698 0
+ 0.007054778698 -1 0.007073526698 -1 0.007073528698 0 )

.control
set num_threads=1
tran 1u 0.007080528698 0 1u

meas tran afternew0 when v(ton)=0.3 fall=1 td=2.2001e-05
meas tran settlednew0 when v(ton)=0.3 fall=1 td=0.000432003
meas tran beforenew0 find v(vnr) at=1.9901e-05
meas tran releasenew0 find v(vnr) at=2.2001e-05
let stepnew0 = 1e3 * (releasenew0 - beforenew0)
let deltanew0 = 100 * ((afternew0 - 2.2001e-05) / (settlednew0 - 0.000432003) - 1)
meas tran afterold0 when v(ton_old)=0.3 fall=1 td=2.2001e-05
meas tran settledold0 when v(ton_old)=0.3 fall=1 td=0.000432003
meas tran beforeold0 find v(vnr_old) at=1.9901e-05
meas tran releaseold0 find v(vnr_old) at=2.2001e-05
let stepold0 = 1e3 * (releaseold0 - beforeold0)
let deltaold0 = 100 * ((afterold0 - 2.2001e-05) / (settledold0 - 0.000432003) - 1)
echo "k 1 to 15: new $&deltanew0 % and vnr $&stepnew0 mV, old $&deltaold0 % and vnr $&stepold0 mV"
meas tran afternew1 when v(ton)=0.3 fall=1 td=0.000446005
meas tran settlednew1 when v(ton)=0.3 fall=1 td=0.000996007
meas tran beforenew1 find v(vnr) at=0.000443905
meas tran releasenew1 find v(vnr) at=0.000446005
let stepnew1 = 1e3 * (releasenew1 - beforenew1)
let deltanew1 = 100 * ((afternew1 - 0.000446005) / (settlednew1 - 0.000996007) - 1)
meas tran afterold1 when v(ton_old)=0.3 fall=1 td=0.000446005
meas tran settledold1 when v(ton_old)=0.3 fall=1 td=0.000996007
meas tran beforeold1 find v(vnr_old) at=0.000443905
meas tran releaseold1 find v(vnr_old) at=0.000446005
let stepold1 = 1e3 * (releaseold1 - beforeold1)
let deltaold1 = 100 * ((afterold1 - 0.000446005) / (settledold1 - 0.000996007) - 1)
echo "k 15 to 1: new $&deltanew1 % and vnr $&stepnew1 mV, old $&deltaold1 % and vnr $&stepold1 mV"
meas tran afternew2 when v(ton)=0.3 fall=1 td=0.001150009
meas tran settlednew2 when v(ton)=0.3 fall=1 td=0.001560725286
meas tran beforenew2 find v(vnr) at=0.001147909
meas tran releasenew2 find v(vnr) at=0.001150009
let stepnew2 = 1e3 * (releasenew2 - beforenew2)
let deltanew2 = 100 * ((afternew2 - 0.001150009) / (settlednew2 - 0.001560725286) - 1)
meas tran afterold2 when v(ton_old)=0.3 fall=1 td=0.001150009
meas tran settledold2 when v(ton_old)=0.3 fall=1 td=0.001560725286
meas tran beforeold2 find v(vnr_old) at=0.001147909
meas tran releaseold2 find v(vnr_old) at=0.001150009
let stepold2 = 1e3 * (releaseold2 - beforeold2)
let deltaold2 = 100 * ((afterold2 - 0.001150009) / (settledold2 - 0.001560725286) - 1)
echo "k 1 to 14: new $&deltanew2 % and vnr $&stepnew2 mV, old $&deltaold2 % and vnr $&stepold2 mV"
meas tran afternew3 when v(ton)=0.3 fall=1 td=0.001575441571
meas tran settlednew3 when v(ton)=0.3 fall=1 td=0.002050443571
meas tran beforenew3 find v(vnr) at=0.001573341571
meas tran releasenew3 find v(vnr) at=0.001575441571
let stepnew3 = 1e3 * (releasenew3 - beforenew3)
let deltanew3 = 100 * ((afternew3 - 0.001575441571) / (settlednew3 - 0.002050443571) - 1)
meas tran afterold3 when v(ton_old)=0.3 fall=1 td=0.001575441571
meas tran settledold3 when v(ton_old)=0.3 fall=1 td=0.002050443571
meas tran beforeold3 find v(vnr_old) at=0.001573341571
meas tran releaseold3 find v(vnr_old) at=0.001575441571
let stepold3 = 1e3 * (releaseold3 - beforeold3)
let deltaold3 = 100 * ((afterold3 - 0.001575441571) / (settledold3 - 0.002050443571) - 1)
echo "k 14 to 2: new $&deltanew3 % and vnr $&stepnew3 mV, old $&deltaold3 % and vnr $&stepold3 mV"
meas tran afternew4 when v(ton)=0.3 fall=1 td=0.002129445571
meas tran settlednew4 when v(ton)=0.3 fall=1 td=0.002540986033
meas tran beforenew4 find v(vnr) at=0.002127345571
meas tran releasenew4 find v(vnr) at=0.002129445571
let stepnew4 = 1e3 * (releasenew4 - beforenew4)
let deltanew4 = 100 * ((afternew4 - 0.002129445571) / (settlednew4 - 0.002540986033) - 1)
meas tran afterold4 when v(ton_old)=0.3 fall=1 td=0.002129445571
meas tran settledold4 when v(ton_old)=0.3 fall=1 td=0.002540986033
meas tran beforeold4 find v(vnr_old) at=0.002127345571
meas tran releaseold4 find v(vnr_old) at=0.002129445571
let stepold4 = 1e3 * (releaseold4 - beforeold4)
let deltaold4 = 100 * ((afterold4 - 0.002129445571) / (settledold4 - 0.002540986033) - 1)
echo "k 2 to 13: new $&deltanew4 % and vnr $&stepnew4 mV, old $&deltaold4 % and vnr $&stepold4 mV"
meas tran afternew5 when v(ton)=0.3 fall=1 td=0.002556526495
meas tran settlednew5 when v(ton)=0.3 fall=1 td=0.003006528495
meas tran beforenew5 find v(vnr) at=0.002554426495
meas tran releasenew5 find v(vnr) at=0.002556526495
let stepnew5 = 1e3 * (releasenew5 - beforenew5)
let deltanew5 = 100 * ((afternew5 - 0.002556526495) / (settlednew5 - 0.003006528495) - 1)
meas tran afterold5 when v(ton_old)=0.3 fall=1 td=0.002556526495
meas tran settledold5 when v(ton_old)=0.3 fall=1 td=0.003006528495
meas tran beforeold5 find v(vnr_old) at=0.002554426495
meas tran releaseold5 find v(vnr_old) at=0.002556526495
let stepold5 = 1e3 * (releaseold5 - beforeold5)
let deltaold5 = 100 * ((afterold5 - 0.002556526495) / (settledold5 - 0.003006528495) - 1)
echo "k 13 to 3: new $&deltanew5 % and vnr $&stepnew5 mV, old $&deltaold5 % and vnr $&stepold5 mV"
meas tran afternew6 when v(ton)=0.3 fall=1 td=0.003060530495
meas tran settlednew6 when v(ton)=0.3 fall=1 td=0.003473032495
meas tran beforenew6 find v(vnr) at=0.003058430495
meas tran releasenew6 find v(vnr) at=0.003060530495
let stepnew6 = 1e3 * (releasenew6 - beforenew6)
let deltanew6 = 100 * ((afternew6 - 0.003060530495) / (settlednew6 - 0.003473032495) - 1)
meas tran afterold6 when v(ton_old)=0.3 fall=1 td=0.003060530495
meas tran settledold6 when v(ton_old)=0.3 fall=1 td=0.003473032495
meas tran beforeold6 find v(vnr_old) at=0.003058430495
meas tran releaseold6 find v(vnr_old) at=0.003060530495
let stepold6 = 1e3 * (releaseold6 - beforeold6)
let deltaold6 = 100 * ((afterold6 - 0.003060530495) / (settledold6 - 0.003473032495) - 1)
echo "k 3 to 12: new $&deltanew6 % and vnr $&stepnew6 mV, old $&deltaold6 % and vnr $&stepold6 mV"
meas tran afternew7 when v(ton)=0.3 fall=1 td=0.003489534495
meas tran settlednew7 when v(ton)=0.3 fall=1 td=0.003927036495
meas tran beforenew7 find v(vnr) at=0.003487434495
meas tran releasenew7 find v(vnr) at=0.003489534495
let stepnew7 = 1e3 * (releasenew7 - beforenew7)
let deltanew7 = 100 * ((afternew7 - 0.003489534495) / (settlednew7 - 0.003927036495) - 1)
meas tran afterold7 when v(ton_old)=0.3 fall=1 td=0.003489534495
meas tran settledold7 when v(ton_old)=0.3 fall=1 td=0.003927036495
meas tran beforeold7 find v(vnr_old) at=0.003487434495
meas tran releaseold7 find v(vnr_old) at=0.003489534495
let stepold7 = 1e3 * (releaseold7 - beforeold7)
let deltaold7 = 100 * ((afterold7 - 0.003489534495) / (settledold7 - 0.003927036495) - 1)
echo "k 12 to 4: new $&deltanew7 % and vnr $&stepnew7 mV, old $&deltaold7 % and vnr $&stepold7 mV"
meas tran afternew8 when v(ton)=0.3 fall=1 td=0.003968538495
meas tran settlednew8 when v(ton)=0.3 fall=1 td=0.004382176858
meas tran beforenew8 find v(vnr) at=0.003966438495
meas tran releasenew8 find v(vnr) at=0.003968538495
let stepnew8 = 1e3 * (releasenew8 - beforenew8)
let deltanew8 = 100 * ((afternew8 - 0.003968538495) / (settlednew8 - 0.004382176858) - 1)
meas tran afterold8 when v(ton_old)=0.3 fall=1 td=0.003968538495
meas tran settledold8 when v(ton_old)=0.3 fall=1 td=0.004382176858
meas tran beforeold8 find v(vnr_old) at=0.003966438495
meas tran releaseold8 find v(vnr_old) at=0.003968538495
let stepold8 = 1e3 * (releaseold8 - beforeold8)
let deltaold8 = 100 * ((afterold8 - 0.003968538495) / (settledold8 - 0.004382176858) - 1)
echo "k 4 to 11: new $&deltanew8 % and vnr $&stepnew8 mV, old $&deltaold8 % and vnr $&stepold8 mV"
meas tran afternew9 when v(ton)=0.3 fall=1 td=0.004399815222
meas tran settlednew9 when v(ton)=0.3 fall=1 td=0.004829817222
meas tran beforenew9 find v(vnr) at=0.004397715222
meas tran releasenew9 find v(vnr) at=0.004399815222
let stepnew9 = 1e3 * (releasenew9 - beforenew9)
let deltanew9 = 100 * ((afternew9 - 0.004399815222) / (settlednew9 - 0.004829817222) - 1)
meas tran afterold9 when v(ton_old)=0.3 fall=1 td=0.004399815222
meas tran settledold9 when v(ton_old)=0.3 fall=1 td=0.004829817222
meas tran beforeold9 find v(vnr_old) at=0.004397715222
meas tran releaseold9 find v(vnr_old) at=0.004399815222
let stepold9 = 1e3 * (releaseold9 - beforeold9)
let deltaold9 = 100 * ((afterold9 - 0.004399815222) / (settledold9 - 0.004829817222) - 1)
echo "k 11 to 5: new $&deltanew9 % and vnr $&stepnew9 mV, old $&deltaold9 % and vnr $&stepold9 mV"
meas tran afternew10 when v(ton)=0.3 fall=1 td=0.004863819222
meas tran settlednew10 when v(ton)=0.3 fall=1 td=0.005278821222
meas tran beforenew10 find v(vnr) at=0.004861719222
meas tran releasenew10 find v(vnr) at=0.004863819222
let stepnew10 = 1e3 * (releasenew10 - beforenew10)
let deltanew10 = 100 * ((afternew10 - 0.004863819222) / (settlednew10 - 0.005278821222) - 1)
meas tran afterold10 when v(ton_old)=0.3 fall=1 td=0.004863819222
meas tran settledold10 when v(ton_old)=0.3 fall=1 td=0.005278821222
meas tran beforeold10 find v(vnr_old) at=0.004861719222
meas tran releaseold10 find v(vnr_old) at=0.004863819222
let stepold10 = 1e3 * (releaseold10 - beforeold10)
let deltaold10 = 100 * ((afterold10 - 0.004863819222) / (settledold10 - 0.005278821222) - 1)
echo "k 5 to 10: new $&deltanew10 % and vnr $&stepnew10 mV, old $&deltaold10 % and vnr $&stepold10 mV"
meas tran afternew11 when v(ton)=0.3 fall=1 td=0.005297823222
meas tran settlednew11 when v(ton)=0.3 fall=1 td=0.005722825222
meas tran beforenew11 find v(vnr) at=0.005295723222
meas tran releasenew11 find v(vnr) at=0.005297823222
let stepnew11 = 1e3 * (releasenew11 - beforenew11)
let deltanew11 = 100 * ((afternew11 - 0.005297823222) / (settlednew11 - 0.005722825222) - 1)
meas tran afterold11 when v(ton_old)=0.3 fall=1 td=0.005297823222
meas tran settledold11 when v(ton_old)=0.3 fall=1 td=0.005722825222
meas tran beforeold11 find v(vnr_old) at=0.005295723222
meas tran releaseold11 find v(vnr_old) at=0.005297823222
let stepold11 = 1e3 * (releaseold11 - beforeold11)
let deltaold11 = 100 * ((afterold11 - 0.005297823222) / (settledold11 - 0.005722825222) - 1)
echo "k 10 to 6: new $&deltanew11 % and vnr $&stepnew11 mV, old $&deltaold11 % and vnr $&stepold11 mV"
meas tran afternew12 when v(ton)=0.3 fall=1 td=0.005751827222
meas tran settlednew12 when v(ton)=0.3 fall=1 td=0.006168495888
meas tran beforenew12 find v(vnr) at=0.005749727222
meas tran releasenew12 find v(vnr) at=0.005751827222
let stepnew12 = 1e3 * (releasenew12 - beforenew12)
let deltanew12 = 100 * ((afternew12 - 0.005751827222) / (settlednew12 - 0.006168495888) - 1)
meas tran afterold12 when v(ton_old)=0.3 fall=1 td=0.005751827222
meas tran settledold12 when v(ton_old)=0.3 fall=1 td=0.006168495888
meas tran beforeold12 find v(vnr_old) at=0.005749727222
meas tran releaseold12 find v(vnr_old) at=0.005751827222
let stepold12 = 1e3 * (releaseold12 - beforeold12)
let deltaold12 = 100 * ((afterold12 - 0.005751827222) / (settledold12 - 0.006168495888) - 1)
echo "k 6 to 9: new $&deltanew12 % and vnr $&stepnew12 mV, old $&deltaold12 % and vnr $&stepold12 mV"
meas tran afternew13 when v(ton)=0.3 fall=1 td=0.006189164555
meas tran settlednew13 when v(ton)=0.3 fall=1 td=0.006610595127
meas tran beforenew13 find v(vnr) at=0.006187064555
meas tran releasenew13 find v(vnr) at=0.006189164555
let stepnew13 = 1e3 * (releasenew13 - beforenew13)
let deltanew13 = 100 * ((afternew13 - 0.006189164555) / (settlednew13 - 0.006610595127) - 1)
meas tran afterold13 when v(ton_old)=0.3 fall=1 td=0.006189164555
meas tran settledold13 when v(ton_old)=0.3 fall=1 td=0.006610595127
meas tran beforeold13 find v(vnr_old) at=0.006187064555
meas tran releaseold13 find v(vnr_old) at=0.006189164555
let stepold13 = 1e3 * (releaseold13 - beforeold13)
let deltaold13 = 100 * ((afterold13 - 0.006189164555) / (settledold13 - 0.006610595127) - 1)
echo "k 9 to 7: new $&deltanew13 % and vnr $&stepnew13 mV, old $&deltaold13 % and vnr $&stepold13 mV"
meas tran afternew14 when v(ton)=0.3 fall=1 td=0.006636025698
meas tran settlednew14 when v(ton)=0.3 fall=1 td=0.007054777698
meas tran beforenew14 find v(vnr) at=0.006633925698
meas tran releasenew14 find v(vnr) at=0.006636025698
let stepnew14 = 1e3 * (releasenew14 - beforenew14)
let deltanew14 = 100 * ((afternew14 - 0.006636025698) / (settlednew14 - 0.007054777698) - 1)
meas tran afterold14 when v(ton_old)=0.3 fall=1 td=0.006636025698
meas tran settledold14 when v(ton_old)=0.3 fall=1 td=0.007054777698
meas tran beforeold14 find v(vnr_old) at=0.006633925698
meas tran releaseold14 find v(vnr_old) at=0.006636025698
let stepold14 = 1e3 * (releaseold14 - beforeold14)
let deltaold14 = 100 * ((afterold14 - 0.006636025698) / (settledold14 - 0.007054777698) - 1)
echo "k 7 to 8: new $&deltanew14 % and vnr $&stepnew14 mV, old $&deltaold14 % and vnr $&stepold14 mV"
.endc

.end
