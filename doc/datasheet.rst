..  ---------------------------------------------------------------------------
..  datasheet.rst
..  nanobias datasheet
..  ---------------------------------------------------------------------------

==================
nanobias datasheet
==================

1. Description
==============

nanobias is a trimmed nanoamp bias generator on SKY130 for the power
management of a self-powered sensor node. The reference current is the sum
of a subthreshold beta-multiplier PTAT loop (I = VT ln 8 / RP, with M2's
body at vss) and a VGS/R CTAT loop on a regular-VT nfet_01v8 near 0.4 V.
With the resistor's temperature coefficient in place the CTAT current falls
only 3 % from 27 C to 70 C, so a PTAT share of 10.3 % flattens the sum of
the drawn core at tt, at ss with high and at ff with low resistors. A 5-bit
binary-weighted PMOS DAC of 45 fixed and 31 switched units scales the sum,
and a cascoded mirror turns it into four 20 nA sources, a 20 nA replica and
a 10 nA sink reference. The on-time sink copies that reference into legs of
1, 2, 4 and 8 units of about one unit's gate area each, switched at both
ends in a fixed order. Their cascodes drain into one node under a common
stack of eight lvt fingers, so that ton sees few drains. These are the
only low-VT devices outside the core, against the device rule of the
specification, because a regular-VT stack that holds the cascodes in
saturation puts enough drain capacitance on ton to move the on-time after
a change of k past 3 % at ss_cold (signoff/pending). The strings of the off
legs rest at levels read off a running copy of a leg string, so that a
change of k exchanges little charge with the sink's gate line, and an 80 nA
boost at the reference's current density settles that line after power-up.

Both loops have a zero-current state. The start-up kicks them, shorting
their resistors while it does, and releases only when the CTAT current
exceeds 0.125 of the PTAT current and the loops' cascode line conducts.
A 50 fF capacitor from vctat to va makes va follow vctat down when the kick
releases, so the CTAT loop lands at its operating point at every supply
instead of falling back towards zero current. The start-up's decision node
keeps its charge while the supply is off. The kick inverter's pull-down is
a copy of the PTAT current, so it is off until the loops run, and the kick
fires once vdd is about 0.6 V above that charge. A part whose supply falls
to 0 V and comes back therefore starts as a discharged part does, and the
sink's boost timer restarts in the same way.
Decoupled gates are cap_mim_m3_1, resistors res_xhigh_po_0p35. The core and
trim DAC are drawn as one block of 281 um x 263 um (section 10).

The on-time code k comes from nanobias_ctrl, a register synthesised with
sky130_fd_sc_hd cells in the vdd domain (section 9).

2. Ports
========

The macro's ports are listed in the table below. Digital inputs are static
CMOS levels of the vdd domain.

======== ========= ====================================================================================
port     direction function
======== ========= ====================================================================================
vdd, vss supply    1.5 V to 1.9 V, shared with the converter's gate drivers
out0..3  output    20 nA source each, from 0.2 V to VDD - 0.9 V
rep      output    20 nA replica for the production trim, on while rep_en is high
rep_en   input     replica enable, low in the application
trim0..4 input     trim code, binary, trim4 is the MSB
k0..3    input     on-time code from nanobias_ctrl, stable for at least 2 us before an on-time starts
ton      output    sink of k x 10 nA into the on-time capacitor, 0.3 V to VDD - 0.5 V
======== ========= ====================================================================================

The code register's ports are listed in the next table. Every input is
synchronous to the converter's clock except the reset.

========= ========= ==========================================================
port      direction function
========= ========= ==========================================================
clk       input     converter's clock
rst_n     input     asynchronous reset, active low, gives k = 15
busy      input     high while an on-time runs
adc_valid input     high for a valid conversion of the input-voltage ADC
adc[3:0]  input     ADC code, 0 is stored as 1
k[3:0]    output    on-time code to k0..3
========= ========= ==========================================================

3. Production trim
==================

