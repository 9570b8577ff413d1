import importlib.util
import os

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


def test_first_phase_line_is_read():
    log = "case\nfirst phase: mean 0.00102068 A, settled 0.00102071 A\nerror_pct = 0.1\n"
    assert runner.first_phase(log, "case") == (0.00102068, 0.00102071)


@pytest.mark.parametrize("log", [
    "error_pct = 0.1\n",
    "first phase: mean 1e-3 A, settled 1e-3 A\nfirst phase: mean 1e-3 A, settled 1e-3 A\n",
    "first phase: mean 1.0e-3x A, settled 1e-3 A\n",
    "first phase: mean nan A, settled 1e-3 A\n",
])
def test_missing_or_garbled_first_phase_fails(log):
    with pytest.raises(runner.dac_state.SimulationError):
        runner.first_phase(log, "case")


def test_transfer_cases_share_the_first_case_timing():
    cases = {name: (settings, stop, whole) for name, settings, stop, whole in runner.CASES}
    first = cases[runner.TRANSFER[511]][0]
    for code, name in runner.TRANSFER.items():
        settings = cases[name][0]
        assert settings["CODE"] == code
        assert {key: value for key, value in settings.items() if key != "CODE"} == \
            {key: value for key, value in first.items() if key != "CODE"}
