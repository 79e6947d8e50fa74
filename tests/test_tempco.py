#------------------------------------------------------------------------------
# test_tempco.py
# Restored resistor temperature coefficient
#------------------------------------------------------------------------------
import re
import shutil

import pytest

from nanobias import kit, tempco

# Sheet resistance of res_xhigh_po's body at each resistor corner, Ohm/sq
SHEET = {"tt": 2000.0, "ss": 2300.0, "ff": 1700.0}
TEMPS = (0.0, 27.0, 70.0)


def kit_ratio(sheet, temp):
    """R(T) / R(27 C) of the body from the kit's resbody card."""
    tc1, tc2, tnom = -1.47e-3 - 5e-7 * sheet, 2.7e-6, 25.0
    factor = lambda t: 1 + tc1 * (t - tnom) + tc2 * (t - tnom) ** 2
    return factor(temp) / factor(27.0)


def strip_resistance(folder, process, restored):
    """One l = 250 strip at 0 C, 27 C and 70 C, 1 V across, in ngspice."""
    include = f".include {tempco.write(folder / 'tempco.spice')}\n" if restored else ""
    deck = ("* strip resistance\n" + include + kit.header(process, 27.0, 1.7)
            + "V1 a 0 1\nX1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=250\n"
            + ".control\nforeach t " + " ".join(f"{t:g}" for t in TEMPS)
            + "\noption temp=$t\nop\nprint -1/i(V1)\nend\n.endc\n.end\n")
    log = kit.run_ngspice(deck, folder)
    values = [float(value) for value in re.findall(r"-1/i\(v1\) = (\S+)", log)]
    assert len(values) == len(TEMPS), log[-2000:]
    return dict(zip(TEMPS, values))


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_copy_follows_the_kit_formula(tmp_path, process):
    resistance = strip_resistance(tmp_path, process, restored=True)
    for temp in (0.0, 70.0):
        ratio = resistance[temp] / resistance[27.0]
        assert ratio == pytest.approx(kit_ratio(SHEET[process], temp), abs=2e-4)


def test_figures_of_the_typical_strip():
    assert kit_ratio(SHEET["tt"], 0.0) == pytest.approx(1.0687, abs=1e-4)
    assert kit_ratio(SHEET["tt"], 70.0) == pytest.approx(0.8988, abs=1e-4)


def test_plain_kit_model_has_no_coefficient(tmp_path):
    resistance = strip_resistance(tmp_path, "tt", restored=False)
    assert resistance[70.0] / resistance[27.0] == pytest.approx(1.0, abs=1e-4)


def strip_at(folder, volts, restored):
    """Resistance of one l = 250 strip at typical and 27 C with volts across it."""
    include = f".include {tempco.write(folder / 'tempco.spice')}\n" if restored else ""
    deck = ("* strip resistance against voltage\n" + include + kit.header("tt", 27.0, 1.7)
            + "V1 a 0 1\nX1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=250\n"
            + ".control\nforeach v " + " ".join(f"{v:g}" for v in volts)
            + "\nalter V1 $v\nop\nprint -v(a)/i(V1)\nend\n.endc\n.end\n")
    log = kit.run_ngspice(deck, folder)
    values = [float(value) for value in re.findall(r"-v\(a\)/i\(v1\) = (\S+)", log)]
    assert len(values) == len(volts), log[-2000:]
    return values


def test_kit_voltage_coefficient_turns_negative_at_kilovolts(tmp_path):
    # The kit's fit at 3 kV: 1 - bp2 + bp2 sqrt(1 + (bq2 V Efac)^2) with
    # bp2 = -0.1228, bq2 = 1.304 and Efac = 0.0034773 for l = 250, w = 0.35
    at_1v, at_3kv = strip_at(tmp_path, (1.0, 3000.0), restored=False)
    assert at_3kv / at_1v == pytest.approx(-0.552, abs=0.01)


def test_copy_holds_its_voltage_coefficient(tmp_path):
    at_1v, at_10v, at_3kv, at_minus_3kv = strip_at(tmp_path, (1.0, 10.0, 3000.0, -3000.0), restored=True)
    # 1.27e-4 from 1 V to 10 V, and nothing more beyond
    assert at_10v / at_1v == pytest.approx(1 - 1.27e-4, abs=2e-5)
    assert at_3kv == pytest.approx(at_10v, rel=1e-6)
    assert at_minus_3kv == pytest.approx(at_10v, rel=1e-6)


def test_body_without_voltage_coefficient_fails(tmp_path):
    root = changed_kit(tmp_path, "abs(v(t1,t2))", "abs(v(t2,t1))")
    with pytest.raises(tempco.TempcoError, match="voltage coefficient"):
        tempco.text(root)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(tempco.TempcoError, match="missing"):
        tempco.text(tmp_path / "nokit")


def test_unset_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tempco.TempcoError, match="PDK_ROOT"):
        tempco.text()


def changed_kit(tmp_path, old, new):
    """A copy of the kit's two resistor files with one change in the body."""
    root = tmp_path / "kit"
    for source, relative in zip(tempco.kit_files(), (tempco.MODELS, tempco.CELLS)):
        (root / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, root / relative)
    models = root / tempco.MODELS
    text = models.read_text()
    assert old in text
    models.write_text(text.replace(old, new))
    return root


def test_card_without_coefficient_fails(tmp_path):
    root = changed_kit(tmp_path, "tc2 = 2.7e-6 tnom = 25", "tnom = 25")
    with pytest.raises(tempco.TempcoError, match="tc2"):
        tempco.text(root)


def test_renamed_body_element_fails(tmp_path):
    root = changed_kit(tmp_path, "rbody t1 t2 resbody", "rmain t1 t2 resbody")
    with pytest.raises(tempco.TempcoError, match="rbody"):
        tempco.text(root)
