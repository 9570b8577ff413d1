#!/usr/bin/env python3
"""Plots and table of characteristics of the datasheet, from one run folder of signoff/stim.toml."""

import argparse
import csv
import dataclasses
import io
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import linearity  # noqa: E402
import wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
TYPICAL = "tt"
CONFIGURATION = os.path.join(ROOT, "signoff", "stim.toml")
PNG_LIMIT = 100_000
LSB = 2e-6

SINK_RC = "schematic, stim_array extracted (RC)"
MODEL = "Python model"
MODEL_AGAINST_SINK = "Python model against the schematic, stim_array extracted (RC)"
LOGIC = "RTL in Icarus"
FLOW = "gate level, stock OpenROAD flow"

UNITS = {"V": "V", "us": "µs", "uA": "µA", "Mohm": "MΩ", "deg": "°", "nC": "nC", "LSB": "LSB", "%": "%", "ns": "ns", "": ""}
MINUS = "\u2212"
DASH = "\u2014"
NOT_RUN = "not run"


class DatasheetError(ValueError):
    pass


# readers of the run folder

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error


def number(text, where):
    try:
        return wrdata.finite_number(text, where)
    except wrdata.WaveError as error:
        raise DatasheetError(str(error)) from None


# a corner, then a mismatch sample or the bench parameters that a row sets (name=value), if any
WHERE = re.compile(r"^([a-z][a-z0-9_]*)(?: sample (\d+))?((?: [a-z][a-z0-9_]*=[^\s=]+)*)$")


@dataclass
class Value:
    corner: str
    sample: int | None
    value: float
    settings: dict = dataclasses.field(default_factory=dict)


def read_values(path):
    """Values of every row in spec/values.csv, by row name, with the unit of each row."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        raise DatasheetError(f"{path}:1: not the header of values.csv")

    rows = {}
    units = {}
    for number_, fields in enumerate(csv.reader(lines[1:]), 2):
        where = f"{path}:{number_}"
        if not fields:
            continue
        if len(fields) != 5:
            raise DatasheetError(f"{where}: expected 5 fields, got {len(fields)}")
        row, place, text, unit, _ = fields
        match = WHERE.match(place)
        if not row or not match:
            raise DatasheetError(f"{where}: no row or corner in {','.join(fields)!r}")
        if units.setdefault(row, unit) != unit:
            raise DatasheetError(f"{where}: row {row} in {unit!r} and in {units[row]!r}")
        sample = int(match.group(2)) if match.group(2) else None
        settings = dict(setting.split("=") for setting in match.group(3).split())
        rows.setdefault(row, []).append(Value(match.group(1), sample, number(text, where), settings))
    return rows, units


def read_log_figure(path, name):
    """Every value printed as 'name = number' in a bench's log; none if the bench did not print it."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$")
    values = []
    for number_, line in enumerate(read_text(path).splitlines(), 1):
        match = pattern.match(line)
        if match:
            values.append(number(match.group(1), f"{path}:{number_}"))
    return values


