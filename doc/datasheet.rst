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
body at vss) and a VGS/R CTAT loop, in the ratio 66 % to 34 % that cancels
their slopes with the kit's resistor model. A 5-bit binary-weighted PMOS
DAC of 45 fixed and 31 switched units scales the sum, and a cascoded mirror
turns it into four 20 nA sources, a 20 nA replica and a 10 nA sink
reference. The on-time sink copies that reference into legs of 1, 2, 4 and
8 units.

Both loops have a zero-current state. The start-up kicks them, shorting
their resistors while it does, and releases only when the CTAT current
exceeds 0.125 of the PTAT current and the loops' cascode line conducts.
Decoupled gates are cap_mim_m3_1, resistors res_xhigh_po_0p35.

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
(and both codes of the 15 to 16 carry when either is among them), and keeps
the best. It accepts the part only if the best reading lies within half the
smallest local step plus 0.15 % of 20 nA. A fitted code outside 0 to 31, a
missing, garbled or absurd reading, or a best reading outside the
acceptance rejects the part, and no code is written.

4. Characteristics
==================

The measured characteristics, at typical and as the worst over the three
corners, are tabulated in section 1 of the README, with the run that made
them. All come from the schematic with estimated wire loads. None comes from
an extracted layout, because the core is not drawn yet.

5. Offset and spread
====================

The table below gives the replica's untrimmed mid-code error, taken from the
line through codes 8 and 24, and the errors of the four outputs at 0.2 V and
at VDD - 0.9 V after trim. It was made by ``python3 -m nanobias.report`` from
the trim bench's logs of the sign-off run that CI made for the README's
table, on the schematic.

======================= ================ ================= ======== ============== =============== ===============
runs                    untrimmed mean % untrimmed sigma % codes    trimmed mean % trimmed sigma % trimmed worst %
======================= ================ ================= ======== ============== =============== ===============
ff, 27 C, 1.7 V         +14.90           0.00              8 to 8   +0.68          0.00            +0.68
20 mismatch samples, tt -2.06            4.41              11 to 21 +0.30          0.53            +1.48
ss, 27 C, 1.7 V         -14.91           0.00              26 to 26 -0.16          0.00            -0.16
tt, 27 C, 1.7 V         -2.31            0.00              17 to 17 +0.12          0.00            +0.12
======================= ================ ================= ======== ============== =============== ===============

The two plots below were drawn by ``python3 -m nanobias.plots`` from the same
run. The first gives every DAC step at the three corners, the second the
mismatch samples before and after trim.

.. image:: dac_steps.png

.. image:: trim_spread.png
