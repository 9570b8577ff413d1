import importlib.util
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "stim8")
sys.path.insert(0, os.path.join(ROOT, "benches"))

spec = importlib.util.spec_from_file_location("stim8_run", os.path.join(ROOT, "benches", "stim8_run.py"))
stim8_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stim8_run)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def figures(text, name):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith(f"{name} = ")]


def test_crosstalk_is_the_victims_change_in_lsb_with_its_sign():
    rows = stim8_run.crosstalk(stim8_run.read_points(case("crosstalk.log")))
    assert [(victim, code) for victim, code, _ in rows] == [(0, 127), (0, 255), (0, 511), (3, 127), (3, 255), (3, 511)]
    assert [change for _, _, change in rows] == pytest.approx([0.15, -0.1, -0.5, 0.01, 0.0, -0.2], abs=1e-6)


def test_crosstalk_report_prints_every_victim_and_code():
    text = stim8_run.report("crosstalk", case("crosstalk.log"))
    assert figures(text, "crosstalk_lsb") == pytest.approx([0.15, -0.1, -0.5, 0.01, 0.0, -0.2], abs=1e-6)
    assert "victim channel 3 at code 511" in text


def test_matching_gives_full_scale_against_the_mean_and_endpoint_inl():
    match_pct, inl_lsb = stim8_run.matching(stim8_run.read_points(case("matching.log")))
    assert match_pct == pytest.approx([1, -1, 0, 0, 2, -2, 0, 0], abs=1e-6)

    expected = np.zeros((8, 6))
    expected[0, 1] = 1.5
    expected[5, 4] = -0.75
    expected[5, 5] = -0.5
    expected[7, 2] = 0.25
    assert inl_lsb == pytest.approx(expected, abs=1e-6)


def test_matching_report_prints_one_match_and_six_inl_values_a_channel():
    text = stim8_run.report("matching", case("matching.log"))
    assert figures(text, "match_pct") == pytest.approx([1, -1, 0, 0, 2, -2, 0, 0], abs=1e-6)
    inl = figures(text, "inl_lsb")
    assert len(inl) == 48
    assert inl[1] == pytest.approx(1.5, abs=1e-6)
    assert inl[5 * 6 + 4] == pytest.approx(-0.75, abs=1e-6)


def without_point(text, header):
    """The log without the point whose first line is header, and without its values."""
    lines, skip = [], False
    for line in text.splitlines():
        if line.startswith("point codes "):
            skip = line == header
        if not skip:
            lines.append(line)
    return "\n".join(lines) + "\n"


def test_a_missing_point_fails():
    text = without_point(case("matching.log"), "point codes 256 256 256 256 256 256 256 256")
    with pytest.raises(stim8_run.FigureError, match="256"):
        stim8_run.report("matching", text)


def test_a_victim_without_its_aggressed_point_fails():
    text = without_point(case("crosstalk.log"), "point codes 511 511 511 511 511 511 511 511")
    with pytest.raises(stim8_run.FigureError, match="511, 511, 511, 511, 511, 511, 511, 511"):
        stim8_run.report("crosstalk", text)


def test_a_point_left_at_an_earlier_solution_fails():
    text = case("matching.log").replace("v(code_level_3) = 1.2800000000e+02", "v(code_level_3) = 1.2700000000e+02")
    with pytest.raises(stim8_run.FigureError, match="solution"):
        stim8_run.read_points(text)


def test_a_point_without_a_current_fails():
    text = case("matching.log").replace("i(vsense_6) = 6.0000000000e-09\n", "")
    with pytest.raises(stim8_run.FigureError, match="vsense_6"):
        stim8_run.read_points(text)


def test_a_garbled_current_fails():
    text = case("matching.log").replace("i(vsense_0) = 0.0000000000e+00", "i(vsense_0) = 0.0000q00000e+00", 1)
    with pytest.raises(stim8_run.FigureError):
        stim8_run.report("matching", text)


