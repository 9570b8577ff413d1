import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "linearity.py")

spec = importlib.util.spec_from_file_location("linearity", SCRIPT)
linearity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linearity)

LSB = 2e-6


def ideal():
    return LSB * np.arange(512)


def write(folder, name, current, codes=None):
    codes = np.arange(len(current)) if codes is None else codes
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" v(v-sweep)                sink\n")
        for code, value in zip(codes, current):
            handle.write(f" {code:.12e} {value:.12e}\n")


def run(folder):
    result = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return result.returncode, figures, result.stderr


def test_one_high_code_gives_its_step_errors_exactly():
    current = ideal()
    current[200] += 0.5 * LSB
    dnl, inl = linearity.dnl_inl(current)
    assert dnl[199] == pytest.approx(0.5, abs=1e-9)
    assert dnl[200] == pytest.approx(-0.5, abs=1e-9)
    assert np.max(np.abs(np.delete(dnl, [199, 200]))) < 1e-9
    assert inl[200] == pytest.approx(0.5, abs=1e-9)
    assert np.max(np.abs(np.delete(inl, 200))) < 1e-9


def test_lsb_comes_from_the_endpoints_not_the_nominal_step():
    current = 2.0 * ideal() + 1e-6
    current[300] -= 0.25 * 2 * LSB
    dnl, inl = linearity.dnl_inl(current)
    assert inl[300] == pytest.approx(-0.25, abs=1e-9)
    assert dnl[299] == pytest.approx(-0.25, abs=1e-9)


def test_segment_step_error_moves_the_endpoint_lsb():
    current = ideal()
    current[128:] += 0.5 * LSB
    dnl, inl = linearity.dnl_inl(current)
    gain = 1 + 0.5 / 511
    assert dnl[127] == pytest.approx(1.5 / gain - 1, abs=1e-9)
    assert dnl[0] == pytest.approx(1 / gain - 1, abs=1e-9)
    assert inl[128] == pytest.approx((0.5 - 0.5 * 128 / 511) / gain, abs=1e-9)
    assert inl[127] == pytest.approx(-0.5 * 127 / 511 / gain, abs=1e-9)
    assert linearity.extremes(inl) == pytest.approx((inl[127], inl[128]), abs=1e-12)


def test_bow_gives_endpoint_inl_not_best_fit():
    codes = np.arange(512)
    current = ideal() + 1.5 * LSB * np.sin(np.pi * codes / 511)
    _, inl = linearity.dnl_inl(current)
    assert np.max(inl) == pytest.approx(1.5, abs=1e-4)
    assert inl[0] == pytest.approx(0.0, abs=1e-12)
    assert inl[511] == pytest.approx(0.0, abs=1e-9)


def run_pair(folder, one, other, one_low):
    low, high = (one, other) if one_low else (other, one)
    write(folder, "linearity_low.txt", low)
    write(folder, "linearity_high.txt", high)
    code, figures, _ = run(folder)
    return code, figures


@pytest.mark.parametrize("low_first", [True, False])
def test_extremes_come_from_either_sweep_in_either_order(tmp_path, low_first):
    high = ideal()
    high[100] += 0.3 * LSB
    low = ideal()
    low[300] -= 0.7 * LSB
    code, figures = run_pair(tmp_path, low, high, low_first)
    assert code == 0
    assert figures["inl_lsb"] == pytest.approx([-0.7, 0.3], abs=1e-3)
    assert figures["dnl_lsb"] == pytest.approx([-0.7, 0.7], abs=1e-3)


def test_unequal_errors_in_one_sweep_in_both_orders():
    for first, second in ((0.2, -0.6), (-0.6, 0.2)):
        current = ideal()
        current[50] += first * LSB
        current[400] += second * LSB
        _, inl = linearity.dnl_inl(current)
        assert linearity.extremes(inl) == pytest.approx((-0.6, 0.2), abs=1e-9)


@pytest.mark.parametrize("low_first", [True, False])
def test_unequal_dnl_extremes_in_either_order(tmp_path, low_first):
    uneven = ideal()
    uneven[100] += 0.6 * LSB
    uneven[101] += 0.3 * LSB
    clean = ideal()
    clean[400] -= 0.1 * LSB
    code, figures = run_pair(tmp_path, uneven, clean, low_first)
    assert code == 0
    assert figures["dnl_lsb"] == pytest.approx([-0.3, 0.6], abs=1e-3)
    assert figures["inl_lsb"] == pytest.approx([-0.1, 0.6], abs=1e-3)


def test_small_errors_are_not_rounded_away(tmp_path):
    current = ideal()
    current[300] += 3e-5 * LSB
    write(tmp_path, "linearity_low.txt", current)
    write(tmp_path, "linearity_high.txt", ideal())
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["dnl_lsb"] == pytest.approx([-3e-5, 3e-5], rel=1e-3)
    assert figures["inl_lsb"] == pytest.approx([0, 3e-5], rel=1e-3, abs=1e-12)


def test_missing_file_fails(tmp_path):
    write(tmp_path, "linearity_low.txt", ideal())
    code, figures, errors = run(tmp_path)
    assert code != 0
    assert not figures
    assert "linearity_high.txt: No such file" in errors


def test_short_sweep_fails(tmp_path):
    write(tmp_path, "linearity_low.txt", ideal()[:511])
    write(tmp_path, "linearity_high.txt", ideal())
    code, figures, errors = run(tmp_path)
    assert code != 0
    assert not figures
    assert "511 codes, expected 512" in errors


def test_garbled_line_fails(tmp_path):
    write(tmp_path, "linearity_low.txt", ideal())
    write(tmp_path, "linearity_high.txt", ideal())
    path = tmp_path / "linearity_high.txt"
    lines = path.read_text().split("\n")
    lines[40] = " 3.9e+01 nan?"
    path.write_text("\n".join(lines))
    code, figures, errors = run(tmp_path)
    assert code != 0
    assert not figures
    assert "not a number" in errors


def test_value_that_is_not_finite_fails(tmp_path):
    current = ideal()
    current[77] = np.nan
    write(tmp_path, "linearity_low.txt", ideal())
    write(tmp_path, "linearity_high.txt", current)
    code, figures, errors = run(tmp_path)
    assert code != 0
    assert not figures
    assert "not finite" in errors


def test_codes_out_of_order_fail(tmp_path):
    codes = np.arange(512)
    codes[[10, 11]] = codes[[11, 10]]
    write(tmp_path, "linearity_low.txt", ideal(), codes)
    write(tmp_path, "linearity_high.txt", ideal())
    code, _, errors = run(tmp_path)
    assert code != 0
    assert "not 0 to 511 in order" in errors


def test_dead_sink_fails():
    with pytest.raises(linearity.TransferError):
        linearity.dnl_inl(np.zeros(512))