The tester sets rep_en high, holds rep at 0.5 V and runs
``python3 -m nanobias.trim``, which asks for readings as ``code N`` and
takes them back as ``N I`` (I in amperes). The procedure reads codes 8 and
24 in either order, fits a line, reads the nearest code and its neighbours
(and both codes of the 15 to 16 carry when either is among them), then both
neighbours of the best reading, and keeps the best. It accepts the part only
if the best reading lies within half the smaller step beside the best code
plus 0.15 % of 20 nA. A fitted code outside 0 to 31, a missing, garbled or
absurd reading, a replica that does not rise with the code, or a best
reading outside the acceptance rejects the part, and no code is written.
The command benches use the same procedure with ngspice as the meter, in one
run at 27 C and 1.7 V with 0.6 ms after each change of code. That run starts
from the operating point at full supply, and from a power-up where that
point fails, leaves an output off or puts a gate line outside the rails.

4. Characteristics
==================

Every figure in this datasheet comes from the run of ``.ci/run`` on a clean
clone of commit 0c1a5ed, unless it says otherwise. In that run the core and
trim DAC are the netlist extracted from their layout, and the start-up,
mirror and on-time sink are schematics with estimated wire loads. The
corners are typical (tt, 1.7 V, 27 C), slow (ss, 1.5 V, 0 C, high resistors
and capacitors) and fast (ff, 1.9 V, 70 C, low resistors and capacitors),
and the mismatch rows use 20 fixed seeds at typical. The table below gives
the worst value of each row over those corners, and the source of each.

======================================== ========= ========== ==================== ==========
characteristic                           worst     limit      where                source
======================================== ========= ========== ==================== ==========
trimmed output, 0.2 V to VDD - 0.9 V     -0.20 %   +-3 %      tt                   extracted
trimmed output, own trim per corner      +0.49 %   +-3 %      ss, 27 C, 1.7 V      extracted
trimmed output, 20 samples               -2.22 %   +-3 %      tt, sample 5         extracted
drift after trim, 0 C to 70 C            -0.78 %   -20/+30 %  ff                   extracted
line, 1.5 V to 1.9 V                     +0.59 %   1 %        ss                   extracted
ripple, 100 mV at 1 MHz                  -0.50 %   2 %        ss                   extracted
start-up, ramps of 10 us and 1 ms        467 us    500 us     ss                   schematic
on-time, codes 1 to 15                   +1.08 %   +-3 %      ss                   schematic
on-time, 20 samples                      +1.99 %   +-3 %      tt, sample 5         schematic
on-time 2 us after a change of k         +1.95 %   +-3 %      ss                   schematic
the same, 20 samples                     +2.43 %   +-3 %      tt, sample 5         schematic
on-time with the code register           +1.08 %   +-3 %      ss                   schematic
quiescent current, without nanobias_ctrl 104.2 nA  120 nA     tt                   schematic
gain margin of the self-bias loop        9.2 dB    6 dB       ss                   schematic
model against the extracted current      -0.04 %   +-1 %      ff                   model
trim yield, 2000 parts                   99.45 %   99 %       tt                   model
output noise, 1 Hz to 10 kHz             0.109 %   1 %        ss                   schematic
======================================== ========= ========== ==================== ==========

The DAC covers 25.59 % below and 25.59 % above the mid-code current, with
steps of 1.64 % to 1.68 % (dac deck). Each row is judged by ``signoff run
signoff/nanobias.toml``, and spec/table.md of the run lists them in full.

The start-up is read with the resistor's temperature coefficient restored
(section 7). The start-up bench also lets a running part lose its supply
four times, falling to 0 V over 1 ms, staying there for 50 us or 500 us
and coming back over 10 us or 1 ms. Every return reads at most 56 us later
than a fresh power-up over the same ramp, at the three corners and at the
four crossed corners below. The crossed configuration (``signoff run
signoff/nanobias_crossed.toml``) runs the start-up and the on-times right
after a change of k at corners outside the locked three, in the same run,
on the core's netlist with its parallel units merged, which reads the same
as Magic's netlist where no mismatch sample runs. The start-up runs with ss
and high resistors at 1.5 V and 70 C and at 1.9 V at 0 C and 70 C, and with
ff and high resistors at 1.9 V and 70 C. The on-times after a change of k
run with ss and ff at 70 C with high resistors, fs at 1.9 V and 70 C and sf
at 1.5 V and 0 C. The table below gives the worst figure of each.

