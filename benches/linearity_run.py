#!/usr/bin/env python3
"""Runs the linearity deck in code ranges on parallel ngspice processes, every range from the nodesets of
one operating point, then reports DNL and INL."""

import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dac_state  # noqa: E402
import linearity  # noqa: E402

DECK = os.path.join(dac_state.ROOT, "benches", "linearity.sp")
RANGES = [(0, 127), (128, 255), (256, 383), (384, 511)]

# two processes a corner, because signoff runs the three corners and other benches beside them and
# ngspice loses about a third of its speed once the machine runs twice as many processes as it has cores
PROCESSES = 2
RANGE_LINE = ".param first_code = 0 last_code = 511"


def chunk_deck(first, last, header, netlist):
    return dac_state.with_cells(DECK, header, netlist, RANGE_LINE,
                                f".param first_code = {first} last_code = {last}")


def run_range(folder, first, last, header, netlist, nodesets):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(nodesets, os.path.join(folder, dac_state.NODESET_FILE))

    start = time.monotonic()
    what = f"codes {first} to {last}"
    text = dac_state.run_deck(folder, "linearity.sp", chunk_deck(first, last, header, netlist), what)
    points = 2 * (last - first + 1)
    fallbacks = text.count("Starting dynamic gmin stepping")
    print(f"{what}: {fallbacks} of {points} points solved by gmin stepping, "
          f"{(time.monotonic() - start) / points:.2f} s a point")
    return folder


def join_sweeps(folders, name, target):
    rows = []
    for folder in folders:
        with open(os.path.join(folder, name)) as handle:
            lines = [line for line in handle.read().split("\n") if line.strip()]
        rows += lines[1:]
    with open(target, "w") as handle:
        handle.write(" code sink\n" + "\n".join(rows) + "\n")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    count = dac_state.write_nodesets(folder, header, netlist)
    print(f"{count} nodesets from the operating point at code 64")
    nodesets = os.path.join(folder, dac_state.NODESET_FILE)

    folders = [os.path.join(folder, f"codes_{first}_{last}") for first, last in RANGES]
    with ThreadPoolExecutor(PROCESSES) as pool:
        jobs = [pool.submit(run_range, path, first, last, header, netlist, nodesets)
                for path, (first, last) in zip(folders, RANGES)]
        for job in jobs:
            job.result()

    for name in linearity.SWEEPS:
        join_sweeps(folders, name, os.path.join(folder, name))
    linearity.main(folder)


if __name__ == "__main__":
    try:
        main()
    except (linearity.TransferError, dac_state.SimulationError, OSError, KeyError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
