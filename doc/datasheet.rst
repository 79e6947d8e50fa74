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

CHARACTERISTICS

5. Offset and spread
====================

SPREAD
