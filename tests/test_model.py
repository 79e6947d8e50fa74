#------------------------------------------------------------------------------
# test_model.py
# Model equations, fit, Monte Carlo and bench parsers
#------------------------------------------------------------------------------
import math
import os
from pathlib import Path

import numpy as np
import pytest

from nanobias import model, modelbench, tempco
from nanobias.kit import ROOT
from nanobias.meter import MeterError

TEMPS = (0.0, 10.0, 27.0, 40.0, 55.0, 70.0)
SHEET = 2000.0


def readings(core, temps=TEMPS):
    """PTAT and CTAT voltages and currents that a core of the model's own form gives."""
    ptat = [model.thermal_voltage(temp) * core.ln_k for temp in temps]
    ctat = [core.ctat_volts + core.ctat_slope * (temp - model.REFERENCE_TEMP) for temp in temps]
    return ptat, ctat, [core.current(temp) for temp in temps]


#------------------------------------------------------------------------------
# Equations
#------------------------------------------------------------------------------
def test_thermal_voltage_and_resistor():
    assert model.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)
    assert model.tc1(2000.0) == pytest.approx(-2.47e-3)
    assert model.tc1(2300.0) == pytest.approx(-2.62e-3)
    assert model.resistance(25.0, SHEET) == 1.0
    assert model.resistance(70.0, SHEET) == pytest.approx(1 - 2.47e-3 * 45 + 2.7e-6 * 45 ** 2)
    assert model.resistance(0.0, SHEET) == pytest.approx(1 + 2.47e-3 * 25 + 2.7e-6 * 25 ** 2)


def test_ptat_only_core():
    core = model.Core(math.log(8), 0.4, -1.2e-3, 1.0, 0.0, SHEET)
    expected = (343.15 / 300.15) * model.resistance(27.0, SHEET) / model.resistance(70.0, SHEET) - 1
    assert core.drift(70.0) == pytest.approx(expected, rel=1e-9)
    assert core.drift(70.0) == pytest.approx(0.2722, abs=1e-3)
    assert core.ptat_share() == 1.0

    fitted = model.fit_core(TEMPS, *readings(core), SHEET, (0.0, 27.0, 70.0))
    assert fitted.ln_k == pytest.approx(math.log(8), rel=1e-9)
    assert fitted.ctat_weight == pytest.approx(0.0, abs=1e-9)
    assert fitted.ptat_weight == pytest.approx(1.0, rel=1e-9)


def test_fit_recovers_a_known_core_in_either_order():
    core = model.Core(2.24, 0.3966, -1.205e-3, 0.05, 0.4, SHEET)
    for temps in (TEMPS, TEMPS[::-1]):
        fitted = model.fit_core(temps, *readings(core, temps), SHEET, (0.0, 27.0, 70.0))
        assert fitted.ptat_weight == pytest.approx(0.05, rel=1e-6)
        assert fitted.ctat_weight == pytest.approx(0.4, rel=1e-6)
        assert fitted.ctat_slope == pytest.approx(-1.205e-3, rel=1e-6)
        assert fitted.ptat_share() == pytest.approx(core.ptat_share(), rel=1e-6)


def test_flat_sum():
    # A constant current, with a PTAT voltage of ln 8 VT and the CTAT
    # voltage that the remainder needs on the resistor.
    current = 20e-9
    ptat_weight, ctat_weight = 2e-8 / 0.5, 1.0
    ptat = [model.thermal_voltage(temp) * math.log(8) for temp in TEMPS]
    ctat = [(current * model.resistance(temp, SHEET) - ptat_weight * volts) / ctat_weight
            for temp, volts in zip(TEMPS, ptat)]
    # The kit's tc2 bends the CTAT voltage that a flat sum needs, which the
    # model's straight line leaves out, by up to about 0.3 %.
    fitted = model.fit_core(TEMPS, ptat, ctat, [current] * len(TEMPS), SHEET, (0.0, 27.0, 70.0))
    for temp in TEMPS:
        assert fitted.current(temp) == pytest.approx(current, rel=5e-3)
    assert abs(fitted.drift(70.0)) < 5e-3
    assert abs(fitted.drift(0.0)) < 5e-3
    # the CTAT voltage falls, so it takes the resistor's fall and the PTAT rise
    assert fitted.ctat_slope < 0


