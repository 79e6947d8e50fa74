* cosim_fixture.sp - fixture around nanobias with the code register on k
*------------------------------------------------------------------------------
* cosim_fixture.sp
* Fixture with the code register driving k
*------------------------------------------------------------------------------
* The deck that includes this file supplies the models, .param vdd, the leaf
* cells and the nanobias top level. The command bench compiles the register
* into nanobias_ctrl_cosim.vvp in its run folder and runs ngspice from there,
* because d_cosim hands the file name to Icarus as it stands.

* Gear integration, because the trapezoidal rule rings on the output nodes
* after a change of pins.
.option method=gear

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
* The bench sets k0 to k3 as for the plain fixture, but here the register
* drives the k pins and the parameters go unused.
.param trim0=0     trim1=0     trim2=0     trim3=0     trim4=1
.param k0=0        k1=0        k2=0        k3=0
.param rep_en=0
.param vout0=0.5   vout1=0.5   vout2=0.5   vout3=0.5   vrep=0.5
.param ontime=1
.param release=1.5m
.param precharge=0.8

.param ramp=10u    edge=2n     clock=1meg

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
* Trim and replica pins
*------------------------------------------------------------------------------
Vset_trim0  set_trim0   0  {trim0}
Vset_trim1  set_trim1   0  {trim1}
Vset_trim2  set_trim2   0  {trim2}
Vset_trim3  set_trim3   0  {trim3}
Vset_trim4  set_trim4   0  {trim4}
Vset_rep_en set_rep_en  0  {rep_en}

Btrim0     trim0_in     0  V={v(set_trim0)*v(supply)}
Btrim1     trim1_in     0  V={v(set_trim1)*v(supply)}
Btrim2     trim2_in     0  V={v(set_trim2)*v(supply)}
Btrim3     trim3_in     0  V={v(set_trim3)*v(supply)}
Btrim4     trim4_in     0  V={v(set_trim4)*v(supply)}
Brep_en    rep_en_in    0  V={v(set_rep_en)*v(supply)}

Rtrim0     trim0_in     trim0   1k
Rtrim1     trim1_in     trim1   1k
Rtrim2     trim2_in     trim2   1k
Rtrim3     trim3_in     trim3   1k
Rtrim4     trim4_in     trim4   1k
Rrep_en    rep_en_in    rep_en  1k

Ctrim0     trim0     0  1p
Ctrim1     trim1     0  1p
Ctrim2     trim2     0  1p
Ctrim3     trim3     0  1p
Ctrim4     trim4     0  1p
Crep_en    rep_en    0  1p

*------------------------------------------------------------------------------
* Converter clock and register inputs
*------------------------------------------------------------------------------
* The clock is a digital source, because the edges of an analog pulse are
* breakpoints that cut the time step at every edge. On an RC with a 1 us step
* limit that took 27 times the time points. The clock rises half a cycle
* after time 0 and then every cycle. The bench programs the levels (0 or 1)
* of the other inputs.
Aclock   0  clk  converter_clock
.model converter_clock d_pwm(cntl_array=[0 1] dc_array=[0.5 0.5] frequency={clock} init_phase=0)

Vset_rst_n     set_rst_n      0  PWL(0 0 1 0)
Vset_busy      set_busy       0  PWL(0 0 1 0)
Vset_adc_valid set_adc_valid  0  PWL(0 0 1 0)
Vset_adc0      set_adc0       0  PWL(0 0 1 0)
Vset_adc1      set_adc1       0  PWL(0 0 1 0)
Vset_adc2      set_adc2       0  PWL(0 0 1 0)
Vset_adc3      set_adc3       0  PWL(0 0 1 0)

Ainputs  [set_rst_n set_busy set_adc_valid set_adc3 set_adc2 set_adc1 set_adc0]
+        [rst_n busy adc_valid adc3 adc2 adc1 adc0]  converter_levels
.model converter_levels adc_bridge(in_low=0.5 in_high=0.5)

*------------------------------------------------------------------------------
* Code register
*------------------------------------------------------------------------------
* The wrapper takes one vector of inputs and one of outputs, each MSB first.
* d_cosim warns once, near 10 ns, that the reset code came with an impossible
* delay. It puts the code out at once, so the warning is harmless.
Actrl    [clk rst_n busy adc_valid adc3 adc2 adc1 adc0]  [reg_k3 reg_k2 reg_k1 reg_k0]  code_register
.model code_register d_cosim(simulation="ivlng" sim_args=["nanobias_ctrl_cosim.vvp"])

*------------------------------------------------------------------------------
* Code pins
*------------------------------------------------------------------------------
* The register's bits become levels of 0 or 1 with 2 ns edges, and each pin
* follows the supply ramp at its level through the driver's 1 kOhm into the
* probe's 1 pF, as the plain fixture drives them.
Alevels  [reg_k3 reg_k2 reg_k1 reg_k0]  [set_k3 set_k2 set_k1 set_k0]  register_levels
.model register_levels dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={edge} t_fall={edge})

Bk0        k0_in        0  V={v(set_k0)*v(supply)}
Bk1        k1_in        0  V={v(set_k1)*v(supply)}
Bk2        k2_in        0  V={v(set_k2)*v(supply)}
Bk3        k3_in        0  V={v(set_k3)*v(supply)}

Rk0        k0_in        k0      1k
Rk1        k1_in        k1      1k
Rk2        k2_in        k2      1k
Rk3        k3_in        k3      1k

Ck0        k0        0  1p
Ck1        k1        0  1p
Ck2        k2        0  1p
Ck3        k3        0  1p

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
* ontime=1 puts the capacitor on ton, charged to the precharge level until
* the release source lets go. The bench programs the release and the
* capacitor's own measurement.
Shold    ton       hold      hold_on  0  fixture_switch
Vhold    hold      0  0.55
Vhold_on hold_on   0  PWL(0 {1-ontime} 1 {1-ontime})

Scap     ton       cap_top   cap_on   0  fixture_switch
Vcap_on  cap_on    0  PWL(0 {ontime} 1 {ontime})

Spre     cap_top   pre       pre_on   0  fixture_switch
Vpre_on  pre_on    0  PWL(0 1 {release} 1 {release+edge} 0)
Vpre     pre       0  PWL(0 {precharge} 1 {precharge})

Xcap     cap_top   0  sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47     ; 2.00 pF at typical

.model fixture_switch sw vt=0.5 vh=0 ron=1 roff=1e15
