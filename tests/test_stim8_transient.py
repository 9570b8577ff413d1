import importlib.util
import math
import os

import numpy as np

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "stim8_transient.py")

spec = importlib.util.spec_from_file_location("stim8_transient", SCRIPT)
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)

EVENT = 10e-6
STEP = 5e-9


def wave(current, stop=20e-6):
    time = np.arange(0, stop, STEP)
    return time, current(time)


def between(low, high):
    return lambda time: ((time >= low) & (time < high)).astype(float)


def test_a_dip_of_a_fiftieth_of_a_percent_reads_so_at_every_placement():
    # 2.54 pC lost after the event, 0.02 % of 127 LSB over 50 us
    time, current = wave(lambda time: 254e-6 - 2.54e-6 * between(EVENT + 0.1e-6, EVENT + 1.1e-6)(time))
    errors = runner.event_errors(time, current, EVENT, 127)
    assert errors["mid"] == pytest.approx(-0.02, rel=1e-2)
    assert errors["end"] == pytest.approx(-0.02, rel=1e-2)
    assert errors["before"] == pytest.approx(-0.02, rel=1e-2)


def test_a_bump_reads_positive_and_scales_with_the_code():
    time, current = wave(lambda time: 1022e-6 + 5.11e-6 * between(EVENT, EVENT + 2e-6)(time))
    errors = runner.event_errors(time, current, EVENT, 511)
    assert errors["mid"] == pytest.approx(0.02, rel=1e-2)


def test_a_lasting_shift_counts_to_the_end_of_the_phase():
    # 0.1 % of the current from 1 us after the event on
    time, current = wave(lambda time: 254e-6 + 0.254e-6 * (time >= EVENT + 1e-6))
    errors = runner.event_errors(time, current, EVENT, 127)
    assert errors["before"] == pytest.approx(0.1, abs=1e-4)
    assert errors["mid"] == pytest.approx(0.1 * 24 / 50, abs=1e-4)
    assert errors["end"] == pytest.approx(0.1 * 1 / 50, abs=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_the_worst_placement_is_the_larger_excursion_in_either_order(sign):
    # +1 pC from 0 to 0.5 us after the event, then -3 pC from 1 to 1.5 us: the phase that ends at
    # 0.5 us reads +1 pC and the one that ends after 1.5 us reads -2 pC
    first = between(EVENT, EVENT + 0.5e-6)
    second = between(EVENT + 1e-6, EVENT + 1.5e-6)
    time, current = wave(lambda time: 254e-6 + sign * (2e-6 * first(time) - 6e-6 * second(time)))
    full = 127 * 2e-6 * 50e-6
    assert runner.event_errors(time, current, EVENT, 127)["end"] == pytest.approx(-sign * 200 * 1e-12 / full,
                                                                                   rel=2e-2)
    time, current = wave(lambda time: 254e-6 + sign * (-6e-6 * first(time) + 2e-6 * second(time)))
    assert runner.event_errors(time, current, EVENT, 127)["end"] == pytest.approx(-sign * 300 * 1e-12 / full,
                                                                                   rel=2e-2)


def test_a_window_outside_the_run_fails():
    time, current = wave(lambda time: 254e-6 + 0 * time, stop=12e-6)
    with pytest.raises(runner.BenchError):
        runner.event_errors(time, current, EVENT, 127)


def test_settling_of_an_exponential_to_one_lsb():
    release = 1e-6
    time, current = wave(lambda time: 1022e-6 * (1 - np.exp(-np.clip(time - release, 0, None) / 1e-6)), stop=18e-6)
    settle, final = runner.settle_time(time, current, release)
    assert final == pytest.approx(1022e-6, rel=1e-6)
    assert settle == pytest.approx(1e-6 * math.log(1022 / 2), abs=0.02e-6)


def test_a_drifting_or_missing_current_reads_the_run_length():
    release = 1e-6
    time, current = wave(lambda time: 1022e-6 + 1e-6 * (time > 15e-6), stop=18e-6)
    assert runner.settle_time(time, current, release)[0] == pytest.approx(time[-1] - release)
    time, current = wave(lambda time: 0 * time, stop=18e-6)
    assert runner.settle_time(time, current, release)[0] == pytest.approx(time[-1] - release)


def test_supply_less_delivered_current():
    time = np.linspace(0, 10e-6, 101)
    flat = np.ones_like(time)
    result = {"time": time, "i(vavdd)": -1.3e-3 * flat, "i(vdvdd)": -1e-6 * flat, "i(vavss)": 1.303e-3 * flat}
    for channel in range(runner.CHANNELS):
        result[f"i(vsense_{channel})"] = (1e-3 if channel == 0 else 0.0) * flat
    supply, load, unaccounted = runner.supply_means(result, 2e-6, 8e-6)
    assert supply == pytest.approx(301e-6, rel=1e-9)
    assert load == pytest.approx(1e-3, rel=1e-9)
    assert unaccounted == pytest.approx(0.0, abs=1e-12)


def test_pin_sources_step_with_edges():
    schedule = runner.Schedule(enable=0)
    schedule.change(1e-6, "enable", 1)
    schedule.change(2e-6, "code", 5, 3)
    assert schedule.source("enable") == "pwl(0 {0*vlogic} 1e-06 {0*vlogic} 1.005e-06 {1*vlogic})"
    assert schedule.source("code_3_2") == "pwl(0 {0*vlogic} 2e-06 {0*vlogic} 2.005e-06 {1*vlogic})"
    assert schedule.source("code_3_1") == "{0*vlogic}"
    with pytest.raises(runner.BenchError):
        runner.bits(512)


def test_missing_or_garbled_waves_fail(tmp_path):
    with pytest.raises(runner.BenchError):
        runner.read_wave(str(tmp_path / "wave.txt"), ["i(vsense_0)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time i(vsense_0)\n0 1e-3\n1e-9 nan\n")
    with pytest.raises(runner.BenchError):
        runner.read_wave(str(garbled), ["i(vsense_0)"])