@pytest.mark.parametrize("change", ["nan", "negative", "short", "no_reference", "one_fit_temp"])
def test_fit_rejects_a_garbled_core(change):
    core = model.Core(2.24, 0.3966, -1.205e-3, 0.05, 0.4, SHEET)
    temps, (ptat, ctat, currents), fit = list(TEMPS), readings(core), (0.0, 27.0, 70.0)
    if change == "nan":
        currents[2] = float("nan")
    elif change == "negative":
        ctat[1] = -0.1
    elif change == "short":
        currents = currents[:-1]
    elif change == "no_reference":
        temps[2] = 30.0
    elif change == "one_fit_temp":
        fit = (27.0,)
    with pytest.raises(MeterError):
        model.fit_core(temps, ptat, ctat, currents, SHEET, fit)


#------------------------------------------------------------------------------
# DAC, supply and noise
#------------------------------------------------------------------------------
def dac_readings(base=15e-9, unit=0.33e-9):
    return {code: base + unit * code for code in (0, 1, 2, 4, 8, 16, 31)}


def test_dac_from_single_bits():
    dac = model.Dac.from_codes(dac_readings())
    assert dac.current(21) == pytest.approx(15e-9 + 21 * 0.33e-9)
    assert dac.step() == pytest.approx(0.33e-9 / (15e-9 + 16 * 0.33e-9))
    assert dac.gain(16) == 1.0
    missing = dac_readings()
    del missing[4]
    with pytest.raises(MeterError):
        model.Dac.from_codes(missing)
    falling = dac_readings()
    falling[8] = falling[0] - 1e-12
    with pytest.raises(MeterError):
        model.Dac.from_codes(falling)


def test_supply_sensitivity():
    assert model.supply_sensitivity(19.9e-9, 20.1e-9, 1.5, 1.9, 20e-9) == pytest.approx(0.025)
    assert model.supply_sensitivity(20.1e-9, 19.9e-9, 1.5, 1.9, 20e-9) == pytest.approx(-0.025)
    with pytest.raises(MeterError):
        model.supply_sensitivity(19.9e-9, 20.1e-9, 1.9, 1.5, 20e-9)


def test_noise_fit_and_integral():
    flicker, white, pole = 1e-23, 1.6e-25, 1.4e3
    frequencies = np.logspace(0, 4, 81)
    densities = np.sqrt((flicker / frequencies + white) / (1 + (frequencies / pole) ** 2))
    noise = model.Noise.fit(frequencies[::-1], densities[::-1])
    assert noise.flicker == pytest.approx(flicker, rel=1e-4)
    assert noise.white == pytest.approx(white, rel=1e-4)
    assert noise.pole == pytest.approx(pole, rel=1e-4)
    assert noise.density(100.0) == pytest.approx(math.sqrt((1e-25 + 1.6e-25) / (1 + (100 / 1.4e3) ** 2)), rel=1e-4)

    # the integral against a fine numerical one, and the flicker part alone
    fine = np.logspace(0, 4, 20001)
    numerical = np.trapezoid((flicker / fine + white) / (1 + (fine / pole) ** 2), fine)
    assert noise.power() == pytest.approx(numerical, rel=1e-4)
    assert model.Noise(flicker, 0.0, 1e12).rms() == pytest.approx(math.sqrt(flicker * math.log(1e4)), rel=1e-9)
    assert model.Noise(0.0, white, 1e12).rms() == pytest.approx(math.sqrt(white * (1e4 - 1)), rel=1e-6)

    with pytest.raises(MeterError):
        model.Noise.fit(frequencies[:3], densities[:3])
    with pytest.raises(MeterError):
        model.Noise.fit(frequencies, -densities)
    with pytest.raises(MeterError):
        model.Noise.fit(frequencies, np.where(frequencies > 100, np.nan, densities))


