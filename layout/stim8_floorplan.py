#!/usr/bin/env python3
"""Area estimate, wire figures and floor plan of stim8, counted from its netlists.

The device area of a cell is the sum over its transistors of mult times the gate area plus the drain and
source areas (ad and as), and over its MIM capacitors and poly resistors of W times L times mult. Instances
of subcircuits add up, and the kit's metal resistors and ideal elements are wiring, with no area.

    python3 layout/stim8_floorplan.py [--rst doc/stim8_area.rst] [--png doc/stim8_floorplan.png]
"""

import argparse
import ast
import glob
import math
import operator
import os
import re
import shlex
import sys
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "stim8"
FACTOR = 1.5
CHANNELS = 8

# the floor plan, in um: channels side by side at the pitch, the generator and the replica block in the centre
# slot, the arrays at the foot of each channel and the avss band below the row
PITCH = 220.0
CENTRE = 400.0
ARRAY = (176.57, 226.97)
CHANNEL_HEIGHT = 330.0
BUS_HEIGHT = 40.0
REPLICA_BLOCK = 190.0

# kit sheet resistance in ohm (nominal, high, low) and tc1, tc2 from 27 C
SHEET = {
    "m3": ((0.046, 0.053, 0.039), 3.424e-3, -7.739e-7),
    "m4": ((0.046, 0.053, 0.039), 3.424e-3, -7.739e-7),
    "m5": ((0.0275, 0.032, 0.022), 3.5e-3, -7.5e-7),
}
CORNERS = (("tt", 0, 25.0), ("ss_cold", 1, -10.0), ("ff_hot", 2, 85.0))
TNOM = 27.0

TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_")
MIM = re.compile(r"^sky130_fd_pr__cap_mim_")
POLY = re.compile(r"^sky130_fd_pr__res_(high|xhigh)_po")
METAL = re.compile(r"^sky130_fd_pr__res_generic_(m[1-5])$")
KIT = re.compile(r"^sky130_fd_pr__")


class FloorplanError(ValueError):
    pass


@dataclass
class Cell:
    name: str
    ports: list
    defaults: dict
    elements: list = field(default_factory=list)
    params: list = field(default_factory=list)


# netlists

def logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FloorplanError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def split_words(line):
    """Words of a card, with a quoted or braced value kept whole and spaces around = removed."""
    line = re.sub(r"\s*=\s*", "=", line)
    words, word, depth, quote = [], "", 0, False
    for char in line:
        if char == "'" and depth == 0:
            quote = not quote
        elif char == "{" and not quote:
            depth += 1
        elif char == "}" and not quote:
            depth -= 1
        if char.isspace() and not quote and depth == 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if quote or depth:
        raise FloorplanError(f"unbalanced quote or brace: {line!r}")
    if word:
        words.append(word)
    return words


def parameters(words):
    values = {}
    for word in words:
        name, _, value = word.partition("=")
        values[name.lower()] = value
    return values


def read_cells(paths):
    cells = {}
    for path in paths:
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise FloorplanError(f"{path}: {error.strerror}") from None
        cell = None
        for line in logical_lines(text):
            words = split_words(line)
            keyword = words[0].lower()
            if keyword == ".subckt":
                if cell is not None:
                    raise FloorplanError(f"{path}: .subckt {words[1]} inside {cell.name}")
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                defaults = parameters([word for word in words[2:] if "=" in word])
                cell = Cell(words[1], ports, defaults)
            elif keyword == ".ends":
                if cell is None:
                    raise FloorplanError(f"{path}: .ends without .subckt")
                if cell.name in cells:
                    raise FloorplanError(f"{path}: {cell.name} defined twice")
                cells[cell.name] = cell
                cell = None
            elif cell is not None and keyword == ".param":
                cell.params += [tuple(word.split("=", 1)) for word in words[1:]]
            elif cell is not None and not keyword.startswith("."):
                cell.elements.append(words)
        if cell is not None:
            raise FloorplanError(f"{path}: {cell.name} has no .ends")
    return cells


