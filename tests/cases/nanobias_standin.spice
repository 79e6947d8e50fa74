*------------------------------------------------------------------------------
* nanobias_standin.spice
* Ideal stand-in of the nanobias top level
*------------------------------------------------------------------------------
* The reference is unit x (45 + code) x (1 + slope x (T - 27 C)), settling with
* a 20 us time constant once the supply passes 1.2 V. With unit = 0.35372 nA
* the mid-code current is 1.07 x 20 nA, so code 12 is nearest 20 nA (+0.81 %)
* and code 11 reads -0.96 %. Each output has its own gain and a conductance of
* 0.5 % per V about 0.5 V. The sink draws k x reference / 2 from ton, less
* a knee of width knee at 0 V, and ton carries capacitance, none by default.

.subckt nanobias vdd vss out0 out1 out2 out3 rep rep_en trim0 trim1 trim2 trim3 trim4 k0 k1 k2 k3 ton
+ unit=0.35372n slope=1m knee=0.02 capacitance=0

*------------------------------------------------------------------------------
* Codes
*------------------------------------------------------------------------------
Btrim    code      vss  V={u(v(trim0,vss)-0.5*v(vdd,vss)) + 2*u(v(trim1,vss)-0.5*v(vdd,vss))
+                        + 4*u(v(trim2,vss)-0.5*v(vdd,vss)) + 8*u(v(trim3,vss)-0.5*v(vdd,vss))
+                        + 16*u(v(trim4,vss)-0.5*v(vdd,vss))}
Bk       k         vss  V={u(v(k0,vss)-0.5*v(vdd,vss)) + 2*u(v(k1,vss)-0.5*v(vdd,vss))
+                        + 4*u(v(k2,vss)-0.5*v(vdd,vss)) + 8*u(v(k3,vss)-0.5*v(vdd,vss))}
Benable  enable    vss  V={u(v(rep_en,vss)-0.5*v(vdd,vss))}

*------------------------------------------------------------------------------
* Reference in nA, as a voltage
*------------------------------------------------------------------------------
Bnominal nominal   vss  V={unit*1e9*(45+v(code,vss))*(1+slope*(temper-27))*u(v(vdd,vss)-1.2)}
Rsettle  nominal   ref  50k
Csettle  ref       vss  0.4n

*------------------------------------------------------------------------------
* Sources and sink
*------------------------------------------------------------------------------
Bout0    vdd       out0 I={1e-9*v(ref,vss)*1.000*(1+0.005*(v(out0,vss)-0.5))}
Bout1    vdd       out1 I={1e-9*v(ref,vss)*1.004*(1+0.005*(v(out1,vss)-0.5))}
Bout2    vdd       out2 I={1e-9*v(ref,vss)*0.996*(1+0.005*(v(out2,vss)-0.5))}
Bout3    vdd       out3 I={1e-9*v(ref,vss)*1.002*(1+0.005*(v(out3,vss)-0.5))}
Brep     vdd       rep  I={1e-9*v(ref,vss)*v(enable,vss)*(1+0.005*(v(rep,vss)-0.5))}
Bsink    ton       vss  I={0.5e-9*v(ref,vss)*v(k,vss)*(1-exp(-v(ton,vss)/knee))}
Cton     ton       vss  {capacitance}

.ends nanobias
