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

18. Trapezoidal ringing in the command benches
==============================================

The command benches' fixture had no integration method of its own, so it
ran the trapezoidal rule. Once the trim, drift and ontime benches began to
change pins and output voltages inside one powered run, the output current
alternated between -7.9 nA and 48 nA from one time step to the next after
each change, and the mean over 100 us read 0.4 % off. The fixture now sets
``.option method=gear`` like every plain deck.

19. Replica settling after a code step
======================================

In a powered run at tt the replica settles with a time constant near 65 us
after a code step. From code 24 to code 8 it was 0.41 % high after 300 us and
0.006 % after 600 us, and after rep_en falls the outputs were 0.10 % low
after 300 us and 0.001 % after 600 us. Every reading of the command benches
now waits 0.6 ms after a change.

20. libngspice cuts long commands
=================================

An alter of a 120-point PWL through libngspice kept only 104 of its 240
values, because the library cuts a command at about 1000 characters. The
on-time bench's release program is split over two PWL sources in series,
and the meter refuses any longer command instead of sending it.

21. A switch altered without a breakpoint delays the ramp
=========================================================

Releasing the on-time capacitor by altering a switch's control source in a
halted transient gave no breakpoint, so the integrator's history slowed the
first microsecond of the ramp. At k = 15 with 1 us steps the on-time read
3 % long on the stand-in. The k pins and the release are now programmed as
PWL sources before the run, whose corners are breakpoints, and the same
on-time reads within 0.003 %.

22. Gate contacts too close to P diffusion
==========================================

The first gate heads of the layout put the poly contact 0.19 um from the
diffusion, which is legal for NMOS. Magic flagged 1004 PMOS gates (licon.9
with psdm.5a, 0.235 um needed). Every gate contact now sits 0.235 um clear
of its diffusion.

23. Tap contact outside li
==========================

KLayout's ct.4 flagged the tap strip's mcon outside its li, because the
licons were centred on the strip. The strip is now built from 0.5 um tap
units with the contact at the left end.

24. DAC dummies counted as devices
==================================

The DAC's dummy units kept vps and vcp on their gates, so netgen counted two
extra PMOS devices at vdd. Every terminal of a dummy is now on a rail, and
LVS drops them.

25. A missing resistor contact passed LVS
=========================================

Magic reads a res_xhigh_po head (poly under URPM, outside POLYRES) as a poly
contact whether or not a licon is drawn, so a strip drawn without its licon
still extracted as connected. The planted layout fault therefore leaves out
the li-to-met1 contact at the r2 end of the first RP strip, and LVS reports
the r2 net of the schematic unmatched.

26. PTAT sum copy off centre
============================

Drawn as the stack XMSPA and XMSPB in the pattern "dabd", neither device of
the PTAT sum copy was centred in its row. Each is now split into two halves
placed "dabbad", which LVS merges as parallel devices.

27. Kick coupled into r2 stopped the transient
==============================================

In the dac bench with the extracted core, 6.3 fF between adjacent kick and
r2 tracks stopped ngspice at 106 ns ("timestep too small" at the kick node).
r2 and va now keep an empty track on each side. 3.4 fF remain inside XMKP's
own terminals, and the bench runs.

28. A regular-VT CTAT current is nearly flat
============================================

With the resistor's coefficient restored, VGS3 / RC of a regular nfet_01v8
near 0.4 V falls only 3.3 % from 27 C to 70 C at tt, because the
resistor's -2.47e-3 per K cancels most of VGS3's -1.2 mV per K. The flat
share fell from 36 % to about 10 % PTAT. The PTAT sum copy became a stack
of two devices at 0.077 of M1, and the CTAT copy one of M3's two units.

29. Resistor corners tilt the whole sum
=======================================

tc1 is -2.32e-3 per K at low and -2.62e-3 per K at high resistors, which
moves both currents alike by about 0.7 % at 70 C whatever the share, and
slow transistors add about 0.4 %. The flat shares are 9.2 % at tt, 5.5 % at
ss with high and 12.9 % at ff with low resistors (core testbench
benches/blocks/core_tb.sp with the restored resistor). A share of 9.7 %
holds all three within 1 %. At 10.0 % the drift bench read -1.016 % at
ss_cold, 0 C.

30. CTAT loop gain peak at ff_hot
=================================

Doubling the CTAT current with a regular-VT M3 raised the gain peak of the
local M3 and M4 loop near 100 kHz, and the margin fell to 6.9 dB at ff_hot
with 0.13 pF on vctat. 0.2 pF gives 9.5 dB, and the start-up still settles
in 376 us at ss_cold.

31. Transistor corners at sf and fs
===================================

The aim was to keep the untrimmed sum within about 4 % over the kit's
transistor corners. To cancel the resistor, the CTAT voltage must fall
about 11 % from 27 C to 70 C, while a VGS falls only about 52 mV over that
range and sf and fs shift the nfet threshold by 27 mV, so a VGS/R loop on
this kit moves the sum by at least about 6 % there. Three attempts were
recorded with the core testbench at 27 C and nominal resistors: the lvt M3
of the first circuit (w = 16, l = 4, 36 % PTAT) moved the sum by 6.2 % at
ss and ff and 8.7 % at sf and fs; two stacked lvt VGS (34 % PTAT) gave the
same, because both devices shift together; a regular-VT M3 over 40 sizes
gave 3.5 % to 5.1 % and 6.5 % to 8.3 %. The circuit as built gives 3.2 %
and 6.4 %. The trim window still holds at every crossed corner (note 32).

32. Crossed corners
===================

The trim, startup and dac benches were run once, outside CI, on the drawn
core at six corners that cross the locked ones: ss with low resistors
(1.5 V, 0 C), ff with high resistors (1.9 V, 70 C), ff with low resistors
at 1.5 V and 70 C, ss with high resistors at 70 C, sf at 1.5 V and 0 C, and
fs at 1.9 V and 70 C (``signoff sim`` with a configuration that adds those
corners, 10:05 to 11:00 on the day of the extracted core). Every trim
landed between codes 5 and 28 with outputs within 0.81 % of 20 nA, and
every DAC step stayed at or below 1.692 % (ss with high resistors at 70 C)
with both ranges above 25.3 %. The start-up at the untrimmed code 16 missed
500 us at two corners: with ff and high resistors the outputs, at 14.5 nA,
settled in 539 us and the sink in 669 us after the 1 ms ramp, and with ss
at 70 C the slowest output took 531 us. The sink's boost is timed from
power-up, so after a 1 ms ramp it ends before the core runs at full
current. Both cases are listed in signoff/pending.