def bench_log(folder):
    for name in ("run.log", "command.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            return path
    raise DatasheetError(f"{folder}: no run.log or command.log")


PHASE_END = re.compile(r"^pulse (\d+) at code (\d+): out at the end of each phase (\S+) V, (\S+) V,")
FULL_SCALE = 511


def read_phase_end_out(path):
    """OUT in the last microsecond of each phase of every pulse at code 511 of every case in the pulse log, in V."""
    values = []
    for number_, line in enumerate(read_text(path).splitlines(), 1):
        match = PHASE_END.match(line)
        if match and int(match.group(2)) == FULL_SCALE:
            values += [number(match.group(index), f"{path}:{number_}") for index in (3, 4)]
    return values


ROUT_POINT = re.compile(r"^code (\d+) at out (\S+) V:")
ROUT_FIGURE = re.compile(r"^rout_mohm\s*=\s*(.*?)\s*$")


def read_output_resistance(path):
    """(code, OUT in V, resistance in Mohm) of every point in the output_resistance log."""
    points = []
    pending = None
    for number_, line in enumerate(read_text(path).splitlines(), 1):
        where = f"{path}:{number_}"
        point = ROUT_POINT.match(line)
        if point:
            if pending:
                raise DatasheetError(f"{where}: no rout_mohm after the point of line {pending[2]}")
            pending = (int(point.group(1)), number(point.group(2), where), number_)
            continue
        figure = ROUT_FIGURE.match(line)
        if figure:
            if not pending:
                raise DatasheetError(f"{where}: rout_mohm with no point before it")
            points.append((pending[0], pending[1], number(figure.group(1), where)))
            pending = None
    if pending:
        raise DatasheetError(f"{path}: no rout_mohm after the point of line {pending[2]}")
    if not points:
        raise DatasheetError(f"{path}: no output resistance point")
    return points


def read_wave(path, names):
    """Columns of an ngspice wrdata file with one scale and vector names, which must be the ones given."""
    try:
        return wrdata.parse_wave(read_text(path), names, path)
    except wrdata.WaveError as error:
        raise DatasheetError(str(error)) from None


def read_model_transfer(path):
    """Model current, and at the typical corner the transistor current, of every code."""
    rows = []
    for number_, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if not rows and number_ == 1:
                continue
            raise DatasheetError(f"{path}:{number_}: not a number: {line.strip()!r}") from None
        if len(values) not in (2, 3) or (rows and len(values) != len(rows[0])):
            raise DatasheetError(f"{path}:{number_}: expected code, model current and transistor current")
        rows.append(values)
    if len(rows) != linearity.CODES:
        raise DatasheetError(f"{path}: {len(rows)} codes, expected {linearity.CODES}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path}: a value is not finite")
    if np.max(np.abs(table[:, 0] - np.arange(linearity.CODES))) > 1e-6:
        raise DatasheetError(f"{path}: codes are not 0 to {linearity.CODES - 1} in order")
    return table[:, 1], (table[:, 2] if table.shape[1] == 3 else None)


def corner_folders(spec, bench):
    """Folders of a bench's runs at the sign-off corners, in their order; a bench never run gives none."""
    return [(corner, os.path.join(spec, bench, corner)) for corner in CORNERS
            if os.path.isdir(os.path.join(spec, bench, corner))]


# limits

def read_limits(path=CONFIGURATION):
    """Every row of the configuration and its included limits, with its limit, corners and samples."""
    rows = {}

    def load(name, own):
        try:
            with open(name, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{name}: {error}") from error
        for spec in data.get("spec", []):
            rows[spec["name"]] = {**spec, "own": own}
        include = data.get("include")
        if include:
            load(os.path.join(ROOT, include), False)

    load(path, True)
    return rows


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{limit_value(low)} to {limit_value(high)}"
    elif low is not None:
        text = f"≥ {limit_value(low)}"
    else:
        text = f"≤ {limit_value(high)}"
    notes = [word for word, flag in (("stretch", spec.get("stretch")), ("project row", spec["own"])) if flag]
    return text + (f" ({', '.join(notes)})" if notes else "")


# table of characteristics

def signed(value):
    """A figure to three significant digits, one decimal from 100 up, with a true minus sign."""
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 1000:
        text = f"{magnitude:,.0f}"
    elif magnitude >= 100:
        text = f"{magnitude:.1f}"
    elif magnitude >= 1e-4:
        text = f"{magnitude:#.3g}".rstrip(".")
    else:
        mantissa, exponent = f"{magnitude:.2e}".split("e")
        text = f"{mantissa}e{int(exponent)}"
    return (MINUS if value < 0 else "") + text


def limit_value(value):
    return f"{value:g}".replace("-", MINUS)


@dataclass
class Line:
    parameter: str
    conditions: str
    source: str
    reduce: str
    netlist: str
    unit: str = ""


@dataclass
class Group:
    title: str
    lines: list


# rows that repeat a figure shown on another line
RESTATED = {"function_typical": "function"}

GROUPS = [
    Group("Transfer", [
        Line("DNL, most negative", "every code, OUT at 0.6 V and at AVDD", "dnl", "least", SINK_RC),
        Line("DNL, most positive", "every code, OUT at 0.6 V and at AVDD", "dnl", "greatest", SINK_RC),
        Line("Endpoint INL, most negative", "every code, OUT at 0.6 V and at AVDD", "inl", "least", SINK_RC),
        Line("Endpoint INL, most positive", "every code, OUT at 0.6 V and at AVDD", "inl", "greatest", SINK_RC),
        Line("Output resistance", "codes 64 and 511, OUT from 0.6 V to AVDD", "output_resistance", "least",
             SINK_RC),
        Line("Phase current error", "biphasic pulse, code 511, 3 kΩ and 1 µF", "function", "greatest", SINK_RC),
        Line("OUT at the end of a phase", "biphasic pulse, code 511, 3 kΩ and 1 µF, last µs of each phase",
             "pulse.phase_end_out_v", "least", SINK_RC, "V"),
        Line("Anodic against cathodic charge", "every pulse: code 511, and 448 then 16 with the least rest",
             "charge_balance", "greatest", SINK_RC),
        Line("Pulse INL against DC INL", "code 191, phase mean less settled current", "pulse_transfer", "single",
             SINK_RC),
    ]),
    Group("Matching", [
        Line("DNL at the carries", "codes 64, 192, 320 and 448", "dnl_carry_mismatch", "samples", SINK_RC),
        Line("DNL at the segment steps", "codes 128, 256 and 384", "dnl_segment_mismatch", "samples", SINK_RC),
        Line("Endpoint INL at the segment steps", "codes 127, 128, 255, 256, 383 and 384", "inl_level_mismatch",
             "samples", SINK_RC),
        Line("Endpoint INL at the segment steps, standard deviation", "codes 127, 128, 255, 256, 383 and 384",
             "inl_level_mismatch", "sigma", SINK_RC),
        Line("Full-scale error", "endpoint LSB against 2 µA", "full_scale_mismatch", "samples", SINK_RC),
        Line("Full-scale error, standard deviation", "endpoint LSB against 2 µA", "full_scale_mismatch", "sigma",
             SINK_RC),
    ]),
    Group("Wake-up and supply", [
        Line("Wake-up time", "enable to within 1 LSB, code 511, 3 kΩ and 1 µF", "wakeup", "single", SINK_RC),
        Line("Wake-up peak load current", "code 511, anodic phase asserted before enable", "wakeup.peak_ua",
             "greatest", SINK_RC, "uA"),
        Line("Wake-up charge above the final current", "code 511, anodic phase asserted before enable",
             "wakeup.excess_charge_nc", "greatest", SINK_RC, "nC"),
        Line("Wake-up time, IREF 20 % low", "as the wake-up time, IREF 1.6 µA", "wakeup_iref_low", "single",
             SINK_RC),
        Line("Bias start-up", "enable to every bias level within 0.5 mV", "bias_startup", "single", SINK_RC),
        Line("Quiescent supply current", "awake at code 0 with no phase on and in a phase at code 511, less "
             "delivered and reference current", "quiescent", "greatest",
             SINK_RC),
        Line("Power-down supply current", "enable low", "powerdown", "single", SINK_RC),
        Line("Electrode current at power-up", "AVDD first, DVDD late, shifters started wrong",
             "power_sequence_electrode", "single", SINK_RC),
        Line("Supply current at power-up", "both supplies up, every input low", "power_sequence_supply", "single",
             SINK_RC),
        Line("Electrode current after DVDD loss", "from 10 µs after DVDD falls below 1 V, code 511",
             "dvdd_loss_electrode", "greatest", SINK_RC),
    ]),
    Group("Stability", [
        Line("Active-cascode loop phase margin", "codes 1, 64 and 511, OUT at 0.6 V and at AVDD, held or through "
             "1 and 3 kΩ", "cascode_stability", "least", SINK_RC),
        Line("Replica loop phase margin", "each level, no unit gate and all 128 on its line", "replica_stability",
             "least", SINK_RC),
    ]),
    Group("Model", [
        Line("Model DNL, most negative", "every code", "model.dnl_lsb", "least", MODEL, "LSB"),
        Line("Model DNL, most positive", "every code", "model.dnl_lsb", "greatest", MODEL, "LSB"),
        Line("Model endpoint INL, most negative", "every code", "model.inl_lsb", "least", MODEL, "LSB"),
        Line("Model endpoint INL, most positive", "every code", "model.inl_lsb", "greatest", MODEL, "LSB"),
        Line("Model against transistor INL", "largest difference over every code", "model_agreement", "single",
             MODEL_AGAINST_SINK),
    ]),
    Group("Sequencer", [
        Line("Bench failures", "self-checking bench and reset test", "sequencer_bench", "single", LOGIC),
        Line("Unknown outputs after reset", "Icarus", "sequencer_reset", "single", LOGIC),
        Line("Worst slack", "slow and fast corners, 5 % derate", "sequencer_slack", "least", FLOW),
        Line("Routing and DRC violations", "after the stock flow", "sequencer_routing", "single", FLOW),
    ]),
]


@dataclass
class Figures:
    """Values of one line by corner, with the corners and sample count that its row asks for."""
    by_corner: dict
    corners: tuple
    samples: int
    bench: str


def row_figures(line, values, limits):
    spec = limits[line.source]
    corners = tuple(spec.get("corners", CORNERS))
    by_corner = {}
    for value in values.get(line.source, []):
        if (value.sample is not None) != bool(spec.get("samples")):
            raise DatasheetError(f"row {line.source}: a value at {value.corner} does not match its sample count")
        if value.settings != {name: str(setting) for name, setting in spec.get("at", {}).items()}:
            raise DatasheetError(f"row {line.source}: a value at {value.corner} was run with {value.settings}, "
                                 f"not with the row's {spec.get('at', {})}")
        by_corner.setdefault(value.corner, []).append(value.value)
    return Figures(by_corner, corners, spec.get("samples", 0), spec["figure"].split(".")[0])


# figures that a bench prints in words, not as name = number
LOG_READERS = {"pulse.phase_end_out_v": read_phase_end_out}


def log_figures(line, spec_folder):
    bench, name = line.source.split(".")
    by_corner = {}
    for corner, folder in corner_folders(spec_folder, bench):
        if line.source in LOG_READERS:
            found = LOG_READERS[line.source](bench_log(folder))
        else:
            found = read_log_figure(bench_log(folder), name)
        if found:
            by_corner[corner] = found
    return Figures(by_corner, CORNERS, 0, bench)


def missing(line, figures, corners, partial):
    """Text for figures that the run did not make, or an error unless the table may be partial."""
    if not partial:
        raise DatasheetError(f"{line.parameter}: the run has no {line.source} at {', '.join(corners)}, "
                             f"from bench {figures.bench}")
    return NOT_RUN


def reduce(line, figures, partial=False):
    """Minimum, typical and maximum of a line as text."""
    by_corner = figures.by_corner

    if line.reduce in ("samples", "sigma"):
        values = [value for corner in figures.corners for value in by_corner.get(corner, [])]
        if not values:
            text = missing(line, figures, figures.corners, partial)
            return text, text, text
        if line.reduce == "sigma":
            return DASH, signed(float(np.std(values))), DASH
        return signed(min(values)), DASH, signed(max(values))

    per_corner = {}
    for corner, values in by_corner.items():
        if line.reduce == "single" and len(values) != 1:
            raise DatasheetError(f"{line.source}: {len(values)} values at {corner}, expected one")
        per_corner[corner] = min(values) if line.reduce == "least" else max(values)

    absent = [corner for corner in figures.corners if corner not in per_corner]
    text = missing(line, figures, absent, partial) if absent else None
    if TYPICAL not in figures.corners:
        typical = DASH
    else:
        typical = signed(per_corner[TYPICAL]) if TYPICAL in per_corner else text
    if absent:
        return text, typical, text
    judged = [per_corner[corner] for corner in figures.corners]
    return signed(min(judged)), typical, signed(max(judged))


def conditions(line, figures):
    if line.reduce in ("samples", "sigma"):
        return f"{line.conditions}, {figures.samples} mismatch samples at {TYPICAL}"
    if figures.corners != CORNERS and line.netlist not in (LOGIC, FLOW):
        return f"{line.conditions}, {' and '.join(figures.corners)} only"
    return line.conditions


def judged(line, limits):
    """A line whose figure has gained a row of its own is read from that row, so that it shows its limit."""
    if "." not in line.source:
        return line
    rows = [name for name, spec in limits.items() if spec["figure"] == line.source and not spec.get("samples")]
    if len(rows) > 1:
        raise DatasheetError(f"{line.source} is the figure of rows {', '.join(sorted(rows))}")
    return dataclasses.replace(line, source=rows[0]) if rows else line


def characteristics(spec_folder, limits, partial=False):
    values, units = read_values(os.path.join(spec_folder, "values.csv"))
    groups = [Group(group.title, [judged(line, limits) for line in group.lines]) for group in GROUPS]

    shown = {line.source for group in groups for line in group.lines}
    for row in values:
        if row not in shown and row not in RESTATED:
            raise DatasheetError(f"row {row} of values.csv has no line in the table of characteristics")
    for row in shown:
        if "." not in row and row not in limits:
            raise DatasheetError(f"row {row} is not in the configuration")

    tables = []
    for group in groups:
        lines = []
        for line in group.lines:
            if "." in line.source:
                figures = log_figures(line, spec_folder)
                unit, limit, bench = line.unit, "none", line.source.split(".")[0]
            else:
                figures = row_figures(line, values, limits)
                spec = limits[line.source]
                unit = units.get(line.source, spec.get("unit", ""))
                limit, bench = limit_text(spec), spec["figure"].split(".")[0]
                if figures.samples and line.source in values:
                    found = len({value.sample for value in values[line.source]})
                    if found != figures.samples:
                        raise DatasheetError(f"row {line.source}: {found} samples, expected {figures.samples}")
            low, typical, high = reduce(line, figures, partial)
            lines.append([line.parameter, conditions(line, figures), low, typical, high, UNITS.get(unit, unit),
                          limit, f"{bench}, {line.netlist}"])
        tables.append((group.title, lines))
    return tables


def render(tables, label, command, partial=False):
    out = [".. Generated by doc/datasheet.py, do not edit by hand. Command:",
           "   " + command, ""]
    out.append(f"The figures come from the {label}. Minimum and maximum are taken over the corners at which "
               "each row is judged, and typical is the figure at tt. A mismatch row gives the least and greatest "
               "value over its samples. A dash marks a column that does not apply. The last column names the "
               "bench and the netlist it simulated.")
    if partial:
        out.append("")
        out.append("This table is partial. A figure marked \"not run\" was not produced by that run.")
    out.append("")
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Bench, netlist"]
    for title, lines in tables:
        out += [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 20 22 8 8 8 5 12 17", ""]
        for cells in [header] + lines:
            out.append(f"   * - {cells[0]}")
            out += [f"     - {cell}" for cell in cells[1:]]
        out.append("")
    return "\n".join(out)


# plots

def plotting():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 0.9})
    return pyplot


COLOURS = {"tt": "#1f4e9a", "ss_cold": "#2a9d3a", "ff_hot": "#c0392b"}


def footnote(figure, label, what):
    figure.text(0.01, 0.01, f"Made by doc/datasheet.py from the {label}.\n{what}", fontsize=6.5, color="#444444")


def save(figure, path):
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    buffer.seek(0)

    # an adaptive palette keeps line plots a few tens of kilobytes
    image = Image.open(buffer).convert("RGB").quantize(colors=48)
    image.save(path, optimize=True)
    size = os.path.getsize(path)
    if size > PNG_LIMIT:
        raise DatasheetError(f"{path}: {size} bytes, over {PNG_LIMIT}")
    return size


def plot_runs(spec_folder, bench, partial):
    """Run folders of a plotted bench, every sign-off corner unless the datasheet may be partial."""
    runs = corner_folders(spec_folder, bench)
    absent = [corner for corner in CORNERS if corner not in dict(runs)]
    if not runs or (absent and not partial):
        raise DatasheetError(f"{spec_folder}: no {bench} run at {', '.join(absent)}")
    return runs


def plot_linearity(pyplot, spec_folder, label, path, partial=False):
    runs = plot_runs(spec_folder, "linearity", partial)
    models = dict(corner_folders(spec_folder, "model"))
    absent = [corner for corner, _ in runs if corner not in models]
    if absent and not partial:
        raise DatasheetError(f"{spec_folder}: no model run at {', '.join(absent)}")

    figure, axes = pyplot.subplots(2, len(runs), figsize=(8.4, 4.8), sharex=True, squeeze=False)
    for column, (corner, folder) in enumerate(runs):
        curves = []
        for name, text, style in (("linearity_low.txt", "OUT at 0.6 V", ("#1f4e9a", "-")),
                                  ("linearity_high.txt", "OUT at AVDD", ("#e67e22", "--"))):
            current = linearity.read_transfer(os.path.join(folder, name))
            curves.append((text, *linearity.dnl_inl(current), style))
        if corner in models:
            model, _ = read_model_transfer(os.path.join(models[corner], "model_transfer.txt"))
            curves.append(("model", *linearity.dnl_inl(model), ("#000000", "-")))

        for text, dnl, inl, (colour, line) in curves:
            axes[0][column].plot(np.arange(1, len(dnl) + 1), dnl, line, label=text, color=colour)
            axes[1][column].plot(np.arange(len(inl)), inl, line, label=text, color=colour)
        axes[0][column].set_title(corner)
        axes[1][column].set_xlabel("code")
        axes[1][column].set_xticks([0, 128, 256, 384, 512])
    axes[0][0].set_ylabel("DNL (LSB)")
    axes[1][0].set_ylabel("endpoint INL (LSB)")
    axes[0][0].legend(loc="best", fontsize=7)

    if not models:
        model_note = "No model run."
    elif absent:
        model_note = f"Model: bench model, Python model, not run at {', '.join(absent)}."
    else:
        model_note = "Model: bench model, Python model."
    footnote(figure, label, f"Transistors: bench linearity, schematic with stim_array extracted (RC). {model_note}")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    return save(figure, path)


def plot_output_resistance(pyplot, spec_folder, label, limit, path, partial=False):
    runs = plot_runs(spec_folder, "output_resistance", partial)

    figure, axes = pyplot.subplots(1, 2, figsize=(8.4, 3.2), sharey=True)
    for corner, folder in runs:
        points = read_output_resistance(bench_log(folder))
        for axis, code in zip(axes, (64, 511)):
            chosen = sorted((out, rout) for point_code, out, rout in points if point_code == code)
            if not chosen:
                raise DatasheetError(f"{folder}: no point at code {code}")
            axis.plot([out for out, _ in chosen], [rout for _, rout in chosen], "o-", markersize=3,
                      color=COLOURS[corner], label=corner)
    for axis, code in zip(axes, (64, 511)):
        axis.axhline(limit, color="#888888", linestyle="--", linewidth=0.8)
        axis.set_yscale("log")
        axis.set_title(f"code {code}")
        axis.set_xlabel("OUT (V)")
    axes[0].set_ylabel("output resistance (MΩ)")
    axes[0].legend(loc="lower right", fontsize=7)

    footnote(figure, label, f"Bench output_resistance, schematic with stim_array extracted (RC). "
                            f"Dashed: the specification's {limit_value(limit)} MΩ.")
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    return save(figure, path)


def release_time(time, enable):
    """First time the enable pin crosses half its final level."""
    crossing = np.nonzero(enable >= 0.5 * enable[-1])[0]
    if enable[-1] <= 0 or not len(crossing):
        raise DatasheetError("enable never rises")
    return time[crossing[0]]


# the wakeup bench takes its final current over the same window, up to the end of its run
FINAL_WINDOW = (40e-6, 60e-6)


def final_current(time, current, release):
    """Time-weighted mean of the load current 40 to 60 µs after release."""
    first, last = release + FINAL_WINDOW[0], release + FINAL_WINDOW[1]
    middle = (first + last) / 2
    if time[-1] < middle:
        raise DatasheetError(f"the wave ends {(time[-1] - release) * 1e6:.1f} µs after release, "
                             f"before the second half of the window of its final value")
    inside = (time >= first) & (time <= last)
    time, current = time[inside], current[inside]
    charge = np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2)
    return charge / (time[-1] - time[0])