def test_spectrum_parser():
    frequencies, densities = modelbench.parse_spectrum(" 1 2e-13\n 10 7e-14\n\n 100 2.1e-14\n 1000 7e-15\n")
    assert list(frequencies) == [1, 10, 100, 1000]
    assert densities[1] == 7e-14
    for garbled in (" 1 2e-13\n 10 x\n 100 1e-14\n 1000 1e-15\n", " 1 2e-13 3\n 10 1\n 100 1\n 1000 1\n",
                    " 1 2e-13\n 10 1e-13\n", ""):
        with pytest.raises(MeterError):
            modelbench.parse_spectrum(garbled)


#------------------------------------------------------------------------------
# Mismatch and yield
#------------------------------------------------------------------------------
def exact_dac():
    # code 16 reads exactly 20 nA, so the trim leaves no residual
    return model.Dac.from_codes(dac_readings(base=20e-9 - 16 * 0.33e-9))


def no_mismatch(**sigmas):
    values = dict(shared={}, replica=0.0, output=0.0, sink_source=0.0, sink_reference=0.0, sink_legs=(0.0,) * 4)
    return model.Mismatch(**(values | sigmas))


def test_yield_with_no_mismatch():
    result = model.monte_carlo(exact_dac(), no_mismatch(), 1.0, samples=50)
    assert result.trimmed == 50
    assert result.output_pct == 100.0
    assert result.worst("outputs") == pytest.approx(0.0, abs=1e-12)
    assert result.worst("ontimes") == pytest.approx(0.0, abs=1e-12)
    # code 15.5 lies half a step of 0.33 nA below the exact 20 nA of code 16
    assert result.parts[0].untrimmed == pytest.approx(-0.165e-9 / 20e-9, rel=1e-9)


@pytest.mark.parametrize("sigma, expected, tolerance", [(0.01, 0.9973 ** 4, 0.008), (0.015, 0.9545 ** 4, 0.03)])
def test_yield_of_a_known_output_sigma(sigma, expected, tolerance):
    result = model.monte_carlo(exact_dac(), no_mismatch(output=sigma), 1.0, samples=2000, seed=3)
    assert result.output_pct / 100 == pytest.approx(expected, abs=tolerance)
    assert result.ontime_pct == 100.0


def test_ontime_yield_of_a_known_unit_sigma():
    # only k = 1 carries the whole unit sigma; 3 % is 2 sigma at 1.5 %
    legs = tuple(0.015 / math.sqrt(units) for units in model.LEGS)
    result = model.monte_carlo(exact_dac(), no_mismatch(sink_legs=legs), 1.0, samples=2000, seed=4)
    assert result.output_pct == 100.0
    assert result.ontime_pct / 100 == pytest.approx(0.9545, abs=0.03)


def test_sink_ratio_moves_every_ontime():
    result = model.monte_carlo(exact_dac(), no_mismatch(), 1.0 / 1.04, samples=5)
    assert result.ontime_pct == 0.0
    assert result.worst("ontimes") == pytest.approx(0.04, rel=1e-9)
    result = model.monte_carlo(exact_dac(), no_mismatch(), 1.0 / 0.98, samples=5)
    assert result.ontime_pct == 100.0
    assert result.worst("ontimes") == pytest.approx(-0.02, rel=1e-9)


def test_worst_keeps_its_sign_in_either_order():
    parts = [model.Part(0.0, 16, np.array([0.01, -0.025]), np.zeros(1)),
             model.Part(0.0, 16, np.array([0.02, 0.0]), np.zeros(1)), model.Part(0.3)]
    assert model.Yield(parts).worst("outputs") == -0.025
    assert model.Yield(parts[::-1]).worst("outputs") == -0.025
    assert model.Yield(parts).trimmed == 2
    assert model.Yield(parts, limit=0.021).output_pct == pytest.approx(100 / 3)


