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


def test_supply_crossing_after_an_outage_is_the_return():
    # Up at 10 us, down from 1.0 ms to 1.1 ms, back from 1.15 ms to 1.16 ms
    time = np.linspace(0.0, 2e-3, 20001)
    supply = 1.7 * np.interp(time, [0, 10e-6, 1.0e-3, 1.1e-3, 1.15e-3, 1.16e-3, 2e-3], [0, 1, 1, 0, 0, 1, 1])
    assert startup.supply_crossing(time, supply) == pytest.approx(1.5 / 1.7 * 10e-6, abs=0.2e-6)
    back = startup.supply_crossing(time, supply, after=1.15e-3)
    assert back == pytest.approx(1.15e-3 + 1.5 / 1.7 * 10e-6, abs=0.2e-6)
    with pytest.raises(MeterError, match="never reaches"):
        startup.supply_crossing(time, np.where(time < 1.1e-3, supply, 0.0), after=1.15e-3)


def test_outage_windows_follow_each_other():
    case = startup.Case(1, 10e-6, 0, 2.5e-3, "10 us ramp",
                        (startup.Outage(50e-6, 10e-6), startup.Outage(500e-6, 1e-3)))
    first, short, long = case.windows()
    assert (first.start, first.bottom, first.end) == (0.0, 0.0, 2.5e-3)
    assert short.start == pytest.approx(2.5e-3)
    assert short.bottom == pytest.approx(2.5e-3 + startup.FALL + 50e-6)
    assert short.end == pytest.approx(short.bottom + 10e-6 + startup.TAIL)
    assert long.start == pytest.approx(short.end)
    assert long.bottom == pytest.approx(long.start + startup.FALL + 500e-6)
    assert long.end == pytest.approx(long.bottom + 1e-3 + startup.TAIL)
    values = case.parameters()
    assert values["down1"] == pytest.approx(short.start) and values["down2"] == pytest.approx(long.start)
    assert (values["hold1"], values["back1"], values["hold2"], values["back2"]) == (50e-6, 10e-6, 500e-6, 1e-3)
    # Slots without an outage fall beyond the run
    assert values["down3"] > long.end and values["down4"] > values["down3"]


def test_more_outages_than_the_fixture_takes_fail():
    case = startup.Case(1, 10e-6, 0, 2.5e-3, "10 us ramp", startup.OUTAGES + startup.OUTAGES[:1])
    with pytest.raises(MeterError, match="takes 4"):
        case.parameters()


def outage_run(recovers):
    """A run with one 50 us outage: the current comes back with tau 50 us, or stays off."""
    case = startup.Case(1, 10e-6, 0, 1e-3, "10 us ramp", (startup.Outage(50e-6, 10e-6),))
    first, outage = case.windows()
    time = np.unique(np.concatenate([np.linspace(0.0, outage.end, 40001), [first.end, outage.end]]))
    supply = 1.7 * np.interp(time, [0, 10e-6, outage.start, outage.start + startup.FALL, outage.bottom,
                                    outage.bottom + 10e-6, outage.end], [0, 1, 1, 0, 0, 1, 1])
    back = outage.bottom + 10e-6
    # The part stops half way down the fall
    current = np.where(time < outage.start + startup.FALL / 2, FINAL * (1 - np.exp(-time / 50e-6)), 0.0)
    if recovers:
        current = np.where(time > back, FINAL * (1 - np.exp(-(time - back) / 50e-6)), current)
    core = np.where((time < outage.start + startup.FALL / 2) | recovers, 0.05, 0.0)
    return case, time, supply, core, current


def test_each_power_up_reads_from_its_own_crossing():
    case, time, supply, core, current = outage_run(recovers=True)
    lines = []
    for window in case.windows():
        lines += startup.read_window(1, window, time, supply, core, {"out0": current})
    settles = [float(line.split("=")[1]) for line in lines if line.startswith("settle_us")]
    # Within 2 % after 50 us ln 50 from its start: from 0 for the first, and
    # from the end of the return ramp, 1.2 us after its crossing, for the second
    assert settles[0] == pytest.approx(1e6 * 50e-6 * np.log(50) - 1e6 * 1.5 / 1.7 * 10e-6, abs=0.5)
    assert settles[1] == pytest.approx(1e6 * (50e-6 * np.log(50) + (1 - 1.5 / 1.7) * 10e-6), abs=0.5)


def test_a_part_that_stays_off_after_an_outage_reads_a_lower_bound():
    case, time, supply, core, current = outage_run(recovers=False)
    outage = case.windows()[1]
    back = startup.supply_crossing(time, supply, after=outage.bottom)
    for core_now in (core, np.full_like(core, 0.05)):
        lines = startup.read_window(1, outage, time, supply, core_now, {"out0": current, "sink": current})
        settles = [float(line.split("=")[1]) for line in lines if line.startswith("settle_us")]
        assert settles == pytest.approx([1e6 * (outage.end - back)] * 2, abs=0.01)
        assert any("lower bound" in line for line in lines)


def test_a_window_beyond_the_run_fails():
    case, time, supply, core, current = outage_run(recovers=True)
    outage = case.windows()[1]
    short = time < outage.end - 100e-6
    with pytest.raises(MeterError, match="no samples up to"):
        startup.read_window(1, outage, time[short], supply[short], core[short], {"out0": current[short]})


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


def test_core_in_the_resistor_false_state_fails():
    time = np.linspace(0.0, 2e-3, 2001)
    supply = np.full_like(time, 1.5)
    core = np.full_like(time, 0.05)
    startup.check_core(time, core, supply, "log")
    for false in (480.0, -0.5):
        bad = core.copy()
        bad[1500:] = false
        with pytest.raises(MeterError, match="outside the rails"):
            startup.check_core(time, bad, supply, "log")
