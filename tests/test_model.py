import importlib.util
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from model import code_errors  # noqa: E402
from model.code_errors import ModelError  # noqa: E402

spec = importlib.util.spec_from_file_location("model_run", os.path.join(ROOT, "benches", "model_run.py"))
model_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_run)
linearity = model_run.linearity

LSB = 2e-6
CODES = np.arange(512)


def ideal(conductance=0.0, slope=0.0):
    levels = np.arange(len(code_errors.LEVELS))
    current = np.outer(code_errors.UNITS, levels) * LSB
    vx = np.full(current.shape, 0.3)
    return code_errors.Branches(current, vx, np.full(len(levels), conductance),
                                np.array([0.0, 2e-3]), np.array([0.3, 0.3 + 2e-3 * slope]))


def transfer(branches):
    return linearity.dnl_inl(code_errors.sink_current(branches))


def test_ideal_branches_give_code_times_lsb():
    assert code_errors.sink_current(ideal()) == pytest.approx(CODES * LSB, rel=1e-12, abs=1e-18)


def test_gate_levels_follow_the_switch_tree():
    levels = code_errors.gate_levels([0, 1, 127, 128, 255, 384, 511])
    assert levels.tolist() == [
        [0, 0, 0, 0, 0, 0, 0, 0],
        [1, 0, 0, 0, 0, 0, 0, 0],
        [1, 1, 1, 1, 1, 1, 1, 0],
        [1, 1, 1, 1, 1, 1, 1, 1],
        [2, 2, 2, 2, 2, 2, 2, 1],
        [3, 3, 3, 3, 3, 3, 3, 3],
        [4, 4, 4, 4, 4, 4, 4, 3],
    ]


def test_a_code_outside_the_range_fails():
    with pytest.raises(ModelError):
        code_errors.gate_levels([512])


@pytest.mark.parametrize("error", [0.5, -0.5])
def test_branch_error_at_one_level_gives_its_dnl_and_inl(error):
    branches = ideal()
    branches.current[2, 1] += error * LSB
    dnl, inl = transfer(branches)

    # branch 2 sits on vb1 when its bit is set in segment 0 and when it is clear in segment 1
    segment = CODES >> 7
    bit = (CODES >> 2) & 1
    expected = np.where(((segment == 0) & (bit == 1)) | ((segment == 1) & (bit == 0)), error, 0.0)
    assert inl == pytest.approx(expected, abs=1e-9)
    assert dnl == pytest.approx(np.diff(expected), abs=1e-9)
    assert dnl[3] == pytest.approx(error, abs=1e-9)
    assert dnl[7] == pytest.approx(-error, abs=1e-9)
    assert dnl[11] == pytest.approx(error, abs=1e-9)
    assert dnl[1] == pytest.approx(0.0, abs=1e-9)
    assert dnl[127] == pytest.approx(0.0, abs=1e-9)


def test_compensation_error_moves_one_segment():
    branches = ideal()
    branches.current[7, 2] += 0.25 * LSB
    dnl, inl = transfer(branches)
    expected = np.where((CODES >> 7) == 2, 0.25, 0.0)
    assert inl == pytest.approx(expected, abs=1e-9)
    assert dnl[255] == pytest.approx(0.25, abs=1e-9)
    assert dnl[383] == pytest.approx(-0.25, abs=1e-9)


def test_swapped_branches_are_seen():
    branches = ideal()
    branches.current[[2, 3]] = branches.current[[3, 2]]
    dnl, _ = transfer(branches)
    assert dnl[3] == pytest.approx(4.0, abs=1e-9)
    assert dnl[7] == pytest.approx(-8.0, abs=1e-9)


def test_drain_conductance_follows_the_cascode():
    # VX rises 10 mV a mA and every unit gains 0.2 % a volt, so I = I0 / (1 - 0.2 * 10 * I0)
    branches = ideal(conductance=0.2, slope=10.0)
    branches.conductance[0] = 0.0
    plain = CODES * LSB
    assert code_errors.sink_current(branches) == pytest.approx(plain / (1 - 2.0 * plain), rel=1e-9)


