import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "avss_resistance.py")
MODEL = "sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4"


def run(folder, lines):
    path = os.path.join(folder, "stim_array.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(["* stim_array, extracted by Magic", ".subckt stim_array vx avss", *lines, ".ends", ""]))
    done = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures


def test_series_through_the_port(tmp_path):
    code, figures = run(tmp_path, [
        f"X0 vx gate0 avss__s1 avss {MODEL}",
        f"X1 drain1 vb1 avss__s2 avss {MODEL}",
        "Rw0 avss__s1 avss 2",
        "Rw1 avss avss__s2 3",
    ])
    assert code == 0
    assert figures["unit_to_replica_max_ohm"] == pytest.approx(5)
    assert figures["unit_to_port_max_ohm"] == pytest.approx(2)
    assert figures["replica_to_port_min_ohm"] == pytest.approx(3)
    # 8 uA through 2 and 3 ohm
    assert figures["source_spread_uv"] == pytest.approx(8)
    assert figures["unit_minus_replica_uv"] == pytest.approx(-8)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pair_in_either_order(tmp_path, order):
    devices = [f"X0 vx gate0 avss__s1 avss {MODEL}", f"X1 vx gate1 avss__s2 avss {MODEL}"][::order]
    code, figures = run(tmp_path, [
        *devices,
        f"X2 drain2 vb2 avss__s3 avss {MODEL}",
        "Rw0 avss__s1 avss 2",
        "Rw1 avss__s2 avss 4",
        "Rw2 avss__s3 avss 1",
        "Rw3 vx__a vx 100",
    ])
    assert code == 0
    assert figures["unit_to_replica_max_ohm"] == pytest.approx(5)
    assert figures["unit_to_port_min_ohm"] == pytest.approx(2)
    assert figures["unit_to_port_max_ohm"] == pytest.approx(4)


def test_shared_path_counts_once(tmp_path):
    code, figures = run(tmp_path, [
        f"X0 vx gate0 avss__s1 avss {MODEL}",
        f"X1 drain3 vb3 avss__s2 avss {MODEL}",
        "Rw0 avss__s1 avss__n1 1",
        "Rw1 avss__s2 avss__n1 1",
        "Rw2 avss__n1 avss 10",
    ])
    assert code == 0
    assert figures["unit_to_replica_max_ohm"] == pytest.approx(2)
    assert figures["unit_to_port_max_ohm"] == pytest.approx(11)


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert done.returncode != 0


@pytest.mark.parametrize("lines", [
    ["Rw0 avss__s1 avss 2"],
    [f"X0 vx gate0 avss__s1 avss {MODEL}", f"X1 drain1 vb1 avss__s2 avss {MODEL}", "Rw0 avss__s1 avss two", "Rw1 avss__s2 avss 3"],
    [f"X0 vx gate0 avss__s1 avss {MODEL}", f"X1 drain1 vb1 avss__s2 avss {MODEL}", "Rw0 avss__s1 avss 2"],
    [f"X0 vx gate0 avss__s1 avss {MODEL}", f"X1 drain1 vb1 avss__s2 avss {MODEL}", "Rw0 avss__s1 avss 2", "Rw1 avss__s2 avss__s3 3"],
])
def test_garbled_netlist_fails(tmp_path, lines):
    code, _ = run(tmp_path, lines)
    assert code != 0


@pytest.mark.parametrize("order", [1, -1])
def test_substrate_through_the_tap_tree(tmp_path, order):
    devices = [f"X0 vx gate0 avss__s1 avss__b1 {MODEL}", f"X1 drain1 vb1 avss__s2 avss__b2 {MODEL}"][::order]
    code, figures = run(tmp_path, [
        *devices,
        "Rw0 avss__s1 avss 2",
        "Rw1 avss__s2 avss 3",
        "Rt0 avss__b1 avss__t 50",
        "Rt1 avss__b2 avss__t 20",
        "Rt2 avss__t avss 10",
    ])
    assert code == 0
    assert figures["body_to_port_min_ohm"] == pytest.approx(30)
    assert figures["body_to_port_max_ohm"] == pytest.approx(60)
    # the tap tree carries no source current
    assert figures["unit_to_replica_max_ohm"] == pytest.approx(5)


def test_substrate_with_no_resistor_fails(tmp_path):
    code, _ = run(tmp_path, [
        f"X0 vx gate0 avss__s1 avss__b1 {MODEL}",
        f"X1 drain1 vb1 avss__s2 avss {MODEL}",
        "Rw0 avss__s1 avss 2",
        "Rw1 avss__s2 avss 3",
    ])
    assert code != 0


def test_substrate_off_avss_fails(tmp_path):
    code, _ = run(tmp_path, [
        f"X0 vx gate0 avss__s1 sub {MODEL}",
        f"X1 drain1 vb1 avss__s2 sub {MODEL}",
        "Rw0 avss__s1 avss 2",
        "Rw1 avss__s2 avss 3",
    ])
    assert code != 0