# expressions of sizes

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, names):
    """The value of a size expression of numbers, names, + - * / and int()."""
    text = text.strip().strip("'").strip("{}")
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise FloorplanError(f"not an expression: {text!r}") from None

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise FloorplanError(f"unknown name {node.id} in {text!r}")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "int"
                and len(node.args) == 1):
            return float(math.trunc(value(node.args[0])))
        raise FloorplanError(f"unsupported expression {text!r}")

    try:
        result = value(tree.body)
    except ZeroDivisionError:
        raise FloorplanError(f"division by zero in {text!r}") from None
    if not math.isfinite(result):
        raise FloorplanError(f"not finite: {text!r}")
    return result


def size(values, name, names, where):
    if name not in values:
        raise FloorplanError(f"{where}: no {name}")
    return evaluate(values[name], names)


def multiplier(values, names, where):
    count = evaluate(values.get("mult", values.get("m", values.get("mf", "1"))), names)
    if count < 1 or count != int(count):
        raise FloorplanError(f"{where}: multiplier {count}")
    return count


# area

def device_area(words, where):
    """(kind, um2) of one kit device card, or None for wiring."""
    model = next((word for word in words[1:] if KIT.match(word)), None)
    if model is None:
        return None
    values = parameters([word for word in words if "=" in word])
    if METAL.match(model):
        return None
    names = {}
    for key in ("w", "l", "nf"):
        if key in values:
            names[key] = evaluate(values[key], {})
    names.setdefault("nf", 1.0)
    count = multiplier(values, names, where)
    if TRANSISTOR.match(model):
        width, length = size(values, "w", names, where), size(values, "l", names, where)
        drain, source = size(values, "ad", names, where), size(values, "as", names, where)
        area = width * length + drain + source
        kind = "transistors"
    elif MIM.match(model):
        area, kind = size(values, "w", names, where) * size(values, "l", names, where), "capacitors"
    elif POLY.match(model):
        area, kind = size(values, "w", names, where) * size(values, "l", names, where), "resistors"
    else:
        raise FloorplanError(f"{where}: no area rule for {model}")
    if area <= 0:
        raise FloorplanError(f"{where}: area {area}")
    return kind, count * area


def cell_area(cells, name, memo=None):
    """Device area of a cell by kind, with every instance below it."""
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    if name not in cells:
        raise FloorplanError(f"no subcircuit {name}")
    total = {"transistors": 0.0, "capacitors": 0.0, "resistors": 0.0}
    for words in cells[name].elements:
        where = f"{name}: {words[0]}"
        if words[0][0].lower() == "x":
            found = device_area(words, where)
            if found is None:
                nodes = [word for word in words[1:] if "=" not in word]
                if not nodes:
                    raise FloorplanError(f"{where}: no subcircuit named")
                for kind, value in cell_area(cells, nodes[-1], memo).items():
                    total[kind] += value
            else:
                total[found[0]] += found[1]
        elif words[0][0].lower() == "r" and len(words) > 3 and KIT.match(words[3]):
            if device_area(words, where) is not None:
                raise FloorplanError(f"{where}: a kit resistor as an r card")
    memo[name] = total
    return total


def blocks(cells, top=TOP):
    """Device area of each block of the top level, the channels together."""
    groups = {}
    for words in cells[top].elements:
        if words[0][0].lower() != "x":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        subcircuit = nodes[-1]
        if subcircuit.startswith(f"{top}_"):
            continue
        label = {"stim_channel": "channels", "stim_bias_generator8": "bias generator",
                 "stim_replica": "replica block"}.get(subcircuit, "enable")
        area = cell_area(cells, subcircuit)
        entry = groups.setdefault(label, {"instances": 0, "transistors": 0.0, "capacitors": 0.0, "resistors": 0.0})
        entry["instances"] += 1
        for kind, value in area.items():
            entry[kind] += value
    if groups.get("channels", {}).get("instances") != CHANNELS:
        raise FloorplanError(f"{top} holds {groups.get('channels', {}).get('instances', 0)} channels, not {CHANNELS}")
    return groups


# wires

