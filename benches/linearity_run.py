#!/usr/bin/env python3
"""Runs the linearity deck in code ranges on parallel ngspice processes, then reports DNL and INL."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import linearity  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "linearity.sp")
RANGES = [(0, 127), (128, 255), (256, 383), (384, 511)]
RANGE_LINE = ".param first_code = 0 last_code = 511"
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|did not run|no such vector", re.I | re.M)


def chunk_deck(first, last, header, netlist):
    text = open(DECK).read()
    if text.count(RANGE_LINE) != 1:
        raise linearity.TransferError(f"{DECK}: no single line {RANGE_LINE!r}")
    lines = text.replace(RANGE_LINE, f".param first_code = {first} last_code = {last}").replace("$ROOT", ROOT).split("\n")

    # the title line stays first, ahead of the models and cells that signoff supplies
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:])


def run_range(folder, first, last, header, netlist):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "linearity.sp"), "w") as handle:
        handle.write(chunk_deck(first, last, header, netlist))
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "linearity.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "ROOT": ROOT})
    text = open(os.path.join(folder, "run.log")).read()
    failure = FAILURE.search(text)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {result.returncode}"
        raise linearity.TransferError(f"codes {first} to {last}: {reason}, see {folder}/run.log")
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
    folders = [os.path.join(folder, f"codes_{first}_{last}") for first, last in RANGES]

    with ThreadPoolExecutor(len(RANGES)) as pool:
        jobs = [pool.submit(run_range, path, first, last, header, netlist)
                for path, (first, last) in zip(folders, RANGES)]
        for job in jobs:
            job.result()

    for name in linearity.SWEEPS:
        join_sweeps(folders, name, os.path.join(folder, name))
    linearity.main(folder)


if __name__ == "__main__":
    try:
        main()
    except (linearity.TransferError, OSError, KeyError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
