..  ---------------------------------------------------------------------------
..  design_review.rst
..  Findings of the plan reviews and what covers them
..  ---------------------------------------------------------------------------

==========================
nanobias design review
==========================

The plan was reviewed before design work and again when the corners,
layout and logic were added, by reading and hand calculation only. The tables below give each finding, its severity, the fix
and the test or run that covers it now. "Pending" means no test covers it
yet, and signoff/pending lists it.

1. First review
===============

The first review found ten faults, R1 to R10.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A PTAT-only sink trimmed at 27 C is 12.5 % short at ff, 70 C and
       9.9 % long at ss, 0 C.
     - serious
     - PTAT plus CTAT sum, 66 % PTAT, flat within 0.2 % from 0 to 70 C
       at tt in the core run of doc/design_notes.rst.
     - ontime and drift benches, which trim at 27 C and 1.7 V and measure
       at the corner's own temperature and supply.
   * - R2
     - Decapped gates slew on 4 nA branches, so start-up exceeds 500 us at
       ss, 0 C.
     - serious
     - The start-up kicks vn1, vctat, vcn, vnrc and vnr up and vps down,
       and shorts RP and RC while it kicks, so the decapped PMOS gates slew
       on microamps. It releases when the CTAT current exceeds 0.125 of the
       PTAT current and the loops' cascode line conducts.
     - startup bench: ramps of 10 us and 1 ms and a run with the supply up
       and vcp at vdd, vcn, vpp, vpc, vn1 and vctat at vss, every output.
   * - R3
     - ngspice drops res_xhigh_po's temperature coefficient, hiding a
       silicon drift.
     - serious
     - Every command bench includes a run-time copy of the kit's resistor
       with tc1 and tc2 folded into its expression (nanobias/tempco.py).
       The core was re-centred with it.
     - tests/test_tempco.py checks R(0 C) and R(70 C) against the kit's
       formula at the three resistor corners; the trim, drift, ontime and
       core benches run with the copy.
   * - R4
     - Fast-corner trim near code 5 with 1.2 % acceptance misses the 3 %
       budget, and the 15 to 16 carry is not read.
     - serious
     - Neighbour search, carry read, acceptance within half the local step
       plus 0.15 %.
     - tests/test_trim.py, the cases of a fit one code off and of a 1.15 %
       residual at a mid code; trim bench prints code and residual.
   * - R5
     - The PTAT resistor was sized from n VT ln K.
     - serious
     - I = VT ln K / R with M2's body at vss. RP is 9.2 MOhm for 6 nA.
     - dac bench prints the untrimmed mid-code current and codes 0 and 31
       at every corner.
   * - R6
     - CI time was counted at half its value.
     - serious
     - One powered run per temperature, codes stepped inside it, and all
       on-times programmed into one transient. The reading benches start
       from the operating point (design notes 47).
     - make check prints the wall and CPU time of each sign-off run. The
       .ci/run of commit 874aeb8 took 111 CPU minutes of sign-off.
   * - R7
     - .ac and .noise from a false operating point pass falsely, and the
       resistor is silent in .noise.
     - serious
     - Operating point from a settled transient, checked within 1 %;
       4kT/R added for every segment.
     - loop and noise benches, which fail unless both loop currents at the
       .op match the transient's within 1 %. tests/cases/loop_zero_state.sp
       is a listed miss: with the start-up's injectors in the circuit the
       zero state is no DC solution, so the .op from those nodesets still
       reaches the true point and the case passes.
   * - R8
     - Three figure names did not match the lock.
     - minor
     - dac.down_pct, dac.up_pct and loop.margin_db.
     - signoff run lists every row with a figure.
   * - R9
     - A cascoded sink leg needs 0.34 V at 70 C, above the 0.3 V end of
       the ramp.
     - minor
     - Source-side switches, the 0.3 V end held by an error term.
     - The ontime bench prints the sink current at 0.3 V against 0.55 V at
       k = 15 at every corner.
   * - R10
     - Drain junctions add 10 to 30 fF to the 2 pF on-time capacitor.
     - minor
     - At most 10 fF from the sink, C taken as the capacitor alone. The
       cascodes drain into one node under a common stack of eight lvt
       fingers on vnrc (doc/design_notes.rst, note 56).
     - The ontime bench prints the capacitor's own value and the sink's
       capacitance on ton at each corner.