def test_untrimmed_spread_of_a_known_sigma():
    dac = exact_dac()
    result = model.monte_carlo(dac, no_mismatch(shared={"core": 0.02}, replica=0.01), 1.0, samples=2000, seed=6)
    untrimmed = np.array([part.untrimmed for part in result.parts])
    assert np.std(untrimmed) == pytest.approx(math.hypot(0.02, 0.01), rel=0.06)
    assert np.mean(untrimmed) == pytest.approx(-0.165e-9 / 20e-9, abs=0.002)

    # each shared group drawn on its own adds in quadrature
    shared = {"M2": 0.02, "RC": 0.01, "MN1": 0.01}
    result = model.monte_carlo(dac, no_mismatch(shared=shared, replica=0.01), 1.0, samples=2000, seed=6)
    untrimmed = np.array([part.untrimmed for part in result.parts])
    assert np.std(untrimmed) == pytest.approx(math.sqrt(0.02 ** 2 + 3 * 0.01 ** 2), rel=0.06)
    assert no_mismatch(shared=shared).shared_sigma() == pytest.approx(math.sqrt(0.02 ** 2 + 2 * 0.01 ** 2))


def test_part_outside_the_trim_window_fails():
    result = model.monte_carlo(exact_dac(), no_mismatch(shared={"core": 1.0}), 1.0, samples=200, seed=5)
    assert result.trimmed < 200
    assert result.output_pct < 100.0


def unit_groups(sigma):
    """DAC group errors for units of one sigma each, 45 fixed units and 2^b units in bit b."""
    return dict(dac_fixed=sigma / math.sqrt(45), dac_bits=tuple(sigma / math.sqrt(1 << bit) for bit in range(5)))


def test_moved_dac():
    dac = exact_dac().moved(0.1, (0.1, 0.0, 0.0, 0.0, -0.1))
    assert dac.current(0) == pytest.approx(1.1 * (20e-9 - 16 * 0.33e-9))
    assert dac.current(17) == pytest.approx(1.1 * (20e-9 - 16 * 0.33e-9) + 1.1 * 0.33e-9 + 0.9 * 16 * 0.33e-9)
    assert exact_dac().steps() == pytest.approx([0.33e-9 / 20e-9] * 31)


def test_dac_steps_of_a_known_unit_sigma():
    # A step from code c to c + 1 turns on bit t and off the t bits below it,
    # so it spreads by the unit's sigma times sqrt(2^(t + 1) - 1) units.
    sigma, unit = 0.03, 0.33e-9
    result = model.monte_carlo(exact_dac(), no_mismatch(**unit_groups(sigma)), 1.0, samples=2000, seed=7)
    mean, spread = result.step_spread()
    for code in range(31):
        trailing = (code ^ (code + 1)).bit_length() - 1
        expected = sigma * unit * math.sqrt(2 ** (trailing + 1) - 1) / 20e-9
        assert spread[code] == pytest.approx(expected, rel=0.1), code
        assert mean[code] == pytest.approx(unit / 20e-9, rel=0.02), code
    assert spread[15] == pytest.approx(0.0303 * 0.03 * math.sqrt(31) / 2, rel=0.1)
    lines = modelbench.step_spread(result)
    assert f"{100 * spread[15]:.3f} % from 15 to 16" in lines[0]
    assert lines[1].startswith(f"# model DAC step sigma largest {100 * spread[15]:.3f} % from 15 to 16")


def test_sink_legs_add_by_their_units():
    # Only the leg of 4 units moves, so k = 4 carries its whole sigma, k = 5
    # four fifths of it and k = 1 to 3 none.
    sigma = 0.015
    result = model.monte_carlo(exact_dac(), no_mismatch(sink_legs=(0.0, 0.0, sigma, 0.0)), 1.0, samples=2000,
                               seed=8)
    ontimes = np.array([part.ontimes for part in result.parts])
    assert np.std(ontimes[:, 0:3], axis=0) == pytest.approx([0.0] * 3, abs=1e-12)
    assert np.std(ontimes[:, 3]) == pytest.approx(sigma, rel=0.08)
    assert np.std(ontimes[:, 4]) == pytest.approx(0.8 * sigma, rel=0.08)
    assert np.std(ontimes[:, 14]) == pytest.approx(4 / 15 * sigma, rel=0.08)
    assert list(model.leg_units(13)) == [1, 0, 4, 8]
    with pytest.raises(ValueError):
        no_mismatch(sink_legs=(0.01, 0.01, 0.01))


