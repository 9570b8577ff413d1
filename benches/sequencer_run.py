#!/usr/bin/env python3

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "stim_sequencer.sv")
BENCH = os.path.join(ROOT, "benches", "sequencer", "tb_stim_sequencer.sv")
RESET = os.path.join(ROOT, "benches", "sequencer", "tb_stim_sequencer_reset.sv")

# the default build, and a second one with other parameters and another seed
RUNS = [
    ("bench", BENCH, "tb_stim_sequencer", {"SEED": 1}),
    ("bench_wake4_dead3_settle3", BENCH, "tb_stim_sequencer",
     {"WAKE_MIN": 4, "DEAD": 3, "SETTLE": 3, "SEED": 7}),
    ("reset", RESET, "tb_stim_sequencer_reset", {}),
]


COUNTS = ("cycles", "checks", "mismatches", "property_failures", "coverage_holes", "unknown_outputs", "failures")


class BenchError(Exception):
    pass


def read_count(text, name):
    """The value of the one line 'name = N' in a simulation log."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines '{name} = N' in the log, expected one")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def simulate(folder, label, source, top, parameters):
    image = os.path.join(folder, f"{label}.vvp")
    log = os.path.join(folder, f"{label}.log")
    command = ["iverilog", "-g2012", "-s", top, "-o", image]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    command += [source, RTL]

    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{label}: iverilog exit {compiled.returncode}\n{compiled.stderr}")

    run = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{label}: vvp exit {run.returncode}, see {log}")
    if "$finish called" not in run.stdout + run.stderr:
        raise BenchError(f"{label}: simulation stopped before its end, see {log}")
    return run.stdout


def summarise(logs):
    """Failures over every run, and unknown outputs from the reset test."""
    failures = 0
    for label, text in logs.items():
        failures += read_count(text, "failures")
        if read_count(text, "cycles" if label != "reset" else "checks") == 0:
            raise BenchError(f"{label}: nothing was checked")
    return failures, read_count(logs["reset"], "unknown_outputs")


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set, so there is no run folder")
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    logs = {label: simulate(folder, label, source, top, parameters)
            for label, source, top, parameters in RUNS}
    failures, unknown = summarise(logs)

    # coverage and counts of each run, in words so that only the totals are figures
    for label, text in logs.items():
        for line in text.splitlines():
            if line.startswith(("trains:", "requests", "edge values")):
                print(f"{label}: {line}")
        counts = [f"{name} {read_count(text, name)}" for name in COUNTS
                  if re.search(rf"^{name} = ", text, re.MULTILINE)]
        print(f"{label}: " + ", ".join(counts))

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        sys.exit(1)