======================================== ========= ========== ==================== ==========
characteristic                           worst     limit      where                source
======================================== ========= ========== ==================== ==========
start-up, ramps of 10 us and 1 ms        560 us    500 us     ff, 70 C, high R     schematic
start-up, ramps of 10 us and 1 ms        512 us    500 us     ss, 0 C, 1.9 V       schematic
start-up, ramps of 10 us and 1 ms        505 us    500 us     ss, 70 C, 1.9 V      schematic
start-up, ramps of 10 us and 1 ms        460 us    500 us     ss, 70 C, 1.5 V      schematic
on-time 2 us after a change of k         -2.26 %   +-3 %      fs, 70 C, 1.9 V      schematic
======================================== ========= ========== ==================== ==========

The start-up misses its limit for the sink after the 1 ms ramp, with ff and
high resistors (the outputs 496 us) and with ss at 1.9 V (the outputs
468 us at 0 C and 489 us at 70 C), where the supply goes on rising for
210 us after it crosses 1.5 V and the outputs end the ramp about 26 % high.
The runs from the 10 us ramp and from the rails read at most 449 us with ss
at 1.9 V. signoff/pending lists the row, and doc/design_notes.rst (notes
66, 67, 69, 72 and 73) gives the readings and the attempts made.

5. Offset and spread
====================

The table below gives the replica's untrimmed mid-code error, taken from the
line through codes 8 and 24, and the errors of the four outputs at 0.2 V and
at VDD - 0.9 V after trim. It was made by ``python3 -m nanobias.report``
from the trim and model benches' logs of the run of section 4. The first
rows are simulations with the extracted core. The last row is the model's
2000 mismatch parts at tt, each trimmed by the production trim on the
model's readings.

=================================== ================ ================= ======== ============== =============== ===============
runs                                untrimmed mean % untrimmed sigma % codes    trimmed mean % trimmed sigma % trimmed worst %
=================================== ================ ================= ======== ============== =============== ===============
tt, 27 C, 1.7 V                     -1.03            0.00              16 to 16 -0.20          0.00            -0.20
ss, 27 C, 1.7 V                     -13.15           0.00              25 to 25 +0.48          0.00            +0.48
ff, 27 C, 1.7 V                     +15.96           0.00              7 to 7   -0.33          0.00            -0.33
20 mismatch samples, tt             -1.34            2.51              13 to 19 -0.09          0.79            -2.22
2000 model parts, tt                -1.05            3.15              11 to 24 -0.00          0.66            -2.23
=================================== ================ ================= ======== ============== =============== ===============

Of the 2000 model parts 1989 trimmed and held every output within 3 %
(trim yield 99.45 %). The other 11 were rejected by the production trim at
the 15 to 16 carry, where the part's own step is wider than the acceptance
allows (doc/design_notes.rst, note 64). The model's untrimmed sigma of
3.15 % comes from every matched group that the samples move, listed in
section 8, and the 20 simulated samples read 2.51 %; after trim the model
gives 0.66 % and the samples 0.79 %. The last row's trimmed figures cover
the 1989 parts that trimmed. The first plot gives every DAC step at the
three corners, the second the simulated samples before and after trim, and
the third the model's parts against the simulated samples. All three were
drawn by ``python3 -m nanobias.plots`` from the run of section 4.

.. image:: dac_steps.png

.. image:: trim_spread.png

.. image:: model_spread.png

6. On-time
==========

The on-time is the time the sink takes to discharge the 2 pF cap_mim_m3_1
from 0.8 V to 0.3 V, judged against C dV / (k 10 nA) with C the capacitor
measured at the same corner. The trim is made at 27 C and 1.7 V, and the
ramps start 400 us after a change of k. An on-time must start at least 2 us
after a change of k. One that starts as k changes misses 3 %. The table
below gives the ontime
bench's figures at each corner, with the capacitance that the sink adds on
ton at k = 15.

