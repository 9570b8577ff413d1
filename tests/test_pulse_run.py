import importlib.util
import os
import re

import numpy as np

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "pulse_run.py")

spec = importlib.util.spec_from_file_location("pulse_run", SCRIPT)
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)

LSB = 2e-6


def currents(code_191, leakage=0.0):
    return {0: leakage, 191: code_191 * LSB + leakage, 511: 511 * LSB + leakage}


def test_two_lsb_of_phase_charge_give_two_lsb():
    inl_mean, inl_settled, difference = runner.transfer_difference(currents(193), currents(191))
    assert inl_mean == pytest.approx(2.0, abs=1e-9)
    assert inl_settled == pytest.approx(0.0, abs=1e-9)
    assert difference == pytest.approx(2.0, abs=1e-9)


def test_settled_current_above_the_mean_gives_a_negative_difference():
    assert runner.transfer_difference(currents(191), currents(192.5))[2] == pytest.approx(-1.5, abs=1e-9)


def test_endpoints_remove_gain_and_leakage():
    mean = {code: 2 * value + 3e-9 for code, value in currents(191.5).items()}
    assert runner.transfer_difference(mean, currents(191))[2] == pytest.approx(0.5, abs=1e-9)


def phases(times, current, anodic, cathodic, step=10e-9):
    """Waveform sampled every step, with current and drives as functions of time."""
    time = np.arange(0, times, step)
    return time, current(time), anodic(time), cathodic(time)


def between(low, high):
    return lambda time: ((time >= low) & (time < high)).astype(float)


def test_window_stops_where_the_next_phase_starts():
    # anodic 10 to 30 us, cathodic from 31 us with no gap but the dead time
    current = lambda time: 1e-3 * between(10e-6, 30e-6)(time) - 1e-3 * between(31e-6, 51e-6)(time)
    time, electrode, anodic, cathodic = phases(60e-6, current, between(10e-6, 30e-6), between(31e-6, 51e-6))
    mean, settled = runner.first_phase(time, electrode, anodic, cathodic, 20e-6)
    assert mean == pytest.approx(1e-3, rel=1e-3)
    assert settled == pytest.approx(1e-3, rel=1e-6)


def test_cathodic_first_phase_reads_negative_and_its_tail_counts():
    # 50 uA flows for 0.5 us after the release, which belongs to the phase
    current = lambda time: (-1e-3 * between(5e-6, 25e-6)(time) - 50e-6 * between(25e-6, 25.5e-6)(time)
                            + 2e-3 * between(27e-6, 47e-6)(time))
    time, electrode, anodic, cathodic = phases(50e-6, current, between(27e-6, 47e-6), between(5e-6, 25e-6))
    mean, settled = runner.first_phase(time, electrode, anodic, cathodic, 20e-6)
    assert mean == pytest.approx(-1e-3 - 50e-6 * 0.5 / 20, rel=1e-3)
    assert settled == pytest.approx(-1e-3, rel=1e-6)


def test_settled_current_ignores_the_start_of_the_phase():
    current = lambda time: between(2e-6, 52e-6)(time) * 1e-3 * (1 - 0.1 * np.exp(-(time - 2e-6) / 2e-6))
    time, electrode, anodic, cathodic = phases(55e-6, current, between(2e-6, 52e-6), lambda time: 0 * time)
    mean, settled = runner.first_phase(time, electrode, anodic, cathodic, 50e-6)
    assert settled == pytest.approx(1e-3, rel=1e-6)
    assert mean == pytest.approx(1e-3 * (1 - 0.1 * 2 / 50), rel=1e-3)


def test_phase_without_a_next_one_reads_to_the_end():
    current = between(2e-6, 22e-6)
    time, electrode, anodic, cathodic = phases(24e-6, lambda time: 1e-3 * current(time), current,
                                               lambda time: 0 * time)
    assert runner.first_phase(time, electrode, anodic, cathodic, 20e-6)[0] == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("anodic, stop", [
    (lambda time: 0 * time, 30e-6),
    (between(2e-6, 40e-6), 30e-6),
    (between(2e-6, 22e-6), 15e-6),
])
def test_no_phase_an_endless_one_or_a_short_run_fails(anodic, stop):
    time, electrode, anodic_drive, cathodic = phases(stop, lambda time: 0 * time, anodic, lambda time: 0 * time)
    with pytest.raises(runner.dac_state.SimulationError):
        runner.first_phase(time, electrode, anodic_drive, cathodic, 20e-6)