The ontime bench was run once at the same six corners after the change of
note 47 (``signoff sim`` with the same configuration, one corner a run).
The settled on-times met 3 % at all six, the worst 2.026 % with ss and low
resistors. The on-times right after a change of k, which ontime_k_step
judges, read 3.814 % at sf, 0 C and 1.5 V and 3.252 % with ss and low
resistors, and came within 0.2 % of the limit with ss at 70 C (-2.963 %)
and fs at 70 C (-2.867 %). The rest level of the off strings is the cause
(note 45). Both misses are listed.

33. False res_xhigh_po state in the core testbench
==================================================

With the restored resistor and ngspice's default time step, the core
testbench ended at ss, 27 C with va at 2049 V and 10 uA on itrim, and at
fs, 27 C it crawled at sub-microsecond steps for ten minutes. The same
netlist with a 2 us step limit settles to va = 0.414 V. The testbench now
caps the step, and it and the dac, iq, line and ripple decks fail when va
lies outside 0.1 V to 1 V.

34. Short strings carry less
============================

Legs of the on-time sink made of two strings of four cells and three
strings of three carried 2.7 % and 4.1 % less than eight strings of eight
would, because the kit's model does not treat a series stack at 0.14 V as
one long device. The k2 and k3 cells are widened to w = 4.10 and 4.15,
which leaves every leg within 0.35 % of k times the unit at tt, ss and ff.

35. Boost timer fired in the overshoot
======================================

After the kick the core and mirror run 2 to 7 times their nominal current
for about 150 us, so a boost timer charged from a copy of vp fired after
90 us. The timer is now discharged by a 1 nA copy of the sink reference and
fires at 0.75 ms at tt and 1.0 ms at ss_cold.

36. Boost end disturbed the outputs
===================================

Opening the boost's PMOS copy at its source collapsed about 85 um2 of
channel onto vp, and the outputs jumped 7 % at tt. The boost devices are
now switched at their gates, on separate gate nodes that pass vp, vnr and
vnrc while boosting and go to the rails after.

37. Boost end stepped vnr
=========================

Three paths pulled charge out of vnr and vnrc when the boost ended: the
timer stack's gate on vnr, two separate drain switches that let the cell
sink 80 nA before its source stopped, and the cascode fingers' gate charge,
which dipped vnrc by 8.6 mV. The timer now hangs on the switched gate node,
one shared switch joins source and cell to vnr, and the cascodes use a
switched copy of vnrc. The step left on vnr is about -0.5 %.

38. Net name clash in the mirror
================================

A new boost net named bp silently joined the mirror's cascode-bias diode
node of the same name. It is renamed bsb.

39. A change of k moves vnr
===========================

With source-switched legs the off strings floated to 0.3 V, and a change
of k from 1 to 15 pulled vnr down by 80 mV, so the first circuit never
finished its k = 15 ramp in the ontime bench. Resting the off strings at
vss pushed vnr up by 23 mV instead. Resting them at a generated level near
36 mV, where a resting string holds about the charge of a running one,
leaves about 1 mV on vnr when legs switch on and up to 6 mV when they
switch off.

40. Floating strings lose their charge at power-up
==================================================

Off strings floating at both ends keep their charge between changes of k,
but start with none at power-up. The first change of k then collapsed vnr
and read an on-time of +4750 %, so this was dropped.

41. The top switch opened first and the strings filled from vss
===============================================================

On a shared k edge the top switch, whose source sits near 0.15 V, turned
off at a higher gate voltage than the bottom switch. The strings went on
conducting into their collapsed drain and filled from vss to about twice
their running charge, vrest fell from 37 mV to 3 mV and vnr by 9 mV, and
both recovered over tens of microseconds. A delayed copy of each k bit now
orders the switches, so the bottom switch opens before the top one and
closes after it.

42. Channel charge of the top switch
====================================

At L = 2 each top switch finger left about 4 fC in its string as it opened,
and vrest dipped by 30 mV at every change of k. The top switches and the
reference's copy XMRS are now at minimum length, which narrowed the on-time
error after a change of k from -2.58 % to +2.35 % down to -1.98 % to +1.54 %
at tt in benches/blocks/kstep_tb.sp.

43. A stiff rest level is worse than the weak generator
=======================================================

With an ideal source for vrest the on-times moved about 1 % per mV of vrest,
and a change of k pushed vnr up by 5 mV to 8 mV, because a string gives
electrons to a stiff node faster than it spreads them along its 120 um
channel. The weak generator is kept on purpose, and off strings rest from a
tap at half their length.

44. Floating off strings drift
==============================

With no rest path at all, leakage moved the charge held in the off strings
and the first on-time after a change read 34 % short. The rest path stays.

45. The rest level that ss_cold and ff_hot want differs
=======================================================

ss_cold wants a lower vrest and ff_hot a higher one, and only a lower
generator branch between 2 x 17.05 um and 2 x 17.18 um passes both, so the
on-times right after a change of k meet 3 % with under 0.1 % to spare at
ss_cold (ontime bench, 2.92 %). The row ontime_k_step judges them at the
three corners, and a mismatch sample outside CI read -3.64 %. A rest level
that tracks the charge-equivalent level over process, temperature and
supply, or isolated strings with a keeper of a time constant well over
100 us, would remove the dependence. The settled on-times, which the row
ontime judges, are started 400 us after the change.

46. A narrow carry rejected a good part
=======================================

Mismatch sample 19 at tt read a carry step of 0.99 % from code 15 to 16,
and the trim took that smallest step read as the local step for its best
code 18, which sits between steps of 1.53 % and 1.62 %. The part was
rejected at +0.75 % against a limit of 0.64 %. The trim now reads both
neighbours of its best code and takes the smaller step beside it as the
local step, which still rejects a 1.15 % residual beside a wide carry.

47. Power-ups took most of the sign-off time
============================================

The whole sign-off took 187 CPU minutes against a budget of 150. The run
statistics of libngspice (rusage) for one ontime run at tt showed about
6000 Newton iterations, some 17 s of CPU, in the first 20 us of every
power-up, with 111 of 402 time points rejected while the supply turns the
circuit on. Ramps of 1 us to 100 us did not help. With the 1 us step limit
each further millisecond cost about 8 s to 11 s. The trim, drift and core
benches, and the trim inside the ontime bench, now start from the operating
point at full supply (about 400 iterations) and take 2.5 us steps. Their
figures came out the same to the last printed digit at tt, ss_cold and
ff_hot, and the worst of the 20 mismatch samples after trim moved from
1.876 % to 1.875 %. A start that fails, or leaves an output outside 1 nA to
100 nA, falls back to the power-up. The startup bench still judges the ramp.
The whole sign-off then took 111 CPU minutes (.ci/run at commit 874aeb8).

48. The on-time run keeps its power-up and its 1 us step
========================================================

