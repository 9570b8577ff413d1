#!/usr/bin/env python3
"""Model of code errors from per-branch and per-segment runs of the sink, with its DNL and INL, and at
the typical corner its INL against a transistor sweep."""

import argparse
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)
sys.path.insert(0, os.path.dirname(BENCHES))
import dac_state  # noqa: E402
import linearity  # noqa: E402
import linearity_run  # noqa: E402
from model import code_errors  # noqa: E402

LEVELS_DECK = os.path.join(BENCHES, "model_levels.sp")
SEGMENTS_DECK = os.path.join(BENCHES, "model_segments.sp")
SWEEP_DECK = os.path.join(BENCHES, "model_sweep.sp")
CORE = os.path.join(dac_state.ROOT, "spice", "stim_core.spice")
HARNESS = os.path.join(BENCHES, "dac_harness.inc")
TRANSFER_FILE = "model_transfer.txt"
WORKERS = 4

SWITCH_INPUTS = "+ code7_hv code8_hv vb1 vb2 vb3 vb4 gate0"
A1_INPUT = "xa1 avdd avss enable_hv bias0 vref vx gate_ma stim_ota"
CORE_INCLUDE = ".include $ROOT/spice/stim_core.spice"
# eight ranges of 64 codes on four processes, so that the ranges balance
SWEEP_RANGES = [(first, first + 63) for first in range(0, 512, 64)]
RANGE_LINE = ".param first_code = 0 last_code = 511"


def replace_once(text, line, replacement, what):
    if text.count(line) != 1:
        raise dac_state.SimulationError(f"{what}: no single line {line!r}")
    return text.replace(line, replacement)


def rewired_core(level):
    text = open(CORE).read()

    # in segment 0 VBL is avss inside the switches and VBH is the vb1 input, and in segment 1 VBL is
    # the vb1 input and VBH the vb2 input, so these two inputs alone place one branch or M7
    text = replace_once(text, SWITCH_INPUTS, f"+ code7_hv code8_hv vb{level} avss vb3 vb4 gate0", CORE)
    text = replace_once(text, A1_INPUT, A1_INPUT.replace(" vref ", " vref_probe ")
                        + "\nvprobe vref_probe vref 0", CORE)
    return (f"* stim_core with xswitches' vb1 input on vb{level}, its vb2 input on avss and a probe in "
            f"A1's reference input, written by model_run.py\n" + text)


def harness():
    text = open(HARNESS).read()
    return replace_once(text, CORE_INCLUDE, ".include stim_core_rewired.spice", HARNESS)


def run_job(folder, name, text, files, nodesets, what):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(nodesets, os.path.join(folder, dac_state.NODESET_FILE))
    for file_name, content in files.items():
        with open(os.path.join(folder, file_name), "w") as handle:
            handle.write(content)

    start = time.monotonic()
    log = dac_state.run_deck(folder, name, text, what)
    fallbacks = log.count("Starting dynamic gmin stepping")
    print(f"{what}: {time.monotonic() - start:.1f} s, {fallbacks} points solved by gmin stepping")
    return folder


def main(record):
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    sweep = corner == "tt" and not record
    start = time.monotonic()

    count = dac_state.write_nodesets(folder, header, netlist)
    print(f"{count} nodesets from the operating point at code 64")
    nodesets = os.path.join(folder, dac_state.NODESET_FILE)

    # per-segment and per-level runs, and at tt the transistor sweep
    jobs = [(os.path.join(folder, "segments"), "model_segments.sp",
             dac_state.with_cells(SEGMENTS_DECK, header, netlist), {}, "segment end points")]
    for level in range(1, len(code_errors.LEVELS)):
        files = {"harness.inc": harness(), "stim_core_rewired.spice": rewired_core(level)}
        jobs.append((os.path.join(folder, f"level{level}"), "model_levels.sp",
                     dac_state.with_cells(LEVELS_DECK, header, netlist), files,
                     f"branches alone at {code_errors.LEVELS[level]}"))
    ranges = SWEEP_RANGES if sweep else []
    for first, last in ranges:
        text = dac_state.with_cells(SWEEP_DECK, header, netlist, RANGE_LINE,
                                    f".param first_code = {first} last_code = {last}")
        jobs.append((os.path.join(folder, f"codes_{first}_{last}"), "model_sweep.sp", text, {},
                     f"transistor sweep of codes {first} to {last}"))

    # a record runs its samples side by side, one process each
    with ThreadPoolExecutor(1 if record else WORKERS) as pool:
        futures = [pool.submit(run_job, path, name, text, files, nodesets, what)
                   for path, name, text, files, what in jobs]
        for future in futures:
            future.result()

    # model
    segments = code_errors.read_points(os.path.join(folder, "segments", "segments.txt"),
                                       code_errors.SEGMENT_CODES)
    levels = [code_errors.read_points(os.path.join(folder, f"level{level}", "levels.txt"),
                                      code_errors.LEVEL_CODES)
              for level in range(1, len(code_errors.LEVELS))]
    branches = code_errors.branches_from_runs(segments, levels)
    current = code_errors.sink_current(branches)
    dnl, inl = linearity.dnl_inl(current)
    lsb = (current[-1] - current[0]) / (code_errors.CODES - 1)

    for level, name in enumerate(code_errors.LEVELS[1:], 1):
        units = branches.current[:, level] / code_errors.UNITS / lsb
        print(f"{name}: unit current of M0 to M7 " + " ".join(f"{value:.4f}" for value in units)
              + f" LSB, drain conductance {branches.conductance[level]:.4g} /V")
    error, index = code_errors.worst_difference(
        code_errors.sink_current(branches, code_errors.SEGMENT_CODES), segments[:, 0])
    print(f"model at the segment end points: within {error / lsb:.4f} LSB of stim_dac "
          f"(code {code_errors.SEGMENT_CODES[index]})")
    print(f"model: lsb {lsb * 1e6:.5f} uA, dnl worst at code {int(np.argmax(np.abs(dnl))) + 1}, "
          f"inl worst at code {int(np.argmax(np.abs(inl)))}")

    columns = [np.arange(code_errors.CODES), current]
    names = "code model_a"
    if sweep:
        target = os.path.join(folder, "sweep.txt")
        linearity_run.join_sweeps([job[0] for job in jobs[-len(ranges):]], "sweep.txt", target)
        transistor = linearity.read_transfer(target)
        _, transistor_inl = linearity.dnl_inl(transistor)
        difference, worst = code_errors.worst_difference(inl, transistor_inl)
        print(f"transistor inl from {transistor_inl.min():.4f} to {transistor_inl.max():.4f} LSB, "
              f"model against transistor inl worst at code {worst}")
        columns.append(transistor)
        names += " transistor_a"
    np.savetxt(os.path.join(folder, TRANSFER_FILE), np.column_stack(columns), fmt="%.12g", header=names,
               comments="")

    for value in linearity.extremes(dnl):
        print(f"dnl_lsb = {value:.6g}")
    for value in linearity.extremes(inl):
        print(f"inl_lsb = {value:.6g}")
    if sweep:
        print(f"inl_error_lsb = {difference:.6g}")
    print(f"model bench: {time.monotonic() - start:.0f} s at {corner}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", action="store_true", help="model only, with no transistor sweep")
    arguments = parser.parse_args()
    try:
        main(arguments.record)
    except (code_errors.ModelError, linearity.TransferError, dac_state.SimulationError, OSError,
            KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