def write(path, text):
    path.write_text(text)
    return str(path)


def test_phase_file_is_read(tmp_path):
    path = write(tmp_path / "phase_wave.txt", " time i(vsense) v(anodic_state) v(cathodic_state)\n"
                 " 0 0 0 0\n 1e-6 1e-3 1 0\n 2e-6 1e-3 1 0\n")
    time, current, anodic, cathodic = runner.read_phases(path)
    assert list(time) == [0, 1e-6, 2e-6]
    assert list(current) == [0, 1e-3, 1e-3]
    assert list(anodic) == [0, 1, 1] and list(cathodic) == [0, 0, 0]


@pytest.mark.parametrize("text", [
    "",
    " time i(vsense) v(cathodic_state) v(anodic_state)\n 0 0 0 0\n 1e-6 1e-3 1 0\n",
    " time i(vsense) v(anodic_state) v(cathodic_state)\n 0 0 0 0\n",
    " time i(vsense) v(anodic_state) v(cathodic_state)\n 0 0 0 0\n 1e-6 1e-3x 1 0\n",
    " time i(vsense) v(anodic_state) v(cathodic_state)\n 0 0 0 0\n 1e-6 nan 1 0\n",
    " time i(vsense) v(anodic_state) v(cathodic_state)\n 0 0 0 0\n 1e-6 1e-3 1\n",
    " time i(vsense) v(anodic_state) v(cathodic_state)\n 1e-6 0 0 0\n 1e-6 1e-3 1 0\n",
])
def test_missing_or_garbled_phase_file_fails(tmp_path, text):
    path = write(tmp_path / "phase_wave.txt", text)
    with pytest.raises(runner.dac_state.SimulationError):
        runner.read_phases(path)


def test_absent_phase_file_fails(tmp_path):
    with pytest.raises(OSError):
        runner.read_phases(str(tmp_path / "phase_wave.txt"))


def sequencer_default(name):
    text = open(os.path.join(ROOT, "rtl", "stim_sequencer.sv")).read()
    return int(re.search(rf"parameter int {name} = (\d+)", text).group(1))


def test_transfer_cases_share_the_first_case_timing():
    cases = {name: (settings, stop, whole) for name, settings, stop, whole in runner.CASES}
    first = cases[runner.TRANSFER[511]][0]
    for code, name in runner.TRANSFER.items():
        settings = cases[name][0]
        assert settings["CODE"] == code
        assert {key: value for key, value in settings.items() if key not in ("CODE", "NEXT_CODE")} == \
            {key: value for key, value in first.items() if key not in ("CODE", "NEXT_CODE")}


def test_stops_cover_what_each_case_reads():
    wake_min, dead, settle = (sequencer_default(name) for name in ("WAKE_MIN", "DEAD", "SETTLE"))
    enable = 1.5e-6
    for name, settings, stop, whole in runner.CASES:
        phase = max(settings["PHASE"], 1) * 1e-6
        gap = (dead + settings["GAP"]) * 1e-6
        rest = max(settings["REST"], dead + settle) * 1e-6
        first = enable + max(settings["WAKE"], wake_min) * 1e-6
        pulses = max(settings["TRAIN"], 1)
        release = first + pulses * (2 * phase + gap) + (pulses - 1) * rest + dead * 1e-6
        needed = release if whole else first + phase + gap
        assert needed < float(stop.rstrip("u")) * 1e-6 <= needed + 3e-6, name


def test_code_change_case_moves_codes_with_the_least_rest():
    settings = dict((name, settings) for name, settings, _, _ in runner.CASES)["code_change"]
    assert (settings["CODE"], settings["NEXT_CODE"], settings["TRAIN"]) == (448, 16, 2)
    assert settings["GAP"] == 0 and settings["REST"] <= 1