======== ========== ================= ================= ================ =============
corner   trim code  on-time error     2 us after change capacitor        sink on ton
======== ========== ================= ================= ================ =============
tt       16         +0.10 to +0.46 %  -0.89 to +0.89 %  1.9996 pF        6.68 fF
ss       25         +0.61 to +1.08 %  -0.35 to +1.95 %  2.2430 pF        7.46 fF
ff       7          +0.88 to +1.06 %  -0.08 to +1.32 %  1.7690 pF        6.39 fF
======== ========== ================= ================= ================ =============

Over the 20 mismatch samples the on-times read -1.37 % to +1.99 %, and
2 us after a change of k -2.32 % to +2.43 %. The model, with the matched
groups of section 8, puts the worst on-time of its 1989 trimmed parts at
-2.88 %, every one within 3 % (on-time yield 99.45 % of the 2000, the
same 11 parts being rejected by the trim). The sink's current at k = 15
changes by less than 0.05 % from 0.55 V down to 0.3 V on ton (-0.026 % at
tt, -0.041 % at ss and -0.032 % at ff).

Under the ripple deck's 100 mV, 1 MHz supply ripple the sink's mean current
at k = 15 into ton held at 0.55 V moves by +0.19 % at tt, +0.08 % at ss and
+0.28 % at ff, read 520 us after the ripple starts, about five time
constants of the sink's gate line, and within 0.022 % of its reading 100 us
earlier.

The cosim bench runs nanobias_ctrl in Icarus, by d_cosim in ngspice, on the
transistor-level macro. The register loads k = 3, an on-time runs at
k = 3 while the ADC flags k = 12 four times, and the next on-time runs at
k = 12 after the register has loaded it. At every corner the register read
15, then 3 from 40.503 us, then 12 from 1552.503 us, never during a ramp,
and the two on-times read +0.46 % and +0.15 % at tt, +1.08 % and +0.67 %
at ss, and +1.08 % and +0.94 % at ff.

On-times right after a change of k depend on the charge that the legs
switched on exchange with the sink's gate line. The off legs' strings rest
at levels read off a running copy of a leg string, which follows
temperature, process and the part's own mismatch (doc/design_notes.rst,
notes 58 and 59). At the four crossed corners of section 4 the on-times
after a change of k read -2.26 % to +0.71 %.

7. Temperature
==============

The resistor's temperature coefficient (tc1 = -1.47e-3 - 5e-7 Rs per K,
tc2 = 2.7e-6 per K2 about 25 C) sets the balance of the sum, and ngspice
drops it from the kit's behavioural resistor. The trim, drift, ontime,
cosim, startup, model and core benches include a run-time copy of the
resistor with the coefficient in its expression, and with the voltage in
its voltage-coefficient fit held at 10 V, because the kit's fit turns the
resistance negative at kilovolts. The table below gives the drift bench's
trimmed outputs against their 27 C value.

========== ========= ==========
corner     0 C       70 C
========== ========= ==========
tt         -0.44 %   -0.18 %
ss         -0.77 %   +0.49 %
ff         -0.14 %   -0.78 %
========== ========= ==========

The plot below gives the model's change of the untrimmed mid-code current
from 27 C with the coefficient (solid) and without it (dashed), beside the
extracted core's readings (dots) of the model bench. Without the
coefficient the same loop voltages would let the sum fall by about 10 %
from 27 C to 70 C.

.. image:: temperature.png

8. Model
========

nanobias/model.py describes the sum as a VT ln K / R(T) + b V_CTAT(T) /
R(T), with R(T) from the kit's tc1 and tc2 at the corner's sheet
resistance, the DAC as the sum of code 0 and each bit's step, the supply
sensitivity, the mismatch of each matched group, and the output noise as
(flicker / f + white) / (1 + (f / pole)^2). The model bench takes every
parameter from runs at the corner: ln K from the voltage on RP at 27 C,
V_CTAT(T) as the line through the voltage on RC at six temperatures, the
weights a and b from the replica at 0 C, 27 C and 70 C, the DAC from its
single-bit codes, the supply from 1.5 V and 1.9 V, and the noise from the
noise deck's spectrum of out0 with 4kT/R added for the resistor segments.
The table below gives the parameters of the run of section 4.

