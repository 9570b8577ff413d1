import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import wrdata  # noqa: E402

NAMES = ("time", "i(vsense)")


def test_columns_in_order():
    table = wrdata.parse_wave(" time i(vsense)\n 0 -2e-3\n\n 1e-9 3e-3\n", NAMES, "case")
    assert table.shape == (2, 2)
    assert list(table[:, 0]) == [0, 1e-9]
    assert list(table[:, 1]) == [-2e-3, 3e-3]


@pytest.mark.parametrize("text, message", [
    ("", "expected the columns"),
    (" i(vsense) time\n 0 0\n 1e-9 1\n", "expected the columns"),
    (" time i(vsense)\n 0 0\n 1e-9 1 2\n", "expected 2 fields"),
    (" time i(vsense)\n 0 0\n 1e-9 inf\n", "not finite"),
    (" time i(vsense)\n 0 0\n 1e-9 1e-3y\n", "not a number"),
    (" time i(vsense)\n 1e-9 0\n 0 1\n", "time does not rise"),
    (" time i(vsense)\n 0 0\n", "fewer than two points"),
])
def test_garbled_wave_fails(text, message):
    with pytest.raises(wrdata.WaveError, match=message):
        wrdata.parse_wave(text, NAMES, "case")