2. Second review
================

The second review found four more cases, numbered here S1 to S4.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - With the kit's resistor temperature coefficient the 66 % PTAT sum
       rises about 11 % from 27 C to 70 C, so the on-time is about 10 %
       short in silicon while the simulated rows pass.
     - serious
     - With tc1 and tc2 active a regular-VT CTAT current is nearly flat,
       so the sum is about 10 % PTAT. Every command bench uses the
       corrected resistor copy.
     - drift and ontime benches at every corner, and the core's own row
       in signoff/nanobias_core.toml.
   * - S2
     - An on-time started with k = 0 never ends and blocks every later
       code, because the register loads only between on-times.
     - serious
     - The code register never holds k = 0: it stores an ADC code of 0
       as 1, and resets to k = 15 (finding T4).
     - Pending, with nanobias_ctrl and its bench.
   * - S3
     - Switching up to 15 sink legs draws channel charge from vnr, which
       also fed the 20 nA outputs.
     - serious
     - The sink has its own decoupled NMOS reference, fed by a 10 nA PMOS
       source of the mirror. Its gate line carries about 60 pF of sink
       units and settles about 2 ms after power-up (design notes 14).
     - The ontime bench times every on-time right after a change of k,
       from 1 to 15 and from 15 to 1 first.
   * - S4
     - The on-time has no mismatch budget or mismatch run, and the trim
       does not remove the mismatch of the NMOS copy, PMOS reference,
       replica and sink legs.
     - serious
     - Sink units of 480 um2, near 0.31 % sigma computed from gm/ID. No
       mismatch term is budgeted yet.
     - The row ontime_mismatch of signoff/nanobias.toml runs the ontime
       bench on the 20 fixed seeds at typical.

3. Review of the changed plan
=============================

The review of the plan for corners, layout and logic found seven cases,
T1 to T7.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - The sink's 65 pF gate line on a 10 nA diode needs 1.3 ms to 1.8 ms
       after the kick, against 500 us.
     - serious
     - Legs of about one unit's gate area each (25 pF on vnr), and an
       80 nA boost at the reference's density from power-up, ended by a
       timer.
     - startup bench prints settle_us of the sink at k = 15 beside the
       four outputs at every corner; the ontime bench times each on-time
       right after a change of k.
   * - T2
     - The on-time budget fails at the fast corner once each corner's own
       resistor coefficient is used.
     - serious
     - Core re-centred per corner (a share of 10.3 % PTAT in the drawn core
       holds tt, ss with high and ff with low resistors within 0.8 %,
       doc/design_notes.rst, note 49).
     - ontime bench at every corner with the corrected resistor and on
       20 seeds at typical.
   * - T3
     - An lvt CTAT voltage near 0.22 V lets the threshold corners move the
       sum out of the trim window at crossed corners.
     - serious
     - Regular-VT CTAT device near 0.40 V. ss and ff move the untrimmed
       sum by 3.2 %, sf and fs by 6.4 %, which misses the aim of about
       4 % (doc/design_notes.rst, note 31), but every crossed corner
       trims between codes 2 and 29.
     - trim bench at the crossed corners, run once outside CI
       (doc/design_notes.rst, note 32).
   * - T4
     - The register's reset to k = 1 gives the longest on-time.
     - serious
     - Reset to k = 15, hold until the first valid conversion, store ADC 0
       as 1 (rtl/nanobias_ctrl.sv).
     - The logic bench (tb/nanobias_ctrl_tb.sv against its own reference
       model, and the reset test tb/nanobias_ctrl_reset_tb.sv with every
       input unknown) covers an on-time straight after reset, ADC 0, busy
       across conversions and a reset during an on-time. The cosim bench
       runs the register on the transistor sink at every corner.
   * - T5
     - Some planted faults would fail no check.
     - minor
     - The circuit fault wires the DAC's spare cell into bit 4, which
       doubles the carry step; the layout fault leaves out a contact. The
       fault seen by the model wires the upper device of the PTAT sum
       copy's stack to vss, which nearly doubles the PTAT share. The logic
       fault lets the register load during an on-time.
     - [[fault]] entries of signoff/nanobias.toml (trim_step, logic_bench)
       and signoff/nanobias_core.toml (lvs, core_drift). Under the PTAT
       fault the model bench at ff_hot read a share of 18.69 % against
       11.63 % and a slope of +1.415 % against -0.743 % from 27 C to 70 C,
       and still agreed with the extracted current within 0.02 %, so its
       agreement cannot catch the slip and core_drift does (signoff sim at
       commit f4b0396, outside CI).
   * - T6
     - Point symmetry of bit 0 and the 45 fixed units was impossible as
       written.
     - minor
     - Bit 0 in the centre cell, the 45th fixed unit beside it.
     - tests/test_layout.py computes each group's centroid from the
       layout script's placement lists.
   * - T7
     - The simulation-time plan had no baseline.
     - minor
     - The first circuit's sign-off run was timed before the rework:
       2145 s wall and 9322 s of user CPU on 8 cores.
     - make check prints the wall and CPU time of each sign-off run. The
       sign-off took 187 CPU minutes at commit a49d18a, 111 at commit
       874aeb8, and 129 at commit 2b4f55c with the model, cosim, logic and
       flow benches.