With a 2.5 us step limit the first on-time at ff_hot read 0.6 % longer and
the others moved by up to 0.2 %, so the on-time run keeps 1 us. Started
from the operating point, with the first ramp 0.2 ms in, the on-times moved
by at most 0.04 %, but the run took 155 s of CPU against 129 s, because from
the fourth millisecond on each time point needed 3.0 to 3.5 Newton
iterations instead of 2.4. The on-time run therefore still powers up and
waits 1.5 ms.

49. The drawn core drifted 1.05 % at ff_hot
===========================================

With the PTAT sum copy at l = 13 (a stack of two) the drawn core's
untrimmed mid-code current fell 1.051 % from 27 C to 70 C at ff_hot, against
the 1.0 % of the temperature budget, while ss_cold at 0 C read -0.677 %.
The share of note 29 was balanced on the core testbench's schematic, and
the drawn core read through the replica needs a little more. The copy was
shortened in the schematic and the layout script together, and the core
bench was run at tt, ss_cold and ff_hot for each length (``signoff sim
signoff/nanobias_core.toml core``). At l = 12.5 ff_hot read -0.940 % at
70 C and ss_cold -0.717 % at 0 C, at l = 12.1 -0.847 % and -0.751 %, and at
l = 11.8 -0.773 % and -0.778 %, where the two ends balance. The copy is now
at l = 11.8, a PTAT share of 10.3 % at tt by the model bench, and tt reads
-0.443 % at 0 C and -0.183 % at 70 C.

50. The first noise model left out the loop's pole
===================================================

The model's first noise form, flicker / f plus a white floor, read
0.066 % rms at ss_cold where the noise deck read 0.109 %. The spectrum of
out0 falls as 1 / f to about 40 Hz, stays near 0.4 pA/rtHz from the
resistors, and rolls off above about 1.5 kHz, so a fit without the roll-off
put the floor far too low. The model now divides both terms by one pole,
fitted on a log scale, and its integral from 1 Hz to 10 kHz lies within
0.5 % of the integral of the .noise points at tt.

51. A threshold altered in a halted transient had no effect
===========================================================

The model bench moves each matched group by its devices' own threshold
sigma with alter on the BSIM4 instance parameter delvto. Altered in a
halted transient, the value read back changed but no current moved,
because ngspice applies delvto when it sets the device up for a run. The
bench now applies the alter after the reset and before the transient
starts from the operating point, which moved out0 by 1.53 % for 2 mV on
its seven stack devices at tt.

52. Reset at time 0 in Icarus
=============================

A testbench that gave rst_n its low value in its declaration produced no
falling edge, so k stayed unknown until the first clock edge even though
the reset is asynchronous. Both testbenches now drive rst_n low with a
nonblocking assignment at time 0, so the register's process already waits
for the edge. A synchronous reset fails the reset test with 72 unknown
outputs, because the converter's clock may not run while reset is held.

53. Icarus runs once in a process
=================================

A second transient with d_cosim in the same libngspice session printed only
"This VVP simulation has already run and can not be reused" and
"mismatched XSPICE/co-simulator output counts: 4/0", and k stayed at 0 with
no error. The cosim bench therefore trims in a separate bench on the plain
fixture, runs the register's transient once, and fails when its log holds
either message. XSPICE messages arrive on stdout, which the meter's error
scan does not read, so the bench checks its own log.

54. The co-simulation wrapper needs a timescale
===============================================

Icarus under d_cosim advances in ticks of the time unit. Without a
timescale the unit is 1 s, and in a trial deck the register never reset.
The wrapper sets 1 ns / 1 ps and is compiled ahead of the register, which
takes the same unit.

55. An analog clock cut every step
==================================

A 1 MHz PULSE clock through an ADC bridge took 59,753 time points against
2,208 for a digital d_pwm clock, because every analog edge is a breakpoint.
The cosim fixture's clock is digital.

56. The sink put 13 fF to 17 fF on ton
======================================

The ontime bench read 14.8 fF, 17.1 fF and 13.0 fF of the sink's own
capacitance on ton at tt, ss_cold and ff_hot, against the 10 fF of design
review R10. In benches/blocks/tonload_tb.sp about 7 fF came from the
strings, whose drain charge followed ton through cascode sources that moved
by 1 % of ton. The fifteen cascode drains and the 3 fF wire estimate made
the rest, and longer cascodes at the same width over length read 18.5 fF.
Three attempts were made. An lvt stack on vnrc above each leg's cascodes
read 6.72 fF, 7.51 fF and 6.43 fF, but raised the on-times right after a
change of k at ss_cold to 2.695 % and the settled on-time at ff_hot to
1.536 %. One common stack of eight lvt fingers under all the cascodes read
6.70 fF, 7.48 fF and 6.39 fF, with 2.645 % after a change of k at ss_cold,
because the cascode sources now sit 4 mV to 6 mV below xr and a change of k
dipped vnr by about 0.4 mV more. The common stack with the rest
generator's lower branch shortened from 2 x 17.125 um to 2 x 16.9 um is
kept: 6.70 fF, 7.48 fF and 6.38 fF, settled on-times of +0.08 % to +1.07 %
and on-times after a change of k of -1.77 % to +2.34 % over the three
corners (ontime bench on the committed core, before the whole sign-off).
Note 45's branch window and its 2.92 % describe the previous sink.

57. On-times after a change of k with the common stack
======================================================

The ontime bench was run once outside CI on the sink of note 56 at the six
crossed corners and on mismatch samples 1 to 3 at tt (``signoff sim``, one
corner a run, 18:05 to 18:22 on the day of the model). The settled
on-times held everywhere (worst -1.384 % with fs at 70 C). The on-times
right after a change of k moved with the shorter rest branch: sf at 0 C
now reads 2.676 % and ss with low resistors 2.613 %, both within 3 %, but
the hot crossings fell to -3.698 % with ss at 70 C, -3.677 % with fs at
70 C and -3.086 % with ff and high resistors, and mismatch sample 3 read
+4.078 % from k = 4 to k = 11 (-3.64 % with the previous sink). The off
strings' rest level follows neither temperature nor the strings' own
mismatch, and the tuned branch length of notes 45 and 56 only moves the
window. Attempts on the rest level are recorded in notes 40, 43, 44, 45
and 56.

58. The rest level is read off a running copy of a leg string
=============================================================

