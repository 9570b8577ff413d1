#!/usr/bin/env python3
"""Runs a dc deck of stim8 from nodesets of its own operating point, and prints its figures from the sink
currents of every channel at each point, which the deck writes to points.txt."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dac_state  # noqa: E402

ROOT = dac_state.ROOT
STATE_DECK = os.path.join(ROOT, "benches", "stim8_state.sp")
DECKS = {"crosstalk": "stim8_crosstalk.sp", "matching": "stim8_matching.sp"}
POINTS_FILE = "points.txt"

CHANNELS = 8
LSB = 2e-6
LINES = ("vb1", "vb2", "vb3", "vb4", "pre1", "pre2", "pre3", "pre4", "vref", "enable_hv")

# Every channel stays enabled in its anodic phase at every point, so the shifters of enable, chan_enable
# and the phases, the channel's enable gate and the bridge's drivers and latches keep their state, and they
# go into the nodesets with the bias lines and the amplifiers. Without them Newton missed every point at
# ss_cold and ff_hot. The code shifters and switches, OUT and the bridge's dummy path follow the code
# and are left to Newton.
BRIDGE_NETS = ("anodic_b", "cathodic_b", "request_a_b", "request_c_b", "ra_stack0", "ra_stack1", "rc_stack0",
               "rc_stack1", "na_stack0", "nc_stack0", "phase_a", "phase_a_b", "phase_a_buf", "phase_c",
               "phase_c_b", "phase_c_buf", "hold_a", "hold_a_b", "hold_c", "hold_c_b", "drive_ap", "drive_an",
               "drive_cp", "drive_cn")
CHANNEL_NETS = (("xcore.vx", "xcore.gate_ma", "anodic_hv", "anodic_hv_b", "cathodic_hv", "cathodic_hv_b",
                 "chan_enable_hv", "chan_enable_shifted", "chan_enable_shifted_b")
                + tuple(f"xbridge.{net}" for net in BRIDGE_NETS))
CHANNEL_BLOCKS = ("xcore.xa1", "xshift_anodic", "xshift_cathodic", "xshift_chan_enable", "xand")
BIAS_NETS = (LINES + ("drain1", "drain2", "drain3", "drain4", "enable_shifted", "enable_shifted_b")
             + tuple(f"{line}_{k}" for line in LINES for k in range(CHANNELS))
             + tuple(f"bias0_{k}" for k in range(CHANNELS))
             + tuple(f"xchannel{k}.{net}" for k in range(CHANNELS) for net in CHANNEL_NETS))
BIAS_BLOCKS = (("xgen", "xenable", "xshift_enable")
               + tuple(f"xchannel{k}.{block}" for k in range(CHANNELS) for block in CHANNEL_BLOCKS))

# victims of the crosstalk bench: the end of the row and the channel next to the star point
VICTIMS = (0, 3)
VICTIM_CODES = (127, 255, 511)
AGGRESSOR_CODES = (0, 511)
MATCHING_CODES = (0, 127, 128, 255, 256, 383, 384, 511)
INL_CODES = (127, 128, 255, 256, 383, 384)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT = re.compile(r"^point codes((?:\s+\S+){%d})\s*$" % CHANNELS)
VALUE = re.compile(r"^(v\(code_level_(\d)\)|i\(vsense_(\d)\))\s*=\s*(\S+)\s*$")
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)
ITERATIONS = re.compile(r"^Total iterations = (\S+)", re.M)


class FigureError(ValueError):
    pass


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FigureError(f"{what}: not a number: {text!r}")
    value = float(text)
    if not np.isfinite(value):
        raise FigureError(f"{what}: not finite: {text!r}")
    return value


def read_points(log):
    """Each point's sink currents, keyed by its codes. A point prints its codes, then the code levels it
    solved and the currents; it must have solved at the codes it set, and no codes may appear twice."""
    blocks = []
    for line in log.splitlines():
        match = POINT.match(line)
        if match:
            codes = tuple(int(number(field, "code")) for field in match.group(1).split())
            blocks.append((codes, {}))
            continue
        match = VALUE.match(line)
        if match and blocks:
            values = blocks[-1][1]
            if match.group(1) in values:
                raise FigureError(f"point at codes {blocks[-1][0]} prints {match.group(1)} twice")
            values[match.group(1)] = number(match.group(4), match.group(1))

    points = {}
    for codes, values in blocks:
        try:
            solved = [values[f"v(code_level_{k})"] for k in range(CHANNELS)]
            currents = np.array([values[f"i(vsense_{k})"] for k in range(CHANNELS)])
        except KeyError as error:
            raise FigureError(f"point at codes {codes} lacks {error.args[0]}") from None
        if any(abs(level - code) > 0.01 for level, code in zip(solved, codes)):
            raise FigureError(f"point at codes {codes} holds the solution of codes {solved}")
        if codes in points:
            raise FigureError(f"point at codes {codes} appears twice")
        points[codes] = currents
    if not points:
        raise FigureError("no point was printed")
    return points


def point(points, codes):
    try:
        return points[tuple(codes)]
    except KeyError:
        raise FigureError(f"no point at codes {tuple(codes)}") from None


def crosstalk(points, victims=VICTIMS, victim_codes=VICTIM_CODES):
    """(victim, code, change of the victim's current in LSB) as the other channels go from code 0 to 511."""
    rows = []
    for victim in victims:
        for code in victim_codes:
            currents = []
            for others in AGGRESSOR_CODES:
                codes = [others] * CHANNELS
                codes[victim] = code
                currents.append(point(points, codes)[victim])
            rows.append((victim, code, (currents[1] - currents[0]) / LSB))
    return rows


def matching(points):
    """Each channel's full scale against the mean of all channels in %, and each channel's endpoint INL in
    LSB at INL_CODES, as an array of channels by codes."""
    current = {code: point(points, [code] * CHANNELS) for code in MATCHING_CODES}
    full_scale = current[511] - current[0]
    if np.any(full_scale <= 0):
        raise FigureError("a channel's current does not rise from code 0 to 511")
    match_pct = (full_scale / np.mean(full_scale) - 1) * 100
    lsb = full_scale / 511
    inl_lsb = np.array([(current[code] - current[0]) / lsb - code for code in INL_CODES]).T
    return match_pct, inl_lsb


def cost(log, count):
    """Mean analysis seconds and Newton iterations a point, from ngspice's running totals, or None."""
    seconds, iterations = ANALYSIS_TIME.findall(log), ITERATIONS.findall(log)
    try:
        return number(seconds[-1], "analysis time") / count, number(iterations[-1], "iterations") / count
    except (IndexError, FigureError):
        return None


def report(kind, log):
    points = read_points(log)
    spent = cost(log, len(points))
    lines = [f"{len(points)} points" + (f", {spent[0]:.1f} s and {spent[1]:.0f} iterations a point" if spent else "")]
    if kind == "crosstalk":
        for victim, code, change in crosstalk(points):
            lines.append(f"victim channel {victim} at code {code}")
            lines.append(f"crosstalk_lsb = {change:.6g}")
    else:
        match_pct, inl_lsb = matching(points)
        for channel in range(CHANNELS):
            lines.append(f"channel {channel}")
            lines.append(f"match_pct = {match_pct[channel]:.6g}")
            for code, value in zip(INL_CODES, inl_lsb[channel]):
                lines.append(f"inl_lsb = {value:.6g}")
    return "\n".join(lines) + "\n"


def main(kind):
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    dac_state.write_nodesets(folder, header, netlist, STATE_DECK, BIAS_NETS, BIAS_BLOCKS)
    with open(os.path.join(folder, "state.log")) as handle:
        spent = cost(handle.read(), 1)
    if spent:
        print(f"operating point for the nodesets: {spent[0]:.1f} s and {spent[1]:.0f} iterations")
    name = DECKS[kind]
    deck = os.path.join(ROOT, "benches", name)
    points = os.path.join(folder, POINTS_FILE)
    if os.path.exists(points):
        os.remove(points)
    dac_state.run_deck(folder, name, dac_state.with_cells(deck, header, netlist), name)
    with open(points) as handle:
        sys.stdout.write(report(kind, handle.read()))


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in DECKS:
        print(f"usage: stim8_run.py {'|'.join(DECKS)}", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1])
    except (dac_state.SimulationError, FigureError, OSError, KeyError) as error:
        print(f"stim8_run: {error}", file=sys.stderr)
        sys.exit(1)
