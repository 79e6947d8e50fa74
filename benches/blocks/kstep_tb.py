#------------------------------------------------------------------------------
# kstep_tb.py
# Writes kstep_tb.sp from the on-time bench's program
#------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from nanobias.ontime import CAP_TYPICAL, K_ORDER, RELEASE_SOURCES, program   # noqa: E402

START = 20e-6
BEFORE = 0.1e-6
SINKS = (("new", "nanobias_ontime", "x2", "ton"), ("old", "nanobias_ontime_restgen", "x4", "ton_old"))

HEAD = """\
* kstep_tb.sp - vnr step and on-times right after each change of k, both sinks
*------------------------------------------------------------------------------
* kstep_tb.sp
* Change of k with the replica and the generated rest level
*------------------------------------------------------------------------------
* Written by kstep_tb.py from program() of nanobias/ontime.py, so that the
* order of k, the 2 us from each change to its release, the 400 us waits and
* the ramp windows are those of the ontime bench. Each sink has its own
* mirror, fed 10 nA on itrim. Run it with
* python3 -m nanobias.kit benches/blocks/kstep_tb.sp --process tt
* and the corner's process, temperature and supply.

.include $ROOT/benches/blocks/ontime_restgen.spice
.option method=gear

*------------------------------------------------------------------------------
* Supplies, references and mirrors
*------------------------------------------------------------------------------
Vdd      vdd     0       {vdd}
Vss      vss     0       0
Ven      rep_en  0       {vdd}
Iref     vdd     itrim   10n
Iref_old vdd     itrim_old 10n
X1       vdd vss itrim rep_en out0 out1 out2 out3 rep vnr vnrc nanobias_mirror
X3       vdd vss itrim_old rep_en oo0 oo1 oo2 oo3 orep vnr_old vnrc_old nanobias_mirror
Vo0      out0    0       0.6
Vo1      out1    0       0.6
Vo2      out2    0       0.6
Vo3      out3    0       0.6
Vor      rep     0       0.6
Voo0     oo0     0       0.6
Voo1     oo1     0       0.6
Voo2     oo2     0       0.6
Voo3     oo3     0       0.6
Voor     orep    0       0.6

*------------------------------------------------------------------------------
* Sinks on their on-time capacitors, held at 0.8 V between ramps
*------------------------------------------------------------------------------
X2       vdd vss vnr vnrc k0 k1 k2 k3 ton nanobias_ontime
X4       vdd vss vnr_old vnrc_old k0 k1 k2 k3 ton_old nanobias_ontime_restgen
XCt      ton     vss     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCt_old  ton_old vss     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Vpre     pre     0       0.8
Spre     pre     ton     pre_on  0  precharge
Spre_old pre     ton_old pre_on  0  precharge
.model precharge sw vt=0.5 vh=0 ron=1 roff=1e15

*------------------------------------------------------------------------------
* k pins and release, through the fixture's 1 kOhm and 1 pF
*------------------------------------------------------------------------------
"""


def pwl(points):
    lines, line = [], "PWL("
    for time, value in points:
        item = f" {time:.10g} {value:g}"
        if len(line) + len(item) > 95:
            lines.append(line)
            line = "+"
        line += item
    return "\n".join(lines + [line + " )"])


def deck():
    programs, stepped, steady, stop = program(CAP_TYPICAL, START)
    text = [HEAD]
    for bit in range(4):
        text.append(f"Vset_k{bit}  set_k{bit}  0  {pwl(programs[f'vset_k{bit}'])}")
    for bit in range(4):
        text += [f"Bk{bit}      k{bit}_in   0  V={{v(set_k{bit})*vdd}}",
                 f"Rk{bit}      k{bit}_in   k{bit}  1k", f"Ck{bit}      k{bit}      0  1p"]
    series = ["pre_on"] + [f"pre_on{index}" for index in range(1, len(RELEASE_SOURCES))] + ["0"]
    for index, source in enumerate(RELEASE_SOURCES):
        text.append(f"V{source[1:]}  {series[index]}  {series[index + 1]}  {pwl(programs[source])}")

    text += ["", ".control", "set num_threads=1", f"tran 1u {stop + 5e-6:.10g} 0 1u", ""]
    for index, (previous, k) in enumerate(zip(K_ORDER, K_ORDER[1:])):
        change = stepped[k] - 2e-6
        for label, _, _, node in SINKS:
            suffix = "" if label == "new" else "_old"
            text += [f"meas tran after{label}{index} when v({node})=0.3 fall=1 td={stepped[k]:.10g}",
                     f"meas tran settled{label}{index} when v({node})=0.3 fall=1 td={steady[k]:.10g}",
                     f"meas tran before{label}{index} find v(vnr{suffix}) at={change - BEFORE:.10g}",
                     f"meas tran release{label}{index} find v(vnr{suffix}) at={stepped[k]:.10g}",
                     f"let step{label}{index} = 1e3 * (release{label}{index} - before{label}{index})",
                     f"let delta{label}{index} = 100 * ((after{label}{index} - {stepped[k]:.10g}) "
                     f"/ (settled{label}{index} - {steady[k]:.10g}) - 1)"]
        text.append(f'echo "k {previous} to {k}: new $&deltanew{index} % and vnr $&stepnew{index} mV, '
                    f'old $&deltaold{index} % and vnr $&stepold{index} mV"')
    text += [".endc", "", ".end", ""]
    return "\n".join(text)


if __name__ == "__main__":
    Path(__file__).with_suffix(".sp").write_text(deck())
