*------------------------------------------------------------------------------
* nanobias.spice
* Trimmed nanoamp bias macro, top level
*------------------------------------------------------------------------------

.subckt nanobias vdd vss out0 out1 out2 out3 rep rep_en trim0 trim1 trim2 trim3 trim4 k0 k1 k2 k3 ton

Xstartup vdd vss vpp vpc vcp vn1 vctat vcn vnrc vnr vps kick nanobias_startup
Xcore    vdd vss trim0 trim1 trim2 trim3 trim4 itrim vpp vpc vcp vn1 vctat vcn vps kick nanobias_core
Xmirror  vdd vss itrim rep_en out0 out1 out2 out3 rep vnr vnrc nanobias_mirror
Xontime  vdd vss vnr vnrc k0 k1 k2 k3 ton nanobias_ontime

* wire loads between blocks (estimate)
Cw_itrim itrim vss 10f
Cw_vnr   vnr   vss 10f
Cw_vnrc  vnrc  vss 10f
Cw_vpp   vpp   vss 5f
Cw_vpc   vpc   vss 5f
Cw_vcp   vcp   vss 5f
Cw_vn1   vn1   vss 5f
Cw_vctat vctat vss 5f
Cw_vcn   vcn   vss 5f
Cw_vps   vps   vss 5f
Cw_kick  kick  vss 5f

.ends nanobias
