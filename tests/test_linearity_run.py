import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "linearity_run.py")

spec = importlib.util.spec_from_file_location("linearity_run", SCRIPT)
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)


def write_range(folder, first, last, offset=0.0):
    os.makedirs(folder, exist_ok=True)
    for name in ("linearity_low.txt", "linearity_high.txt"):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(" v(v-sweep)                sink\n")
            for code in range(first, last + 1):
                handle.write(f" {code:.12e} {2e-6 * code + offset:.12e}\n")


def test_ranges_cover_every_code_once():
    codes = [code for first, last in runner.RANGES for code in range(first, last + 1)]
    assert codes == list(range(512))


def test_joined_ranges_give_the_whole_transfer(tmp_path):
    folders = []
    for first, last in runner.RANGES:
        folder = tmp_path / f"codes_{first}_{last}"
        write_range(folder, first, last)
        folders.append(str(folder))
    target = tmp_path / "linearity_low.txt"
    runner.join_sweeps(folders, "linearity_low.txt", str(target))
    current = runner.linearity.read_transfer(str(target))
    assert current == pytest.approx(2e-6 * np.arange(512), abs=1e-15)


def test_a_step_between_ranges_shows_in_the_dnl(tmp_path):
    folders = []
    for first, last in runner.RANGES:
        folder = tmp_path / f"codes_{first}_{last}"
        write_range(folder, first, last, offset=1e-6 if first >= 256 else 0.0)
        folders.append(str(folder))
    target = tmp_path / "linearity_low.txt"
    runner.join_sweeps(folders, "linearity_low.txt", str(target))
    dnl, _ = runner.linearity.dnl_inl(runner.linearity.read_transfer(str(target)))
    assert np.argmax(dnl) == 255
    assert dnl[255] == pytest.approx(0.5 * 511 / 511.5 + 511 / 511.5 - 1, abs=1e-9)


def test_a_missing_range_fails(tmp_path):
    folders = []
    for first, last in runner.RANGES[:-1]:
        folder = tmp_path / f"codes_{first}_{last}"
        write_range(folder, first, last)
        folders.append(str(folder))
    folders.append(str(tmp_path / "codes_384_511"))
    with pytest.raises(OSError):
        runner.join_sweeps(folders, "linearity_low.txt", str(tmp_path / "linearity_low.txt"))


def test_a_short_range_fails_the_transfer(tmp_path):
    folders = []
    for first, last in runner.RANGES:
        folder = tmp_path / f"codes_{first}_{last}"
        write_range(folder, first, last - 1 if first == 128 else last)
        folders.append(str(folder))
    target = tmp_path / "linearity_low.txt"
    runner.join_sweeps(folders, "linearity_low.txt", str(target))
    with pytest.raises(runner.linearity.TransferError):
        runner.linearity.read_transfer(str(target))


def test_range_deck_carries_its_codes_and_the_supplied_files(tmp_path):
    deck = runner.chunk_deck(128, 255, "/h/header.spice", "/n/cells.spice").split("\n")
    assert deck[0].startswith("stim linearity")
    assert deck[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    assert ".param first_code = 128 last_code = 255" in deck
    assert not any("$ROOT" in line for line in deck)

