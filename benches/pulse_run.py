#!/usr/bin/env python3
"""Runs the pulse deck once for each sequencer case, with the sequencer compiled for Icarus, prints what
the decks print, and compares the phase mean with the settled current at code 191."""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dac_state  # noqa: E402
import wrdata  # noqa: E402

DECK = os.path.join(dac_state.ROOT, "benches", "pulse.sp")
SOURCES = [os.path.join(dac_state.ROOT, "benches", "pulse_sequencer.sv"),
           os.path.join(dac_state.ROOT, "rtl", "stim_sequencer.sv")]
CASE_LINE = ".csparam train = 1 phase = 50 gap = 10 stop = 135u whole = 1 code_first = 511 code_next = 511"
PERIOD = 1e-6
PHASE_COLUMNS = ("time", "i(vsense)", "v(anodic_state)", "v(cathodic_state)")

# phase order, gap and train length each get a case judged pulse by pulse, and so does a code change
# with the least rest; codes 0 and 191 run their first phase alone, for the transfer at code 191 against
# codes 0 and 511 of the first case. The sequencer raises WAKE to its WAKE_MIN and every rest to DEAD
# plus SETTLE, and each stop leaves about a microsecond after the last edge that a case reads.
SINGLE = {"CATHODIC_FIRST": 0, "TRAIN": 1, "WAKE": 0, "PHASE": 50, "GAP": 4, "REST": 4, "CODE": 511,
          "NEXT_CODE": 511}
TRAIN = {"CATHODIC_FIRST": 1, "TRAIN": 2, "WAKE": 0, "PHASE": 20, "GAP": 0, "REST": 0, "CODE": 511,
         "NEXT_CODE": 511}
CODE_CHANGE = {**TRAIN, "CATHODIC_FIRST": 0, "CODE": 448, "NEXT_CODE": 16}
CASES = [
    ("anodic_first", SINGLE, "123u", True),
    ("cathodic_first_train", TRAIN, "106u", True),
    ("code_change", CODE_CHANGE, "106u", True),
    ("code_0", {**SINGLE, "CODE": 0, "NEXT_CODE": 0}, "71u", False),
    ("code_191", {**SINGLE, "CODE": 191, "NEXT_CODE": 191}, "71u", False),
]
TRANSFER = {0: "code_0", 191: "code_191", 511: "anodic_first"}


def read_phases(path):
    """Time, electrode current and the two phase drives from the deck's phase_wave.txt."""
    with open(path) as handle:
        text = handle.read()
    try:
        return wrdata.parse_wave(text, PHASE_COLUMNS, path).T
    except wrdata.WaveError as error:
        raise dac_state.SimulationError(str(error)) from None


def charge_between(time, current, begin, end):
    """Charge from begin to end, trapezoidal between the samples and interpolated at both ends."""
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    return float(np.interp(end, time, cumulative) - np.interp(begin, time, cumulative))


def first_phase(time, current, anodic, cathodic, phase_time):
    """Mean current of the first phase, from its start to the start of the next phase (or the end of the
    run), edges included, over its nominal length; and its settled current over the 10 us that end 1 us
    before its nominal end, which is the dc transfer at the phase's electrode voltage. Both in A."""
    on = (anodic > 0.5) | (cathodic > 0.5)
    if not on.any():
        raise dac_state.SimulationError("no phase is asserted")
    start = int(np.argmax(on))
    released = np.flatnonzero(~on[start:])
    if released.size == 0:
        raise dac_state.SimulationError("the first phase does not end")
    after = start + int(released[0])
    again = np.flatnonzero(on[after:])
    end = time[after + int(again[0])] if again.size else time[-1]
    first = time[start]
    settled_begin = first + phase_time - 11e-6
    if settled_begin < first or first + phase_time > end:
        raise dac_state.SimulationError(f"a phase of {phase_time} s leaves no settled window before {end} s")
    mean = charge_between(time, current, first, end) / phase_time
    settled = charge_between(time, current, settled_begin, settled_begin + 10e-6) / 10e-6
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
            f"stop = {stop} whole = {int(whole)} code_first = {settings['CODE']} "
            f"code_next = {settings['NEXT_CODE']}")
    deck = dac_state.with_cells(DECK, header, netlist, CASE_LINE, line)
    log = dac_state.run_deck(folder, "pulse.sp", deck, name)
    time, current, anodic, cathodic = read_phases(os.path.join(folder, "phase_wave.txt"))
    try:
        phase = first_phase(time, current, anodic, cathodic, settings["PHASE"] * PERIOD)
    except dac_state.SimulationError as error:
        raise dac_state.SimulationError(f"{name}: {error}") from None
    return log, phase


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    with ThreadPoolExecutor(len(CASES)) as pool:
        jobs = [pool.submit(run_case, folder, name, settings, stop, whole, header, netlist)
                for name, settings, stop, whole in CASES]
        results = {name: job.result() for (name, _, _, _), job in zip(CASES, jobs)}

    for name, (text, (mean, settled)) in results.items():
        print(f"case {name}")
        sys.stdout.write(text)
        print(f"first phase: mean {mean:.7g} A, settled {settled:.7g} A")

    # transfer at code 191 from the first phase of three cases
    phases = {code: results[name][1] for code, name in TRANSFER.items()}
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