def sheet(metal, corner):
    values, tc1, tc2 = SHEET[metal]
    _, column, temperature = next(entry for entry in CORNERS if entry[0] == corner)
    rise = temperature - TNOM
    return values[column] * (1 + tc1 * rise + tc2 * rise * rise)


def star_branches(cells, top=TOP):
    """Each avss branch: name, [(metal, width, length)] of its pieces in parallel."""
    branches = {}
    for words in cells[top].elements:
        if words[0][0].lower() != "r" or len(words) < 4:
            continue
        match = METAL.match(words[3])
        if not match or "avss" not in (words[1], words[2]):
            continue
        values = parameters(words[4:])
        where = f"{top}: {words[0]}"
        piece = (match.group(1), size(values, "w", {}, where), size(values, "l", {}, where))
        end = words[2] if words[1] == "avss" else words[1]
        branches.setdefault(end, []).append(piece)
    if not branches:
        raise FloorplanError(f"{top} has no avss branch")
    return branches


def branch_resistance(pieces, corner):
    return 1 / sum(width / (sheet(metal, corner) * length) for metal, width, length in pieces)


def spread(values):
    """Largest value over the least, less 1, in %."""
    values = list(values)
    if not values or min(values) <= 0:
        raise FloorplanError("no positive values to compare")
    return (max(values) / min(values) - 1) * 100


def wire(cells, words, corner="tt"):
    """Resistance from the first port of a wire instance to each other port, its total capacitance and its
    total length."""
    nodes = [word for word in words[1:] if "=" not in word]
    cell = cells.get(nodes[-1])
    if cell is None:
        raise FloorplanError(f"no subcircuit {nodes[-1]}")
    where = f"{cell.name} in {words[0]}"
    names = {name: evaluate(value, {}) for name, value in cell.defaults.items()}
    for name, value in parameters([word for word in words[1:] if "=" in word]).items():
        if name not in names:
            raise FloorplanError(f"{where}: no parameter {name}")
        names[name] = evaluate(value, {})
    for name, value in cell.params:
        names[name.lower()] = evaluate(value, names)

    links, farads, length = {}, 0.0, 0.0
    for element in cell.elements:
        kind = element[0][0].lower()
        if kind == "r":
            match = METAL.match(element[3]) if len(element) > 3 else None
            if not match:
                raise FloorplanError(f"{where}: {element[0]} is not a metal of the kit")
            values = parameters(element[4:])
            run = size(values, "l", names, where)
            length += run
            ohms = sheet(match.group(1), corner) * run / size(values, "w", names, where)
            for a, b in ((element[1], element[2]), (element[2], element[1])):
                links.setdefault(a, []).append((b, ohms))
        elif kind == "c":
            farads += evaluate(element[3], names)
        else:
            raise FloorplanError(f"{where}: {element[0]} is no wire element")

    start = cell.ports[0]
    distance, stack = {start: 0.0}, [start]
    while stack:
        node = stack.pop()
        for other, ohms in links.get(node, []):
            if other not in distance:
                distance[other] = distance[node] + ohms
                stack.append(other)
    outer = [port for port in cell.ports[1:] if port in links]
    missing = [port for port in outer if port not in distance]
    if missing or not outer:
        raise FloorplanError(f"{where}: ports not joined by metal")
    return {port: distance[port] for port in outer}, farads, length


def wires(cells, top=TOP):
    """(net, metal, width, length, resistance to the farthest tap at tt, capacitance) of each wire instance."""
    rows = []
    for words in cells[top].elements:
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() != "x" or not nodes[-1].startswith(f"{top}_"):
            continue
        cell = cells.get(nodes[-1])
        if cell is None:
            raise FloorplanError(f"no subcircuit {nodes[-1]}")
        ohms, farads, length = wire(cells, words)
        metal = METAL.match(next(element[3] for element in cell.elements if element[0][0].lower() == "r")).group(1)
        names = {name: evaluate(value, {}) for name, value in cell.defaults.items()}
        names.update({name: evaluate(value, {}) for name, value in parameters([w for w in words[1:] if "=" in w]).items()})
        rows.append((nodes[0], metal, names.get("width"), length, max(ohms.values()), farads))
    return rows


