import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "datasheet.py")
FIXTURES = os.path.join(ROOT, "tests", "fixtures")

spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

MINUS = "\u2212"
LIMITS = datasheet.read_limits()
HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def values_csv(folder, rows):
    write(os.path.join(folder, "values.csv"), HEADER + "".join(
        f"{row},{where},{value},{unit},schematic\n" for row, where, value, unit in rows))


def line_of(source, reduce):
    return next(line for group in datasheet.GROUPS for line in group.lines
                if line.source == source and line.reduce == reduce)


def table_line(tables, parameter):
    return next(cells for _, lines in tables for cells in lines if cells[0] == parameter)


DNL = [("dnl", "tt", -0.003, "LSB"), ("dnl", "tt", 0.001, "LSB"),
       ("dnl", "ss_cold", -0.004, "LSB"), ("dnl", "ss_cold", 0.002, "LSB"),
       ("dnl", "ff_hot", -0.002, "LSB"), ("dnl", "ff_hot", 0.0015, "LSB")]


# table of characteristics

@pytest.mark.parametrize("order", [1, -1])
def test_dnl_extremes_by_corner_in_either_order(tmp_path, order):
    values_csv(tmp_path, DNL[::order])
    tables = datasheet.characteristics(str(tmp_path), LIMITS, partial=True)
    assert table_line(tables, "DNL, most negative")[2:5] == [f"{MINUS}0.00400", f"{MINUS}0.00300", f"{MINUS}0.00200"]
    assert table_line(tables, "DNL, most positive")[2:5] == ["0.00100", "0.00100", "0.00200"]


@pytest.mark.parametrize("order", [1, -1])
def test_output_resistance_takes_the_lowest_point_of_each_corner(tmp_path, order):
    rows = [("output_resistance", "tt", 3124.67, "Mohm"), ("output_resistance", "tt", 49788.8, "Mohm"),
            ("output_resistance", "ss_cold", 6239.76, "Mohm"), ("output_resistance", "ss_cold", 100307, "Mohm"),
            ("output_resistance", "ff_hot", 707.138, "Mohm"), ("output_resistance", "ff_hot", 11130.9, "Mohm")]
    values_csv(tmp_path, rows[::order])
    cells = table_line(datasheet.characteristics(str(tmp_path), LIMITS, partial=True), "Output resistance")
    assert cells[2:6] == ["707.1", "3,125", "6,240", "MΩ"]
    assert cells[6] == "≥ 50"
    assert cells[7] == "output_resistance, schematic, stim_array extracted (RC)"


def test_rows_the_run_did_not_make_fail(tmp_path):
    values_csv(tmp_path, DNL)
    with pytest.raises(datasheet.DatasheetError, match="Endpoint INL, most negative: the run has no inl at tt, "
                                                       "ss_cold, ff_hot, from bench linearity"):
        datasheet.characteristics(str(tmp_path), LIMITS)


def test_a_partial_table_marks_rows_the_run_did_not_make(tmp_path):
    values_csv(tmp_path, DNL)
    tables = datasheet.characteristics(str(tmp_path), LIMITS, partial=True)
    assert table_line(tables, "Wake-up time")[2:5] == ["not run"] * 3
    assert table_line(tables, "Wake-up peak load current")[2:5] == ["not run"] * 3
    assert table_line(tables, "Model against transistor INL")[2:5] == ["not run"] * 3
    assert table_line(tables, "Worst slack")[2:5] == ["not run"] * 3


def test_a_corner_missing_from_a_row_fails(tmp_path):
    values_csv(tmp_path, DNL[:4])
    with pytest.raises(datasheet.DatasheetError, match="DNL, most negative: the run has no dnl at ff_hot"):
        datasheet.characteristics(str(tmp_path), LIMITS)


def test_a_run_at_tt_alone_gives_no_minimum_or_maximum(tmp_path):
    values_csv(tmp_path, [("wakeup", "tt", 7.41903, "us")])
    cells = table_line(datasheet.characteristics(str(tmp_path), LIMITS, partial=True), "Wake-up time")
    assert cells[2:6] == ["not run", "7.42", "not run", "µs"]


def test_rows_at_one_corner_name_it(tmp_path):
    values_csv(tmp_path, [("quiescent", "tt", 282.576, "uA"), ("quiescent", "tt", 250.5, "uA"),
                          ("powerdown", "ff_hot", 0.0584585, "uA")])
    tables = datasheet.characteristics(str(tmp_path), LIMITS, partial=True)
    assert table_line(tables, "Quiescent supply current")[1:5] == [
        "awake at code 0 with no phase on and in a phase at code 511, less delivered and reference current, "
        "tt only", "282.6", "282.6", "282.6"]
    assert table_line(tables, "Power-down supply current")[2:5] == ["0.0585", "\u2014", "0.0585"]