def run_rows(current, vx, codes):
    return np.column_stack([current, vx, np.full(len(codes), 0.3)])


def test_runs_give_branch_currents_without_the_leakage_of_the_others():
    leakage = 128e-12
    segments = run_rows(np.array([leakage] + [0.0] * 7), np.full(8, 0.31), code_errors.SEGMENT_CODES)
    levels = []
    for level in range(1, 5):
        alone = code_errors.UNITS * level * LSB + leakage * (1 - code_errors.UNITS / 128)
        shifted = alone[6] * np.array([1 - 0.1 * 0.02, 1 + 0.1 * 0.02])
        current = np.concatenate([alone, shifted])
        vx = np.concatenate([np.full(8, 0.3), [0.28, 0.32]])
        levels.append(run_rows(current, vx, code_errors.LEVEL_CODES))

    branches = code_errors.branches_from_runs(segments, levels)
    assert branches.current[:, 0] == pytest.approx(code_errors.UNITS * 1e-12, rel=1e-9)
    assert branches.current[:, 3] == pytest.approx(code_errors.UNITS * 3 * LSB, rel=1e-9)
    assert branches.conductance[1:] == pytest.approx([0.1] * 4, rel=1e-6)
    assert branches.conductance[0] == 0.0


def test_conductance_points_that_do_not_move_vx_fail():
    with pytest.raises(ModelError, match="VX moved"):
        code_errors.conductance(1e-4, 1.01e-4, 0.3, 0.3)


@pytest.mark.parametrize("values, expected", [
    ({10: 0.2, 300: -0.3}, (0.3, 300)),
    ({10: -0.3, 300: 0.2}, (0.3, 10)),
    ({10: 0.3, 300: -0.2}, (0.3, 10)),
    ({10: -0.2, 300: 0.3}, (0.3, 300)),
])
def test_worst_difference_picks_the_largest_magnitude(values, expected):
    model = np.zeros(512)
    for code, value in values.items():
        model[code] = value
    difference, code = code_errors.worst_difference(model, np.zeros(512))
    assert (difference, code) == (pytest.approx(expected[0]), expected[1])


def test_worst_difference_of_garbage_fails():
    with pytest.raises(ModelError):
        code_errors.worst_difference([0.0, np.nan], [0.0, 0.0])


def write_points(path, codes, rows=None, extra=""):
    with open(path, "w") as handle:
        for index, code in enumerate(codes):
            current = 2e-6 * (index + 1)
            handle.write(f" {-current:.12e} {code:.12e} {current:.12e} 3.0e-01 3.0e-01\n")
        handle.write(extra)


def test_points_are_read_in_order(tmp_path):
    path = tmp_path / "levels.txt"
    write_points(path, code_errors.LEVEL_CODES)
    rows = code_errors.read_points(path, code_errors.LEVEL_CODES)
    assert rows[:, 0] == pytest.approx(2e-6 * np.arange(1, 11))
    assert rows[:, 1] == pytest.approx(0.3)


def test_missing_points_fail(tmp_path):
    with pytest.raises(ModelError, match="No such file"):
        code_errors.read_points(tmp_path / "levels.txt", code_errors.LEVEL_CODES)


def test_an_extra_point_fails(tmp_path):
    path = tmp_path / "levels.txt"
    write_points(path, code_errors.LEVEL_CODES, extra=" 1.0e-06 6.4e+01 1.0e-06 3.0e-01 3.0e-01\n")
    with pytest.raises(ModelError, match="11 points"):
        code_errors.read_points(path, code_errors.LEVEL_CODES)


def test_a_short_row_fails(tmp_path):
    path = tmp_path / "levels.txt"
    write_points(path, code_errors.LEVEL_CODES[:-1], extra=" 1.0e-06 6.4e+01 1.0e-06 3.0e-01\n")
    with pytest.raises(ModelError, match="expected 5 fields"):
        code_errors.read_points(path, code_errors.LEVEL_CODES)