def plot_wakeup(pyplot, spec_folder, label, path, partial=False):
    runs = plot_runs(spec_folder, "wakeup", partial)

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(8.4, 4.8), sharex=True)
    for corner, folder in runs:
        name = os.path.join(folder, "wakeup_wave.txt")
        wave = read_wave(name, ("time", "i(vsense)", "v(enable)"))
        time, current, enable = wave.T
        try:
            release = release_time(time, enable)
            final = final_current(time, current, release)
        except DatasheetError as error:
            raise DatasheetError(f"{name}: {error}") from None
        after = (time - release) * 1e6
        top.plot(after, current * 1e3, color=COLOURS[corner], label=corner)
        bottom.plot(after, (current - final) / LSB, color=COLOURS[corner])
    top.axhline(511 * LSB * 1e3, color="#888888", linestyle="--", linewidth=0.8)
    top.set_ylabel("load current (mA)")
    top.legend(loc="lower right", fontsize=7)
    bottom.axhspan(-1, 1, color="#dddddd")
    bottom.set_ylim(-5, 5)
    bottom.set_ylabel("from final (LSB)")
    bottom.set_xlabel("time from enable (µs)")
    bottom.set_xlim(-1.5, 20)

    footnote(figure, label, "Bench wakeup, schematic with stim_array extracted (RC): code 511, anodic phase "
                            "asserted, 3 kΩ and 1 µF. Final: mean 40 to 60 µs after enable. Grey band: 1 LSB.")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    return save(figure, path)