An off string holds the gate charge of a running one only at one uniform
channel potential. Found with a string whose nodes were held at a swept
level while its gate was held at vnr (block runs at six corners), that level
is 31.7 mV at 0 C, 34.7 mV at 27 C and 39.3 mV at 70 C for a string of eight
cells, the same at every process corner, so it is a fixed share of VT (about
1.34 VT). The generator of note 45 gave about 36 mV with much less slope and,
from two small devices, about 1 mV of its own mismatch. A leg that rests at
the wrong level moves about 2.5 fC of gate charge per mV and per unit, and
vnr carries only about 16 pF, because its strings run in weak inversion.
The off strings now rest at nodes of a running copy of a leg string, which
follows temperature, corner and supply with the legs. The copy costs 10 nA
from vdd, less the generator's 1 nA. In benches/blocks/kstep_tb.sp the
on-times right after a change of k lie -1.00 % to +0.53 % from the settled
ones at tt, -0.96 % to +1.11 % at ss_cold and -1.07 % to +0.35 % at ff_hot,
against -1.84 % to +0.53 %, -1.61 % to +1.49 % and -1.88 % to -0.12 % with
the generator.

59. Attempts on the copied rest level
=====================================

Three forms were run in a block bench like that of note 58 at tt, ss_cold,
ff_hot and the four crossed corners, and on eight mismatch seeds at tt,
each read as the on-time right after a change of k against the settled one.

* One tap, 76.2 um above the copy's source, for every leg: -2.27 % to
  +1.24 %. The legs of long strings gave charge back when they closed
  (9 fC for k1 at tt) while the eight-unit leg took charge, because strings
  of four and three cells need a level about 1.2 mV and 2.5 mV higher than
  strings of eight for the same balance.
* Two taps, 76.2 um for k0 to k2 and one 0.9 um cell higher for k3:
  -1.61 % to +0.89 % over the seven corners and -1.38 % to +0.82 % on the
  seeds (generator: -2.90 % to +2.50 % and -2.27 % to +0.80 %). The taps
  sit about 1.5 mV above the level of equal charge, which offsets part of
  the drain charge that an opening long string gives up in its first
  microseconds. Moving either tap moved only the upper end, and the lower
  end stayed near -1.1 % at tt. The ontime bench on the 20 samples read
  -3.069 % at sample 3, so ontime_k_step_mismatch missed.
