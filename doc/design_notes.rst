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
now made of identical w = 1 um, l = 16 um units in parallel or in series.

6. Decap on vctat stopped the CTAT loop
=======================================

A 0.5 pF compensation capacitor on vctat, to vss and then to vdd, left
the CTAT loop in its zero state at every corner, because the short kick
could not charge it. It was removed. The loop's stability is judged by
the loop bench.

7. Trapezoidal ringing on the DAC switch nodes
==============================================

The current into the itrim stand-in alternated between -2 and 22 nA
from one time step to the next, with the right mean. This is
trapezoidal-rule ringing on the small switch nodes. Every bench sets
``.option method=gear``.

8. DAC gate settles too slowly
==============================

With 136 DAC and diode units of 32 um2, about 10 pF of gate sat on vps
and settled after 1.1 ms at tt. The units are now 16 um2 (2 x 8 um), the
diode has 28 units fed by half-size sum copies, and the start-up no
longer needs a separate kick for vps, because the sum copies pull it down
while vn1 is kicked. The unit's mismatch sigma rises to 2.7 %, which is
0.15 of a step at the 15 to 16 carry.
