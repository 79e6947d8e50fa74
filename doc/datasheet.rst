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
body at vss) and a VGS/R CTAT loop on a regular-VT nfet_01v8 near 0.4 V. With
the resistor's temperature coefficient in place the CTAT current falls only
3 % from 27 C to 70 C, so a share of 9.7 % PTAT flattens the sum at tt, at ss
with high and at ff with low resistors. A 5-bit binary-weighted PMOS DAC of
45 fixed and 31 switched units scales the sum, and a cascoded mirror turns
it into four 20 nA sources, a 20 nA replica and a 10 nA sink reference. The
on-time sink copies that reference into legs of 1, 2, 4 and 8 units of
about one unit's gate area each, switched at both ends in a fixed order,
and an 80 nA boost at the reference's current density settles its gate line
after power-up.

Both loops have a zero-current state. The start-up kicks them, shorting
their resistors while it does, and releases only when the CTAT current
exceeds 0.125 of the PTAT current and the loops' cascode line conducts.
Decoupled gates are cap_mim_m3_1, resistors res_xhigh_po_0p35. The core and
trim DAC are drawn as one block of 281 um x 263 um (section 6).

2. Ports
========

The macro's ports are listed in the table below. Digital inputs are static
CMOS levels of the vdd domain.

======== ========= ===========================================================
port     direction function
======== ========= ===========================================================
vdd, vss supply    1.5 V to 1.9 V, shared with the converter's gate drivers
out0..3  output    20 nA source each, from 0.2 V to VDD - 0.9 V
rep      output    20 nA replica for the production trim, on while rep_en is high
rep_en   input     replica enable, low in the application
trim0..4 input     trim code, binary, trim4 is the MSB
k0..3    input     on-time code from the converter's input-voltage ADC
ton      output    sink of k x 10 nA into the on-time capacitor, 0.3 V to VDD - 0.5 V
======== ========= ===========================================================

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
point fails or leaves an output off.

4. Characteristics
==================

The measured characteristics, as the worst over the typical, slow and fast
corners and the 20 mismatch samples, are tabulated in section 1 of the
README, with the run that made them. The core and trim DAC are simulated as
the netlist extracted from their layout, and the other blocks as schematics
with estimated wire loads.

The trim, drift, ontime and core benches carry the resistor's temperature
coefficient. Without it, the first circuit's 66 % PTAT sum read a drift
within 0.4 % after trim, while the same circuit with the coefficient read
+11.2 % to +13.6 % at 70 C and an on-time error of -8.8 % at the fast
corner. The reworked sum, with the coefficient, reads the following drift
of the trimmed outputs against 27 C (drift bench of the run in the README).

========== ========= ==========
corner     0 C       70 C
========== ========= ==========
tt         -0.32 %   -0.42 %
ss         -0.67 %   +0.29 %
ff         -0.00 %   -1.06 %
========== ========= ==========

5. Offset and spread
====================

The table below gives the replica's untrimmed mid-code error, taken from the
line through codes 8 and 24, and the errors of the four outputs at 0.2 V and
at VDD - 0.9 V after trim. It was made by ``python3 -m nanobias.report`` from
the trim bench's logs of the run in the README, with the extracted core.

=========================== ================ ================= ======== ============== =============== ===============
runs                        untrimmed mean % untrimmed sigma % codes    trimmed mean % trimmed sigma % trimmed worst %
=========================== ================ ================= ======== ============== =============== ===============
ff, 27 C, 1.7 V             +14.92           0.00              8 to 8   +0.69          0.00            +0.69
20 mismatch samples, tt     -1.74            2.78              14 to 20 -0.00          0.68            +1.88
ss, 27 C, 1.7 V             -13.64           0.00              25 to 25 -0.08          0.00            -0.08
tt, 27 C, 1.7 V             -1.74            0.00              17 to 17 +0.70          0.00            +0.70
=========================== ================ ================= ======== ============== =============== ===============

The two plots below were drawn by ``python3 -m nanobias.plots`` from the same
run. The first gives every DAC step at the three corners, the second the
mismatch samples before and after trim.

.. image:: dac_steps.png

.. image:: trim_spread.png

6. Layout
=========

The core and trim DAC are drawn by ``layout/nanobias_core.py`` as one block
of 281 um x 263 um (73,989 um2) with 4.37 pF of extracted wiring. M1 sits in
the centre of a 5 x 5 array of M2 units and dummies, the DAC's sum diode,
fixed units and binary groups share one point-symmetric array of 7 x 15
cells inside a dummy ring with bit 0 in the centre cell, and the RP and RC
strips share one row about a common centroid. The picture below was drawn
by ``layout/plot.py`` from the GDS that the run in the README built.

.. image:: layout_core.png