def plot_pulse(pyplot, spec_folder, label, path, partial=False):
    runs = plot_runs(spec_folder, "pulse", partial)

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(8.4, 4.4), sharex=True)
    for corner, folder in runs:
        wave = read_wave(os.path.join(folder, "pulse_wave.txt"), ("time", "i(vsense)", "v(xdut.xchannel.out)"))
        time, current, out = wave.T
        top.plot(time * 1e6, current * 1e3, color=COLOURS[corner], label=corner)
        bottom.plot(time * 1e6, out, color=COLOURS[corner])
    top.set_ylabel("electrode current (mA)")
    top.legend(loc="upper right", fontsize=7)
    bottom.set_ylabel("OUT (V)")
    bottom.set_xlabel("time (µs)")

    footnote(figure, label, "Bench pulse, first case, schematic with stim_array extracted (RC): code 511, "
                            "50 µs phases 5 µs apart, from the sequencer, 3 kΩ and 1 µF.")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    return save(figure, path)


# runs under the klayout module's own Python or klayout -b, neither of which has matplotlib
RENDER_LAYOUT = """
try:
    import klayout.lay as lay
except ImportError:
    import pya as lay
gds, png, layers, width = {arguments!r}
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("no-stipple", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
box = view.active_cellview().cell.dbbox()
height = round(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
print("size", box.width(), box.height())
"""


