"""Source-to-source resistance of the avss metal in an extracted stim_array.

Reads the flat netlist that `signoff extract` writes and prints, as
"name = number", the largest resistance between the source of an array unit
(drain on vx) and the source of a replica unit (drain on drain1..drain4), the
spread of each group's resistance to the avss port, and the spread of source
potentials when every unit and replica unit sinks UNIT_CURRENT into avss, and
the resistance from each device's substrate terminal to the port.

    python3 layout/avss_resistance.py build/extracted/stim_array.spice
"""
import sys

import numpy as np

NET = "avss"
UNIT_CURRENT = 8e-6


def base(node):
    return node.split("__")[0].lower()


def read(path):
    resistors, sources, bodies = [], {"unit": [], "replica": []}, set()
    with open(path) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "R" and len(words) >= 4:
            try:
                ohms = float(words[3])
            except ValueError:
                raise ValueError(f"resistor without a value: {line}") from None
            if ohms <= 0:
                raise ValueError(f"resistor of {ohms} ohm: {line}")
            resistors.append((words[1], words[2], ohms))
        elif kind == "X" and len(words) >= 6 and "nfet" in words[5].lower():
            drain, source, body = base(words[1]), words[3], words[4]
            if base(body) == NET:
                bodies.add(body)
            if base(source) != NET:
                continue
            if drain == "vx":
                sources["unit"].append(source)
            elif drain.startswith("drain"):
                sources["replica"].append(source)
    if not sources["unit"] or not sources["replica"]:
        raise ValueError(f"{path} holds no unit or no replica with its source on {NET}")
    if not bodies:
        raise ValueError(f"{path} holds no device with its substrate on {NET}")
    return resistors, sources, sorted(bodies)


def solve(resistors, sources, bodies):
    """Resistance of every source and substrate terminal to the port, and between every unit and replica source."""
    wires = [(a, b, ohms) for a, b, ohms in resistors if base(a) == NET and base(b) == NET and a != b]
    nodes = sorted({node for a, b, _ in wires for node in (a, b)} - {NET})
    if NET not in {node for a, b, _ in wires for node in (a, b)}:
        raise ValueError(f"no resistor reaches the {NET} port")
    index = {node: n for n, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in wires:
        for one, other in ((a, b), (b, a)):
            if one in index:
                matrix[index[one], index[one]] += 1 / ohms
                if other in index:
                    matrix[index[one], index[other]] -= 1 / ohms

    # the port is the reference, so a source that sits on the port node has no row
    picked = sorted({node for group in [*sources.values(), bodies] for node in group if node != NET})
    missing = [node for node in picked if node not in index]
    if missing:
        raise ValueError(f"terminals with no resistor to the rest of {NET}: {', '.join(missing[:3])}")
    columns = np.zeros((len(nodes), len(picked)))
    for n, node in enumerate(picked):
        columns[index[node], n] = 1
    try:
        voltages = np.linalg.solve(matrix, columns)
    except np.linalg.LinAlgError:
        raise ValueError(f"the {NET} network is not connected to its port") from None
    inverse = {a: {b: voltages[index[a], m] for m, b in enumerate(picked)} for a in picked}

    def between(a, b):
        if a == NET and b == NET:
            return 0.0
        if a == NET:
            return inverse[b][b]
        if b == NET:
            return inverse[a][a]
        return inverse[a][a] + inverse[b][b] - 2 * inverse[a][b]

    to_port = {group: [between(node, NET) for node in members] for group, members in sources.items()}
    across = max(between(a, b) for a in sources["unit"] for b in sources["replica"])
    substrate = [between(node, NET) for node in bodies]

    # a source on the port node counts once for each device that it serves
    feeds = {node: 0 for node in picked}
    for members in sources.values():
        for node in members:
            if node != NET:
                feeds[node] += UNIT_CURRENT
    potential = {a: sum(inverse[a][b] * amps for b, amps in feeds.items()) for a in picked}
    levels = {group: [potential.get(node, 0.0) for node in members] for group, members in sources.items()}
    return to_port, across, levels, substrate


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: avss_resistance.py EXTRACTED_NETLIST")
    try:
        to_port, across, levels, substrate = solve(*read(argv[1]))
    except (OSError, ValueError) as error:
        sys.exit(f"avss_resistance: {error}")
    print(f"unit_to_replica_max_ohm = {across:.6g}")
    for group, values in to_port.items():
        print(f"{group}_to_port_min_ohm = {min(values):.6g}")
        print(f"{group}_to_port_max_ohm = {max(values):.6g}")
    every = levels["unit"] + levels["replica"]
    means = {group: sum(values) / len(values) for group, values in levels.items()}
    print(f"source_spread_uv = {(max(every) - min(every)) * 1e6:.6g}")
    print(f"unit_minus_replica_uv = {(means['unit'] - means['replica']) * 1e6:.6g}")
    print(f"body_to_port_min_ohm = {min(substrate):.6g}")
    print(f"body_to_port_max_ohm = {max(substrate):.6g}")


if __name__ == "__main__":
    main(sys.argv)
