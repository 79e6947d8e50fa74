*------------------------------------------------------------------------------
* nanobias_startup.spice
* Current-starved start-up of both core loops
*------------------------------------------------------------------------------
* run is pulled up through copies of both loops' PMOS gates and cascode in series and
* pulled down by a copy of the PTAT current. It rises only when the CTAT
* current exceeds 0.125 of the PTAT current, a ratio that no corner moves. While
* kicked, each loop's current is bounded by its own resistor, so the
* comparison holds during the kick too. The capacitor to vss keeps run low
* while vdd ramps.
* The kick inverter's pull-down XMI2 is a copy of the PTAT current, so it
* carries nothing while the loops are off. Through a supply outage run keeps
* its charge (0.42 V after a 1 ms fall to 0 V with ss at 0 C), and XMI1 then
* drives kick high once vdd is about 0.6 V above run. Once the loops
* conduct, XMI2 pulls kick down as run rises to vdd.

.subckt nanobias_startup vdd vss vpp vpc vcp vn1 vctat vcn vnrc vnr vps kick

XCR   run   vss   sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                             ; 32 fF, keeps run low against the inverter gates as vdd ramps

* sense, starved pull-up, in units of w=2 l=16 (w=1 l=16 has a negative Pclm at ss)
XMU1A upc   vpp   up    vdd sky130_fd_pr__pfet_01v8 w=2    l=16  ad=0.58   as=0.58   pd=4.58 ps=4.58 ; two units on the PTAT gate
XMU1B upc   vpp   up    vdd sky130_fd_pr__pfet_01v8 w=2    l=16  ad=0.58   as=0.58   pd=4.58 ps=4.58
XMU2A up    vpc   vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=16  ad=0.58   as=0.58   pd=4.58 ps=4.58 ; two units on the CTAT gate
XMU2B up    vpc   vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=16  ad=0.58   as=0.58   pd=4.58 ps=4.58
XMU3  run   vcp   upc   vdd sky130_fd_pr__pfet_01v8 w=2    l=2   ad=0.58   as=0.58   pd=4.58 ps=4.58 ; cascode as in the loops, so a cascode line at vdd reads as no current

* sense, PTAT pull-down
XMX1A pd    vpp   x1    vdd sky130_fd_pr__pfet_01v8 w=2    l=16  ad=0.58   as=0.58   pd=4.58 ps=4.58 ; stack of four units, a quarter unit, sets the 0.125 ratio
XMX1B x1    vpp   x2    vdd sky130_fd_pr__pfet_01v8 w=2    l=16  ad=0.58   as=0.58   pd=4.58 ps=4.58
XMX1C x2    vpp   x3    vdd sky130_fd_pr__pfet_01v8 w=2    l=16  ad=0.58   as=0.58   pd=4.58 ps=4.58
XMX1D x3    vpp   vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=16  ad=0.58   as=0.58   pd=4.58 ps=4.58
XMX2  pd    pd    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX3  run   pd    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1:1

* injectors
XMK1  vn1   inj   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 1 uA, far above the loop current
XMK2  vctat inj   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK3  vcn   inj   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; the cascode bias has a zero state of its own
XMK4  vnrc  inj   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; so has the mirror's NMOS cascode line
XMK6  vnr   inj   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink gate line, tens of pF on a 10 nA diode

* kick inverter, pull-down starved by the PTAT copy
XMI1  kick  run   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small gate, little of the ramp coupled into run
XMI2  kick  pd    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1:1 with XMX2, off while the PTAT loop is off

* injector gate, driven to vdd so that supply ripple cannot open the injectors
XMI3  inj   kick  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4  inj   kick  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=2   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* injector on the DAC gate
XMK5  vps   kick  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 5 pF that the 5 nA sum would slew in 700 us

* wire loads (estimate)
Cw_run   run   vss 3f
Cw_up    up    vss 1f
Cw_upc   upc   vss 1f
Cw_pd    pd    vss 1f
Cw_kick  kick  vss 2f
Cw_inj   inj   vss 2f
Cw_x     x1    vss 1f

.ends nanobias_startup
