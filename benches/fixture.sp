* fixture.sp - supply, code pins and ammeters around nanobias
*------------------------------------------------------------------------------
* fixture.sp
* Supply, code pins and ammeters around nanobias
*------------------------------------------------------------------------------
* The deck that includes this file supplies the models, .param vdd, the leaf
* cells and the nanobias top level. The command benches set every parameter
* below with alterparam before each run.

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
.param trim0=0     trim1=0     trim2=0     trim3=0     trim4=1
.param k0=0        k1=0        k2=0        k3=0
.param rep_en=1
.param vout0=0.5   vout1=0.5   vout2=0.5   vout3=0.5   vrep=0.5
.param ontime=0    capmeter=0
.param release=1.5m
.param precharge=0.8   swing=0.5

.param ramp=10u    tcode=11u   edge=2n     cramp=10u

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
* Every pin stays low while the supply ramps and takes its level in one
* edge at tcode, so no input is driven above the rising supply.
Vtrim0   trim0_in  0  PWL(0 0 {tcode} 0 {tcode+edge} {trim0*vdd})
Vtrim1   trim1_in  0  PWL(0 0 {tcode} 0 {tcode+edge} {trim1*vdd})
Vtrim2   trim2_in  0  PWL(0 0 {tcode} 0 {tcode+edge} {trim2*vdd})
Vtrim3   trim3_in  0  PWL(0 0 {tcode} 0 {tcode+edge} {trim3*vdd})
Vtrim4   trim4_in  0  PWL(0 0 {tcode} 0 {tcode+edge} {trim4*vdd})
Vk0      k0_in     0  PWL(0 0 {tcode} 0 {tcode+edge} {k0*vdd})
Vk1      k1_in     0  PWL(0 0 {tcode} 0 {tcode+edge} {k1*vdd})
Vk2      k2_in     0  PWL(0 0 {tcode} 0 {tcode+edge} {k2*vdd})
Vk3      k3_in     0  PWL(0 0 {tcode} 0 {tcode+edge} {k3*vdd})
Vrep_en  rep_en_in 0  PWL(0 0 {tcode} 0 {tcode+edge} {rep_en*vdd})

Rtrim0   trim0_in  trim0   1k
Rtrim1   trim1_in  trim1   1k
Rtrim2   trim2_in  trim2   1k
Rtrim3   trim3_in  trim3   1k
Rtrim4   trim4_in  trim4   1k
Rk0      k0_in     k0      1k
Rk1      k1_in     k1      1k
Rk2      k2_in     k2      1k
Rk3      k3_in     k3      1k
Rrep_en  rep_en_in rep_en  1k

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
* to the precharge level until the source lets go at release. capmeter=1
* leaves ton held and ramps the capacitor alone down by swing from release
* on, so that its charge gives its value at the corner.
Shold    ton       hold      hold_on  0  fixture_switch
Vhold    hold      0  0.55
Vhold_on hold_on   0  {1-ontime}

Scap     ton       cap_top   cap_on   0  fixture_switch
Vcap_on  cap_on    0  {ontime}

Spre     cap_top   pre       pre_on   0  fixture_switch
Vpre_on  pre_on    0  PWL(0 1 {release} 1 {release+edge} {capmeter})
Vpre     pre       0  PWL(0 {precharge} {release} {precharge} {release+cramp} {precharge-swing*capmeter})

Xcap     cap_top   0  sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47     ; 2.00 pF at typical

.model fixture_switch sw vt=0.5 vh=0 ron=1 roff=1e15
