#!/usr/bin/env python3
"""DNL and endpoint INL of the sink from the linearity bench's two code sweeps."""

import os
import sys

import numpy as np

CODES = 512
SWEEPS = ("linearity_low.txt", "linearity_high.txt")


class TransferError(ValueError):
    pass


def read_transfer(path):
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise TransferError(f"{path}: {error.strerror}") from error

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if not rows and number == 1:
                continue
            raise TransferError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if len(values) != 2:
            raise TransferError(f"{path}:{number}: expected code and current, got {len(values)} fields")
        rows.append(values)

    if len(rows) != CODES:
        raise TransferError(f"{path}: {len(rows)} codes, expected {CODES}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise TransferError(f"{path}: a value is not finite")
    if np.max(np.abs(table[:, 0] - np.arange(CODES))) > 1e-6:
        raise TransferError(f"{path}: codes are not 0 to {CODES - 1} in order")
    return table[:, 1]


def dnl_inl(current):
    current = np.asarray(current, dtype=float)
    lsb = (current[-1] - current[0]) / (len(current) - 1)
    if not lsb > 0:
        raise TransferError("full-scale current is not above zero-scale current")
    dnl = np.diff(current) / lsb - 1.0
    ideal = current[0] + lsb * np.arange(len(current))
    inl = (current - ideal) / lsb
    return dnl, inl


def extremes(values):
    return float(np.min(values)), float(np.max(values))


def main(folder):
    worst_dnl = []
    worst_inl = []
    for name in SWEEPS:
        current = read_transfer(os.path.join(folder, name))
        dnl, inl = dnl_inl(current)
        worst_dnl += extremes(dnl)
        worst_inl += extremes(inl)
        print(f"{name}: lsb {(current[-1] - current[0]) / (CODES - 1) * 1e6:.5f} uA, "
              f"dnl worst at code {int(np.argmax(np.abs(dnl))) + 1}, inl worst at code {int(np.argmax(np.abs(inl)))}")

    for value in extremes(worst_dnl):
        print(f"dnl_lsb = {value:.6g}")
    for value in extremes(worst_inl):
        print(f"inl_lsb = {value:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except TransferError as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