def layout_command(script):
    """$PYTHON_EXE where it has the klayout module, else klayout in batch mode."""
    python = os.environ.get("PYTHON_EXE")
    if python:
        return [python, script]
    if shutil.which("klayout"):
        return ["klayout", "-b", "-r", script]
    raise DatasheetError("no klayout: set PYTHON_EXE to a Python with the klayout module, or install klayout")


def render_layout(gds, png, width=640):
    """Image of the drawn cell, and its width and height in µm."""
    if not os.path.isfile(gds):
        raise DatasheetError(f"{gds}: no such file, run make layout first")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                          "sky130A.lyp")
    if not os.path.isfile(layers):
        raise DatasheetError(f"{layers}: no such file, the kit's layer colours are needed")

    script = png + ".py"
    with open(script, "w") as handle:
        handle.write(RENDER_LAYOUT.format(arguments=(gds, png, layers, width)))
    result = subprocess.run(layout_command(script), capture_output=True, text=True, timeout=300)
    sizes = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("size ")]
    if result.returncode != 0 or not os.path.isfile(png) or len(sizes) != 1:
        raise DatasheetError(f"klayout could not draw {gds}: {(result.stderr or result.stdout).strip()[-400:]}")
    width_um, height_um = (number(field, f"klayout's size of {gds}") for field in sizes[0])
    return width_um, height_um


