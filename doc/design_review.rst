..  ---------------------------------------------------------------------------
..  design_review.rst
..  Findings of the plan reviews and what covers them
..  ---------------------------------------------------------------------------

==========================
nanobias design review
==========================

The plan was reviewed twice before design work, by reading and hand
calculation only. The tables below give each finding, its severity, the fix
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
     - Model with the kit's tc1 and tc2 and a make target with a run-time
       resistor copy.
     - Pending, with the model.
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
     - One ngspice session a run, stepping codes, temperatures and
       supplies inside it.
     - CI prints the wall time of the whole sign-off run.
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
     - The block bench benches/blocks/ontime_tb.sp gives -0.07 % to
       -0.11 % between 0.3 V and 0.55 V at k = 15. The sweep inside the
       ontime bench is pending.
   * - R10
     - Drain junctions add 10 to 30 fF to the 2 pF on-time capacitor.
     - minor
     - At most 10 fF from the sink, C taken as the capacitor alone.
     - The ontime bench prints the capacitor's own value at each corner.
       The sink's capacitance on ton, 50 fF to 71 fF in the block bench,
       misses the 10 fF budget and is pending.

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
     - Not fixed yet. The ratio must be chosen with tc1 and tc2 active
       (near 30 % PTAT), and binding benches must use the corrected
       resistor copy.
     - Pending.
   * - S2
     - An on-time started with k = 0 never ends and blocks every later
       code, because the register loads only between on-times.
     - serious
     - The code register never holds k = 0: it resets to k = 1 and stores
       an ADC code of 0 as 1.
     - Pending, with nanobias_ctrl and its bench.
   * - S3
     - Switching up to 15 sink legs draws channel charge from vnr, which
       also fed the 20 nA outputs.
     - serious
     - The sink has its own decoupled NMOS reference, fed by a 10 nA PMOS
       source of the mirror. Its gate line carries about 60 pF of sink
       units and settles about 2 ms after power-up (design notes 14).
     - Pending: a bench that steps k between 0 and 15 and checks the
       outputs and the next on-time.
   * - S4
     - The on-time has no mismatch budget or mismatch run, and the trim
       does not remove the mismatch of the NMOS copy, PMOS reference,
       replica and sink legs.
     - serious
     - Sink units of 480 um2, near 0.31 % sigma computed from gm/ID. No
       mismatch term is budgeted yet.
     - Pending: the ontime bench on the 20 fixed seeds at typical.