def test_a_current_that_is_not_finite_fails():
    text = case("matching.log").replace("i(vsense_0) = 0.0000000000e+00", "i(vsense_0) = nan", 1)
    with pytest.raises(stim8_run.FigureError):
        stim8_run.report("matching", text)


def test_a_point_printed_twice_fails():
    text = case("matching.log")
    first = text[text.index("point codes 0 "):text.index("point codes 127 ")]
    with pytest.raises(stim8_run.FigureError, match="appears twice"):
        stim8_run.read_points(text + first)


def test_a_value_printed_twice_in_one_point_fails():
    text = case("matching.log").replace("i(vsense_1) = 1.0000000000e-09\n", "i(vsense_1) = 1.0000000000e-09\ni(vsense_1) = 2e-09\n", 1)
    with pytest.raises(stim8_run.FigureError, match="twice"):
        stim8_run.read_points(text)


def test_a_log_without_points_fails():
    with pytest.raises(stim8_run.FigureError, match="no point"):
        stim8_run.read_points("Note: Simulation executed from .control section\n")


def test_a_channel_whose_current_does_not_rise_fails():
    points = stim8_run.read_points(case("matching.log"))
    points[(511,) * 8] = points[(0,) * 8].copy()
    with pytest.raises(stim8_run.FigureError, match="rise"):
        stim8_run.matching(points)


def test_the_nodesets_hold_the_lines_amplifiers_and_the_state_that_no_code_moves():
    state = {f"xdut.{net}": 0.3 for net in stim8_run.BIAS_NETS}
    kept = {
        "xdut.xgen.xbias.ncasb0": 1.25,
        "xdut.xchannel5.xcore.xa1.fold2": 0.26,
        "xdut.xchannel5.xbridge.hold_a": 5.0,
        "xdut.xchannel2.xshift_anodic.in_b": 0.0,
        "xdut.xchannel7.xand.mid": 4.9,
        "xdut.xenable.valid": 5.0,
    }
    dropped = {
        "xdut.xchannel5.xcore.xswitches.vbh": 0.85,
        "xdut.xchannel5.xshift_code3.in_b": 1.8,
        "xdut.xchannel5.code3_hv": 5.0,
        "xdut.xchannel5.xcore.gate3": 0.9,
        "xdut.xchannel5.out": 2.1,
        "xdut.xchannel5.xbridge.dummy_mid": 2.1,
        "xdut.code_level_5": 255.0,
    }
    state.update(kept)
    state.update(dropped)
    chosen = stim8_run.dac_state.nodesets(state, stim8_run.BIAS_NETS, stim8_run.BIAS_BLOCKS)
    assert set(kept) <= set(chosen)
    assert not set(dropped) & set(chosen)
    assert {"xdut.vb3_7", "xdut.xchannel7.xcore.gate_ma", "xdut.enable_hv_4", "xdut.xchannel0.anodic_hv"} <= set(chosen)


def test_an_operating_point_without_a_channel_amplifier_fails():
    state = {f"xdut.{net}": 0.3 for net in stim8_run.BIAS_NETS}
    del state["xdut.xchannel6.xcore.gate_ma"]
    with pytest.raises(stim8_run.dac_state.SimulationError, match="xchannel6"):
        stim8_run.dac_state.nodesets(state, stim8_run.BIAS_NETS, stim8_run.BIAS_BLOCKS)


def test_the_cost_a_point_comes_from_the_running_totals():
    log = case("crosstalk.log")
    log += "Total iterations = 52\nTotal analysis time (seconds) = 13.5\n"
    log += "Total iterations = 550\nTotal analysis time (seconds) = 121\n"
    assert stim8_run.cost(log, 11) == pytest.approx((11.0, 50.0))
    assert "11.0 s and 50 iterations a point" in stim8_run.report("crosstalk", log)
    assert stim8_run.cost(case("crosstalk.log"), 11) is None
    assert stim8_run.cost(log.replace("= 121", "= 1Note: Starting dynamic gmin stepping"), 11) is None