4. Review of crossed corners, more blocks and the fuse path
===========================================================

The review of the plan for crossed corners, the drawn mirror and sink,
and the fuse-read path found five cases, U1 to U5. U4 belongs to the crossed
corners; its cuts are in place, but the budget is not met yet, and
signoff/pending lists it. The other four concern the fuse-read path, which
is not built yet, and signoff/pending lists them. The crossed start-up
found U6, and a restart after a short supply outage U7.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - U1
     - A part read as unprogrammed when its mark fuse read intact, so one
       weak mark fuse could untrim a shipped part at 0 C.
     - serious
     - A part is unprogrammed only when all seven fuses read intact; every
       programmed word has even parity, and an odd word gives code 16 and
       fuse_error; the production trim reads again under mlow and mhigh.
     - Pending: the fuse bank, its bench and the register's fuse logic are
       not built yet. The fuse bench's margin patterns, the logic bench's
       single-fuse errors and a planted logic fault will cover it.
   * - U2
     - A code step after a read that follows reset would miss the
       start-up row (about 631 us for the outputs at ff_hot).
     - serious
     - The bank reads at the release of the start-up's kick, before the
       core and mirror settle.
     - Pending: fuse_startup at codes 2 and 29, once the fuse path is
       built.
   * - U3
     - The register's clock energy (about 24.5 nA a flip-flop at 1 MHz)
       was outside every row.
     - serious
     - The fuse read needs no clock; the register is clocked only on the
       converter's events or gated off, within 20 nA at 1 MHz, and the
       datasheet gives its current.
     - Pending: the datasheet figure from the logic bench's switching and
       the library, with the fuse path.
   * - U4
     - The CPU budget could not close: 165 CPU minutes at commit 2acdaea
       before the crossed corners, the sink under ripple and the model's
       full mismatch were added.
     - serious
     - The on-time run keeps its 1 us step only while a ramp runs (design
       note 65), the model bench reads each code and k from its own start
       (note 62), and the crossed configuration simulates the core with its
       parallel units merged (note 70). On-times back to back, slower
       release ends and a change of k merged with the recharge (note 68),
       the merged core in nanobias.toml (note 70) and wider DAC units
       (note 71) were tried and dropped.
     - Open. CI's run of 0c1a5ed printed 125 CPU minutes, but CI's runs
       of 4e91b66 and 36facc2 on other days printed 297 and 203 for the
       benches of that time; the README names the runs, and
       signoff/pending lists the budget.
   * - U5
     - A read after every reset would untrim the part for up to 50 us.
     - minor
     - The read takes place only at the macro's own power-up, and the
       trim code passes through no flip-flop.
     - Pending: the logic bench's reset with a programmed word, once the
       fuse path is built.
   * - U6
     - At ss, high resistors, 1.9 V the CTAT loop fell back after the
       kick (543 us).
     - serious
     - XCCA, 50 fF from vctat to va (note 73).
     - crossed start-up at 1.9 V; the sink after the 1 ms ramp still
       misses, pending.
   * - U7
     - After 50 us at 0 V, run kept 0.41 V and no kick came (ss, 0 C).
     - serious
     - The kick inverter's pull-down is a PTAT copy, off while the loops
       are off; the boost's keeper waits for bstn (notes 76 and 79).
     - startup bench, run 4.