=========================== ============ ============ ============
parameter                   tt           ss           ff
=========================== ============ ============ ============
ln K                        2.238        2.225        2.255
V_CTAT at 27 C              396.5 mV     408.1 mV     385.9 mV
V_CTAT slope                -1.206 mV/K  -1.207 mV/K  -1.200 mV/K
tc1 of the resistor         -2.47e-3/K   -2.62e-3/K   -2.32e-3/K
PTAT share at 27 C          10.27 %      9.03 %       11.63 %
drift, 27 C to 0 C          -0.40 %      -0.77 %      -0.09 %
drift, 27 C to 70 C         -0.15 %      +0.56 %      -0.74 %
mean DAC step               1.637 %      1.638 %      1.637 %
supply sensitivity          +1.21 %/V    +1.38 %/V    +1.05 %/V
flicker at 1 Hz             3.28 pA/rtHz 3.25 pA/rtHz 3.13 pA/rtHz
white                       0.43 pA/rtHz 0.40 pA/rtHz 0.44 pA/rtHz
pole                        1.51 kHz     1.45 kHz     1.52 kHz
noise, 1 Hz to 10 kHz       0.109 %      0.110 %      0.108 %
=========================== ============ ============ ============

The model lies within 0.05 % of the extracted current at 0, 10, 27, 40, 55
and 70 C at every corner. The weights are fitted at 0 C, 27 C and 70 C, and
10 C, 40 C and 55 C are compared only. The mismatch sigma of each group is
found by moving every device of the group by its own threshold sigma from
the kit's mismatch coefficients (sw_mm_vth0 / sqrt(W L)) and dividing the
change by the square root of the group's size; a resistor segment is moved
by its own sigma in a copy of the resistor's body. At tt the groups shared
by every output (the core's loops, their mirrors, the mirror's PMOS
reference and the resistor segments of RP and RC) give 3.13 % on the
untrimmed current, the DAC's 45 fixed units 0.48 % and each switched unit
3.2 %, with their cascodes below 0.02 %, each output stack 0.31 %, the
sink's PMOS source 0.22 %, its NMOS reference 0.30 % and its legs 0.21 % to
0.30 %. The largest groups are the mirror's NMOS input MN1 (1.43 %) and the
core's MSC (1.33 %), MP3 and MP4 (1.27 % and 1.25 %) and M3 (1.06 %); the
resistor segments add 0.02 % (RP) and 0.10 % (RC).

9. Code register
================

nanobias_ctrl (rtl/nanobias_ctrl.sv) loads the ADC code on a rising clock
edge only while busy is low and adc_valid is high, so the sink current
never changes during a ramp. The converter must start an on-time at least
2 us after the register loads a new code. An ADC code of 0 is stored as 1, because an
on-time with no sink current would never end. The reset gives k = 15, the
shortest on-time and so the lowest peak inductor current, and k holds until
the first valid conversion.
The register's supply current is not part of the quiescent current and is
not given yet. It grows with the converter's clock.

The self-checking testbench compares k with its own reference model on
every cycle of directed cases and 4000 random cycles, 8159 checks with no
failure, and the reset test, which starts with every input unknown, found
no unknown output. The stock OpenROAD flow places and routes the register
with sky130_fd_sc_hd cells on a 50 um x 50 um die with a 100 ns clock. The
table below gives its figures, with a 5 % derate, at the slow corner
(ss, -40 C, 1.40 V) and the fast corner (ff, -40 C, 1.95 V).

=========================== =============
figure                      value
=========================== =============
worst setup slack           74.79 ns
worst hold slack            0.105 ns
routing and DRC violations  0
logic cells (4 flip-flops)  12
cells with taps and buffers 47
=========================== =============

10. Layout
==========

The core and trim DAC are drawn by ``layout/nanobias_core.py`` as one block
of 281 um x 263 um (73,989 um2) with 4.39 pF of extracted wiring. M1 sits in
the centre of a 5 x 5 array of M2 units and dummies, the DAC's sum diode,
fixed units and binary groups share one point-symmetric array of 7 x 15
cells inside a dummy ring with bit 0 in the centre cell, and the RP and RC
strips share one row about a common centroid. Magic's and KLayout's DRC
find no error and netgen's LVS matches. The picture below was drawn by
``layout/plot.py`` from the GDS that the run of section 4 built.

.. image:: layout_core.png
