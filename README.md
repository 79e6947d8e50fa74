# redtrim nanobias

nanobias is a trimmed nanoamp bias generator, a hard macro on SKY130 for the
energy-harvesting power-management unit of a self-powered sensor node. It
delivers four 20 nA sources within 3 % after one production trim, a 20 nA
replica for the tester, and an on-time sink of k x 10 nA for the converter's
adaptive on-time control. It runs from the harvester's I/O rail, 1.5 V to
1.9 V, over 0 C to 70 C, next to the converter's gate drivers on the same rail.

The reference current is the sum of a subthreshold beta-multiplier PTAT loop
and a VGS/R CTAT loop (66 % PTAT at typical), so it is flat over temperature
before trim. A 5-bit binary-weighted mirror DAC scales the sum by -25.6 % to
+25.6 % in steps of 1.65 %. A cascoded NMOS and PMOS mirror fans it out to
the outputs, and a dedicated NMOS reference feeds the coded on-time sink.

```
              trim0..4                           rep_en                 k0..3
                  |                                 |                      |
  +---------+  +--v-----------------+  itrim  +----v----------+ vnr   +---v------------+
  | startup |->| core               |-------->| mirror        |------>| ontime         |--> ton
  |         |<-| PTAT + CTAT loops, |  10 nA  | NMOS ref x2,  | vnrc  | 1,2,4,8 units  |  k x 10 nA
  +---------+  | trim DAC, decaps   |         | PMOS ref, 5 x |       | of 10 nA       |
   kick, sense +--------------------+         +--+--+--+--+--++       +----------------+
                                               out0 out1 out2 out3 rep
```

## 1 Results

The figures below come from one run of `.ci/run` (`signoff run
signoff/nanobias.toml`, 1401 s on 8 cores) on the schematic with estimated
wire loads, at the typical corner and as the worst over the typical, slow
(ss, 1.5 V, 0 C) and fast (ff, 1.9 V, 70 C) corners. No layout is drawn yet,
so no figure is from an extracted netlist, and no figure is from the model,
which is not built yet. signoff/pending lists every figure not yet met and
every part not yet built.

| row | figure | at typical | worst over corners | limit |
|---|---|---|---|---|
| trimmed output, each output, 0.2 V to VDD - 0.9 V | trim.error_pct | +0.12 % | +0.68 % (ff, trimmed at 27 C, 1.7 V) | ±3 % |
| trimmed output, 20 mismatch samples at typical | trim.error_pct | see worst | +1.48 % (sample 12) | ±3 % |
| drift from 0 C to 70 C after trim | drift.drift_pct | -0.24 % | -0.40 % (ss) | -20 % to +30 % |
| line, 1.5 V to 1.9 V | line.change_pct | 0.56 % | 0.69 % (ss) | ±1 % |
| ripple, 100 mV, 1 MHz through 10 Ohm | ripple.shift_pct | 1.16 % | 1.16 % (tt) | ±2 % |
| start-up, ramps of 10 us and 1 ms | startup.settle_us | 364 us | 406 us (ss) | 500 us |
| DAC range down and up | dac.down_pct, dac.up_pct | 25.56 %, 25.63 % | 25.5 % (ss) | at least 25 % |
| DAC step | dac.step_pct | 1.670 % | 1.673 % (ss) | at most 1.7 % |
| on-time, k = 1 to 15, after trim | ontime.error_pct | +0.82 % | +2.10 % (ss) | ±3 % |
| on-time decrease per code | ontime.step_pct | 6.66 % | 6.66 % (ss) | at least 0 |
| quiescent current | iq.iq_na | 88.7 nA | typical only | 120 nA |
| gain margin of the self-bias loops | loop.margin_db | 9.3 dB | 9.2 dB (ss) | at least 6 dB |
| output noise, 1 Hz to 10 kHz (stretch) | noise.noise_pct | 0.114 % | 0.115 % (ff) | 1 % |
| model agreement; trim yield (stretch) | model.error_pct, model.yield_pct | not built | not built | ±1 %; at least 99 % |
| logic bench, reset, flow slack and routing | logic.*, flow.* | not built | not built | 0 failures, 0 unknowns, no negative slack, 0 violations |

The untrimmed mid-code output sits 2.3 % low at typical, 14.9 % low at the
slow corner and 14.9 % high at the fast corner, where the trim picks codes 17,
26 and 8. Over the 20 mismatch samples its sigma is 4.4 %, and after trim the
outputs spread by 0.53 % (doc/datasheet.rst, section 5).

## 2 Set-up

The project needs ngspice 45 with libngspice, the SKY130 kit under
`$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and
`signoff`, the project's sign-off command. Only a run of `signoff run` whose
last line is `SIGNOFF PASS` is signed off.

    make          # whole circuit through the production trim at typical, each output printed
    make check    # pytest, then signoff run on every configuration in signoff/

`make check` is the test command that CI runs (`.ci/run`). It prints
signoff/pending and the wall time of each sign-off run, and fails when
signoff says FAIL. `make gmid` remakes the gm/ID tables in doc/gmid.csv.

## 3 Files

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level nanobias.spice |
| benches/ | ngspice decks, the trim fixture and block testbenches |
| nanobias/ | production trim, meters, command benches, gm/ID sweep |
| signoff/ | configuration, copy of the locked limits, pending list |
| tests/ | pytest, with tests/cases/ for own inputs |
| doc/ | design review, design notes, gm/ID tables |

The production trim serves a tester as well as the benches:

    python3 -m nanobias.trim --readings FILE    # lines "code current_in_A"
    python3 -m nanobias.trim                    # asks "code N" on stdout, reads "N I" on stdin

A rejected part prints its reason on stderr, exits 1 and writes no code.
