#!/usr/bin/env python3
"""Runs a dc deck of stim_dac from nodesets of its own operating point, and prints what the deck prints."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dac_state  # noqa: E402


def main(deck):
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    dac_state.write_nodesets(folder, header, netlist)
    name = os.path.basename(deck)
    text = dac_state.run_deck(folder, name, dac_state.with_cells(deck, header, netlist), name)
    sys.stdout.write(text)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: dc_run.py DECK", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1])
    except (dac_state.SimulationError, OSError, KeyError) as error:
        print(f"dc_run: {error}", file=sys.stderr)
        sys.exit(1)
