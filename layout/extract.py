#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# extract.py    Drawn cell's netlist, with wiring capacitance
# ------------------------------------------------------------------------------
"""Devices come from the kit's KLayout LVS deck, which knows sg13_hv_svaricap.
Wiring capacitance comes from Magic's extraction of the same flattened GDS,
which finds the wires but takes the varicaps for something else, so its
devices are ignored. Every net carries a label in the layout, which names it
alike in both extractions. Each device keeps the name of the schematic
instance on the same nets, so that benches can still reach it by name, and
transistor fingers are joined into one device with ng set.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech"
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o {out}
puts "SCRIPT FINISHED"
quit -noprompt
"""


def farads(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([afpnum]?)", text.lower())
    if not match:
        raise ValueError(f"cannot read the capacitance {text}")
    return float(match[1]) * SCALE.get(match[2], 1)


def joined_lines(path):
    return re.sub(r"\n\+", " ", path.read_text()).splitlines()


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def flatten(gds, cell, folder):
    """One flat cell, and the net labels of the top cell.

    The device cells' own texts stay, because the deck finds a varicap by its text.
    """
    library = gdstk.read_gds(str(gds))
    tops = {top.name: top for top in library.top_level()}
    if cell not in tops:
        raise SystemExit(f"{gds}: no top cell {cell}")
    labels = [label for label in tops[cell].labels if label.texttype == 25]
    flat = tops[cell].copy(cell)
    flat.flatten()
    out = gdstk.Library()
    out.add(flat)
    path = folder / "flat.gds"
    out.write_gds(str(path))
    return path, {label.text for label in labels}


def schematic(cell):
    """Ports and instances (name, nodes, model) of spice/CELL.spice."""
    ports, found, inside = None, [], False
    for line in joined_lines(ROOT / "spice" / f"{cell}.spice"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            ports = words[2:] if inside else ports
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            plain = [word for word in words[1:] if "=" not in word]
            found.append((words[0], [node.lower() for node in plain[:-1]], plain[-1].lower()))
    if not ports or not found:
        raise SystemExit(f"spice/{cell}.spice has no .subckt {cell} with instances")
    return ports, found


# ------------------------------------------------------------------------------
# Devices from the kit's deck
# ------------------------------------------------------------------------------

def deck_devices(gds, cell, folder):
    netlist = folder / "deck.cir"
    netlist.unlink(missing_ok=True)
    switches = {"input": gds, "topcell": cell, "target_netlist": netlist, "report": folder / "deck.lvsdb",
                "log": folder / "deck.log", "run_mode": "flat", "thr": 1, "net_only": "true",
                "no_simplify": "true", "top_lvl_pins": "true"}
    argv = ["klayout", "-b", "-r", str(TECH / "klayout" / "tech" / "lvs" / "sg13g2.lvs")]
    for key, value in switches.items():
        argv += ["-rd", f"{key}={value}"]
    result = subprocess.run(argv, capture_output=True, text=True)
    if result.returncode != 0 or not netlist.exists():
        raise SystemExit(f"the kit's LVS deck failed on {gds}; see {folder}/deck.log")
    devices = []
    for line in joined_lines(netlist):
        words = line.split()
        if not words or words[0][0] not in "RCMDQXrcmdqx" or words[0].startswith("*"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        devices.append(([node.lower() for node in plain[:-1]], plain[-1].lower(), params))
    return devices


KEPT = {"rhigh": ("w", "l", "b"), "cap_cmim": ("w", "l"), "sg13_hv_svaricap": ("w", "l", "Nx"),
        "mos": ("w", "l", "ng", "ad", "as", "pd", "ps")}
MOS = re.compile(r"sg13_[lh]v_[np]mos")


def key(model, nodes):
    """Nodes as compared: a resistor's ends, a transistor's source and drain and a
    varicap's gates may swap."""
    if model in ("rhigh", "rppd", "rsil"):
        return model, tuple(sorted(nodes[:2])), tuple(nodes[2:])
    if model == "sg13_hv_svaricap":
        return model, tuple(sorted((nodes[0], nodes[2]))), nodes[1], tuple(nodes[3:])
    if MOS.fullmatch(model):
        return model, tuple(sorted((nodes[0], nodes[2]))), nodes[1], nodes[3]
    return model, tuple(nodes)


def merged_fingers(devices):
    """Transistor fingers on the same nets and of one length as one device with ng fingers.

    The deck gives each finger as a device of its own, and a hundred fingers cost a
    transient far more than the same device with ng set. Areas and perimeters are
    added on the side of each net. The model keeps its own estimate of the gate's
    fringe and overlap (pre_layout left at 1), which Magic's wiring does not hold:
    so written, the core carries within 5 % of the capacitance that signoff's
    finger-by-finger extraction gives it.
    """
    groups, others = {}, []
    for nodes, model, params in devices:
        if not MOS.fullmatch(model):
            others.append((nodes, model, params))
            continue
        values = {word.lower(): farads(value) for word, value in params.items() if word.lower() in ("w", "l", "ad", "as", "pd", "ps")}
        drain, gate, source, body = nodes
        group = groups.setdefault((model, tuple(sorted((drain, source))), gate, body, round(values["l"] * 1e9)),
                                  {"w": 0.0, "ng": 0, "area": {}, "perimeter": {}})
        group["w"] += values["w"]
        group["ng"] += 1
        group["l"] = values["l"]
        for net, area, perimeter in ((drain, values["ad"], values["pd"]), (source, values["as"], values["ps"])):
            group["area"][net] = group["area"].get(net, 0.0) + area
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + perimeter
    for (model, (drain, source), gate, body, _), group in groups.items():
        params = {"w": f"{group['w'] * 1e6:.6g}u", "l": f"{group['l'] * 1e6:.6g}u", "ng": str(group["ng"]),
                  "ad": f"{group['area'][drain] * 1e12:.6g}p", "as": f"{group['area'].get(source, 0.0) * 1e12:.6g}p",
                  "pd": f"{group['perimeter'][drain] * 1e6:.6g}u", "ps": f"{group['perimeter'].get(source, 0.0) * 1e6:.6g}u"}
        others.append(([drain, gate, source, body], model, params))
    return others


def named_devices(devices, instances, labels):
    wanted, order = {}, {}
    for name, nodes, model in instances:
        wanted.setdefault(key(model, nodes), []).append(name)
        order[name] = nodes
    lines, spare = [], 0
    for nodes, model, params in devices:
        unnamed = [node for node in nodes if node not in labels]
        if unnamed:
            raise SystemExit(f"a {model} sits on an unlabelled net ({', '.join(unnamed)}): label every net")
        names = wanted.get(key(model, nodes))
        if names:
            name = names.pop(0)
            if MOS.fullmatch(model) and order[name][0] != nodes[0]:
                params = params | {"ad": params["as"], "as": params["ad"], "pd": params["ps"], "ps": params["pd"]}
            nodes = order[name]  # the same nets, in the schematic's order
        else:
            spare += 1
            name = f"Xdrawn{spare}"
        kept = KEPT["mos"] if MOS.fullmatch(model) else KEPT.get(model, params)
        sizes = " ".join(f"{word}={params[word]}" for word in kept if word in params)
        lines.append(f"{name} {' '.join(nodes)} {model} {sizes}")
    return lines


# ------------------------------------------------------------------------------
# Wiring capacitance from Magic
# ------------------------------------------------------------------------------

def magic_capacitors(gds, cell, folder, labels):
    out = folder / "magic.spice"
    out.unlink(missing_ok=True)
    script = folder / "magic.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds, cell=cell, out=out.name))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(TECH / "magic" / "ihp-sg13g2.magicrc"),
                             script.name], cwd=folder, capture_output=True, text=True)
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    if "SCRIPT FINISHED" not in result.stdout or not out.exists():
        raise SystemExit(f"Magic did not extract {gds}; see {folder}/magic.log")
    kept, dropped = {}, 0.0
    for line in joined_lines(out):
        words = line.split("$")[0].split()
        if len(words) != 4 or not re.fullmatch(r"C\d+", words[0]):
            continue
        a, b, value = words[1].lower(), words[2].lower(), farads(words[3])
        if a == b or value <= 0:
            continue
        # Pieces with no label are resistor bodies and the varicaps' floating
        # implant pads; they stand alone, so their share is left out.
        if a not in labels or b not in labels:
            dropped += value
            continue
        pair = tuple(sorted((a, b)))
        kept[pair] = kept.get(pair, 0.0) + value
    return kept, dropped


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("out")
    parser.add_argument("--cell", default="varactor")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    folder = out.parent / f"{args.cell}_extraction"
    folder.mkdir(parents=True, exist_ok=True)

    flat, labels = flatten(Path(args.gds).resolve(), args.cell, folder)
    labels = {text.lower() for text in labels}
    ports, instances = schematic(args.cell)
    devices = named_devices(merged_fingers(deck_devices(flat, args.cell, folder)), instances, labels)
    capacitors, dropped = magic_capacitors(flat, args.cell, folder, labels)

    lines = [f"* {args.cell}, devices by the kit's LVS deck, wiring capacitance by Magic",
             f"* {sum(capacitors.values()) * 1e15:.2f} fF of wiring kept, {dropped * 1e15:.2f} fF on unlabelled pieces left out",
             f".subckt {args.cell} {' '.join(ports)}", *devices]
    lines += [f"Cw{n} {a} {b} {value:.6g}" for n, ((a, b), value) in enumerate(sorted(capacitors.items()))]
    lines += [f".ends {args.cell}", ""]
    out.write_text("\n".join(lines))
    print(f"wrote {out}: {len(devices)} devices, {sum(capacitors.values()) * 1e15:.2f} fF of wiring")


if __name__ == "__main__":
    main(sys.argv[1:])
