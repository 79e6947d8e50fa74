#------------------------------------------------------------------------------
# test_startup.py
# Settling measure of the start-up bench
#------------------------------------------------------------------------------
import numpy as np
import pytest

from nanobias import startup
from nanobias.meter import MeterError

TIME = np.linspace(0.0, 2e-3, 4001)
FINAL = 20e-9


def rising(tau, delay=0.0):
    """A current that starts at delay and rises to FINAL with time constant tau."""
    return np.where(TIME < delay, 0.0, FINAL * (1 - np.exp(-(TIME - delay) / tau)))


def test_supply_crossing_of_a_ramp():
    supply = np.clip(TIME / 10e-6, 0, 1) * 1.7
    assert startup.supply_crossing(TIME, supply) == pytest.approx(1.5 / 1.7 * 10e-6, abs=0.5e-6)
    with pytest.raises(MeterError, match="never reaches"):
        startup.supply_crossing(TIME, 0.85 * supply)


def test_settling_of_a_known_exponential():
    # Within 2 % after tau ln 50 from its start, counted from the supply's crossing
    tau, delay, crossing = 50e-6, 100e-6, 20e-6
    seconds, settled = startup.settle_time(TIME, rising(tau, delay), crossing)
    assert settled
    assert seconds == pytest.approx(delay + tau * np.log(50) - crossing, abs=1e-6)


def test_twice_as_slow_reads_about_twice_as_long():
    fast, _ = startup.settle_time(TIME, rising(40e-6), 0.0)
    slow, _ = startup.settle_time(TIME, rising(80e-6), 0.0)
    assert slow / fast == pytest.approx(2.0, rel=0.02)


def test_the_last_excursion_counts_in_either_order():
    current = np.full_like(TIME, FINAL)
    early, late = (TIME > 100e-6) & (TIME < 110e-6), (TIME > 700e-6) & (TIME < 705e-6)
    for first, second in ((1.1, 0.93), (0.93, 1.1)):
        bumped = current.copy()
        bumped[early] *= first
        bumped[late] *= second
        seconds, settled = startup.settle_time(TIME, bumped, 0.0)
        assert settled and seconds == pytest.approx(705e-6, abs=1e-6)


def test_overshoot_and_undershoot_both_leave_the_band():
    current = np.full_like(TIME, FINAL)
    current[(TIME > 300e-6) & (TIME < 301e-6)] *= 0.97
    assert startup.settle_time(TIME, current, 0.0)[0] == pytest.approx(301e-6, abs=1e-6)
    current = np.full_like(TIME, FINAL)
    current[(TIME > 300e-6) & (TIME < 301e-6)] *= 1.019
    assert startup.settle_time(TIME, current, 0.0)[0] == 0.0


def test_settling_before_the_crossing_reads_zero():
    seconds, settled = startup.settle_time(TIME, rising(5e-6), 500e-6)
    assert settled and seconds == 0.0


def test_a_current_still_moving_at_the_end_is_a_lower_bound():
    current = FINAL * (1 + 0.05 * np.sin(2 * np.pi * TIME / 200e-6))
    seconds, settled = startup.settle_time(TIME, current, 0.0)
    assert not settled
    assert seconds == pytest.approx(TIME[-1])


@pytest.mark.parametrize("current, message", [
    (np.zeros_like(TIME), "carries nothing"),
    (np.full_like(TIME, -FINAL), "carries nothing"),
    (np.full_like(TIME, np.nan), "no usable samples"),
    (np.full(10, FINAL), "no usable samples"),
])
def test_a_dead_or_garbled_current_fails(current, message):
    with pytest.raises(MeterError, match=message):
        startup.settle_time(TIME, current, 0.0)


def test_a_run_shorter_than_its_final_window_fails():
    short = TIME[:20]
    with pytest.raises(MeterError, match="final window"):
        startup.final_current(short, np.full_like(short, FINAL))


def test_bench_without_a_corner_fails(monkeypatch, capsys):
    for name in ("CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert startup.bench_command(startup.startup_bench, ["--bench"]) == 1
    assert "no corner to simulate" in capsys.readouterr().err
