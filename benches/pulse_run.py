#!/usr/bin/env python3
"""Runs the pulse deck once for each sequencer case, with the sequencer compiled for Icarus, prints what
the decks print, and compares the phase mean with the settled current at code 191."""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dac_state  # noqa: E402

DECK = os.path.join(dac_state.ROOT, "benches", "pulse.sp")
SOURCES = [os.path.join(dac_state.ROOT, "benches", "pulse_sequencer.sv"),
           os.path.join(dac_state.ROOT, "rtl", "stim_sequencer.sv")]
CASE_LINE = ".csparam train = 1 phase = 50 gap = 10 rest = 4 stop = 135u whole = 1"

# phase order, gap and train length each get a case judged pulse by pulse; codes 0 and 191 run their
# first phase alone, for the transfer at code 191 against codes 0 and 511 of the first case
SINGLE = {"CATHODIC_FIRST": 0, "TRAIN": 1, "WAKE": 10, "PHASE": 50, "GAP": 4, "REST": 4, "CODE": 511}
TRAIN = {"CATHODIC_FIRST": 1, "TRAIN": 2, "WAKE": 10, "PHASE": 20, "GAP": 0, "REST": 4, "CODE": 511}
CASES = [
    ("anodic_first", SINGLE, "119u", True),
    ("cathodic_first_train", TRAIN, "100u", True),
    ("code_0", {**SINGLE, "CODE": 0}, "67u", False),
    ("code_191", {**SINGLE, "CODE": 191}, "67u", False),
]
TRANSFER = {0: "code_0", 191: "code_191", 511: "anodic_first"}

FIRST_PHASE = re.compile(r"^first phase: mean (\S+) A, settled (\S+) A\s*$", re.MULTILINE)


def first_phase(log, name):
    """Mean and settled current of the first phase in a case's log, in A."""
    found = FIRST_PHASE.findall(log)
    if len(found) != 1:
        raise dac_state.SimulationError(f"{name}: {len(found)} lines of the first phase's current, expected one")
    try:
        mean, settled = (float(value) for value in found[0])
    except ValueError:
        raise dac_state.SimulationError(f"{name}: first phase current {found[0]} is not a number") from None
    if not (math.isfinite(mean) and math.isfinite(settled)):
        raise dac_state.SimulationError(f"{name}: first phase current {found[0]} is not finite")
    return mean, settled


def endpoint_inl(low, middle, high, code=191, full_scale=511):
    return (middle - low) / ((high - low) / full_scale) - code


def transfer_difference(mean, settled):
    """Endpoint INL at code 191 of the phase means less that of the settled currents, in LSB, from
    {code: current} at codes 0, 191 and 511."""
    inl_mean = endpoint_inl(mean[0], mean[191], mean[511])
    inl_settled = endpoint_inl(settled[0], settled[191], settled[511])
    return inl_mean, inl_settled, inl_mean - inl_settled


def compile_sequencer(folder, settings):
    command = ["iverilog", "-g2012", "-s", "pulse_sequencer", "-o", "sequencer.vvp"]
    command += [f"-Ppulse_sequencer.{name}={value}" for name, value in settings.items()]
    result = subprocess.run(command + SOURCES, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise dac_state.SimulationError(f"iverilog exit {result.returncode}: {result.stderr.strip()}")


def run_case(root, name, settings, stop, whole, header, netlist):
    folder = os.path.join(root, name)
    os.makedirs(folder, exist_ok=True)
    compile_sequencer(folder, settings)
    line = (f".csparam train = {settings['TRAIN']} phase = {settings['PHASE']} gap = {settings['GAP']} "
            f"rest = {settings['REST']} stop = {stop} whole = {int(whole)}")
    deck = dac_state.with_cells(DECK, header, netlist, CASE_LINE, line)
    return dac_state.run_deck(folder, "pulse.sp", deck, name)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    with ThreadPoolExecutor(len(CASES)) as pool:
        jobs = [pool.submit(run_case, folder, name, settings, stop, whole, header, netlist)
                for name, settings, stop, whole in CASES]
        logs = {name: job.result() for (name, _, _, _), job in zip(CASES, jobs)}

    for name, text in logs.items():
        print(f"case {name}")
        sys.stdout.write(text)

    # transfer at code 191 from the first phase of three cases
    phases = {code: first_phase(logs[name], name) for code, name in TRANSFER.items()}
    inl_mean, inl_settled, difference = transfer_difference(
        {code: phase[0] for code, phase in phases.items()}, {code: phase[1] for code, phase in phases.items()})
    print(f"endpoint inl at code 191: phase mean {inl_mean:.5f} LSB, settled {inl_settled:.5f} LSB")
    print(f"inl_difference_lsb = {difference:.6g}")

    # the first case is the datasheet's pulse
    shutil.copy(os.path.join(folder, CASES[0][0], "pulse_wave.txt"), os.path.join(folder, "pulse_wave.txt"))


if __name__ == "__main__":
    try:
        main()
    except (dac_state.SimulationError, OSError, KeyError) as error:
        print(f"pulse_run: {error}", file=sys.stderr)
        sys.exit(1)