# floor plan

def channel_x(channel):
    steps = 3 - channel if channel < 4 else channel - 4
    offset = CENTRE / 2 + PITCH / 2 + steps * PITCH
    return -offset if channel < 4 else offset


def band(branches):
    """Each channel's branch as (x, depth of its upper edge, width), the nearest channels on top; the
    length in the netlist must be the run along the band plus the rise at the channel."""
    placed = {}
    for side in ((3, 2, 1, 0), (4, 5, 6, 7)):
        depth = 0.0
        for channel in side:
            name = f"avss_{channel}"
            if name not in branches:
                raise FloorplanError(f"no avss branch {name}")
            widths = {width for _, width, _ in branches[name]}
            lengths = {length for _, _, length in branches[name]}
            if len(widths) != 1 or len(lengths) != 1:
                raise FloorplanError(f"{name}: its metals differ in width or length")
            width, length = widths.pop(), lengths.pop()
            expected = abs(channel_x(channel)) + depth + width / 2
            if abs(length - expected) > 1:
                raise FloorplanError(f"{name} is {length:g} um long, the floor plan gives {expected:g} um")
            placed[channel] = (channel_x(channel), depth, width)
            depth += width
    return placed


def draw(path, branches):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    row_width = CHANNELS * PITCH + CENTRE
    placed = band(branches)
    bottom = max(depth + width for _, depth, width in placed.values())
    figure, axes = plt.subplots(figsize=(9, 3.8))
    for channel in range(CHANNELS):
        x = channel_x(channel)
        axes.add_patch(Rectangle((x - PITCH / 2 + 4, 0), PITCH - 8, CHANNEL_HEIGHT, fill=False, lw=0.8))
        axes.add_patch(Rectangle((x - ARRAY[0] / 2, 4), ARRAY[0], ARRAY[1], color="#9ecae1"))
        axes.text(x, ARRAY[1] / 2, f"array {channel}", ha="center", va="center", fontsize=7)
        axes.text(x, (ARRAY[1] + CHANNEL_HEIGHT) / 2 + 6, "switches, A1, MA,\nbridge, shifters", ha="center",
                  va="center", fontsize=6)
    axes.add_patch(Rectangle((-CENTRE / 2 + 4, 0), CENTRE - 8, CHANNEL_HEIGHT, color="#fdd0a2"))
    axes.add_patch(Rectangle((-REPLICA_BLOCK / 2, 4), REPLICA_BLOCK, REPLICA_BLOCK, color="#fd8d3c"))
    axes.text(0, REPLICA_BLOCK / 2, "replica\nblock", ha="center", va="center", fontsize=7)
    axes.text(0, (REPLICA_BLOCK + CHANNEL_HEIGHT) / 2 + 4, "bias generator", ha="center", va="center", fontsize=7)
    axes.add_patch(Rectangle((-row_width / 2, CHANNEL_HEIGHT), row_width, BUS_HEIGHT, color="#d9d9d9"))
    axes.text(-row_width / 2 + 10, CHANNEL_HEIGHT + BUS_HEIGHT / 2, "VB1..VB4 (metal4), PRE1..PRE4, VREF (metal3)",
              va="center", fontsize=6)

    # each branch along the band from the star point, then up into its array
    for x, depth, width in placed.values():
        axes.add_patch(Rectangle((min(0, x), -depth - width), abs(x), width, color="#74c476", alpha=0.8))
        axes.add_patch(Rectangle((x - width / 2, -depth - width), width, depth + width, color="#74c476", alpha=0.8))
    axes.plot([0], [0], marker="*", color="black", markersize=10)
    axes.text(6, -8, "avss star point", fontsize=6, va="top")
    axes.set_xlim(-row_width / 2 - 20, row_width / 2 + 20)
    axes.set_ylim(-bottom - 20, CHANNEL_HEIGHT + BUS_HEIGHT + 20)
    axes.set_aspect("equal")
    axes.set_xlabel("µm")
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


# report

