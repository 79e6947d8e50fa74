* fixture.sp - supply, code pins and ammeters around nanobias
*------------------------------------------------------------------------------
* fixture.sp
* Supply, code pins and ammeters around nanobias
*------------------------------------------------------------------------------
* The deck that includes this file supplies the models, .param vdd, the leaf
* cells and the nanobias top level. The command benches set every parameter
* below with alterparam before each power-up, and alter the DC sources during
* a powered run.

* Gear integration, because the trapezoidal rule rings on the output nodes
* after a change of pins or output voltage in a powered run.
.option method=gear

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
.param trim0=0     trim1=0     trim2=0     trim3=0     trim4=1
.param k0=0        k1=0        k2=0        k3=0
.param rep_en=1
.param vout0=0.5   vout1=0.5   vout2=0.5   vout3=0.5   vrep=0.5
.param ontime=0
.param release=1.5m
.param precharge=0.8

.param ramp=10u    edge=2n

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
Xdut     vdd 0 out0 out1 out2 out3 rep rep_en trim0 trim1 trim2 trim3 trim4 k0 k1 k2 k3 ton nanobias

*------------------------------------------------------------------------------
* Supply ramp
*------------------------------------------------------------------------------
Vsupply  supply    0  PWL(0 0 {ramp} {vdd})
Rsupply  supply    vdd  10

*------------------------------------------------------------------------------
* Code pins
*------------------------------------------------------------------------------
* Each pin follows the supply ramp at its set level (0 or 1), so no input is
* driven above the rising supply. A bench changes a trim or rep_en level
* during a run with alter on the set source's DC value, and programs the k
* levels before a run by altering their PWL. The driver's 1 kOhm and the
* probe's 1 pF give edges of about 2 ns.
Vset_trim0  set_trim0   0  {trim0}
Vset_trim1  set_trim1   0  {trim1}
Vset_trim2  set_trim2   0  {trim2}
Vset_trim3  set_trim3   0  {trim3}
Vset_trim4  set_trim4   0  {trim4}
Vset_k0     set_k0      0  PWL(0 {k0} 1 {k0})
Vset_k1     set_k1      0  PWL(0 {k1} 1 {k1})
Vset_k2     set_k2      0  PWL(0 {k2} 1 {k2})
Vset_k3     set_k3      0  PWL(0 {k3} 1 {k3})
Vset_rep_en set_rep_en  0  {rep_en}

Btrim0     trim0_in     0  V={v(set_trim0)*v(supply)}
Btrim1     trim1_in     0  V={v(set_trim1)*v(supply)}
Btrim2     trim2_in     0  V={v(set_trim2)*v(supply)}
Btrim3     trim3_in     0  V={v(set_trim3)*v(supply)}
Btrim4     trim4_in     0  V={v(set_trim4)*v(supply)}
Bk0        k0_in        0  V={v(set_k0)*v(supply)}
Bk1        k1_in        0  V={v(set_k1)*v(supply)}
Bk2        k2_in        0  V={v(set_k2)*v(supply)}
Bk3        k3_in        0  V={v(set_k3)*v(supply)}
Brep_en    rep_en_in    0  V={v(set_rep_en)*v(supply)}

Rtrim0     trim0_in     trim0   1k
Rtrim1     trim1_in     trim1   1k
Rtrim2     trim2_in     trim2   1k
Rtrim3     trim3_in     trim3   1k
Rtrim4     trim4_in     trim4   1k
Rk0        k0_in        k0      1k
Rk1        k1_in        k1      1k
Rk2        k2_in        k2      1k
Rk3        k3_in        k3      1k
Rrep_en    rep_en_in    rep_en  1k

Ctrim0     trim0     0  1p
Ctrim1     trim1     0  1p
Ctrim2     trim2     0  1p
Ctrim3     trim3     0  1p
Ctrim4     trim4     0  1p
Ck0        k0        0  1p
Ck1        k1        0  1p
Ck2        k2        0  1p
Ck3        k3        0  1p
Crep_en    rep_en    0  1p

*------------------------------------------------------------------------------
* Output ammeters
*------------------------------------------------------------------------------
Vout0    out0      0  {vout0}
Vout1    out1      0  {vout1}
Vout2    out2      0  {vout2}
Vout3    out3      0  {vout3}
Vrep     rep       0  {vrep}

*------------------------------------------------------------------------------
* On-time node
*------------------------------------------------------------------------------
* ontime=0 holds ton at 0.55 V. ontime=1 puts the capacitor on ton, charged
* to the precharge level until the source lets go at release. A bench can
* program the PWL of every source below for a sequence of ramps and
* measurements in one run. The release takes four sources in series,
* because libngspice cuts a command at about 1000 characters.
Shold    ton       hold      hold_on  0  fixture_switch
Vhold    hold      0  0.55
Vhold_on hold_on   0  PWL(0 {1-ontime} 1 {1-ontime})

Scap     ton       cap_top   cap_on   0  fixture_switch
Vcap_on  cap_on    0  PWL(0 {ontime} 1 {ontime})

Spre     cap_top   pre       pre_on   0  fixture_switch
Vpre_on  pre_on    pre_on1   PWL(0 1 {release} 1 {release+edge} 0)
Vpre_on1 pre_on1   pre_on2   PWL(0 0 1 0)
Vpre_on2 pre_on2   pre_on3   PWL(0 0 1 0)
Vpre_on3 pre_on3   0         PWL(0 0 1 0)
Vpre     pre       0  PWL(0 {precharge} 1 {precharge})

Xcap     cap_top   0  sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47     ; 2.00 pF at typical

*------------------------------------------------------------------------------
* Pacing source
*------------------------------------------------------------------------------
* A ramp's end is read to 0.02 % only with time points about 1 us apart,
* while the waits between ramps need far fewer. This sine on a node of its
* own runs while the capacitor is let go or vpace_on is 1, and its
* truncation error then holds the time step near 1 us.
Vpace_on pace_on   0  PWL(0 0 1 0)
Bpace    pace      0  V={min(1-v(pre_on)+v(pace_on), 1)*sin(6.283185307*100k*time)}
Rpace    pace      paced     1k
Cpace    paced     0  1p

.model fixture_switch sw vt=0.5 vh=0 ron=1 roff=1e15
