from dataclasses import dataclass

import numpy as np

CODES = 512
BITS = 7
SEGMENTS = 4

# M0 to M6 by weight, then the compensation unit M7
UNITS = np.array([1, 2, 4, 8, 16, 32, 64, 1])
COMPENSATION = 7
TOTAL_UNITS = int(UNITS.sum())

# gate levels: AVSS, then VB1 to VB4
LEVELS = ("avss", "vb1", "vb2", "vb3", "vb4")

# simulated points: the segment end points on stim_dac, and at each level the branches alone, M7
# alone, then branch 6 alone with VX moved down and up
SEGMENT_CODES = (0, 127, 128, 255, 256, 383, 384, 511)
LEVEL_CODES = (1, 2, 4, 8, 16, 32, 64, 255, 64, 64)


class ModelError(ValueError):
    pass


@dataclass
class Branches:
    current: np.ndarray
    vx: np.ndarray
    conductance: np.ndarray
    cascode_current: np.ndarray
    cascode_vx: np.ndarray

    def __post_init__(self):
        shape = (len(UNITS), len(LEVELS))
        for name in ("current", "vx"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != shape:
                raise ModelError(f"{name} has shape {value.shape}, expected {shape}")
            setattr(self, name, value)
        self.conductance = np.asarray(self.conductance, dtype=float)
        if self.conductance.shape != (len(LEVELS),):
            raise ModelError(f"conductance has {self.conductance.size} levels, expected {len(LEVELS)}")

        order = np.argsort(self.cascode_current)
        self.cascode_current = np.asarray(self.cascode_current, dtype=float)[order]
        self.cascode_vx = np.asarray(self.cascode_vx, dtype=float)[order]
        if self.cascode_current.size < 2 or self.cascode_current.size != self.cascode_vx.size:
            raise ModelError("the cascode needs at least two points of current and VX")

        for name in ("current", "vx", "conductance", "cascode_current", "cascode_vx"):
            if not np.all(np.isfinite(getattr(self, name))):
                raise ModelError(f"{name} holds a value that is not finite")

    def vx_at(self, total):
        return np.interp(total, self.cascode_current, self.cascode_vx)


def gate_levels(codes):
    codes = np.atleast_1d(np.asarray(codes))
    if np.any(codes < 0) or np.any(codes >= CODES):
        raise ModelError(f"codes must lie from 0 to {CODES - 1}")
    segment = codes >> BITS
    bits = (codes[:, None] >> np.arange(BITS)) & 1

    # a set bit takes VBH, the level above the segment's VBL, and M7 always sits on VBL
    levels = np.empty((codes.size, len(UNITS)), dtype=int)
    levels[:, :BITS] = segment[:, None] + bits
    levels[:, COMPENSATION] = segment
    return levels


def sink_current(branches, codes=None):
    codes = np.arange(CODES) if codes is None else np.asarray(codes)
    levels = gate_levels(codes)
    index = np.arange(len(UNITS))
    current = branches.current[index, levels]
    vx = branches.vx[index, levels]
    conductance = branches.conductance[levels]

    # each branch moves from the VX of its own run to the code's VX by its drain conductance, and
    # the code's VX follows the total through the cascode's finite gain
    def settle(total):
        shift = branches.vx_at(total)[:, None] - vx
        return np.sum(current * (1.0 + conductance * shift), axis=1)

    return settled(settle, np.sum(current, axis=1))


def settled(function, start, relative=1e-12, absolute=1e-15, limit=500):
    """Fixed point of function by plain iteration.

    A code that carries almost no current (a unit branch left on AVSS) sits where VX moves steeply with
    the current, and the iteration there can alternate at the level of rounding, so every code is settled
    once its step is within the relative tolerance or within 1e-15 A (about 5e-10 LSB).
    """
    value = np.asarray(start, dtype=float)
    for _ in range(limit):
        following = function(value)
        if np.all(np.abs(following - value) <= relative * np.abs(value) + absolute):
            return following
        value = following
    raise ModelError(f"the sink current did not settle in {limit} iterations")


def worst_difference(first, second):
    difference = np.asarray(first, dtype=float) - np.asarray(second, dtype=float)
    if difference.size == 0 or not np.all(np.isfinite(difference)):
        raise ModelError("no finite differences to compare")
    index = int(np.argmax(np.abs(difference)))
    return float(abs(difference[index])), index


def conductance(current_low, current_high, vx_low, vx_high):
    step = vx_high - vx_low
    if not abs(step) > 1e-4:
        raise ModelError(f"VX moved by {step * 1e3:.3g} mV between the conductance points")
    mean = 0.5 * (current_low + current_high)
    if not mean > 0:
        raise ModelError("no current in the conductance points")
    return (current_high - current_low) / (mean * step)



def read_points(path, codes):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().split("\n") if line.strip()]
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from error
    if len(lines) != len(codes):
        raise ModelError(f"{path}: {len(lines)} points, expected {len(codes)}")

    # wrdata puts its scale first, then code, sink current, VX and VREF
    rows = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != 5:
            raise ModelError(f"{path}:{number}: expected 5 fields, got {len(fields)}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number: {' '.join(fields)!r}") from None
        if not all(np.isfinite(values)):
            raise ModelError(f"{path}:{number}: a value is not finite")
        if abs(values[0] - codes[number - 1]) > 0.01:
            raise ModelError(f"{path}:{number}: code {values[0]:g}, expected {codes[number - 1]}")
        rows.append(values[1:])
    return np.array(rows)


def branches_from_runs(segments, levels):
    segments = np.asarray(segments, dtype=float)
    if segments.shape != (len(SEGMENT_CODES), 3):
        raise ModelError(f"segment points have shape {segments.shape}")
    if len(levels) != len(LEVELS) - 1:
        raise ModelError(f"{len(levels)} level runs, expected {len(LEVELS) - 1}")

    # at code 0 every unit sits on avss, and the leakage is shared out by unit count
    zero_current, zero_vx = segments[0, 0], segments[0, 1]
    share = UNITS / TOTAL_UNITS
    current = np.empty((len(UNITS), len(LEVELS)))
    vx = np.empty_like(current)
    slope = np.zeros(len(LEVELS))
    current[:, 0] = zero_current * share
    vx[:, 0] = zero_vx

    cascode = [segments[:, :2]]
    for level, rows in enumerate(levels, 1):
        rows = np.asarray(rows, dtype=float)
        if rows.shape != (len(LEVEL_CODES), 3):
            raise ModelError(f"points at {LEVELS[level]} have shape {rows.shape}")

        # every branch not under test leaks from avss in the run
        alone = rows[:len(UNITS)]
        current[:, level] = alone[:, 0] - zero_current * (1.0 - share)
        vx[:, level] = alone[:, 1]
        low, high = rows[len(UNITS)], rows[len(UNITS) + 1]
        slope[level] = conductance(low[0], high[0], low[1], high[1])
        cascode.append(alone[:, :2])

    cascode = np.concatenate(cascode)
    return Branches(current, vx, slope, cascode[:, 0], cascode[:, 1])