#------------------------------------------------------------------------------
# Bench inputs
#------------------------------------------------------------------------------
def test_sheet_resistance_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /kit/continuous/parameters_res_high.spice\n")
    assert modelbench.sheet_resistance(header) == 2300.0
    header.write_text(".include /kit/continuous/parameters_fet_tt.spice\n")
    with pytest.raises(MeterError):
        modelbench.sheet_resistance(header)


def test_sheet_table_matches_the_kit():
    import os
    import re
    from pathlib import Path
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    for name, sheet in model.SHEET.items():
        text = (folder / f"parameters_res_{name}.spice").read_text()
        match = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs = \{([-0-9.]+)\+corner_factor\*([-0-9.]+)\}", text)
        assert match, name
        assert float(match[1]) + float(match[2]) == sheet


def test_mismatch_coefficients(tmp_path):
    coefficients = modelbench.mismatch_coefficients()
    assert coefficients["pfet_01v8"] == pytest.approx(5.856e-3)
    assert coefficients["nfet_01v8"] == pytest.approx(3.356e-3)
    assert coefficients["res_xhigh_po"] == pytest.approx(4.64e-2)
    with pytest.raises(MeterError):
        modelbench.mismatch_coefficients(tmp_path / "nokit")


def test_groups_from_a_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt nanobias_core vdd vss vn1\n"
        "X0 n1s vn1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=4 l=8\n"
        "X1 vss vn1 n1s vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=2 l=8\n"
        "X2 n2s vn1 r2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8\n"
        "X3 r2 r3 vss sky130_fd_pr__res_xhigh_po_0p35 l=250\n"
        ".ends nanobias_core\n"
        ".subckt nanobias_mirror vdd vss\n"
        "XMO0_1 so0_1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=20 ; unit\n"
        "XMO0_2 so0_2 vp so0_1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=20 m=2\n"
        ".ends nanobias_mirror\n")
    devices = modelbench.core_group(netlist, "vn1", {"n1s", "vss"})
    assert [device.path for device in devices] == ["xcore.x0", "xcore.x1"]
    assert devices[1].sigma({"nfet_01v8_lvt": 5.456e-3}) == pytest.approx(5.456e-3 / 4)
    assert devices[0].vector() == "@m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8_lvt[delvto]"
    assert [device.path for device in modelbench.named_group(netlist, ["xmirror.xmo0_1"])] == ["xmirror.xmo0_1"]
    with pytest.raises(MeterError):
        modelbench.named_group(netlist, ["xmirror.xmo0_2"])
    with pytest.raises(MeterError):
        modelbench.core_group(netlist, "va", {"n3s", "vss"})


def test_core_without_the_resistor_coefficient():
    core = model.Core(math.log(8), 0.4, -1.2e-3, 1.0, 0.0, SHEET, coefficient=False)
    assert core.drift(70.0) == pytest.approx(343.15 / 300.15 - 1, rel=1e-9)
    ctat = model.Core(math.log(8), 0.4, -1.2e-3, 0.0, 1.0, SHEET, coefficient=False)
    assert ctat.drift(70.0) == pytest.approx(-1.2e-3 * 43 / 0.4, rel=1e-9)


def test_parts_file(tmp_path):
    parts = [model.Part(0.01, 17, np.array([0.002, -0.004]), np.array([0.01, 0.03])), model.Part(0.4)]
    modelbench.write_parts(model.Yield(parts), tmp_path / "parts.csv")
    lines = (tmp_path / "parts.csv").read_text().splitlines()
    assert lines[1] == "1.0000,17,-0.4000,3.0000"
    assert lines[2] == "40.0000,rejected,,"


