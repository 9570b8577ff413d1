import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import record  # noqa: E402
from model.code_errors import ModelError  # noqa: E402

LSB = 2e-6


def write_transfer(folder, bow=None):
    os.makedirs(folder, exist_ok=True)
    current = LSB * np.arange(512)
    for code, value in (bow or {}).items():
        current[code] += value * LSB
    np.savetxt(os.path.join(folder, record.TRANSFER_FILE), np.column_stack([np.arange(512), current]),
               fmt="%.12g", header="code model_a", comments="")


@pytest.mark.parametrize("bow, expected", [
    ({100: 1.5, 300: -2.5}, -2.5),
    ({100: -2.5, 300: 1.5}, -2.5),
    ({100: 2.5, 300: -1.5}, 2.5),
    ({100: -1.5, 300: 2.5}, 2.5),
])
def test_worst_inl_keeps_the_sign_of_the_largest_magnitude(tmp_path, bow, expected):
    write_transfer(tmp_path, bow)
    assert record.worst_inl(tmp_path / record.TRANSFER_FILE) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("values", [[0.5, -3.0, 1.0, 2.5], [2.5, 1.0, -3.0, 0.5]])
def test_spread_in_both_orders(values):
    figures = record.spread(values)
    assert figures["worst"] == pytest.approx(3.0)
    assert figures["median"] == pytest.approx(1.75)
    assert figures["sigma"] == pytest.approx(np.std([0.5, 3.0, 1.0, 2.5], ddof=1))
    assert figures["beyond_2_lsb"] == 2


def test_a_missing_sample_fails(tmp_path):
    write_transfer(tmp_path / "tt_sample_1", {100: 1.0})
    with pytest.raises(ModelError, match="No such file"):
        record.main(str(tmp_path), 2)


def test_a_garbled_transfer_fails(tmp_path):
    write_transfer(tmp_path)
    path = tmp_path / record.TRANSFER_FILE
    path.write_text(path.read_text().replace("\n300 ", "\n300 x"))
    with pytest.raises(ModelError):
        record.worst_inl(path)


def test_a_single_sample_has_no_spread():
    with pytest.raises(ModelError):
        record.spread([1.0])