def test_a_row_at_its_own_setting_reads_its_corner(tmp_path):
    values_csv(tmp_path, [("wakeup_iref_low", "ss_cold iref_current=1.6u", 10.2281, "us")])
    tables = datasheet.characteristics(str(tmp_path), LIMITS, partial=True)
    assert table_line(tables, "Wake-up time, IREF 20 % low")[1:5] == [
        "as the wake-up time, IREF 1.6 \u00b5A, ss_cold only", "10.2", "\u2014", "10.2"]


@pytest.mark.parametrize("where", ["ss_cold", "ss_cold iref_current=2u", "ss_cold iref_current=1.6u vdd=5"])
def test_a_row_run_without_its_setting_fails(tmp_path, where):
    values_csv(tmp_path, [("wakeup_iref_low", where, 8.0, "us")])
    with pytest.raises(datasheet.DatasheetError, match="not with the row's"):
        datasheet.characteristics(str(tmp_path), LIMITS, partial=True)


def test_mismatch_rows_give_sample_extremes_and_deviation(tmp_path):
    errors = [0.5 if sample % 2 else -1.5 for sample in range(1, 21)]
    values_csv(tmp_path, [("full_scale_mismatch", f"tt sample {sample}", error, "%")
                          for sample, error in enumerate(errors, 1)])
    tables = datasheet.characteristics(str(tmp_path), LIMITS, partial=True)
    assert table_line(tables, "Full-scale error")[2:5] == [f"{MINUS}1.50", "\u2014", "0.500"]
    assert table_line(tables, "Full-scale error, standard deviation")[2:5] == ["\u2014", "1.00", "\u2014"]


def test_missing_samples_fail(tmp_path):
    values_csv(tmp_path, [("full_scale_mismatch", f"tt sample {sample}", 0.1, "%") for sample in range(1, 20)])
    with pytest.raises(datasheet.DatasheetError, match="19 samples, expected 20"):
        datasheet.characteristics(str(tmp_path), LIMITS, partial=True)


def test_row_with_no_line_fails(tmp_path):
    values_csv(tmp_path, DNL + [("gain_error", "tt", 0.1, "%")])
    with pytest.raises(datasheet.DatasheetError, match="row gain_error"):
        datasheet.characteristics(str(tmp_path), LIMITS, partial=True)


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="values.csv: No such file"):
        datasheet.characteristics(str(tmp_path), LIMITS)


