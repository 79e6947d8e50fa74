#------------------------------------------------------------------------------
# test_model.py
# Model equations, fit, Monte Carlo and bench parsers
#------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from nanobias import model, modelbench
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
    values = dict(core=0.0, replica=0.0, output=0.0, sink_source=0.0, sink_reference=0.0, sink_unit=0.0)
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
    result = model.monte_carlo(exact_dac(), no_mismatch(sink_unit=0.015), 1.0, samples=2000, seed=4)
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
    result = model.monte_carlo(dac, no_mismatch(core=0.02, replica=0.01), 1.0, samples=2000, seed=6)
    untrimmed = np.array([part.untrimmed for part in result.parts])
    assert np.std(untrimmed) == pytest.approx(math.hypot(0.02, 0.01), rel=0.06)
    assert np.mean(untrimmed) == pytest.approx(-0.165e-9 / 20e-9, abs=0.002)


def test_part_outside_the_trim_window_fails():
    result = model.monte_carlo(exact_dac(), no_mismatch(core=1.0), 1.0, samples=200, seed=5)
    assert result.trimmed < 200
    assert result.output_pct < 100.0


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
