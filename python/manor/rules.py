# ------------------------------------------------------------------------------
# rules.py    Latch-up and wide-metal spacing on drawn cells
# ------------------------------------------------------------------------------
"""Two SG13G2 layout rules measured on GDS cells.

LU.b: every part of an N+ active area outside an NWell lies within 20 um of
a substrate tie (P+ active outside an NWell). Every point counts, so a long
N+ strip whose far end is out of reach fails even when it touches the reach
of a tie.

Wide-metal spacing: a metal line wider than the rule's width keeps the
rule's space to any other metal over a parallel run longer than the rule's
run. The run is read from the bounding box of each gap that faces a wide
part, which can only overstate it, so an L-shaped gap may fail where the
kit's deck passes it.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

# layer, datatype
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_REACH = 20.0
GRID = 0.005
EPSILON = 0.0005
PRECISION = 1e-4


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    space: float
    width: float
    run: float


SPACING_RULES = (
    SpacingRule("M1.e", "Metal1", 0.22, 0.3, 1.0),
    SpacingRule("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *(SpacingRule(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)),
    *(SpacingRule(f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(2, 6)),
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
)


@dataclass(frozen=True)
class Violation:
    rule: str
    box: tuple

    def __str__(self):
        (x0, y0), (x1, y1) = self.box
        return f"{self.rule} at ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um"


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def shapes(cell, layer):
    """Merged polygons of one layer, flattened through the hierarchy."""
    found = cell.get_polygons(layer=layer[0], datatype=layer[1])
    return gdstk.boolean(found, [], "or", precision=PRECISION) if found else []


def grow(polygons, distance, join="miter"):
    if not polygons:
        return []
    return gdstk.offset(polygons, distance, join=join, use_union=True, precision=PRECISION,
                        tolerance=PRECISION)


def combine(first, second, operation):
    if not first and not second:
        return []
    return gdstk.boolean(first, second, operation, precision=PRECISION)


def box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (round(x0, 4), round(y0, 4)), (round(x1, 4), round(y1, 4))


# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

def latchup(cell, reach=LATCHUP_REACH):
    """LU.b: the parts of N+ active outside an NWell beyond reach of every substrate tie."""
    activ = shapes(cell, ACTIV)
    outside_well = combine(shapes(cell, NWELL), shapes(cell, PWELL_BLOCK), "or")
    p_plus = shapes(cell, PSD)
    n_active = combine(combine(activ, combine(p_plus, shapes(cell, NSD_BLOCK), "or"), "not"),
                       outside_well, "not")
    ties = combine(combine(activ, p_plus, "and"), outside_well, "not")
    far = combine(n_active, grow(ties, reach, join="round"), "not")
    return [Violation("LU.b", box(polygon)) for polygon in far if polygon.area() > GRID * GRID]


def wide_spacing(cell, rule):
    """Gaps narrower than the rule's space beside a wide part, over a run longer than its run."""
    metal = shapes(cell, METALS[rule.layer])
    half_width = rule.width / 2 + EPSILON
    wide = grow(grow(metal, -half_width), half_width)
    if not wide:
        return []
    half_space = rule.space / 2 - EPSILON
    gaps = combine(grow(grow(metal, half_space), -half_space), metal, "not")
    reach = grow(wide, rule.space)
    touching = grow(wide, 2 * EPSILON)
    found = []
    for gap in gaps:
        if not combine([gap], touching, "and"):
            continue
        for part in combine([gap], reach, "and"):
            (x0, y0), (x1, y1) = part.bounding_box()
            if max(x1 - x0, y1 - y0) > rule.run + EPSILON:
                found.append(Violation(rule.name, box(part)))
    return found


def check_cell(cell):
    """Every violation of LU.b and the wide-metal spacing rules in one cell."""
    found = latchup(cell)
    for rule in SPACING_RULES:
        found += wide_spacing(cell, rule)
    return found


def top_cells(path):
    """The top cells of a GDS file; a file without one fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise ValueError(f"{path}: not a readable GDS ({error})") from error
    tops = library.top_level()
    if not tops:
        raise ValueError(f"{path}: no top cell")
    return tops


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(paths):
    if not paths:
        print("usage: python -m manor.rules CELL.gds [CELL.gds ...]", file=sys.stderr)
        return 2
    total = 0
    for path in paths:
        try:
            cells = top_cells(path)
        except ValueError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        for cell in cells:
            found = check_cell(cell)
            total += len(found)
            print(f"{cell.name}_rule_violations = {len(found)}")
            for violation in found:
                print(f"# {cell.name}: {violation}")
    print(f"rule_violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
