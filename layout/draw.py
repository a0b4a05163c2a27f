#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# draw.py    Drawn core cells from their schematics
# ------------------------------------------------------------------------------

import argparse
import datetime
import json
import math
import re
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# ------------------------------------------------------------------------------
# Layers and cut rules
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
LABEL_TYPE = 25

# cut: size, space, inset from the metal edges above and below
CUTS = {
    "Cont":    (0.16, 0.20, 0.07),
    "Via1":    (0.19, 0.29, 0.06),
    "Via2":    (0.19, 0.29, 0.06),
    "Via3":    (0.19, 0.29, 0.06),
    "Via4":    (0.19, 0.29, 0.06),
    "TopVia1": (0.42, 0.42, 0.42),
    "TopVia2": (0.90, 1.06, 0.50),
}
VIA_ABOVE = dict(zip(METALS[:-1], ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]))


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def label(cell, text, metal, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYERS[metal][0], texttype=LABEL_TYPE))


def cuts(cell, cut, x0, y0, x1, y1):
    """As many cuts as fit inside the box, centred, on the grid."""
    size, space, _ = CUTS[cut]

    def places(low, high):
        count = int((high - low + space + 1e-6) // (size + space))
        if count < 1:
            raise ValueError(f"no {cut} fits in {high - low:.3f} um")
        span = count * size + (count - 1) * space
        start = snap((low + high - span) / 2)
        return [start + n * (size + space) for n in range(count)]

    for x in places(x0, x1):
        for y in places(y0, y1):
            rect(cell, cut, x, y, x + size, y + size)


def stack(cell, x0, y0, x1, y1, low, high):
    """Metal on every level from low to high over the box, with the cuts between."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        rect(cell, METALS[level], x0, y0, x1, y1)
        if level < last:
            via = VIA_ABOVE[METALS[level]]
            inset = CUTS[via][2]
            cuts(cell, via, x0 + inset, y0 + inset, x1 - inset, y1 - inset)


def tie_ring(cell, x0, y0, x1, y1, width=0.6):
    """Substrate tie around a box: P+ active, contacts and Metal1."""
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        rect(cell, "Activ", sx0, sy0, sx1, sy1)
        rect(cell, "pSD", sx0 - 0.1, sy0 - 0.1, sx1 + 0.1, sy1 + 0.1)
        rect(cell, "Metal1", sx0, sy0, sx1, sy1)
    inset = CUTS["Cont"][2] + 0.15
    for sx0, sy0, sx1, sy1 in sides[:2]:
        cuts(cell, "Cont", sx0 + inset, sy0 + 0.22, sx1 - inset, sy1 - 0.22)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        cuts(cell, "Cont", sx0 + 0.22, sy0 + 0.3, sx1 - 0.22, sy1 - 0.3)


# ------------------------------------------------------------------------------
# Schematic reading
# ------------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict

    def microns(self, key):
        return number(self.params[key]) * 1e6


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the value {text}")
    return float(match[1]) * SCALE.get(match[2], 1)


def instances(name):
    """The instance lines of spice/NAME.spice, by instance name."""
    path = ROOT / "spice" / f"{name}.spice"
    text = re.sub(r"\n\+", " ", path.read_text())
    found, inside = {}, False
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == name
            ports = words[2:]
        elif head == ".ends":
            inside = False
        elif inside and head[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            found[words[0]] = Instance(words[0], plain[:-1], plain[-1], {k.lower(): v for k, v in params.items()})
    if not found:
        raise ValueError(f"{path}: no instances in .subckt {name}")
    return ports, found


def size(value):
    """A PCell length parameter."""
    return f"{round(value, 3):g}u"


# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

def make_devices(requests, folder):
    """Run the kit's PCells in KLayout and read the cells back."""
    folder.mkdir(parents=True, exist_ok=True)
    request = folder / "pcells.json"
    output = folder / "pcells.gds"
    request.write_text(json.dumps(requests, indent=1))
    result = subprocess.run(["klayout", "-b", "-r", str(ROOT / "layout" / "pcells.py"),
                             "-rd", f"request={request}", "-rd", f"output={output}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or not output.exists():
        raise SystemExit(f"KLayout PCells failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    library = gdstk.read_gds(str(output))
    return {cell.name: cell for cell in library.cells}


def boxes(cell, layer):
    """Bounding boxes of a device cell's shapes on one layer, left to right."""
    number, datatype = LAYERS[layer]
    found = [polygon.bounding_box() for polygon in cell.get_polygons(layer=number, datatype=datatype)]
    return sorted(((x0, y0, x1, y1) for (x0, y0), (x1, y1) in found), key=lambda box: (box[0], box[1]))


def extent(cell, layer):
    found = boxes(cell, layer)
    return (min(box[0] for box in found), min(box[1] for box in found),
            max(box[2] for box in found), max(box[3] for box in found))


@dataclass
class Row:
    """A multi-finger nmos PCell: diffusion strip centres and gate spans."""
    cell: gdstk.Cell
    strips: list
    gates: list
    width: float

    @classmethod
    def of(cls, cell, fingers):
        strips = [(box[0] + box[2]) / 2 for box in boxes(cell, "Metal1") if box[3] - box[1] > 0.5]
        gates = [(box[0], box[2]) for box in boxes(cell, "GatPoly")]
        activ = extent(cell, "Activ")
        if len(strips) != fingers + 1 or len(gates) != fingers:
            raise SystemExit(f"{cell.name}: {len(strips)} strips and {len(gates)} gates for {fingers} fingers")
        return cls(cell, strips, gates, activ[3] - activ[1])


# ------------------------------------------------------------------------------
# vco_core: interdigitated pair over the tail
# ------------------------------------------------------------------------------

BAR = 0.40        # gate bar height beyond the poly end
PAD = 0.32        # gate contact pad, Metal1 to Metal3


def pair_plan():
    ports, found = instances("vco_core")
    left, right, tail = found["XM1"], found["XM2"], found["XM3"]
    for key in ("w", "l", "ng"):
        if left.params.get(key) != right.params.get(key):
            raise SystemExit(f"XM1 and XM2 differ in {key}")
    pair_fingers, tail_fingers = int(left.params["ng"]), int(tail.params.get("ng", 1))
    if pair_fingers % 2 or tail_fingers % 2:
        raise SystemExit("the pair and the tail need an even finger count, so that sources are shared")
    pair_finger_w, tail_finger_w = left.microns("w") / pair_fingers, tail.microns("w") / tail_fingers
    pair_length = (pair_fingers * 2 + 2) * (left.microns("l") + 0.38)
    rows = tail_rows(tail_fingers, tail.microns("l") + 0.38, 1.5 * pair_length)
    return {
        "ports": ports, "pair": left, "tail": tail, "rows": rows,
        "requests": [
            {"name": "vco_core_pair", "pcell": "nmos",
             "params": {"w": size(pair_finger_w * (2 * pair_fingers + 2)), "l": size(left.microns("l")),
                        "ng": 2 * pair_fingers + 2}},
            {"name": "vco_core_tail", "pcell": "nmos",
             "params": {"w": size(tail_finger_w * (tail_fingers // rows)), "l": size(tail.microns("l")),
                        "ng": tail_fingers // rows}},
        ],
    }


def tail_rows(fingers, pitch, limit):
    """The fewest tail rows, each with an even finger count, no longer than limit."""
    for rows in range(1, fingers // 2 + 1):
        if fingers % rows == 0 and (fingers // rows) % 2 == 0 and fingers // rows * pitch <= limit:
            return rows
    return fingers // 2


def strip_wiring(cell, row, x, y, bands):
    """Metal1 along every strip, and a Via1 and Via2 stack into the band of its net.

    bands is {net: (y0, y1)} in row coordinates, and bands["nets"] holds each strip's net.
    Metal2 stays inside the band, which keeps the drains' coupling to the tail low.
    """
    for centre, net in zip(row.strips, bands["nets"]):
        cx = x + centre
        y0, y1 = bands[net]
        rect(cell, "Metal1", cx - 0.105, y, cx + 0.105, y + row.width)
        rect(cell, "Metal2", cx - 0.125, y + y0, cx + 0.125, y + y1)
        cuts(cell, "Via1", cx - 0.095, y + y0 + 0.06, cx + 0.095, y + y1 - 0.06)
        cuts(cell, "Via2", cx - 0.095, y + y0 + 0.06, cx + 0.095, y + y1 - 0.06)


def draw_vco_core(plan, devices):
    cell = gdstk.Cell("vco_core")
    pair = Row.of(devices["vco_core_pair"], 2 * int(plan["pair"].params["ng"]) + 2)
    tail = Row.of(devices["vco_core_tail"], int(plan["tail"].params.get("ng", 1)) // plan["rows"])
    units = (len(pair.gates) - 2) // 2

    # Unit order ABBA, A = XM1 (drain outp, gate outn), B = XM2
    sides = ["A" if unit % 4 in (0, 3) else "B" for unit in range(units)]

    # Rows, centred on x = 0, the tail rows below the pair
    row_pitch = tail.width + 3.0
    pair_x = -(pair.strips[-1] + pair.strips[0]) / 2
    tail_x = -(tail.strips[-1] + tail.strips[0]) / 2
    tail_y = [n * row_pitch for n in range(plan["rows"])]
    pair_y = tail_y[-1] + tail.width + BAR + 0.18 + 3.0
    for y in tail_y:
        cell.add(gdstk.Reference(tail.cell, (snap(tail_x), snap(y))))
    cell.add(gdstk.Reference(pair.cell, (snap(pair_x), snap(pair_y))))

    # Pair bands: outp at the bottom, tail between, outn at the top
    gap, w = 0.3, pair.width
    band = (w - 2 * gap) / 3
    nets = ["tail"] * len(pair.strips)
    for unit, side in enumerate(sides):
        nets[2 * unit + 2] = "outp" if side == "A" else "outn"
    bands = {"nets": nets, "outp": (0, band), "tail": (band + gap, 2 * band + gap), "outn": (w - band, w)}
    strip_wiring(cell, pair, pair_x, pair_y, bands)
    left = pair_x + pair.strips[0] - 0.5
    right = pair_x + pair.strips[-1] + 0.5
    top_pad = (w + 0.25, w + 0.75)
    bottom_pad = (-0.75, -0.25)
    rect(cell, "Metal3", left, pair_y + bands["outp"][0] + bottom_pad[0] - 0.06, right, pair_y + bands["outp"][1])
    rect(cell, "Metal3", left, pair_y + bands["tail"][0], right, pair_y + bands["tail"][1])
    rect(cell, "Metal3", left, pair_y + bands["outn"][0], right, pair_y + top_pad[1] + 0.06)

    # Gate bars: A at the top to outn, B at the bottom to outp
    for unit, side in enumerate(sides):
        first, second = pair.gates[2 * unit + 1], pair.gates[2 * unit + 2]
        cx = pair_x + pair.strips[2 * unit + 2]
        if side == "A":
            bar = (w + 0.18, w + 0.18 + BAR)
            pad = top_pad
        else:
            bar = (-0.18 - BAR, -0.18)
            pad = bottom_pad
        rect(cell, "GatPoly", pair_x + first[0], pair_y + bar[0], pair_x + second[1], pair_y + bar[1])
        centre = pair_y + (bar[0] + bar[1]) / 2
        rect(cell, "Cont", cx - 0.08, centre - 0.08, cx + 0.08, centre + 0.08)
        stack(cell, cx - PAD / 2, pair_y + pad[0], cx + PAD / 2, pair_y + pad[1], "Metal1", "Metal3")

    # Dummy gates at both ends, tied to the tail strips beside them
    for gate, strip in ((0, 0), (len(pair.gates) - 1, len(pair.strips) - 2)):
        gx = pair_x + (pair.gates[gate][0] + pair.gates[gate][1]) / 2
        rect(cell, "GatPoly", gx - 0.15, pair_y + w + 0.18, gx + 0.15, pair_y + w + 0.18 + BAR)
        centre = pair_y + w + 0.18 + BAR / 2
        rect(cell, "Cont", gx - 0.08, centre - 0.08, gx + 0.08, centre + 0.08)
        rect(cell, "Metal1", pair_x + pair.strips[strip] - 0.105, pair_y + w - 0.2,
             pair_x + pair.strips[strip + 1] + 0.105, centre + 0.13)

    # Tail rows: vss and tail bands, gate bar on top to ntail
    tail_band = (tail.width - gap) / 2
    tail_bands = {"nets": ["vss" if n % 2 == 0 else "tail" for n in range(len(tail.strips))],
                  "vss": (0, tail_band), "tail": (tail.width - tail_band, tail.width)}
    row_left = tail_x + tail.strips[0] - 0.5
    row_right = tail_x + tail.strips[-1] + 0.5
    gate_left = tail_x + tail.gates[0][0]
    gate_right = tail_x + tail.gates[-1][1]
    ring_x0 = min(left, row_left) - 3.0
    ring_x1 = max(right, row_right) + 3.0
    ring_y0 = tail_y[0] - 2.0
    ring_y1 = pair_y + w + 2.0
    for y in tail_y:
        strip_wiring(cell, tail, tail_x, y, tail_bands)
        rect(cell, "Metal3", ring_x0 - 0.6, y + tail_bands["vss"][0], ring_x1 + 0.6, y + tail_bands["vss"][1])
        rect(cell, "Metal3", row_left, y + tail_bands["tail"][0], row_right, y + tail_bands["tail"][1])
        rect(cell, "GatPoly", gate_left, y + tail.width + 0.18, gate_right, y + tail.width + 0.18 + BAR)
        centre = y + tail.width + 0.18 + BAR / 2
        for gx0, gx1 in tail.gates:
            gx = tail_x + (gx0 + gx1) / 2
            rect(cell, "Cont", gx - 0.08, centre - 0.08, gx + 0.08, centre + 0.08)
        rect(cell, "Metal1", row_left - 1.0, centre - 0.13, gate_right, centre + 0.13)

        # vss band down to the ring on both sides
        for x0 in (ring_x0 - 0.6, ring_x1 - 0.0):
            stack(cell, x0, y + tail_bands["vss"][0], x0 + 0.6, y + tail_bands["vss"][1], "Metal1", "Metal3")

    # ntail: the gate lines joined at the left
    ntail_x = row_left - 1.0
    rect(cell, "Metal1", ntail_x, tail_y[0] + tail.width + 0.18 + BAR / 2 - 0.13,
         ntail_x + 0.4, tail_y[-1] + tail.width + 0.18 + BAR / 2 + 0.13)

    # tail: Metal4 straps from each tail row's band to the pair's
    span0, span1 = max(left, row_left) + 0.5, min(right, row_right) - 0.5
    straps = 3
    strap_w = 1.0
    for n in range(straps):
        sx = span0 + (span1 - span0 - strap_w) * n / (straps - 1)
        rect(cell, "Metal4", sx, tail_y[0] + tail_bands["tail"][0], sx + strap_w, pair_y + bands["tail"][1])
        for y0, y1 in [(y + tail_bands["tail"][0], y + tail_bands["tail"][1]) for y in tail_y] + \
                [(pair_y + bands["tail"][0], pair_y + bands["tail"][1])]:
            cuts(cell, "Via3", sx + 0.06, y0 + 0.06, sx + strap_w - 0.06, y1 - 0.06)

    tie_ring(cell, ring_x0, ring_y0, ring_x1, ring_y1)

    # Ports
    label(cell, "outp", "Metal3", (left + right) / 2, pair_y + bands["outp"][0] + band / 2)
    label(cell, "outn", "Metal3", (left + right) / 2, pair_y + bands["outn"][0] + band / 2)
    label(cell, "ntail", "Metal1", ntail_x + 0.2, tail_y[0] + tail.width + 0.18 + BAR / 2)
    label(cell, "tail", "Metal3", (left + right) / 2, pair_y + bands["tail"][0] + band / 2)
    label(cell, "vss", "Metal1", ring_x0 - 0.3, (ring_y0 + ring_y1) / 2)
    return cell


# ------------------------------------------------------------------------------
# cap_array: 8 x 8 common-centroid bank in vss-framed columns, with trim pads
# ------------------------------------------------------------------------------

SIDE = 8              # positions a side
SHIELD = 0.5          # vss line width, Metal5
SHIELD_GAP = 1.5      # bottom plate edge to vss line
NECK = 0.5            # Metal5 joining a group's plates, along both edges
EXIT = 1.0            # Metal4 exit of a large bit's column to its bus
STUB = 0.4            # Metal4 stub of bit 0 out of its column
LINK = 0.3            # links between the inner columns
LINK_PAD = 0.5        # via pad at each end of a link
BLOCK_GAP = 12.0      # between the inner vss lines of the outp and outn blocks

# Placement of one block, point-symmetric about its centre
WHOLE = {5: (0, 1, 6, 7), 4: (2, 5)}    # whole columns of the large bits
BUS = {5: "bottom", 4: "top"}           # where each large bit's columns are joined
INNER = (3, 2, 2, 1, 0, 3, 3, 3)        # column 3 from the bottom; column 4 holds its image

# Inner links: bit, layer, lower and upper unit (row, column), and the route. None
# climbs from the lower unit's corner under its own column, crosses the row gap
# below the upper unit and enters its corner. (x, ya, yb) leaves the lower unit's
# side at ya from its middle, climbs the gap between the inner columns at x from
# the gap's middle, and enters the upper unit's side at yb. Links that cross are on
# different layers. A link beside a plate of another bit couples to it by about
# 0.05 fF a um, which sets the offsets.
LINKS = (
    (1, "Metal4", (3, 3), (4, 4), None),
    (2, "Metal3", (2, 3), (5, 4), (-0.95, 1.5, -1.4)),
    (3, "Metal4", (0, 3), (0, 4), None),
    (3, "Metal2", (2, 4), (5, 3), (0.95, 1.5, -0.5)),
    (3, "Metal4", (7, 3), (7, 4), None),
)
LANE = 0.55           # plate edge to the middle of a link's via


def bank_plan():
    ports, found = instances("cap_array")
    units = {}
    for name, unit in found.items():
        match = re.fullmatch(r"XC([pn])(\d)_(\d+)", name)
        if match:
            units.setdefault(int(match[2]), set()).add((match[1], int(match[3])))
    counts = {bit: len(members) // 2 for bit, members in units.items()}
    sizes = {(found[name].params["w"], found[name].params["l"]) for name in found if name.startswith("XC")}
    if len(sizes) != 1:
        raise SystemExit(f"cap_array units differ in size: {sorted(sizes)}")
    if sum(counts.values()) + 1 != SIDE * SIDE or "XCpD" not in found or "XCnD" not in found:
        raise SystemExit("cap_array needs 63 units and one dummy for the 8 x 8 array")
    unit, trim = found["XCp0_0"], found["XTP"]
    return {
        "ports": ports, "counts": counts, "unit": unit.microns("w"), "trim": trim.microns("w"),
        "requests": [
            {"name": "cap_array_unit", "pcell": "cmim",
             "params": {"w": size(unit.microns("w")), "l": size(unit.microns("l"))}},
            {"name": "cap_array_trim", "pcell": "cmim",
             "params": {"w": size(trim.microns("w")), "l": size(trim.microns("l"))}},
        ],
    }


def bank_map(counts):
    """{(row, column): bit or "dummy"} of one block."""
    placed = {}
    for bit, columns in WHOLE.items():
        placed.update({(row, column): bit for column in columns for row in range(SIDE)})
    for row, bit in enumerate(INNER):
        placed[(row, 3)] = bit
        placed[(SIDE - 1 - row, 4)] = "dummy" if bit == 0 else bit
    found = Counter(placed.values())
    if found != Counter({**counts, "dummy": 1}):
        raise SystemExit(f"cap_array: the map holds {dict(found)}, the schematic {counts} and a dummy")
    faults = symmetry_faults(placed) + link_faults(placed)
    if faults:
        raise SystemExit("cap_array: " + "; ".join(faults))
    return placed


def symmetry_faults(placed):
    """Units whose point image about the block's centre is not of the same bit.

    Bit 0 and the dummy instead fill one image pair of the four central places.
    """
    last = SIDE - 1
    faults = []
    for (row, column), bit in sorted(placed.items(), key=lambda item: item[0]):
        image = placed.get((last - row, last - column))
        if bit in (0, "dummy"):
            central = abs(2 * row - last) == 1 and abs(2 * column - last) == 1
            if not central or {bit, image} != {0, "dummy"}:
                faults.append(f"{bit} at ({row}, {column}) is not in a central pair with {'dummy' if bit == 0 else 0}")
        elif image != bit:
            faults.append(f"bit {bit} at ({row}, {column}) has {image} at its image")
    return faults


def groups(placed):
    """Runs of one bit down each column: (bit, column, first row, last row)."""
    found = []
    for column in range(SIDE):
        start = 0
        for row in range(1, SIDE + 1):
            if row == SIDE or placed[(row, column)] != placed[(start, column)]:
                found.append((placed[(start, column)], column, start, row - 1))
                start = row
    return found


def exit_of(group):
    """How a group leaves the array: "bottom", "top", "link", "stub" or "tie"."""
    bit, column, first, last = group
    if bit == "dummy":
        return "tie"
    if bit in BUS:
        side = BUS[bit]
        if (side == "bottom" and first == 0) or (side == "top" and last == SIDE - 1):
            return side
    if bit == 0 and first == last:
        return "stub"
    linked = {unit for link in LINKS if link[0] == bit for unit in link[2:4]}
    if any((row, column) in linked for row in range(first, last + 1)):
        return "link"
    return None


def link_faults(placed):
    """Groups with no way out, links that miss their bit, and bits left in pieces."""
    faults = []
    for bit, layer, *ends, _ in LINKS:
        for row, column in ends:
            if placed.get((row, column)) != bit:
                faults.append(f"the bit {bit} link ends on ({row}, {column}), which holds {placed.get((row, column))}")
        if abs(ends[0][1] - ends[1][1]) != 1:
            faults.append(f"the bit {bit} link from {ends[0]} does not cross to the next column")
    found = groups(placed)
    for group in found:
        if exit_of(group) is None:
            faults.append(f"bit {group[0]} in column {group[1]}, rows {group[2]} to {group[3]}, has no exit")

    # Each linked bit must be one piece
    for bit in {link[0] for link in LINKS}:
        pieces = [group for group in found if group[0] == bit]
        owner = {(row, group[1]): n for n, group in enumerate(pieces) for row in range(group[2], group[3] + 1)}
        joined = {n: {n} for n in range(len(pieces))}
        for link in LINKS:
            if link[0] == bit and all(end in owner for end in link[2:4]):
                merged = joined[owner[link[2]]] | joined[owner[link[3]]]
                for n in merged:
                    joined[n] = merged
        if pieces and len(joined[0]) != len(pieces):
            faults.append(f"bit {bit} stays in {len({frozenset(s) for s in joined.values()})} pieces")
    return faults


def draw_cap_array(plan, devices):
    cell = gdstk.Cell("cap_array")
    unit_cell, trim_cell = devices["cap_array_unit"], devices["cap_array_trim"]
    w, trim = plan["unit"], plan["trim"]
    plate, trim_plate = extent(unit_cell, "TopMetal1"), extent(trim_cell, "TopMetal1")
    bottom = extent(unit_cell, "Metal5")
    placed = bank_map(plan["counts"])

    # Every column has a vss line on either side at the same distance, so that each
    # unit carries the same load. Units of one bit in a column are joined by Metal5
    # necks along the plate edges. The necks stay clear of the TopMetal2 strap,
    # because bottom plate under the strap couples to outp, and a lone unit would
    # then couple less than a unit in a run. Groups of different bits in an inner
    # column meet across a plain row gap: a vss line there would put about 0.35 fF
    # on each facing plate, twice over on a lone unit.
    row_pitch = snap(max(w + 2.9, 5.8))
    pitch = snap(bottom[2] - bottom[0] + 2 * SHIELD_GAP + SHIELD)
    x_of = [column * pitch for column in range(SIDE)]
    y_of = [row * row_pitch for row in range(SIDE)]
    lines = [x + bottom[0] - SHIELD_GAP - SHIELD for x in x_of + [SIDE * pitch]]
    low = bottom[1] - SHIELD_GAP
    high = y_of[-1] + bottom[3] + SHIELD_GAP
    bus_y = {"bottom": low - SHIELD - 1.0 - 0.6, "top": high + SHIELD + 1.0}
    trim_y = bus_y["top"] + 0.6 + 1.2

    # The outp block is drawn in its own x, and the outn block is its mirror image
    # across the middle, so a gradient across the bank also cancels between sides.
    middle = lines[-1] + SHIELD + BLOCK_GAP / 2
    ring_x0, ring_x1 = lines[0] - 3.0, 2 * middle - lines[0] + 3.0
    ring_y0 = bus_y["bottom"] - 2.0
    ring_y1 = trim_y + trim + 0.6 + 2.0

    def lane(column, toward):
        """x of a link's via in a plate of column, on the side facing toward."""
        if toward > column:
            return x_of[column] + bottom[2] - LANE
        return x_of[column] + bottom[0] + LANE

    for side in ("p", "n"):
        def fx(x, side=side):
            return x if side == "p" else 2 * middle - x

        def box(layer, x0, y0, x1, y1):
            rect(cell, layer, fx(x0), y0, fx(x1), y1)

        def holes(cut, x0, y0, x1, y1):
            left, right = sorted((fx(x0), fx(x1)))
            cuts(cell, cut, left, y0, right, y1)

        def pile(x0, y0, x1, y1, low, high):
            left, right = sorted((fx(x0), fx(x1)))
            stack(cell, left, y0, right, y1, low, high)

        def path(layer, points, width):
            for (xa, ya), (xb, yb) in zip(points, points[1:]):
                box(layer, min(xa, xb) - width / 2, min(ya, yb) - width / 2,
                    max(xa, xb) + width / 2, max(ya, yb) + width / 2)

        # Units, top plates onto the column's TopMetal2 strap
        for (row, column), bit in placed.items():
            x, y = x_of[column], y_of[row]
            cx, cy = x + w / 2, y + w / 2
            cell.add(gdstk.Reference(unit_cell, (snap(min(fx(x), fx(x + w))), snap(y))))
            if bit == "dummy":
                # Top plate to bottom plate, which is vss, through a TopVia1 beside the MIM
                box("Metal5", x + w, y + w, x + w + 0.83, y + w + 0.83)
                box("TopVia1", x + w + 0.31, y + w + 0.31, x + w + 0.73, y + w + 0.73)
                box("TopMetal1", x + plate[0], y + w + 1.34 - 1.7, x + w + 1.34, y + w + 1.34)
            else:
                box("TopVia2", cx - 0.45, cy - 0.45, cx + 0.45, cy + 0.45)
        for x in x_of:
            box("TopMetal2", x + w / 2 - 1.0, y_of[0] + w / 2 - 1.0, x + w / 2 + 1.0, trim_y + trim_plate[1] + 0.1)

        # Column groups: necks, then the large bits' exits to their buses
        reach = {}
        for group in groups(placed):
            bit, column, first, last = group
            x = x_of[column]
            cx = x + w / 2
            for edge in (x + bottom[0], x + bottom[2] - NECK):
                box("Metal5", edge, y_of[first] + bottom[1], edge + NECK, y_of[last] + bottom[3])
            way = exit_of(group)
            if way == "tie":
                box("Metal5", x + bottom[2], y_of[first] + bottom[1], lines[column + 1] + SHIELD, y_of[last] + bottom[3])
            elif way == "bottom":
                box("Metal4", cx - EXIT / 2, bus_y["bottom"], cx + EXIT / 2, y_of[0] + w / 2)
                holes("Via4", cx - EXIT / 2 + 0.06, y_of[0], cx + EXIT / 2 - 0.06, y_of[0] + w / 2 - 0.06)
                reach.setdefault((bit, "bottom"), []).append(cx)
            elif way == "top":
                box("Metal4", cx - EXIT / 2, y_of[-1] + w / 2, cx + EXIT / 2, bus_y["top"] + 0.6)
                holes("Via4", cx - EXIT / 2 + 0.06, y_of[-1] + w / 2 + 0.06, cx + EXIT / 2 - 0.06, y_of[-1] + w)
                reach.setdefault((bit, "top"), []).append(cx)
            elif way == "stub":
                # Bit 0 leaves across the outer line of its column, where its pin is. The
                # via sits under the plate's middle: the longer stub brings its load per
                # unit up to that of bits 1 to 3, whose links add 0.2 to 0.4 fF a unit.
                outward = column - 1 if column < SIDE // 2 else column + 1
                cy = y_of[first] + w / 2
                start = x + w / 2
                end = lines[column] - 0.3 if outward < column else lines[column + 1] + SHIELD + 0.3
                box("Metal4", min(start, end) - 0.3, cy - STUB / 2, max(start, end) + 0.3, cy + STUB / 2)
                holes("Via4", start - 0.2, cy - STUB / 2, start + 0.2, cy + STUB / 2)
                label(cell, f"x{side}{bit}", "Metal4", fx(end), cy)

        # Buses, each under its own columns only
        for (bit, where), xs in sorted(reach.items()):
            y = bus_y[where]
            box("Metal4", min(xs) - EXIT / 2, y, max(xs) + EXIT / 2, y + 0.6)
            label(cell, f"x{side}{bit}", "Metal4", fx((min(xs) + max(xs)) / 2), y + 0.3)

        # Inner links, each bit's pin on its first
        gap = (x_of[3] + bottom[2] + x_of[4] + bottom[0]) / 2
        pinned = set()
        for bit, layer, start, end, run in LINKS:
            (row_a, column_a), (row_b, column_b) = sorted((start, end))
            xa, xb = lane(column_a, column_b), lane(column_b, column_a)
            if run is None and row_a != row_b:
                ya = y_of[row_a] + bottom[3] - LANE
                yb = y_of[row_b] + bottom[1] + LANE
                turn = (y_of[row_b - 1] + bottom[3] + y_of[row_b] + bottom[1]) / 2
                points = [(xa, ya), (xa, turn), (xb, turn), (xb, yb)]
                pin = ((xa + xb) / 2, turn)
            elif run is None:
                ya = yb = y_of[row_a] + w / 2
                points = [(xa, ya), (xb, yb)]
                pin = ((xa + xb) / 2, ya)
            else:
                climb = gap + run[0]
                ya, yb = y_of[row_a] + w / 2 + run[1], y_of[row_b] + w / 2 + run[2]
                points = [(xa, ya), (climb, ya), (climb, yb), (xb, yb)]
                pin = (climb, (ya + yb) / 2)
            path(layer, points, LINK)
            for x, y in ((xa, ya), (xb, yb)):
                pile(x - LINK_PAD / 2, y - LINK_PAD / 2, x + LINK_PAD / 2, y + LINK_PAD / 2, layer, "Metal5")
            if bit not in pinned:
                pinned.add(bit)
                label(cell, f"x{side}{bit}", layer, fx(pin[0]), pin[1])

        # vss frame: a line beside every column, closed above and below, out to the ring
        for x in lines:
            box("Metal5", x, low - SHIELD, x + SHIELD, high + SHIELD)
        box("Metal5", lines[0], low - SHIELD, lines[-1] + SHIELD, low)
        box("Metal5", lines[0], high, lines[-1] + SHIELD, high + SHIELD)
        box("Metal5", ring_x0 - 0.6, low - SHIELD, lines[0], low)
        pile(ring_x0 - 0.6, low - SHIELD - 0.2, ring_x0, low + 0.2, "Metal1", "Metal5")

        # Trim pad under the TopMetal2 bus, its bottom plate tied to the ring
        cell.add(gdstk.Reference(trim_cell, (snap(min(fx(0), fx(trim))), snap(trim_y))))
        box("Metal5", ring_x0 - 0.6, trim_y, 0, trim_y + 1.2)
        pile(ring_x0 - 0.6, trim_y, ring_x0, trim_y + 1.2, "Metal1", "Metal5")
        holes("TopVia2", trim_plate[0] + 0.5, trim_y + trim_plate[1] + 0.5, trim_plate[2] - 0.5, trim_y + trim_plate[3] - 0.5)
        strap_y0, strap_y1 = trim_y + trim_plate[1], trim_y + trim_plate[3]
        # The bus starts at the first column's strap when the pad's plate
        # starts inside it, so that the corner leaves no TopMetal2 notch
        box("TopMetal2", min(trim_plate[0], x_of[0] + w / 2 - 1.0), strap_y0, x_of[-1] + w / 2 + 1.0, strap_y1)
        label(cell, "outp" if side == "p" else "outn", "TopMetal2", fx(x_of[SIDE // 2]), (strap_y0 + strap_y1) / 2)

    tie_ring(cell, ring_x0, ring_y0, ring_x1, ring_y1)
    label(cell, "vss", "Metal1", ring_x0 - 0.3, (ring_y0 + ring_y1) / 2)
    return cell


# ------------------------------------------------------------------------------
# varactor: three sections, mirrored about the differential axis
# ------------------------------------------------------------------------------

SECTION_GAP = 1.4   # between the coupling caps' bottom plates


def varactor_plan():
    ports, found = instances("varactor")
    one = {}
    for role, names in (("varicap", ["XV1", "XV2", "XV3"]), ("couple", ["XCP1", "XCN1", "XCP2", "XCN2", "XCP3", "XCN3"]),
                        ("gate", ["XRP1", "XRN1", "XRP2", "XRN2", "XRP3", "XRN3"])):
        sizes = {tuple(sorted(found[name].params.items())) for name in names}
        if len(sizes) != 1:
            raise SystemExit(f"varactor: {', '.join(names)} differ in size")
        one[role] = found[names[0]]
    varicap = one["varicap"]
    requests = [
        {"name": "varactor_varicap", "pcell": "SVaricap",
         "params": {"w": size(varicap.microns("w")), "l": size(varicap.microns("l")), "Nx": int(varicap.params.get("nx", 1))}},
        {"name": "varactor_couple", "pcell": "cmim",
         "params": {"w": size(one["couple"].microns("w")), "l": size(one["couple"].microns("l"))}},
        {"name": "varactor_gate", "pcell": "rhigh",
         "params": {"w": size(one["gate"].microns("w")), "l": size(one["gate"].microns("l")), "b": 0}},
    ]
    for name in ("XRD1", "XRD2", "XRD3"):
        requests.append({"name": f"varactor_{name[1:].lower()}", "pcell": "rhigh",
                         "params": {"w": size(found[name].microns("w")), "l": size(found[name].microns("l")), "b": 0}})
    chain = [found[name].nodes[:2] for name in ("XRD1", "XRD2", "XRD3")]
    if chain != [["vss", "tap2"], ["tap2", "tap3"], ["tap3", "vdd"]]:
        raise SystemExit("varactor: the divider is drawn as the chain vss, tap2, tap3, vdd")
    return {"ports": ports, "requests": requests}


def pin_boxes(cell):
    """Metal1 pin shapes of a device cell."""
    found = (polygon.bounding_box() for polygon in cell.get_polygons(layer=8, datatype=2))
    return [(x0, y0, x1, y1) for (x0, y0), (x1, y1) in found]


def draw_varactor(plan, devices):
    cell = gdstk.Cell("varactor")
    varicap, couple, gate = devices["varactor_varicap"], devices["varactor_couple"], devices["varactor_gate"]
    dividers = [devices[f"varactor_rd{n}"] for n in (1, 2, 3)]

    # Varicap turned a quarter clockwise: G1 faces outp (left), G2 outn (right), the well pin up
    (bx0, by0), (bx1, by1) = varicap.bounding_box()
    pins = sorted(pin_boxes(varicap), key=lambda box: box[1])
    g1, well = pins[0], min(pins, key=lambda box: box[0])
    ox = -(by0 + by1) / 2
    height = bx1 - bx0

    def turned(box, base):
        x0, y0, x1, y1 = box
        top = base + bx1
        return ox + y0, top - x1, ox + y1, top - x0

    # Gate resistor and coupling cap sizes
    mim = extent(couple, "MIM")
    cap_w = mim[2] - mim[0]
    pads = sorted(boxes(gate, "Metal1"), key=lambda box: box[1])
    pitch = cap_w + 1.2 + SECTION_GAP

    # Columns from the axis outwards (outp side; outn is the mirror image): gate
    # resistor, the gate's stack up to TopMetal1, then the coupling cap
    resistor_x = -7.3
    riser = (resistor_x - 2.1, resistor_x - 0.4)
    cap_right = riser[0] - 1.0
    tap_x = {2: cap_right - 2.15, 3: cap_right - 2.75}
    ring_x = -(cap_w - cap_right + 0.6 + 1.3)

    sections = [n * pitch for n in range(3)]
    links = {}
    for k, base in enumerate(sections, start=1):
        cell.add(gdstk.Reference(varicap, (snap(ox), snap(base + bx1)), rotation=-math.pi / 2))
        gate_edge = turned(g1, base)[2]
        wx0, wy0, wx1, _ = turned(well, base)

        # Well pin up to the vt line
        rect(cell, "Metal1", wx0, wy0, wx1, base + height + 0.7)
        stack(cell, -0.4, base + height + 0.1, 0.4, base + height + 0.7, "Metal1", "Metal3")

        bar = (base + 2.4, base + 2.9)
        ry = bar[0] + 0.05 - pads[-1][1]
        bottom = (ry + pads[0][1], ry + pads[0][3])
        links[k] = (bottom[0] - 0.07, bottom[1] + 0.07)
        for side in ("p", "n"):
            def fx(x, side=side):
                return x if side == "p" else -x

            def box(layer, x0, y0, x1, y1):
                rect(cell, layer, fx(x0), y0, fx(x1), y1)

            def pile(x0, y0, x1, y1, low, high):
                left, right = sorted((fx(x0), fx(x1)))
                stack(cell, left, y0, right, y1, low, high)

            # Gate resistor, its top end on the gate bar
            cell.add(gdstk.Reference(gate, (snap(min(fx(resistor_x), fx(resistor_x + 0.5))), snap(ry))))
            px0, px1 = resistor_x + pads[0][0], resistor_x + pads[0][2]

            # Coupling cap outside it, top plate on the gate bar through the riser
            cell.add(gdstk.Reference(couple, (snap(min(fx(cap_right - cap_w), fx(cap_right))),
                                              snap(base + height / 2 - cap_w / 2))))
            middle = (bar[0] + bar[1]) / 2
            box("Metal1", riser[0], bar[0], gate_edge, bar[1])
            label(cell, f"g{side}{k}", "Metal1", fx((riser[1] + gate_edge) / 2), middle)
            # A small stack up to Metal5 keeps the gate's load to the substrate low
            pile(riser[1] - 0.7, middle - 0.35, riser[1], middle + 0.35, "Metal1", "Metal5")
            box("TopVia1", riser[1] - 0.56, middle - 0.21, riser[1] - 0.14, middle + 0.21)
            box("TopMetal1", cap_right - 1.0, middle - 0.85, riser[1] + 0.3, middle + 0.85)

            # Bias end: vss at the ring for the first section, else its tap line
            if k == 1:
                box("Metal1", ring_x, bottom[0], px1, bottom[1])
            else:
                pile(px0, links[k][0], px1, links[k][1], "Metal1", "Metal2")
                box("Metal2", tap_x[k] - 0.16, links[k][0], px1, links[k][1])
                pile(tap_x[k] - 0.16, links[k][0], tap_x[k] + 0.16, links[k][1], "Metal2", "Metal3")

    # vt line on the axis
    top_vt = sections[-1] + height + 0.7
    rect(cell, "Metal3", -0.4, sections[0] + height + 0.1, 0.4, top_vt)
    label(cell, "vt", "Metal3", 0, top_vt - 0.3)

    # Divider below the first section: vss, RD1, tap2, RD2, tap3, RD3, vdd
    divider_y = -8.8
    spots = [-7.0, -2.0, 3.0]
    ends = []
    for resistor, x in zip(dividers, spots):
        cell.add(gdstk.Reference(resistor, (snap(x), snap(divider_y))))
        found = sorted(boxes(resistor, "Metal1"), key=lambda box: box[1])
        ends.append([(x + b[0], divider_y + b[1], x + b[2], divider_y + b[3]) for b in found])
    (rd1_low, rd1_high), (rd2_low, rd2_high), (rd3_low, rd3_high) = ends
    ring_y0 = rd1_low[1] - 2.0
    rect(cell, "Metal1", rd1_low[0], ring_y0, rd1_low[2], rd1_low[3])
    rect(cell, "Metal1", rd1_high[0], rd1_high[1], rd2_high[2], rd1_high[3])
    rect(cell, "Metal1", rd2_low[0], rd2_low[1], rd3_low[2], rd2_low[3])
    label(cell, "vdd", "Metal1", (rd3_high[0] + rd3_high[2]) / 2, (rd3_high[1] + rd3_high[3]) / 2)

    # Taps out to both sides on Metal2, then up on Metal3
    for k, pad, x in ((2, rd1_high, -0.5), (3, rd2_low, 0.5)):
        y0, y1 = pad[1] - 0.07, pad[3] + 0.07
        stack(cell, x - 0.25, y0, x + 0.25, y1, "Metal1", "Metal2")
        rect(cell, "Metal2", tap_x[k] - 0.16, y0, -tap_x[k] + 0.16, y1)
        label(cell, f"tap{k}", "Metal2", tap_x[k] + 1.0, (y0 + y1) / 2)
        for x in (tap_x[k], -tap_x[k]):
            stack(cell, x - 0.16, y0, x + 0.16, y1, "Metal2", "Metal3")
            rect(cell, "Metal3", x - 0.16, y0, x + 0.16, links[k][1])

    # outp and outn: the coupling caps' bottom plates joined across the section gaps
    cap_mid = cap_right - cap_w / 2
    bottom_plate = extent(couple, "Metal5")
    for x, net in ((cap_mid, "outp"), (-cap_mid, "outn")):
        for base, above in zip(sections, sections[1:]):
            y0 = base + height / 2 - cap_w / 2 + bottom_plate[3]
            y1 = above + height / 2 - cap_w / 2 + bottom_plate[1]
            rect(cell, "Metal5", x - 1.0, y0, x + 1.0, y1)
        label(cell, net, "Metal5", x, sections[1] + height / 2)

    ring_y1 = sections[-1] + height / 2 + cap_w / 2 + 0.6 + 1.3
    tie_ring(cell, ring_x, ring_y0, -ring_x, ring_y1)
    label(cell, "vss", "Metal1", ring_x - 0.3, (ring_y0 + ring_y1) / 2)
    return cell


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    # A fixed stamp keeps the file the same from run to run
    library.write_gds(str(path), timestamp=datetime.datetime(2000, 1, 1))


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    core, bank, tune = pair_plan(), bank_plan(), varactor_plan()
    devices = make_devices(core["requests"] + bank["requests"] + tune["requests"], out / "pcells")
    for name, cell in (("vco_core", draw_vco_core(core, devices)), ("cap_array", draw_cap_array(bank, devices)),
                       ("varactor", draw_varactor(tune, devices))):
        write(cell, out / f"{name}.gds")
        print(f"wrote {out}/{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
