"""Operating point of stim_dac, written as nodesets of the bias generator, the amplifiers and the
cascode loop. stim8's benches pass their own state deck and nets.

In ngspice's HSPICE mode every dc point is a cold operating point. From ngspice's initial junction
voltages the cascoded legs of stim_bias and of the amplifiers keep Newton from converging, and the point
ends in gmin stepping. Started at their own operating point, those nodes let the rest of the sink
converge directly. The code moves the bias nodes by less than a millivolt; MA's gate moves by up to a
volt, and Newton still converges from there.
"""

import contextlib
import fcntl
import math
import os
import re
import subprocess
import threading
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STATE_DECK = os.path.join(ROOT, "benches", "dac_state.sp")
STATE_FILE = "state.txt"
NODESET_FILE = "nodesets.spice"

BIAS_BLOCKS = ("xgen", "xcore.xa1")
BIAS_NETS = ("vref", "drain1", "drain2", "drain3", "drain4", "vb1", "vb2", "vb3", "vb4", "bias0",
             "xgen.amp1", "xgen.amp2", "xgen.amp3", "xgen.amp4", "xgen.bias1", "xgen.bias2", "xgen.bias3",
             "xgen.bias4", "xcore.vx", "xcore.gate_ma")
# A bench command runs its first ngspice process in the core that signoff gave it, and every further process
# at once in one of the slots of a folder shared by every bench and planted fault of the run, so the
# processes of a whole sign-off are at most signoff's -j plus the slots
SLOTS = int(os.environ.get("STIM_NGSPICE_SLOTS", "3"))
SLOT_FOLDER = os.environ.get("STIM_SLOT_FOLDER", os.path.join(ROOT, "build", "ngspice_slots"))
OWN_CORE = threading.Semaphore(1)
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|did not run|no such vector", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def with_cells(path, header, netlist, line=None, replacement=None):
    text = open(path).read()
    if line is not None:
        if text.count(line) != 1:
            raise SimulationError(f"{path}: no single line {line!r}")
        text = text.replace(line, replacement)
    lines = text.replace("$ROOT", ROOT).split("\n")

    # the title line stays first, ahead of the models and cells that signoff supplies
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:])


@contextlib.contextmanager
def ngspice_slot(folder=None, slots=None, own=OWN_CORE):
    """Holds this command's own core or one of the shared slots while an ngspice process runs."""
    folder = folder or SLOT_FOLDER
    slots = SLOTS if slots is None else slots
    os.makedirs(folder, exist_ok=True)
    while True:
        if own.acquire(blocking=False):
            try:
                yield "own"
            finally:
                own.release()
            return
        for index in range(slots):
            handle = open(os.path.join(folder, f"slot{index}"), "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(0.2)


def run_deck(folder, name, text, what):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, os.path.splitext(name)[0] + ".log")
    with open(log_path, "w") as log, ngspice_slot():
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "ROOT": ROOT})
    text = open(log_path).read()
    failure = FAILURE.search(text)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {result.returncode}"
        raise SimulationError(f"{what}: {reason}, see {log_path}")
    return text


def read_state(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().split("\n") if line.strip()]
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from error
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise SimulationError(f"{path}: expected a row of names and a row of as many values")
    try:
        values = [float(field) for field in lines[1]]
    except ValueError:
        raise SimulationError(f"{path}: a value is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise SimulationError(f"{path}: a value is not finite")
    return dict(zip(lines[0], values))


def nodesets(state, nets=BIAS_NETS, blocks=BIAS_BLOCKS):
    missing = [net for net in nets if f"xdut.{net}" not in state]
    if missing:
        raise SimulationError(f"operating point lacks {', '.join(missing)}")

    chosen = {}
    for name, value in state.items():
        if "#" in name or not name.startswith("xdut."):
            continue
        path = name[len("xdut."):]
        if path in nets or any(path.startswith(block + ".") for block in blocks):
            chosen[name] = value
    return chosen


def nodeset_cards(chosen):
    return "".join(f".nodeset v({name}) = {value:.12g}\n" for name, value in sorted(chosen.items()))


def write_nodesets(folder, header, netlist, deck=STATE_DECK, nets=BIAS_NETS, blocks=BIAS_BLOCKS):
    os.makedirs(folder, exist_ok=True)
    run_deck(folder, "state.sp", with_cells(deck, header, netlist), "operating point for the nodesets")
    chosen = nodesets(read_state(os.path.join(folder, STATE_FILE)), nets, blocks)
    with open(os.path.join(folder, NODESET_FILE), "w") as handle:
        handle.write(nodeset_cards(chosen))
    return len(chosen)