@pytest.mark.parametrize("text, message", [
    (HEADER + "dnl,tt,-0.003x,LSB,schematic\n", "not a number"),
    (HEADER + "dnl,tt,nan,LSB,schematic\n", "not finite"),
    (HEADER + "dnl,tt,-0.003,LSB\n", "expected 5 fields"),
    (HEADER + "dnl,tt and more,-0.003,LSB,schematic\n", "no row or corner"),
    (HEADER + "dnl,tt iref_current=,-0.003,LSB,schematic\n", "no row or corner"),
    (HEADER + "dnl,tt iref_current=1.6u=2u,-0.003,LSB,schematic\n", "no row or corner"),
    (HEADER + "dnl,tt,-0.003,LSB,schematic\ndnl,ss_cold,-3,mLSB,schematic\n", "in 'mLSB'"),
    ("row,where,value\ndnl,tt,-0.003\n", "not the header"),
])
def test_garbled_values_fail(tmp_path, text, message):
    write(os.path.join(tmp_path, "values.csv"), text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(os.path.join(tmp_path, "values.csv"))


def test_log_figures_are_read_by_corner(tmp_path):
    values_csv(tmp_path, DNL)
    for corner, peak, charge in (("tt", 1373.9, 1.21), ("ss_cold", 1180.0, 0.95), ("ff_hot", 1402.5, 1.4)):
        write(os.path.join(tmp_path, "wakeup", corner, "run.log"),
              f"release of enable at 2e-06 s\npeak_ua = {peak}\nexcess_charge_nc = {charge}\nsettle_us = 7.4\n")
    tables = datasheet.characteristics(str(tmp_path), LIMITS, partial=True)
    assert table_line(tables, "Wake-up peak load current")[2:6] == ["1,180", "1,374", "1,402", "µA"]
    assert table_line(tables, "Wake-up charge above the final current")[2:5] == ["0.950", "1.21", "1.40"]


def test_phase_end_out_is_the_lowest_of_each_corner(tmp_path):
    values_csv(tmp_path, DNL)
    for corner, first, second in (("tt", "1.94", "1.52"), ("ss_cold", "1.21", "1.35"), ("ff_hot", "2.4", "2.2")):
        write(os.path.join(tmp_path, "pulse", corner, "run.log"),
              f"pulse 1 at code 511: out at the end of each phase {first} V, {second} V, peak electrode current 0.00105 A\n"
              f"pulse 2 at code 511: out at the end of each phase {second} V, {first} V, peak electrode current 0.00105 A\n"
              f"pulse 2 at code 16: out at the end of each phase 0.9 V, 0.8 V, peak electrode current 0.00004 A\n")
    cells = table_line(datasheet.characteristics(str(tmp_path), LIMITS, partial=True), "OUT at the end of a phase")
    assert cells[2:6] == ["1.21", "1.52", "2.20", "V"]


def test_garbled_phase_end_out_fails(tmp_path):
    write(os.path.join(tmp_path, "run.log"), "pulse 1 at code 511: out at the end of each phase 1.9x V, 1.5 V, peak 1 A\n")
    with pytest.raises(datasheet.DatasheetError, match="run.log:1: not a number"):
        datasheet.read_phase_end_out(os.path.join(tmp_path, "run.log"))


def test_a_log_figure_with_a_row_of_its_own_is_read_from_the_row(tmp_path):
    limits = {**LIMITS, "model_dnl": {"name": "model_dnl", "figure": "model.dnl_lsb", "min": -0.8, "max": 0.8,
                                      "unit": "LSB", "own": True}}
    values_csv(tmp_path, [("model_dnl", corner, value, "LSB") for corner, value in
                          (("tt", -0.02), ("tt", 0.03), ("ss_cold", -0.05), ("ss_cold", 0.01),
                           ("ff_hot", -0.01), ("ff_hot", 0.04))])
    tables = datasheet.characteristics(str(tmp_path), limits, partial=True)
    assert table_line(tables, "Model DNL, most negative")[2:7] == [
        f"{MINUS}0.0500", f"{MINUS}0.0200", f"{MINUS}0.0100", "LSB", f"{MINUS}0.8 to 0.8 (project row)"]
    assert table_line(tables, "Model DNL, most positive")[2:5] == ["0.0100", "0.0300", "0.0400"]


def test_garbled_log_figure_fails(tmp_path):
    write(os.path.join(tmp_path, "run.log"), "peak_ua = 1.2 mA\n")
    with pytest.raises(datasheet.DatasheetError, match="run.log:1: not a number"):
        datasheet.read_log_figure(os.path.join(tmp_path, "run.log"), "peak_ua")


def test_bench_folder_without_a_log_fails(tmp_path):
    values_csv(tmp_path, DNL)
    os.makedirs(os.path.join(tmp_path, "wakeup", "tt"))
    with pytest.raises(datasheet.DatasheetError, match="no run.log or command.log"):
        datasheet.characteristics(str(tmp_path), LIMITS, partial=True)


@pytest.mark.parametrize("value, text", [
    (-0.0032998, f"{MINUS}0.00330"), (0.025632, "0.0256"), (3124.67, "3,125"), (282.576, "282.6"),
    (7.41903, "7.42"), (3.12006e-05, "3.12e-5"), (0.0, "0"), (-5.15522, f"{MINUS}5.16"),
])
def test_figures_keep_three_digits(value, text):
    assert datasheet.signed(value) == text


# plot inputs

def test_output_resistance_log_of_a_run():
    points = datasheet.read_output_resistance(os.path.join(FIXTURES, "output_resistance_command.log"))
    assert points == [(64, 0.6, 49788.8), (64, 1.0, 73389.2), (64, 2.0, 109284.0)]


@pytest.mark.parametrize("text, message", [
    ("code 64 at out 0.6 V: vx 0.3 V\ncode 64 at out 1.0 V: vx 0.3 V\nrout_mohm = 5\n", "no rout_mohm after"),
    ("code 64 at out 0.6 V: vx 0.3 V\n", "no rout_mohm after"),
    ("rout_mohm = 5\n", "with no point before it"),
    ("code 64 at out 0.6 V: vx 0.3 V\nrout_mohm = 5e3x\n", "not a number"),
    ("code 64 at out low V: vx 0.3 V\nrout_mohm = 5\n", "not a number"),
    ("Doing analysis at TEMP = 25\n", "no output resistance point"),
])
def test_garbled_output_resistance_log_fails(tmp_path, text, message):
    path = os.path.join(tmp_path, "command.log")
    write(path, text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_output_resistance(path)


def test_missing_output_resistance_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="No such file"):
        datasheet.read_output_resistance(os.path.join(tmp_path, "command.log"))


WAKEUP = ("time", "i(vsense)", "v(enable)")


def test_wave_of_a_run():
    wave = datasheet.read_wave(os.path.join(FIXTURES, "wakeup_wave_head.txt"), WAKEUP)
    assert wave.shape == (3, 3)
    assert wave[1, 0] == pytest.approx(1e-10)


@pytest.mark.parametrize("text, message", [
    (" time i(vsense) v(xdut.out)\n 0 0 0\n 1e-9 1e-3 1.8\n", "expected the columns"),
    (" time i(vsense) v(enable)\n 0 0 0\n 1e-9 1e-3\n", "expected 3 fields"),
    (" time i(vsense) v(enable)\n 0 0 0\n 1e-9 1e-3 1.8x\n", "not a number"),
    (" time i(vsense) v(enable)\n 0 0 0\n 0 1e-3 1.8\n", "time does not rise"),
    (" time i(vsense) v(enable)\n 0 0 0\n", "fewer than two points"),
])
def test_garbled_wave_fails(tmp_path, text, message):
    path = os.path.join(tmp_path, "wakeup_wave.txt")
    write(path, text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_wave(path, WAKEUP)


def test_release_is_the_first_half_level_crossing():
    time = np.arange(10) * 1e-6
    enable = np.array([0, 0, 0.2, 0.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8])
    assert datasheet.release_time(time, enable) == pytest.approx(4e-6)
    with pytest.raises(datasheet.DatasheetError, match="never rises"):
        datasheet.release_time(time, np.zeros(10))


def model_file(path, columns, codes=512):
    lines = [" code model transistor"]
    for code in range(codes):
        values = [code, 2e-6 * code, 2.01e-6 * code][:columns]
        lines.append(" ".join(f"{value:.9e}" for value in values))
    write(path, "\n".join(lines) + "\n")


def test_model_transfer_with_and_without_transistors(tmp_path):
    path = os.path.join(tmp_path, "model_transfer.txt")
    model_file(path, 3)
    model, transistor = datasheet.read_model_transfer(path)
    assert model[511] == pytest.approx(1.022e-3)
    assert transistor[100] == pytest.approx(2.01e-4)
    model_file(path, 2)
    model, transistor = datasheet.read_model_transfer(path)
    assert transistor is None


@pytest.mark.parametrize("columns, codes, message", [(3, 511, "511 codes"), (1, 512, "expected code, model")])
def test_short_model_transfer_fails(tmp_path, columns, codes, message):
    path = os.path.join(tmp_path, "model_transfer.txt")
    model_file(path, columns, codes)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_model_transfer(path)


def test_final_current_is_the_time_weighted_mean_from_40_to_60_us():
    # dense at 1 mA for the first half of the window, two points at 1.5 mA for the second
    time = np.concatenate([[0, 41.9e-6], np.linspace(42e-6, 52e-6, 101), [52.001e-6, 62e-6]])
    current = np.concatenate([[2e-3, 2e-3], np.full(101, 1e-3), [1.5e-3, 1.5e-3]])
    assert datasheet.final_current(time, current, 2e-6) == pytest.approx(1.25e-3, rel=2e-3)


def test_final_current_needs_the_whole_window():
    time = np.linspace(0, 51e-6, 511)
    with pytest.raises(datasheet.DatasheetError, match="ends 49.0 µs after release"):
        datasheet.final_current(time, np.ones_like(time), 2e-6)


# whole script

def tiny_gds(path):
    """A cell of two boxes on met1, written by the same klayout that draws the plot."""
    script = str(path) + ".py"
    write(script, "try:\n    import klayout.db as db\nexcept ImportError:\n    import pya as db\n"
                  "layout = db.Layout()\nlayout.dbu = 0.001\ncell = layout.create_cell('stim_array')\n"
                  "shapes = cell.shapes(layout.layer(68, 20))\n"
                  "shapes.insert(db.Box(0, 0, 20000, 40000))\nshapes.insert(db.Box(30000, 0, 50000, 40000))\n"
                  f"layout.write({str(path)!r})\n")
    subprocess.run(datasheet.layout_command(script), check=True, capture_output=True)
    assert os.path.getsize(path) > 0


def test_layout_plot_of_a_small_cell(tmp_path):
    tiny_gds(tmp_path / "cell.gds")
    width, height = datasheet.render_layout(str(tmp_path / "cell.gds"), str(tmp_path / "raw.png"))
    assert (width, height) == pytest.approx((50.0, 40.0))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="run make layout first"):
        datasheet.render_layout(str(tmp_path / "stim_array.gds"), str(tmp_path / "raw.png"))


def small_run(folder):
    os.makedirs(os.path.join(folder, "cells", "stim_array", "rc"))
    tiny_gds(os.path.join(folder, "stim_array.gds"))
    spec_folder = os.path.join(folder, "spec")
    values_csv(spec_folder, DNL + [("wakeup", "tt", 7.41903, "us")])
    bench = os.path.join(spec_folder, "{}", "tt")
    codes = np.arange(512)
    for name in ("linearity_low.txt", "linearity_high.txt"):
        write(os.path.join(bench.format("linearity"), name),
              " code sink\n" + "".join(f" {code} {2e-6 * code + 1e-9 * np.sin(code):.12e}\n" for code in codes))
    with open(os.path.join(FIXTURES, "output_resistance_command.log")) as handle:
        log = handle.read()
    write(os.path.join(bench.format("output_resistance"), "command.log"), log + log.replace("code 64", "code 511"))
    time = np.linspace(0, 62e-6, 621)
    current = 1.022e-3 * (1 - np.exp(-np.maximum(time - 2e-6, 0) / 2e-6))
    enable = 1.8 * (time >= 2e-6)
    write(os.path.join(bench.format("wakeup"), "run.log"), "settle_us = 7.4\n")
    write(os.path.join(bench.format("wakeup"), "wakeup_wave.txt"), " time i(vsense) v(enable)\n" + "".join(
        f" {row[0]:.9e} {row[1]:.9e} {row[2]:.9e}\n" for row in zip(time, current, enable)))
    write(os.path.join(bench.format("pulse"), "run.log"),
          "pulse 1 at code 511: out at the end of each phase 1.9 V, 1.5 V, peak electrode current 0.00105 A\n")
    write(os.path.join(bench.format("pulse"), "pulse_wave.txt"), " time i(vsense) v(xdut.xchannel.out)\n" + "".join(
        f" {step:.9e} {1.022e-3 * np.sign(np.sin(step * 2e4)):.9e} {1.5:.9e}\n" for step in time))


def run(folder, out, *options):
    command = [sys.executable, SCRIPT, str(folder), "--label", "test run", "--out", str(out),
               "--gds", os.path.join(folder, "stim_array.gds"), *options]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def test_script_writes_the_table_and_small_plots(tmp_path):
    small_run(tmp_path / "run")
    result = run(tmp_path / "run", tmp_path, "--partial")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "characteristics.rst").read_text()
    assert text.startswith(".. Generated by doc/datasheet.py")
    assert "--label 'test run' --partial" in text
    assert "The figures come from the test run." in text
    assert "This table is partial." in text
    for name in ("linearity", "output_resistance", "wakeup", "pulse", "layout"):
        size = os.path.getsize(tmp_path / f"datasheet_{name}.png")
        assert 1000 < size < 100_000


def test_script_fails_on_a_missing_wave(tmp_path):
    small_run(tmp_path / "run")
    os.remove(tmp_path / "run" / "spec" / "pulse" / "tt" / "pulse_wave.txt")
    result = run(tmp_path / "run", tmp_path, "--partial")
    assert result.returncode != 0
    assert "pulse_wave.txt: No such file" in result.stderr
    assert not (tmp_path / "characteristics.rst").exists()
    assert not (tmp_path / "datasheet_linearity.png").exists()


def test_script_fails_on_a_run_at_one_corner(tmp_path):
    small_run(tmp_path / "run")
    result = run(tmp_path / "run", tmp_path)
    assert result.returncode == 1
    assert "the run has no inl at tt, ss_cold, ff_hot" in result.stderr
    assert not (tmp_path / "characteristics.rst").exists()


def test_script_fails_on_a_run_without_the_extracted_array(tmp_path):
    small_run(tmp_path / "run")
    os.rmdir(tmp_path / "run" / "cells" / "stim_array" / "rc")
    result = run(tmp_path / "run", tmp_path, "--partial")
    assert result.returncode == 1
    assert "no extraction of stim_array with RC" in result.stderr