@pytest.mark.parametrize("bad", ["nan", "inf", "1.0e-06x"])
def test_garbled_points_fail(tmp_path, bad):
    path = tmp_path / "segments.txt"
    write_points(path, code_errors.SEGMENT_CODES)
    text = path.read_text().split("\n")
    fields = text[3].split()
    fields[2] = bad
    text[3] = " ".join(fields)
    path.write_text("\n".join(text))
    with pytest.raises(ModelError):
        code_errors.read_points(path, code_errors.SEGMENT_CODES)


def test_points_of_another_code_fail(tmp_path):
    path = tmp_path / "segments.txt"
    write_points(path, code_errors.SEGMENT_CODES[::-1])
    with pytest.raises(ModelError, match="expected 0"):
        code_errors.read_points(path, code_errors.SEGMENT_CODES)


def test_branches_with_a_missing_level_fail():
    segments = np.zeros((8, 3))
    with pytest.raises(ModelError, match="level runs"):
        code_errors.branches_from_runs(segments, [np.zeros((10, 3))] * 3)


def test_branches_that_are_not_finite_fail():
    branches = ideal()
    current = branches.current.copy()
    current[4, 2] = np.nan
    with pytest.raises(ModelError, match="not finite"):
        code_errors.Branches(current, branches.vx, branches.conductance, branches.cascode_current,
                             branches.cascode_vx)


def test_rewired_core_moves_only_the_switch_inputs_and_adds_the_probe():
    text = model_run.rewired_core(3)
    original = open(model_run.CORE).read()
    assert text.count("+ code7_hv code8_hv vb3 avss vb3 vb4 gate0") == 1
    assert "vprobe vref_probe vref 0" in text
    assert "xa1 avdd avss enable_hv bias0 vref_probe vx gate_ma stim_ota" in text

    # instance order and names stay those of stim_core, so the nodesets of stim_dac fit
    names = [line.split()[0] for line in original.split("\n") if line.startswith("x")]
    assert [line.split()[0] for line in text.split("\n") if line.startswith("x")] == names


def test_harness_includes_the_rewired_core():
    text = model_run.harness()
    assert ".include stim_core_rewired.spice" in text
    assert "spice/stim_core.spice" not in text
    assert "spice/stim_dac.spice" in text


def test_a_core_without_the_switch_line_fails(tmp_path, monkeypatch):
    path = tmp_path / "stim_core.spice"
    path.write_text(open(model_run.CORE).read().replace("vb1 vb2 vb3 vb4 gate0", "vb1 vb2 vb3 vb4  gate0"))
    monkeypatch.setattr(model_run, "CORE", str(path))
    with pytest.raises(model_run.dac_state.SimulationError, match="no single line"):
        model_run.rewired_core(2)


# settling of the sink current

def test_settled_finds_the_fixed_point():
    assert code_errors.settled(lambda value: 0.5 * value + 1e-6, np.array([0.0, 4e-6])) == pytest.approx(2e-6, rel=1e-11)


def test_settled_accepts_an_alternation_at_the_level_of_rounding():
    # a map of slope -1 around 6.6e-10 A alternates forever by 2e-21 A, as a code with no unit current can
    centre = 6.6e-10
    assert code_errors.settled(lambda value: 2 * centre - value, np.array([centre + 2e-21])) == pytest.approx(centre)


def test_settled_fails_on_a_wide_alternation():
    centre = 6.6e-10
    with pytest.raises(code_errors.ModelError):
        code_errors.settled(lambda value: 2 * centre - value, np.array([centre + 1e-13]))


def test_settled_fails_on_a_step_above_both_tolerances_in_any_code():
    with pytest.raises(code_errors.ModelError):
        code_errors.settled(lambda value: np.array([value[0], 1.0 - value[1]]), np.array([1e-6, 0.4]))