def test_resistor_chains(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt nanobias_core vdd vss r2 va\n"
        "X7 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=250\n"
        "X3 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=250\n"
        "X1 r2 a vss sky130_fd_pr__res_xhigh_po_0p35 l=250 ; top\n"
        "X5 vss b vss sky130_fd_pr__res_xhigh_po_0p35 l=250\n"
        "X6 va vss vss sky130_fd_pr__res_xhigh_po_0p69 l=100 mult=2\n"
        "X9 n1s vn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8\n"
        ".ends nanobias_core\n"
        ".subckt nanobias_mirror vdd vss\n"
        "X1 r2 a vss sky130_fd_pr__res_xhigh_po_0p35 l=250\n"
        ".ends nanobias_mirror\n")
    chain = modelbench.resistor_chain(netlist, "r2")
    assert [segment.instance for segment in chain] == ["x1", "x3", "x5"]
    coefficients = {"res_xhigh_po": 4.64e-2}
    assert chain[0].sigma(coefficients) == pytest.approx(4.96e-3, rel=1e-3)
    single = modelbench.resistor_chain(netlist, "va")
    assert single[0].sigma(coefficients) == pytest.approx(4.64e-2 / math.sqrt(0.69 * 100 * 2))

    chains = {"RP": chain, "RC": single}
    text = modelbench.moved_netlist(netlist, chains)
    lines = text.splitlines()
    assert lines[3] == "X1 r2 a vss sky130_fd_pr__res_xhigh_po_0p35_moved l=250 sigmas={sigmas_rp}"
    assert lines[5] == "X6 va vss vss sky130_fd_pr__res_xhigh_po_0p69_moved l=100 mult=2 sigmas={sigmas_rc}"
    assert lines[1] == "X7 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=250"
    assert lines[9] == "X1 r2 a vss sky130_fd_pr__res_xhigh_po_0p35 l=250"
    assert len(lines) == len(netlist.read_text().splitlines())

    # a branch, a chain that never reaches vss, and a segment that is gone
    branched = tmp_path / "branched.spice"
    branched.write_text(netlist.read_text().replace("X5 vss b", "X5 vss b vss sky130_fd_pr__res_xhigh_po_0p35 "
                                                                 "l=250\nX8 b vss"))
    with pytest.raises(MeterError):
        modelbench.resistor_chain(branched, "r2")
    open_chain = tmp_path / "open.spice"
    open_chain.write_text(netlist.read_text().replace("X5 vss b", "X5 c b"))
    with pytest.raises(MeterError):
        modelbench.resistor_chain(open_chain, "r2")
    gone = tmp_path / "gone.spice"
    gone.write_text(netlist.read_text().replace("X3 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=250\n", ""))
    with pytest.raises(MeterError):
        modelbench.moved_netlist(gone, chains)


def test_moved_resistor_follows_the_kit(tmp_path):
    chain = [modelbench.Segment("x1", 0.35, 250.0)]
    text = modelbench.moved_resistor({"RP": chain})
    assert ".param sigmas_rp=0\n" in text
    assert ("rbody = {rbody0*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*"
            "(MC_MM_SWITCH*AGAUSS(0,1.0,1)+sigmas)/sqrt(w*l*mult))}") in text
    assert ".subckt sky130_fd_pr__res_xhigh_po_0p35_moved r0 r1 sub mult=1 l=1 sigmas=0\n" in text
    assert "sky130_fd_pr__res_xhigh_po_tc_moved l=l w=0.35 mult=mult sigmas=sigmas\n" in text
    assert "(TEMPER-25)" in text

    # a kit whose body draws its mismatch in another form
    kit = Path(os.environ["PDK_ROOT"])
    for relative in (tempco.MODELS, tempco.CELLS):
        copy = tmp_path / relative
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text((kit / relative).read_text().replace("MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult)",
                                                             "MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l)"))
    with pytest.raises(MeterError):
        modelbench.moved_resistor({"RP": chain}, tmp_path)


#------------------------------------------------------------------------------
# Mismatch runs on a stand-in circuit
#------------------------------------------------------------------------------
# Each moved member of a group moves the group's current by the effect of its
# kind over the group's size, so the whole group moves by the effect and the
# bench must report the effect over the square root of the size.
EFFECTS = {"core": 0.02, "mirror": 0.01, "resistor": 0.005, "stack": 0.008, "sink_source": 0.006,
           "sink_reference": 0.004, "leg": 0.003, "units": 0.025, "cascodes": 0.002}
UNIT = 20e-9 / 61


class StandInRun:
    def __init__(self, values):
        self.values = values
        self.log = "stand-in"

    def mean(self, name):
        if name not in self.values:
            raise MeterError(f"no vector {name}")
        return self.values[name]