def source_commit():
    """Commit of the layout script, marked when the working copy differs from it."""
    try:
        commit = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "layout/stim_array.tcl"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git could not name the commit of layout/stim_array.tcl: {error}") from None
    return commit + (", with layout/stim_array.tcl changed" if changed else "")


def plot_layout(pyplot, gds, path):
    from PIL import Image

    width_um, height_um = render_layout(gds, path + ".raw.png")
    image = Image.open(path + ".raw.png").convert("RGB")

    figure = pyplot.figure(figsize=(6.0, 6.0 * height_um / width_um * 0.86 + 0.9))
    axis = figure.add_axes((0.09, 0.1, 0.88, 0.88))
    axis.imshow(np.asarray(image), extent=(0, width_um, 0, height_um))
    axis.set_xlabel("µm")
    axis.set_ylabel("µm")
    axis.grid(False)
    axis.tick_params(labelsize=7)
    figure.text(0.01, 0.01, f"Made by doc/datasheet.py from build/stim_array.gds, drawn by layout/stim_array.tcl "
                            f"at commit {source_commit()}.\nstim_array, {width_um:.1f} µm by {height_um:.1f} µm, "
                            f"the kit's KLayout colours.", fontsize=6.5, color="#444444")
    return save(figure, path)


def array_rc(run):
    """The sink's figures are labelled with the array extracted with RC, so the run must have done that."""
    if not os.path.isdir(os.path.join(run, "cells", "stim_array", "rc")):
        raise DatasheetError(f"{run}: no extraction of stim_array with RC (cells/stim_array/rc), so its figures "
                             "would not be those of the extracted array")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of signoff run or signoff sim --out, holding spec/")
    parser.add_argument("--label", required=True, help='the run in words, such as "CI run of commit abc1234"')
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the table and plots")
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "stim_array.gds"), help="the drawn array")
    parser.add_argument("--partial", action="store_true",
                        help="mark figures that the run lacks as not run, and plot the corners it has")
    arguments = parser.parse_args(argv)

    spec_folder = os.path.join(arguments.run, "spec")
    command = shlex.join(["python3", "doc/datasheet.py", arguments.run, "--label", arguments.label]
                         + (["--partial"] if arguments.partial else []))
    limits = read_limits()
    partial = arguments.partial

    array_rc(arguments.run)
    text = render(characteristics(spec_folder, limits, partial), arguments.label, command, partial)

    pyplot = plotting()
    label = arguments.label
    rout_limit = limits["output_resistance"]["min"]
    plots = [
        ("datasheet_linearity.png", lambda path: plot_linearity(pyplot, spec_folder, label, path, partial)),
        ("datasheet_output_resistance.png",
         lambda path: plot_output_resistance(pyplot, spec_folder, label, rout_limit, path, partial)),
        ("datasheet_wakeup.png", lambda path: plot_wakeup(pyplot, spec_folder, label, path, partial)),
        ("datasheet_pulse.png", lambda path: plot_pulse(pyplot, spec_folder, label, path, partial)),
        ("datasheet_layout.png", lambda path: plot_layout(pyplot, arguments.gds, path)),
    ]

    # every plot is made in a scratch folder first, so a failure leaves the committed set whole
    with tempfile.TemporaryDirectory() as scratch:
        made = []
        for name, plot in plots:
            size = plot(os.path.join(scratch, name))
            made.append((name, size))
            pyplot.close("all")
        with open(os.path.join(scratch, "characteristics.rst"), "w") as handle:
            handle.write(text + "\n")
        os.makedirs(arguments.out, exist_ok=True)
        made.append(("characteristics.rst", None))
        for name, _ in made:
            shutil.move(os.path.join(scratch, name), os.path.join(arguments.out, name))
    for name, size in made:
        print(f"wrote {os.path.join(arguments.out, name)}" + (f", {size} bytes" if size else ""))


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, linearity.TransferError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
