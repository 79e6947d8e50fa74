..  ---------------------------------------------------------------------------
..  design_notes.rst
..  Design failures met in nanobias and their fixes
..  ---------------------------------------------------------------------------

============================
nanobias design notes
============================

Each note gives a failure seen in simulation, its cause and the fix now in
the netlists. The runs named are transients of the core and start-up with
the mirror replaced by a 0.5 V source on itrim, at tt 27 C, ss 0 C 1.5 V,
ff 70 C 1.9 V, and tt at 0 C and 70 C, unless a note says otherwise.

1. No model above L = 20 um
===========================

A pfet_01v8 of l = 40 stopped ngspice with "could not find a valid
modelname". The kit's MOS models have no bin above L = 20 um. Longer
devices are series stacks of separate instances (XMB4A and XMB4B in the
core).

2. CTAT loop left in its zero state at 70 C
===========================================

With the start-up sensing only the PTAT gate vpp, the kick ended as soon
as the PTAT loop ran. The CTAT loop, kicked for the same short time, fell
back towards zero current, and at 70 C it recovered only through leakage,
about 300 us later. Each loop has a zero-current state, so the start-up
now senses both PMOS gates (vpp and vpc) in series.

3. A kick on vpc starves M4
===========================

An NMOS injector pulling vpc down held M4's drain near vss. M4 then could
not conduct, va stayed low and the kick never ended (ss, 0 C). vpc is left
to M4, whose current is bounded by RC and slews the 0.8 pF decap in tens
of microseconds.

4. Sensing kicked nodes releases the kick too early
===================================================

Sense devices copying vn1 and va conduct as soon as the injectors lift
those nodes, so the kick ended during the 10 us supply ramp, before the
decapped PMOS gates had moved. Both loops then decayed to zero at tt and
ss. The start-up now compares currents taken from the PMOS gates. While
kicked, each loop's current is bounded by its own resistor, so the
comparison (CTAT current above 0.125 of PTAT current) is valid during the
kick as well as after it.

5. Copy ratios set by unequal widths
====================================

A w = 0.42 um, l = 20 um pfet copy of the w = 4 um, l = 16 um mirror
device carried 15 nA where 2 nA was intended, and the kick never ended.
Narrow-width effects change the threshold. Every ratio in the start-up is
now made of identical w = 2 um, l = 16 um units in parallel or in series.

6. Decap on vctat stopped the CTAT loop
=======================================

A 0.5 pF compensation capacitor on vctat, to vss and then to vdd, left
the CTAT loop in its zero state at every corner, because the short kick
of that start-up could not charge it. It was removed at first and came
back as note 13 describes, once the kick held until both loops ran.

7. Trapezoidal ringing on the DAC switch nodes
==============================================

The current into the itrim stand-in alternated between -2 and 22 nA
from one time step to the next, with the right mean. This is
trapezoidal-rule ringing on the small switch nodes. Every bench sets
``.option method=gear``.

8. DAC gate settles too slowly
==============================

With 136 DAC and diode units of 32 um2, about 10 pF of gate sat on vps
and settled after 1.1 ms at tt. The units are now 16 um2 (2 x 8 um) and
the diode has 28 units fed by half-size sum copies. The unit's mismatch
sigma rises to 2.7 %, which is 0.15 of a step at the 15 to 16 carry.
Without a kick of its own, vps still came down from above only after
0.4 ms to 1.1 ms, so the start-up pulls it down while it kicks.

9. The mirror's cascode line had a zero state
=============================================

The first mirror fed its NMOS cascode line vnrc from a copy of its own
PMOS gate vp. With vnrc at vss the NMOS copies carried nothing, vp stayed
at vdd and vnrc stayed at vss. itrim rose to vdd and every output read a
few picoamps at tt. vnrc is now fed from an NMOS copy of the itrim diode
through a PMOS diode, so it exists whenever the core delivers itrim.

10. Decapped PMOS gates slewed on resistor-limited currents
===========================================================

While kicked, M2's current was bounded by RP and M4's by RC, about 20 nA.
vpp and vpc, with about 1.5 pF each, took 200 us to come down at tt. The
start-up now drives kick, which shorts RP and RC through small NMOS
switches, so both gates come down within microseconds. The switches see
less than 0.3 V and are off after the kick.

11. run rose with the supply
============================

The injectors' gates on run coupled it towards vdd during the 10 us ramp.
run settled near 0.8 V, the kick inverter read it as high and the kick
never became strong. The injectors now take their gate from a second
inverter, so run carries only two inverter gates and its 32 fF capacitor.

12. Supply ripple through the start-up
======================================

With a 0.2 pF capacitor on run, the 100 mV, 1 MHz ripple shifted every
output by 2.5 % to 2.8 % at tt (ripple bench), and by 0.8 % with 32 fF
and the injector gates of note 11. The run node lags the ripple by
microseconds with the larger capacitor, so its sense and inverter devices
see the ripple in full. The exact path was not isolated.

13. CTAT loop gain peaked near unity
====================================

The loop bench gave the CTAT loop a gain peak of 0.76 at 126 kHz at tt,
and above unity at ss and ff, from the resonance of the local M3 and M4
loop. A 0.13 pF capacitor from vctat to vss sets its dominant pole. The
CTAT margin is then 10.5 dB at ff, 70 C, and the PTAT margin 9.3 dB. A
0.3 pF capacitor gave 12 to 16 dB but settled the outputs 80 us later.

14. Sink gate line settles in milliseconds
==========================================

Fifteen sink units of 488 um2 put about 60 pF on vnr, which the 10 nA
reference diode charges. At 1.5 ms after power-up the k = 15 sink read
130 nA instead of 150 nA, and after 4 ms it read 149.9 nA. The start-up
now also kicks vnr, and the ontime bench starts its ramps 4 ms after
power-up. The same capacitance sets how long vnr takes to recover after
a change of k, which the second review's case S3 asks to measure.

15. Cascode line at vdd read as a running loop
==============================================

The startup bench's run from rails (vcp at vdd, vpp, vpc and vn1 at vss)
left the core off at tt. The sense copies saw vpp and vpc at vss and
released the kick, although the loops' PMOS cascodes were off. The sense
chain now has a cascode on vcp like the loops, so it conducts only when
the loops can.

16. Negative Pclm at the slow corner
====================================

At ss the kit's pfet_01v8 bins for w = 0.42 um, l = 20 um and for w = 1 um,
l = 16 um have a negative Pclm. libngspice, which the trim, drift and
ontime benches drive, stopped with "Fatal: Pclm is not positive", while
the plain decks at ss ran to the end with the same devices. Every such
device is now w = 0.5 um or w = 2 um, and the project's own ngspice runs
no longer set ng_nomodcheck, so they check the model too.
A scan of every MOS size in ip/ at tt, ss and ff, each in its own ngspice
run with the check on, found no other failing bin.

17. DAC steps grew with the group's cascode width
=================================================

Each bit group had one cascode of 0.5 um a unit, and bit 0 one of
0.42 um. The unit current fell from 1.69 % of mid code in bit 0 to
1.655 % in bit 4, through the narrow-width shift of the cascodes' VSG,
so the steps that switch bit 0 on reached 1.704 % at ss, 0 C against the
1.7 % limit. Every unit now has its own w = 0.5 um cascode, and the
largest step at ss is 1.673 % (dac bench, ss_cold).