class StandInSession:
    def __init__(self):
        self.parameters = {}

    def command(self, text):
        name, value = text.removeprefix("alterparam ").split("=")
        self.parameters[name] = float(value)


class StandInPowered:
    def __init__(self, bench, code, k, moved):
        self.bench, self.code, self.k, self.moved = bench, code, k, moved

    def advance(self, duration):
        values = self.bench.values(self.code, self.k, self.moved)
        if self.moved and self.bench.garbled:
            values[self.bench.garbled] = float("nan")
        if self.moved and self.bench.missing:
            del values[self.bench.missing]
        return StandInRun(values)


class StandInBench:
    def __init__(self, netlist, chains, garbled=None, missing=None, stacks=None):
        self.stacks = stacks or {}
        self.session = StandInSession()
        self.chains = chains
        self.garbled = garbled
        self.missing = missing
        self.groups = {}
        for name, (gate, channel) in modelbench.CORE_GROUPS.items():
            self.add(modelbench.core_group(netlist, gate, channel), ("core", name))
        for name, names in modelbench.MIRROR_GROUPS.items():
            self.add(modelbench.named_group(netlist, names), ("mirror", name))
        for output, names in modelbench.OUTPUT_STACKS.items():
            self.add(modelbench.named_group(netlist, names), ("stack", output))
        for name, names in modelbench.SINK_GROUPS.items():
            self.add(modelbench.named_group(netlist, names), (name, name))
        for units, names in modelbench.SINK_LEGS.items():
            self.add(modelbench.named_group(netlist, names), ("leg", units))
        for kind, groups in (("units", modelbench.DAC_UNITS), ("cascodes", modelbench.DAC_CASCODES)):
            for group, (gate, channel) in groups.items():
                self.add(modelbench.core_group(netlist, gate, channel), (kind, group))
        self.sizes = {}
        for key in self.groups.values():
            self.sizes[key] = self.sizes.get(key, 0) + 1

    def add(self, devices, key):
        for device in devices:
            self.groups[device.vector()] = key

    def settle_up(self, code, *, temp, vdd, rep_en, k, alters=()):
        return StandInPowered(self, code, k, [alter.split(" = ")[0] for alter in alters])

    def errors(self, moved):
        errors = {}
        for vector in moved:
            key = self.groups[vector]
            effect = self.stacks.get(key[1], EFFECTS["stack"]) if key[0] == "stack" else EFFECTS[key[0]]
            errors[key] = errors.get(key, 0.0) + effect / self.sizes[key]
        for name in self.chains:
            errors[("resistor", name)] = EFFECTS["resistor"] * self.session.parameters.get(
                modelbench.chain_parameter(name), 0.0)
        return errors

    def values(self, code, k, moved):
        errors = self.errors(moved)
        group = lambda kind, name: errors.get((kind, name), 0.0)
        dac = lambda group_name: 1 + group("units", group_name) + group("cascodes", group_name)
        current = UNIT * (45 * dac("fixed") + sum((1 << bit) * dac(bit) for bit in range(5) if code >> bit & 1))
        shared = np.prod([1 + error for (kind, _), error in errors.items() if kind in ("core", "mirror", "resistor")])
        values = {output: current * shared * (1 + group("stack", output)) for output in modelbench.OUTPUT_STACKS}
        legs = sum(units * (1 + group("leg", units)) for units in model.LEGS if k & units)
        values[modelbench.SINK] = (-current / 2 * shared * (1 + group("sink_source", "sink_source"))
                                   / (1 + group("sink_reference", "sink_reference")) * legs)
        return values


@pytest.fixture
def schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "ip" / f"{cell}.spice").read_text()
                               for cell in ("nanobias_core", "nanobias_mirror", "nanobias_ontime")))
    chains = {name: modelbench.resistor_chain(netlist, net) for name, net in modelbench.RESISTOR_CHAINS.items()}
    return netlist, chains


