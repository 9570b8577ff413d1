#!/usr/bin/env python3
"""Runs the pulse deck once for each sequencer case, with the sequencer compiled for Icarus, and prints
what the decks print."""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dac_state  # noqa: E402

DECK = os.path.join(dac_state.ROOT, "benches", "pulse.sp")
SOURCES = [os.path.join(dac_state.ROOT, "benches", "pulse_sequencer.sv"),
           os.path.join(dac_state.ROOT, "rtl", "stim_sequencer.sv")]
CASE_LINE = ".csparam train = 1 phase = 50 gap = 10 rest = 4 stop = 135u"

# phase order, gap and train length, each case one ngspice process
CASES = [
    ("anodic_first", {"CATHODIC_FIRST": 0, "TRAIN": 1, "WAKE": 14, "PHASE": 50, "GAP": 10, "REST": 4}, "135u"),
    ("cathodic_first_train", {"CATHODIC_FIRST": 1, "TRAIN": 2, "WAKE": 14, "PHASE": 20, "GAP": 0, "REST": 4}, "106u"),
]


def compile_sequencer(folder, settings):
    command = ["iverilog", "-g2012", "-s", "pulse_sequencer", "-o", "sequencer.vvp"]
    command += [f"-Ppulse_sequencer.{name}={value}" for name, value in settings.items()]
    result = subprocess.run(command + SOURCES, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise dac_state.SimulationError(f"iverilog exit {result.returncode}: {result.stderr.strip()}")


def run_case(root, name, settings, stop, header, netlist):
    folder = os.path.join(root, name)
    os.makedirs(folder, exist_ok=True)
    compile_sequencer(folder, settings)
    line = (f".csparam train = {settings['TRAIN']} phase = {settings['PHASE']} gap = {settings['GAP']} "
            f"rest = {settings['REST']} stop = {stop}")
    deck = dac_state.with_cells(DECK, header, netlist, CASE_LINE, line)
    return dac_state.run_deck(folder, "pulse.sp", deck, name)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    with ThreadPoolExecutor(len(CASES)) as pool:
        jobs = [pool.submit(run_case, folder, name, settings, stop, header, netlist)
                for name, settings, stop in CASES]
        logs = [job.result() for job in jobs]

    for (name, _, _), text in zip(CASES, logs):
        print(f"case {name}")
        sys.stdout.write(text)

    # the first case is the datasheet's pulse
    shutil.copy(os.path.join(folder, CASES[0][0], "pulse_wave.txt"), os.path.join(folder, "pulse_wave.txt"))


if __name__ == "__main__":
    try:
        main()
    except (dac_state.SimulationError, OSError, KeyError) as error:
        print(f"pulse_run: {error}", file=sys.stderr)
        sys.exit(1)
