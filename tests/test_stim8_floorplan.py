import importlib.util
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "tests", "cases", "stim8_floorplan", "cells.spice")
STIM8 = os.path.join(ROOT, "spice", "stim8.spice")

spec = importlib.util.spec_from_file_location("stim8_floorplan", os.path.join(ROOT, "layout", "stim8_floorplan.py"))
floorplan = importlib.util.module_from_spec(spec)
spec.loader.exec_module(floorplan)

# XM1: 3 x (20 x 4 + 2 x 20 x 0.29); XM2: 10 x 0.5 + (1 + 2) x 5 x 0.29
LEAF_MOS = 3 * (80 + 11.6) + 5 + 4.35
# two MIM of 20 x 30, one poly resistor of 0.69 x 100
LEAF_PASSIVE = {"capacitors": 1200.0, "resistors": 69.0}


def write(tmp_path, text, name="cells.spice"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_a_level_sums_the_device_area_of_its_leaves():
    cells = floorplan.read_cells([CELLS])
    assert floorplan.cell_area(cells, "leaf_mos")["transistors"] == pytest.approx(LEAF_MOS)
    area = floorplan.cell_area(cells, "pair")
    assert area == pytest.approx({"transistors": LEAF_MOS, **LEAF_PASSIVE})


def test_the_blocks_of_stim8_count_eight_channels_and_the_shared_cells():
    groups = floorplan.blocks(floorplan.read_cells([STIM8, CELLS]))
    assert groups["channels"]["instances"] == 8
    assert groups["channels"]["transistors"] == pytest.approx(8 * LEAF_MOS)
    assert groups["channels"]["capacitors"] == pytest.approx(8 * 1200)
    assert groups["bias generator"]["capacitors"] == pytest.approx(2 * 1200)
    assert groups["replica block"]["transistors"] == pytest.approx(LEAF_MOS)
    assert groups["enable"]["instances"] == 2
    assert groups["enable"]["transistors"] == pytest.approx(LEAF_MOS + 2 + 1.16)


def test_the_report_gives_the_total_times_one_and_a_half():
    _, area = floorplan.report(floorplan.read_cells([STIM8, CELLS]), "test")
    devices = 9 * LEAF_MOS + 10 * 1200 + 10 * 69 + LEAF_MOS + 3.16
    assert area == pytest.approx(devices * 1.5 / 1e6)


def test_a_missing_subcircuit_fails(tmp_path):
    text = open(CELLS).read().replace(".subckt leaf_passive", ".subckt leaf_other")
    cells = floorplan.read_cells([write(tmp_path, text)])
    with pytest.raises(floorplan.FloorplanError, match="leaf_passive"):
        floorplan.cell_area(cells, "pair")


def test_a_garbled_size_fails(tmp_path):
    text = open(CELLS).read().replace("L=4 W=20", "L=4 W=2O")
    cells = floorplan.read_cells([write(tmp_path, text)])
    with pytest.raises(floorplan.FloorplanError):
        floorplan.cell_area(cells, "leaf_mos")


def test_a_device_without_an_area_rule_fails(tmp_path):
    text = open(CELLS).read().replace("sky130_fd_pr__res_high_po", "sky130_fd_pr__diode_pw2nd_05v5")
    cells = floorplan.read_cells([write(tmp_path, text)])
    with pytest.raises(floorplan.FloorplanError, match="no area rule"):
        floorplan.cell_area(cells, "leaf_passive")


def test_a_subcircuit_without_its_end_fails(tmp_path):
    text = open(CELLS).read().replace(".ends pair", "")
    with pytest.raises(floorplan.FloorplanError):
        floorplan.read_cells([write(tmp_path, text)])


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(floorplan.FloorplanError):
        floorplan.read_cells([str(tmp_path / "absent.spice")])


def test_a_top_level_without_eight_channels_fails(tmp_path):
    text = re.sub(r"^xchannel7 .*?(?=^\S)", "", open(STIM8).read(), flags=re.M | re.S)
    cells = floorplan.read_cells([write(tmp_path, text, "stim8.spice"), CELLS])
    with pytest.raises(floorplan.FloorplanError, match="7 channels"):
        floorplan.blocks(cells)


def test_sheet_resistance_follows_the_corner_and_the_temperature():
    assert floorplan.sheet("m4", "tt") == pytest.approx(0.046 * (1 - 2 * 3.424e-3 + 4 * -7.739e-7))
    assert floorplan.sheet("m4", "ss_cold") == pytest.approx(0.053 * (1 - 37 * 3.424e-3 + 37 ** 2 * -7.739e-7))
    assert floorplan.sheet("m5", "ff_hot") == pytest.approx(0.022 * (1 + 58 * 3.5e-3 + 58 ** 2 * -7.5e-7))


def test_a_branch_of_two_metals_is_their_parallel_resistance():
    pieces = [("m4", 2.0, 200.0), ("m5", 2.0, 200.0)]
    metal4 = 100 * 0.046 * (1 - 2 * 3.424e-3 + 4 * -7.739e-7)
    metal5 = 100 * 0.0275 * (1 - 2 * 3.5e-3 + 4 * -7.5e-7)
    assert floorplan.branch_resistance(pieces, "tt") == pytest.approx(metal4 * metal5 / (metal4 + metal5))


def test_the_spread_is_the_largest_over_the_least_in_either_order():
    assert floorplan.spread([0.14, 0.154, 0.147]) == pytest.approx(10.0)
    assert floorplan.spread([0.154, 0.14]) == pytest.approx(10.0)
    with pytest.raises(floorplan.FloorplanError):
        floorplan.spread([])


def test_the_star_branches_of_stim8_are_equal_within_ten_percent_and_at_most_150_mohm():
    branches = floorplan.star_branches(floorplan.read_cells([STIM8, CELLS]))
    assert set(branches) == {f"avss_{channel}" for channel in range(8)} | {"avss_replica"}
    for corner in ("tt", "ss_cold", "ff_hot"):
        ohms = [floorplan.branch_resistance(pieces, corner) for pieces in branches.values()]
        assert max(ohms) <= 0.150
        assert floorplan.spread(ohms) <= 10


def test_a_branch_length_off_the_floor_plan_fails(tmp_path):
    text = open(STIM8).read().replace("w=155.5 l=1274.75", "w=155.5 l=1070")
    cells = floorplan.read_cells([write(tmp_path, text, "stim8.spice"), CELLS])
    with pytest.raises(floorplan.FloorplanError, match="avss_0"):
        floorplan.band(floorplan.star_branches(cells))


def test_a_line_of_stim8_is_its_sections_in_series():
    cells = floorplan.read_cells([STIM8, CELLS])
    rows = {row[0]: row for row in floorplan.wires(cells)}
    # 310 um to the nearest channel and three pitches of 220 um, 2 um of metal4
    net, metal, width, length, ohms, farads = rows["vb1"]
    assert (metal, width, length) == ("m4", 2, 2 * (310 + 3 * 220))
    assert ohms == pytest.approx(floorplan.sheet("m4", "tt") * (310 + 3 * 220) / 2)
    assert farads == pytest.approx((8.42 * 2 + 2 * 36.68) * 1e-18 * 2 * (310 + 3 * 220))
    assert rows["bias0_0"][4] == pytest.approx(floorplan.sheet("m3", "tt") * 970 / 2)


def test_a_line_with_an_ideal_source_in_it_fails(tmp_path):
    text = open(STIM8).read().replace("r2 tap3 tap2 sky130_fd_pr__res_generic_m4 w={width} l={pitch}", "v2 tap3 tap2 0")
    cells = floorplan.read_cells([write(tmp_path, text, "stim8.spice"), CELLS])
    with pytest.raises(floorplan.FloorplanError, match="no wire element"):
        floorplan.wires(cells)