* The long strings split in two by a series switch at their middle, each
  half resting at its own tap (40 um and 96 um above the copy's source):
  -1.27 % to +1.11 % over five corners and -1.20 % to +1.01 % on the seeds.
  The ontime bench on the 20 samples read -2.597 % to +2.482 %. Kept.

What remains is mostly the drain charge of an opening long string, near
1 % of the on-time at k = 8 to 15, which no rest level removes at every
change.

60. Ripple deck fell into the resistor's false state
====================================================

With the copied rest level and signoff's start-up file, the ripple deck's
10 us step let the core run away to va = -0.95 V and r2 = -0.80 V about
150 us into the power-up, and the deck failed with the PTAT loop off. The
same deck without that start-up file stayed in the right state. The deck
now holds the step to 2 us, as the startup deck does.

61. The sink settles under ripple with the PMOS gate
====================================================

The sink's mean current under ripple first follows vnr, whose time
constant is near 100 us (98 us at tt, 99 us at ss_cold, 102 us at ff_hot,
from a 1 % current step into vnr), and then a slower drift of the mirror's
PMOS gate vp. At ss_cold the k = 15 sink reads +0.457 % 480 us to 520 us
into the ripple and +0.486 % at 760 us to 800 us. The ripple deck reads the
sink 520 us after the ripple starts, five of vnr's slowest time constants,
and fails when that window and the one 100 us earlier differ by 0.05 % or
more.

62. Stepped codes were most of the model bench's time
=====================================================

Read in one powered run, each trim code took 5 s to 95 s at tt, about
15 minutes of the model bench's 23, and code 31 read 0.1 % off the sum of
the single bits. Every code and every k is now read from its own start at
the operating point, about 8 s each, and the sums hold to 0.004 %.

63. A res_xhigh_po segment cannot be altered
============================================

ngspice turns the kit's resistor body into a B source, so alter on it
reports no such device. The model bench writes a copy of the kit's body
with a parameter that scales its own mismatch draw, points the RP and RC
segments of a copy of the netlist at it, and moves each chain by one sigma
with alterparam before the start. With the parameter at zero the readings
match the plain netlist exactly.

64. The trim rejects a few parts at a wide carry
================================================

With the DAC units' own mismatch in the model (3.2 % a unit), 11 of 2000
model parts at codes 15 and 16 were rejected with residuals of 0.7 % to
1.15 %, because the acceptance takes half the smaller neighbouring step
plus 0.15 %. All 11 would lie within 3 %. The trim yield is 99.45 %.

65. The on-time run's step is held fine only while a ramp runs
==============================================================

The on-time run spends about 12,000 time points at its 1 us step limit,
most of them in the 400 us waits after each change of k. A limit of 1.5 us
or 2 us throughout cut the time points by a quarter to a third but raised
the Newton iterations per point, so the run cost more. KLU took twice as
long. ngspice's device bypass saved 29 % but moved the settled on-times by
up to 0.17 %. The run now has a 10 us limit, and a sine on a node of its
own in the fixture, on only while the capacitor is let go and during the
sink's measurements at k = 15, holds the step near 1 us there. Counted with
libngspice's rusage at tt, the run took 6,503 time points and 27,227
Newton iterations against 12,145 and 36,528. The on-times right after a
change of k and the settled ones read within 0.016 % and 0.013 % of the
1 us run at tt, and within 0.030 % and 0.017 % at ff_hot, with the sink
measurements at k = 15 unchanged (signoff sim, one corner a run, outside
CI).

66. The first boost did not end early at the crossings
======================================================

Note 32 put the start-up misses at the crossed corners down to the sink's
boost ending before the core ran at full current. Rerun at ff with high
resistors after the 1 ms ramp, the boost ended at 1979 us, about 1.2 ms
after the core ran, and still the outputs took 534 us and the sink 660 us.
The cause was the slow settling of vp and vnr, not the timer, so timing the
boost from the release of the kick alone could not mend it.

67. Four attempts on the start-up at the crossings
==================================================

The first three fed two copies of the sink's k2 leg from four output stacks
(cells of 4.08 um, because at 4.06 um the boosted sink sat 0.5 % above its
settled value and stepped down when the boost ended), and while the boost
ran joined three more PMOS reference stacks and six NMOS feed units to vp,
so that vp carried four times the reference's current at the same density.

- Copies drawn as separate instances, a kick detector that held the timer
  at vdd while the start-up kicked, so that the boost ran from the kick's
  release, and a keeper held to a few nA by a bias of its own: about 110
  devices and 660 circuit equations more in every whole-macro run (the
  ontime bench at tt took 39,268 Newton iterations on 4,749 equations
  against 36,528 on 4,085). After a trim code step the weakly held timer
  node took ngspice 20 to 30 iterations a time point, the trim bench at
  ff_hot ran for more than 18 minutes where it had taken about 30 s, and
  the operating point at ff_hot, 70 C, code 16 and k = 0 failed and left
  the core off.
- Equal copies as one instance with m, and the keeper pulled straight to
  vss: the start-up read 361 us at tt, 319 us at ss_cold, 382 us at ff_hot,
  358 us with ss at 70 C and 484 us with ff and high resistors at 70 C, and
  the operating point converged in the 63 cases checked (signoff sim, one
  corner a run, with the sink of note 57).
- The same mirror with the sink of note 58: in CI's run of 1634007 the
  whole macro at tt fell into the resistor's false state of note 60
  (va = -0.93 V, r2 = -0.80 V) on the on-time bench's power-up, and the
  sink drew 1.24 uA at k = 15; the noise bench's operating point failed at
  tt, the co-simulation at ss_cold stopped on Icarus's time reversal, and
  the trim rejected mismatch sample 3 (-0.80 % at code 16 against an
  acceptance of 0.77 %).

The fourth, a smaller change, halved the decoupling on vp (XCP from 1.3 pF
to 0.65 pF) in the mirror of 2acdaea. With ff, high resistors and 70 C the
sink's start-up after the 1 ms ramp went from 662 us to 644 us and the
outputs' from 536 us to 522 us, while the outputs after the 10 us ramp went
from 503 us to 509 us, and the ripple deck at ss_cold read within 0.35 %.
The outputs there settle to 14.7 nA at the untrimmed code, and the slow
part lies with the core and vnr, not with vp's decoupling. It was not kept.

The mirror of 2acdaea stays, whose start-up holds at the locked corners.
With the sink of note 58 the crossed start-up in CI's run of 36facc2 reads
662 us with ff, high resistors and 70 C (the sink after the 1 ms ramp; the
outputs 503 us to 536 us, the sink 453 us to 662 us, four of the six
readings above 500 us) and 529 us with ss at 70 C (the sink after the 10 us
ramp). Both cases stand in signoff/pending.

68. On-times back to back moved the settled reading
===================================================

With the step paced fine only while a ramp runs (note 65), the 400 us
waits after each change of k cost about 700 time points at the 10 us
limit. Run back to back (2 us between the on-time after a change and the
settled one, and 2 us to the next change), the on-time run at tt took
23,998 Newton iterations against 25,245, 5 % fewer, but the settled
on-times moved by up to -1.02 % from the run with the waits, and the
after-change ones by up to -0.54 %. With 100 us waits the run took 24,342
iterations and the settled on-times moved by up to -0.18 %. vnr settles
with a time constant near 100 us (note 61), so the settled on-time needs
its wait, and the run keeps 400 us. A slower end of each release, which
closes the precharge path, cost more than the 2 ns edge: 28,107 iterations
at 200 ns and 33,830 at 1 us. Changing k at the instant the precharge path
closes after the settled on-time, instead of 2 us later, merged two groups
of short steps and took 23,971 iterations, 5 % fewer, but it moved the
on-times right after the change by up to +2.76 %, because the legs then
switch while ton is still near vss; the settled ones moved by 0.02 % at
most. It was dropped too (libngspice's rusage, tt, outside CI).

69. The crossed start-up was read without the resistor's coefficient
====================================================================

The startup deck is a plain deck and runs the kit's res_xhigh_po as
ngspice reads it, without its temperature coefficient, so at 70 C its
resistors stand about 12 % above their value with the coefficient, and the
crossed start-up row judges that deck. The same deck with the run-time copy
of nanobias/tempco.py included ahead of the kit's models (run by hand with
ngspice on the build of b8ed659's CI run, outside CI) read:

- ff, high resistors, 70 C: the outputs 435 us to 492 us, the sink 399 us
  and 408 us in the runs from a 10 us ramp and from the supply already up,
  and 698 us after the 1 ms ramp, against 503 us to 536 us and 662 us
  without the coefficient (the outputs end at 16.8 nA against 14.7 nA);
- ss at 70 C: the outputs 263 us to 437 us and the sink at most 455 us,
  within 500 us, against 529 us without it;
- ff_hot of the locked corners: at most 410 us, against 441 us without it.

With the coefficient the core settles in time at both crossings, so note
66's cause holds only for the deck without it. What misses is the sink
after the 1 ms ramp with ff and high resistors, which points back at the
boost. The row stays in signoff/pending with both readings, and it needs a
start-up bench that restores the coefficient, as the command benches do.


70. Parallel units of the extracted core merged for the benches
================================================================

Magic writes every finger of the drawn core as a device of its own, 403 MOS
in all, of which 128 are dummies with all four terminals on one rail and
214 are units in parallel with another of the same size (the DAC, its
cascodes, the sum diode and the loop devices). Each sky130 MOS also brings
three body nodes (rbodymod = 1). nanobias/netlist.py writes Magic's netlist
again with each group of parallel units as one line with m = N and
mult = N, and without the shorted dummies, 61 MOS lines in all. ngspice's m
multiplies the current, and the kit's FET cells use mult only in their
mismatch sigma, so the line carries the units' sum with the sigma of that
sum. signoff's LVS matches this netlist with the schematic.

The on-time run at tt (one process, libngspice's rusage, outside CI) took
24,928 Newton iterations and 66 s against 25,245 and 191 s with Magic's
netlist, and all 44 of its figures came out the same to 0.001 %. In 200
copies at tt with mismatch, 16 parallel units spread by 0.400 %, their
merged line by 0.430 % and one unit times 16 by 1.771 %.

A mismatch sample draws one number for each merged line instead of one for
each unit, and ngspice draws in netlist order, so every sample becomes a
new draw, the mirror's and the sink's too. With the merged netlist,
`signoff sim signoff/nanobias.toml ontime --corner tt` (outside CI)
found sample 18 rejected by the trim at the carry (codes 15 and 16 read
-1.00 % and +0.99 %, a step of 1.99 % against 1.68 % beside it, 0.01 %
beyond the acceptance) and the on-time of sample 19 right after the change
of k from 7 to 8 at -3.30 %, with its settled on-time at -2.17 % and its
trim residual at +0.70 %. Both rows held on Magic's netlist, whose draws
the earlier runs used, so the new draw shows how little margin they have.
nanobias.toml therefore keeps Magic's netlist, and only
nanobias_crossed.toml, which runs no mismatch sample and where the merge is
exact, simulates the merged one.

71. DAC units twice as wide, tried and dropped
==============================================

Note 64's rejections at the 15 to 16 carry come from the mismatch of the 31
switched units, and a set of 20 samples meets one about one time in ten.
Every unit of the DAC and of the sum diode was drawn at W = 4 um, L = 8 um
(32 um2, threshold sigma 1/sqrt(2) of the old) with the core's outline
unchanged, and the merged netlist of note 70 then trimmed all 20 samples at
tt (worst output after trim +2.01 %) and put sample 19's after-change
on-time at -2.99 %, 0.01 % inside the limit. The extra 4 pF on vps cost the
start-up, though. CI's run of 5a3d175 read 505 us at ss_cold on the startup
deck (the sink, the outputs 479 us) against 500 us, and the start-up bench
of note 72 read 551 us there against 462 us with the drawn units of W =
2 um (both outside CI). Doubling the vps injector XMK5 of the start-up cell
moved it by less than 1 us. In the same CI run the line deck's 1.9 V
power-up at ss_cold fell into the resistor's false state of note 60, which
that deck had not shown before. Run again by hand, r2 went from +0.073 V
to -0.86 V in one 22 ns step 33 us after the ramp, and va then rose to
85 V. The units went back to W = 2 um.

72. The start-up bench restores the resistor's coefficient
==========================================================

The start-up is now a command bench, nanobias/startup.py, on
benches/startup_fixture.sp (the circuit of the old startup deck) with the
run-time copy of nanobias/tempco.py ahead of the kit's models. It runs the
deck's three cases (10 us ramp, 1 ms ramp, supply up with the decapped
gates at their rails) and reads each output and the sink as the deck did:
within 2 % of its mean over the last 100 us, counted from the supply's
crossing of 1.5 V. In CI's run of 4e91b66 it read 462 us at ss_cold (the
sink after the supply came up with the gates at their rails; the deck had
read at most 441 us at every locked corner), 411 us at ff_hot and 396 us
at tt. At the crossings it read 454 us with ss at 70 C, within 500 us, and
559 us with ff, high resistors and 70 C, for the sink after the 1 ms ramp
with the outputs at 495 us. Note 69's 698 us came from the deck with the
copy included by hand, and the bench's reading stands in signoff/pending.
Its three runs at the locked corners took 1,599 s in that run, from the
first to the last file of their folders, against 306 s for the deck's in
CI's run of 5a3d175, which simulated the merged core of note 70 at about a
third of the cost. One power-up at tt took about 6.5 Newton iterations a
time point (libngspice's rusage, outside CI).

73. The CTAT loop fell back after the kick at 1.9 V
===================================================

With ss transistors and high resistors at 1.9 V and 0 C, the start-up bench
read 533 us after the 10 us ramp and 543 us with the supply up and the
gates at their rails. While kicked, va is held at vss, vctat sits at vdd
and vpc near vss. When the kick releases, M4 works in triode and va rises
with vpc until M3 sinks what MP3 delivers, which is 0.65 V at 1.9 V against
0.57 V at 1.7 V. M3 then empties the 0.2 pF on vctat within 2 us, M4 cuts
off, and va can only fall through RC, about 0.05 V by 75 us. Meanwhile vpc
drifts towards its zero-current level, so vctat recharges on about 1 nA, the
loop runs again only after 200 us, and the sum loses its CTAT share long
enough for out0 to dip to 13 nA at 250 us. The kick does not fire again,
because its sense discharges run on less than a nanoampere.

Runs of one power-up at 1.9 V and 0 C, with the core's extracted netlist
edited by hand (outside CI), showed that the lift of vctat is not the cause:

- an nfet follower as the vctat injector held vctat to 1.2 V during the
  kick, but MP3 took it to vdd as soon as the kick released (535 us);
- XMKC of l = 8, or stacks of 40 um and 80 um, left va high during the
  kick, and the release crashed the same way (539 us and worse);
- a kick-time clamp on vcp, and a kick-time diode clamp on vctat, changed
  nothing or kept the kick from releasing at all;
- releasing the CTAT loop 15 us to 60 us after the PTAT loop, with vcp back
  near its level, still crashed vctat;
- an ideal ramp of XMKC's gate at 10 mV/us landed the loop without a crash,
  but the release took 190 us.

A capacitor from vctat to va does it at the cause: when M3 pulls vctat down,
va follows, M3 backs off before M4 cuts off, and the loop lands at its
operating point within about 30 us at every supply. XCCT moved from vss to
va (0.2 pF) read 453 us, but the loop bench's operating point at ss_cold then
failed under signoff's compatibility mode with the resistor's false state
of note 60, although the DC circuit is the same. 0.2 pF added beside XCCT
read 453 us at 1.9 V but 483 us at ss_cold (462 us before), because vctat
then also falls more slowly from above at 1.5 V. The least vctat after the
release was 0.64 V with 5 um x 5 um, 0.46 V with 4 um, 0.19 V with 3 um and
0.06 V with 2.5 um, where va again took about 100 us to come back. XCCA,
5 um x 5 um (about 50 fF) beside XCCT, is kept. The
loop bench reads its CTAT gain margin as 11.8 dB at tt, 18.5 dB at ss_cold
and 10.8 dB at ff_hot, with the PTAT margin unchanged at 9.2 dB.

The start-up bench at the 16 crossings of 1.5 V and 1.9 V with 0 C and 70 C,
with tt, ss and high resistors, ff and low resistors, and ff and high
resistors (signoff sim with a configuration outside the project, one corner
a run, outside CI), read the worst of its 15 settling times, in us:

=============== ======= ======= ======= ======= ======= ======= ======= =======
transistors     tt      tt      ss, hi  ss, hi  ff, lo  ff, lo  ff, hi  ff, hi
corner          0 C     70 C    0 C     70 C    0 C     70 C    0 C     70 C
=============== ======= ======= ======= ======= ======= ======= ======= =======
1.5 V, before   393.9   387.7   462.0   453.8   323.3   332.7   530.8   448.4
1.5 V, XCCA     397.6   398.2   466.5   461.3   325.1   346.0   533.3   509.6
1.9 V, before   463.7   504.9   543.4   504.7   454.8   412.1   586.4   559.1
1.9 V, XCCA     454.3   452.0   511.5   504.7   395.4   410.5   586.6   558.8
=============== ======= ======= ======= ======= ======= ======= ======= =======

With ss at 1.9 V, the runs after the 10 us ramp and from the rails now read
at most 449 us at 0 C and 443 us at 70 C. What still misses there is the
sink after the 1 ms ramp (511.5 us and 504.7 us, the outputs 468 us and
487 us), which XCCA does not touch: the supply goes on rising for 210 us
after it crosses 1.5 V, vps lags it by about 10 mV on its capacitance to
vss, the outputs end the ramp about 26 % high, and the sink follows its gate
line's time constant of about 100 us. With ff and high resistors the sink
misses at 1.5 V and 0 C, 1.9 V and 0 C and 1.9 V and 70 C as before, and at
1.5 V and 70 C it now reads 510 us against 448 us. There the crash had
lowered the core's current while the mirror's gate vp recovered from its
kick, and vp's recovery sets the time at both. signoff/pending lists the
crossed start-up row with these figures.

74. A false operating point passed the output check
===================================================

XCCA adds a MIM to the core, whose mismatch draw comes before those of the
later DAC units, the mirror and the sink, so every mismatch sample became a
new draw. In CI's run of e0bde75 the trim bench's operating point at full
supply for sample 6 came out with vpc at -0.76 V, the resistor's false state
of note 60, while every output still carried between 1 nA and 100 nA. The
trim then read codes 8 and 24 on that state, fitted code 968.71 and
rejected the part, in the trim and in the ontime bench. A start from the
operating point now also fails when vpp, vpc, vps or vn1 leaves the rails
by more than 0.1 V during its 0.2 ms settling segment, and the part is then
powered up instead. Run again on that sample's netlist and header (outside
CI), the trim powered the part up and read -1.32 % to -0.51 % after trim.

75. The dac deck slowed to 27 minutes at ff_hot
===============================================

With XCCA in place, the dac deck at ff_hot took 1,652 s against 79 s
before (signoff sim, outside CI), with the same steps within 0.0004 %. After
the step from code 18 to 19 the gear step control fell to steps of 0.25 us
to 0.56 us, and at times picoseconds, for about 2 ms, while every node
stayed still to a few nanovolts and each time point cost about 90 ms of
Newton work. The run did not slow down when it started saving at 14.4 ms,
so the path into that state depends on the exact sequence of steps. Each
option below was tried on the first 14.6 ms of the deck: gmin of 1e-15
took 58 s, trtol of 1 took 62 s, chgtol of 1e-16 took 203 s, and the
deck as it was took 1,125 s. The deck now sets trtol = 1, which tightens
the truncation error rather than the DC solution. Its three runs took 74 s
to 77 s each, and the worst step moved from 1.6785 % to 1.6795 % at ss_cold.

76. A short supply outage left the start-up without its kick
============================================================

Run 4 of the start-up bench powers up a discharged part, lets it run for
1 ms, and then four times takes the supply down to 0 V over 1 ms, holds it
there for 50 us or 500 us and brings it back over 10 us or 1 ms. Before
any change to the circuit it read (signoff sim of commit ef09564, outside
CI, out0 and the sink after each return): at ss_cold the part stayed off
after 50 us and the 10 us ramp (2,500 us as a lower bound, the sink at
4.7 nA at the end), and read 769/757 us, 1526/1910 us and 1003/1369 us
after the other three; at tt 641/971 us and 586/920 us after the two 1 ms
returns; at ff_hot the sink 514 us after 50 us and the 1 ms return.

The cause is run, the start-up's decision node. With both loops off it has
neither its pull-up nor its pull-down and keeps its charge: 0.41 V after
50 us at 0 V at ss, 0 C. The 10 us ramp lifted it to 0.60 V through the
gate of XMI1, and the kick inverter (a pfet of w = 1, l = 2 against an nfet
of w = 0.42, l = 4) tripped at 0.57 V at ss, 0 C, 1.5 V, so kick stayed at
0.01 V and nothing was injected. On a 1 ms ramp the trip point rises with
vdd and passed run only late in the ramp, which made the tt returns slow.
XCR keeps run low while vdd ramps only if run starts at 0 V.

XMI1 is now an lvt pfet of w = 0.42, l = 0.5 and XMI2 an nfet of l = 8, so
that the inverter trips near vdd - |VT| of XMI1: at 0.86 V at ss_cold,
1.08 V at tt and 1.33 V at ff_hot, and at 0.92 V to 1.33 V at the four
crossed corners of the start-up (DC sweeps of the inverter alone, outside
CI). The smaller gate couples less of the ramp into run, which comes back
at 0.48 V after 50 us at 0 V and the 10 us ramp at ss_cold (one outage in
ngspice, outside the bench).

With the inverter alone, the sink after 50 us and the 10 us ramp still read
552 us at ss_cold. The sink's boost timer had the same kind of fault: bstd
keeps its charge on XCD and bst2n on its gates, so during the ramp bst2n
opened the keeper XMTK while bstn was still settling, and XMTK took tmr
from 0.73 V to 0.55 V within a microsecond. tmr came back at 0.99 V
instead of 1.48 V, and the boost ended about 340 us after the return
instead of about 1 ms, before the sink had settled. A guard nfet XMTKG,
gated by bstn, now sits in series with the keeper, which thus acts only
once tmr has crossed the first inverter. tmr comes back at 1.39 V, and the
start-up bench read as a discharged part at all seven corners (signoff
sim, outside CI).

The lvt pfet and the new device change the macro's mismatch draws: the lvt
model takes a different number of draws from the kit's random sequence than
the regular pfet, and each device draws in netlist order, so every later
device of the core, the mirror and the on-time sink draws anew in each
mismatch sample (an ngspice operating point of sample 5 printed the
delvto of devices of the mirror and the on-time sink before and after). The mismatch rows in CI's run are
therefore a new draw. Tried to keep the old draw, or without a new device,
through the start-up bench at the seven corners where its rows run (signoff
sim, outside CI) unless said otherwise:

- a regular pfet of w = 4, l = 0.35 against an nfet of w = 0.5, l = 20
  trips at 0.69 V at ss_cold, about 0.8 V below vdd, so on the 1 ms ramp
  the kick came late, and out0 read 513 us after 50 us and the 1 ms return
  at ss_cold; with it, the guard in the place of the seventh unit of the
  timer stack and XCT grown by 7/6 kept every draw, but the sink after the
  10 us ramp at ff_hot read 460 us against 202 us;
- XMTK gated by bstn instead of bst2n snapped tmr down at the end of the
  boost, and the fast edges through the supply's 10 Ohm put 2 % spikes on
  the outputs: out0 read 1,077 us after the 10 us ramp with ss at 1.9 V
  and 0 C, and 1,410 us after the 1 ms ramp at 70 C;
- XMTK returned to bst1 instead of vss emptied tmr into bst1 at the end of
  the boost, and the sink read 1,078 us with ss at 1.9 V and 0 C (one
  power-up in ngspice, outside the bench);
- XCD from bstd to bstn instead of vss read 468 us for the sink after the
  10 us ramp at ff_hot, against 202 us before;
- XCD from bst2 to vdd left bstd high on its gates alone, tmr came back at
  0.74 V and the sink read 625 us at ss_cold (one outage in ngspice);
- XMTK of w = 0.5, l = 20, too weak to empty tmr during the ramp, let tmr
  linger at the end of the boost, and the sink read 1,163 us after 50 us
  and the 1 ms ramp with ss at 1.9 V and 0 C.

77. The resistor's negative branch in the start-up bench
========================================================

With the new kick inverter and a guard on the keeper (note 76), the
start-up bench with ss, high resistors, 1.5 V and 70 C read the sink at
7.98 uA after the 10 us ramp (signoff sim, outside CI). Replayed through
the bench's library with more nodes saved, the run was quiet until
1,076.86 us, when the boost was ending, and one time step later RP's top
node r2 stood at 483 V, then at 1.1 MV by the end, with vpp at 1.98 V and
vpc at -0.65 V; the bench's check that the PTAT loop is on still passed.
The same deck in the ngspice program with signoff's .spiceinit stayed in
the right state. The kit fits res_xhigh_po's voltage coefficient as
1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2) with bp2 = -0.1228, which turns
the body's resistance negative above about 1.7 kV across an l = 250 strip
(tests/test_tempco.py reads -0.552 of its 1 V value at 3 kV), so the
circuit has a solution with RP at kilovolts, and Newton reached it.