def test_mismatch_runs_of_known_groups(schematic):
    netlist, chains = schematic
    bench = StandInBench(netlist, chains)
    nominal = bench.values(model.MID_CODE, modelbench.SINK_K, [])
    codes = {code: bench.values(code, modelbench.SINK_K, [])["rep"] for code in modelbench.DAC_CODES}
    sigmas, lines = modelbench.mismatch(bench, netlist, 1.7, nominal, codes, chains)

    assert sigmas.shared["M2"] == pytest.approx(0.02 / math.sqrt(8), rel=1e-9)
    assert sigmas.shared["MSD"] == pytest.approx(0.02 / math.sqrt(28), rel=1e-9)
    assert sigmas.shared["MN2"] == pytest.approx(0.01 / math.sqrt(2), rel=1e-9)
    assert sigmas.shared["MP"] == pytest.approx(0.01 / math.sqrt(7), rel=1e-9)
    assert sigmas.shared["RP"] == pytest.approx(0.005 / math.sqrt(5), rel=1e-9)
    assert sigmas.shared["RC"] == pytest.approx(0.005 / math.sqrt(26), rel=1e-9)
    assert bench.session.parameters == {"sigmas_rp": 0.0, "sigmas_rc": 0.0}
    assert sigmas.replica == pytest.approx(0.008 / math.sqrt(7), rel=1e-9)
    assert sigmas.output == pytest.approx(0.008 / math.sqrt(7), rel=1e-9)
    assert sigmas.sink_source == pytest.approx(0.006 / math.sqrt(14), rel=1e-9)
    assert sigmas.sink_reference == pytest.approx((1 - 1 / 1.004) / math.sqrt(8), rel=1e-9)
    assert sigmas.sink_legs == pytest.approx([0.003 / math.sqrt(size) for size in (8, 16, 8, 9)], rel=1e-9)
    dac = math.hypot(0.025, 0.002)
    assert sigmas.dac_fixed == pytest.approx(dac / math.sqrt(45), rel=1e-9)
    assert sigmas.dac_bits == pytest.approx([dac / math.sqrt(1 << bit) for bit in range(5)], rel=1e-9)
    assert "# mismatch DAC bit 3: 8 units 0.884 % (2.500 % a unit), 8 cascodes 0.071 % of its current" in lines


@pytest.mark.parametrize("worst", ["out0", "out3"])
def test_mismatch_keeps_the_worst_output_stack(schematic, worst):
    netlist, chains = schematic
    bench = StandInBench(netlist, chains, stacks={worst: 0.012, "rep": 0.004})
    nominal = bench.values(model.MID_CODE, modelbench.SINK_K, [])
    codes = {code: bench.values(code, modelbench.SINK_K, [])["rep"] for code in modelbench.DAC_CODES}
    sigmas, _ = modelbench.mismatch(bench, netlist, 1.7, nominal, codes, chains)
    assert sigmas.output == pytest.approx(0.012 / math.sqrt(7), rel=1e-9)
    assert sigmas.replica == pytest.approx(0.004 / math.sqrt(7), rel=1e-9)


@pytest.mark.parametrize("garbled", ["rep", modelbench.SINK, "out2"])
def test_mismatch_fails_on_a_garbled_reading(schematic, garbled):
    netlist, chains = schematic
    bench = StandInBench(netlist, chains, garbled)
    nominal = bench.values(model.MID_CODE, modelbench.SINK_K, [])
    codes = {code: bench.values(code, modelbench.SINK_K, [])["rep"] for code in modelbench.DAC_CODES}
    with pytest.raises(MeterError):
        modelbench.mismatch(bench, netlist, 1.7, nominal, codes, chains)


@pytest.mark.parametrize("missing", ["rep", modelbench.SINK, "out3"])
def test_mismatch_fails_on_a_missing_reading(schematic, missing):
    netlist, chains = schematic
    bench = StandInBench(netlist, chains, missing=missing)
    nominal = bench.values(model.MID_CODE, modelbench.SINK_K, [])
    codes = {code: bench.values(code, modelbench.SINK_K, [])["rep"] for code in modelbench.DAC_CODES}
    with pytest.raises(MeterError):
        modelbench.mismatch(bench, netlist, 1.7, nominal, codes, chains)