def netlist_paths():
    return sorted(glob.glob(os.path.join(ROOT, "spice", "*.spice"))) + sorted(glob.glob(os.path.join(ROOT, "build", "*.spice")))


def table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def report(cells, command):
    groups = blocks(cells)
    rows = []
    total = 0.0
    for label in ("channels", "bias generator", "replica block", "enable"):
        if label not in groups:
            raise FloorplanError(f"{TOP} has no {label}")
        entry = groups[label]
        subtotal = entry["transistors"] + entry["capacitors"] + entry["resistors"]
        total += subtotal
        rows.append([label, entry["instances"], f"{entry['transistors']:,.0f}", f"{entry['capacitors']:,.0f}",
                     f"{entry['resistors']:,.0f}", f"{subtotal * FACTOR / 1e6:.3f}"])
    rows.append(["total", "", "", "", "", f"{total * FACTOR / 1e6:.3f}"])

    branches = star_branches(cells)
    wire_rows = []
    for end in sorted(branches, key=lambda name: (not name[-1].isdigit(), name)):
        pieces = branches[end]
        ohms = [branch_resistance(pieces, corner) * 1e3 for corner, _, _ in CORNERS]
        widths = ", ".join(f"{metal} {width:g}" for metal, width, _ in pieces)
        wire_rows.append([end, f"{pieces[0][2]:g}", widths] + [f"{value:.1f}" for value in ohms])
    spreads = [spread(branch_resistance(pieces, corner) for pieces in branches.values()) for corner, _, _ in CORNERS]
    wire_rows.append(["spread", "", ""] + [f"{value:.1f} %" for value in spreads])

    line_rows = [[net, f"{metal}, {width:g} µm", f"{length:g}", f"{ohms:.1f}", f"{farads * 1e15:.0f}"]
                 for net, metal, width, length, ohms, farads in wires(cells)]

    placed = band(branches)
    metal_area = sum(pieces[0][1] * pieces[0][2] for pieces in branches.values())
    bottom = max(depth + width for _, depth, width in placed.values())
    row_width = CHANNELS * PITCH + CENTRE
    outline = row_width * (CHANNEL_HEIGHT + BUS_HEIGHT + bottom)

    text = [".. Generated by layout/stim8_floorplan.py from the netlists, do not edit by hand. Command:",
            f"   {command}", "",
            table("Device area, times 1.5 in the last column",
                  ["Block", "Instances", "Transistors (µm²)", "MIM capacitors (µm²)", "Poly resistors (µm²)",
                   "Times 1.5 (mm²)"], rows),
            "",
            table("AVSS branches, metal4 and metal5 in parallel",
                  ["Branch", "Length (µm)", "Width (µm)", "tt (mΩ)", "ss_cold (mΩ)", "ff_hot (mΩ)"], wire_rows),
            "",
            table("Lines and wires at tt",
                  ["Net", "Metal", "Length (µm)", "To the farthest tap (Ω)", "Capacitance (fF)"], line_rows),
            "",
            f"The AVSS band holds {metal_area / 1e6:.3f} mm² of metal4 and as much metal5 and reaches "
            f"{bottom:.0f} µm below the row. The row with its bus channel and the band fit in a rectangle of "
            f"{row_width:.0f} by {CHANNEL_HEIGHT + BUS_HEIGHT + bottom:.0f} µm ({outline / 1e6:.2f} mm²).",
            ""]
    return "\n".join(text), total * FACTOR / 1e6


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--rst", help="write the tables here")
    parser.add_argument("--png", help="draw the floor plan here")
    arguments = parser.parse_args(argv)

    cells = read_cells(netlist_paths())
    command = "python3 layout/stim8_floorplan.py " + " ".join(shlex.quote(word) for word in argv)
    text, area = report(cells, command.strip())
    if arguments.rst:
        with open(arguments.rst, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)
    if arguments.png:
        draw(arguments.png, star_branches(cells))
    print(f"area_mm2 = {area:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except FloorplanError as error:
        print(f"stim8_floorplan: {error}", file=sys.stderr)
        sys.exit(1)