The copy that nanobias/tempco.py writes for the command benches now holds
|V| at 10 V in that term. The factor is then 1.27e-4 below its value at 1 V
at 10 V and beyond, and no voltage the macro can put across a strip is
changed. The start-up bench also fails when r2 leaves the rails by more
than 0.1 V at any time of a run. The same run at ss_hot then read 461 us.
The plain decks keep the kit's model.

78. The loop deck fell into the resistor's false state
======================================================

In CI's run of 1e9cf37 the loop deck's power-up at ss_cold ended with the
CTAT loop off: between 50 us and 100 us, on free steps of up to 50 us,
va went to -0.97 V and vpc to -0.81 V, the kit resistor's false state of
note 60, and stayed there; the kick had released at 20 us with both loops
running. The deck runs the kit's model, not the copy of note 77. Its
transient now holds the step to 2 us, as the start-up and ripple runs do.
Run on CI's decks with that one change (outside CI), it read gain margins of
9.20 dB and 18.52 dB at ss_cold, 9.25 dB and 11.81 dB at tt and 9.31 dB and
10.75 dB at ff_hot, in about 68 s at ss_cold against 65 s before.

79. Low-VT devices outside the core
===================================

The specification allows nfet_01v8_lvt in the core alone. Two blocks
outside it used lvt devices: XMI1 of the start-up, a pfet_01v8_lvt since
note 76, and XL1 to XL8 of the on-time sink, the common stack of note 56.
No bench compared the device types with that list. tests/test_devices.py
now reads ip/*.spice and Magic's netlist of the drawn core, and on commit
4fb2338 it failed on those nine devices.

The start-up's XMI1 is a regular pfet of w = 0.42, l = 0.5. Its pull-down
XMI2 is no longer an nfet on run but a copy of the PTAT current on pd, 1:1
with XMX2, so it carries nothing while the loops are off, and kick rises
once vdd is about 0.6 V above whatever charge run kept. After a 1 ms fall
to 0 V at ss_cold run kept 0.42 V, and on the 1 ms return kick rose at
vdd = 1.03 V (one outage in ngspice, outside the bench). The start-up
bench (signoff sim, outside CI) then read 466.7 us at ss_cold, 381.6 us at
tt, 411.6 us at ff_hot and 460.0 us at ss_hot, and every return of run 4
read at most 56 us later than the fresh power-up over the same ramp. The
listed misses read 559.7 us with ff and high resistors (558.7 us before),
511.7 us with ss at 1.9 V and 0 C (511.6 us) and 505.4 us with ss at 1.9 V
and 70 C (505.3 us). The iq deck read 104.24 nA at tt, and the ripple deck
-0.505 % at ss_cold (-0.357 % in CI's run of 194277f), 0.185 % at tt and
0.280 % at ff_hot. CI's run of 0c1a5ed read the same figures.

A first try kept XMI2 on run and put a PTAT copy in series with it. At ss
with high resistors, 1.9 V and 70 C, run 3 of the bench lost the sink's
boost 13 us in: after rejected time steps tmr fell from 1.80 V to 0.50 V
within 0.5 us while bstn, bstd and bst2n flipped together, and the sink
read 685 us. The same run alone in a fresh ngspice session kept the boost
and read 433 us. That circuit was not kept.

The on-time sink keeps its lvt stack, and signoff/pending lists it under
device_rule. A regular stack of fingers like the cascodes' (w = 0.42,
l = 1) sits n UT ln of the density ratio below them and tracks them over
corner and temperature, but it needs about 100 fingers to hold cd as far
above xr as the lvt stack does, and every finger adds drain capacitance on
ton. Three stacks were run through the ontime bench (signoff sim, outside
CI), against 0.605 % to 1.077 % for the settled on-times and -0.351 % to
1.952 % after a change of k at ss_cold with the lvt stack:

========= ============== ================= =================== ===============
fingers   cd - xr, k=15  error at ss_cold  after a change of k sink on ton
========= ============== ================= =================== ===============
16        -1 to 6 mV     0.904 to 2.315 %  -0.389 to 5.210 %   17.5 fF
32        21 to 33 mV    0.993 to 1.831 %  0.142 to 3.768 %    21.4 fF
48        33 to 48 mV    1.159 to 1.873 %  0.307 to 3.551 %    26.8 fF
========= ============== ================= =================== ===============

cd - xr is taken from DC sweeps over tt, ss_cold, ff_hot, fs_hot, sf_cold
and ss_hot at ton = 0.3 V and 0.8 V, and the capacitance from an AC run
at ss_cold, against 7.5 fF with the lvt stack. Shorter fingers did not
help: eight to sixteen fingers of l = 0.15, with 3.3 to 6.7 times the W/L
of the 16 of l = 1, held cd 57 mV to 87 mV below xr at k = 15 at ss_cold,
and eight of l = 0.25 held it 15 mV to 25 mV below (DC sweeps only).

80. The noise deck fell into the resistor's false state
=======================================================

In CI's run of 107c9ba the noise deck at tt, and with it the model bench,
which runs the same deck, failed with the PTAT loop off. Replayed with
more nodes saved and signoff's .spiceinit (ngbehavior hsa), the part
powered up and settled, and about 707 us into the run, on one free step,
r2 went to -0.81 V and va to -0.94 V, the kit resistor's false state of
notes 60 and 78, and run and kick followed. The same deck without the
.spiceinit stayed in the right state. The deck runs the kit's model, and
its transient now holds the step to 2 us, as the loop, start-up and
ripple runs do. With that change the three corners read 0.1084 % at tt,
0.1091 % at ss_cold and 0.1077 % at ff_hot (the decks of that run, outside
CI), and the tt run took 44 s against 28 s.
