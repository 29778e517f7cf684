import argparse
import math
import sys

import klayout.db as db

# SG13G2 layers (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Latch-up, LU.b
TIE_DISTANCE = 20.0
CIRCLE_POINTS = 128

# Wide-line spacing: rule, layer, space, wider than, run above (um)
SPACING_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *[(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

METALS = sorted({layer for _, layer, *_ in SPACING_RULES}, key=list(LAYERS).index)


class RulesError(Exception):
    pass


def read_layers(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RulesError(f"cannot read {path}: {error}") from None
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RulesError(f"{path} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RulesError(f"{path} has no cell {cell_name}")
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    if regions["Activ"].is_empty():
        raise RulesError(f"cell {cell.name} has no Activ, so LU.b cannot be judged")
    if all(regions[metal].is_empty() for metal in METALS):
        raise RulesError(f"cell {cell.name} has no shapes on {', '.join(METALS)}")
    return regions, layout.dbu


def to_dbu(value, dbu):
    count = value / dbu
    if abs(count - round(count)) > 1e-6:
        raise RulesError(f"{value} um is not on the grid of {dbu} um")
    return round(count)


def circle(radius):
    # Vertices rounded towards the centre keep the polygon inside the circle.
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup(regions, dbu):
    # P-well as the kit derives it: outside NWell and PWell block.
    # The kit does not set isolated p-wells over nBuLay apart, nor do we.
    # Its p-well also leaves out a 1 nm ring along the DigiSub outline, which we keep in.
    outside_wells = regions["Activ"] - regions["NWell"] - regions["PWell block"]
    # The kit takes Activ under nSD block out of N+ too.
    n_active = outside_wells - regions["pSD"] - regions["nSD block"]
    # A tie needs a contact here, which the kit's LU.b does not ask.
    ties = (outside_wells & regions["pSD"]).overlapping(regions["Cont"])
    reach = ties.minkowski_sum(circle(to_dbu(TIE_DISTANCE, dbu))).merged()
    return [("LU.b", "Activ", None, polygon.bbox()) for polygon in (n_active - reach).each()]


def wide_spacing(regions, dbu):
    violations = []
    for rule, layer, space, width, run in SPACING_RULES:
        metal = regions[layer]
        half = to_dbu(width / 2, dbu)
        wide = metal.sized(-half).sized(half)
        # Shielding drops the pair when both lines are wide, so we measure without it.
        # Two wide lines then give the pair twice, once from each side.
        pairs = metal.separation_check(wide, to_dbu(space, dbu), False, db.Region.Euclidian, None,
                                       to_dbu(run, dbu) + 1, None, False)
        seen = set()
        for pair in pairs.each():
            edges = frozenset(tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))
                              for edge in (pair.first, pair.second))
            if edges in seen:
                continue
            seen.add(edges)
            violations.append((rule, layer, pair.distance() * dbu, pair.bbox()))
    return violations


CHECKS = {"latchup_violations": latchup, "wide_spacing_violations": wide_spacing}


def describe(violation, dbu):
    rule, layer, space, box = violation
    corners = f"{box.left * dbu:.3f},{box.bottom * dbu:.3f} {box.right * dbu:.3f},{box.top * dbu:.3f}"
    measured = "" if space is None else f" space {space:.3f}"
    return f"{rule} {layer}{measured} at {corners}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rules.py")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)
    try:
        regions, dbu = read_layers(arguments.gds, arguments.cell)
        found = {figure: check(regions, dbu) for figure, check in CHECKS.items()}
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"rules: stopped on {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    for figure, violations in found.items():
        print(f"{figure} = {len(violations)}")
    for violations in found.values():
        for violation in violations:
            print(describe(violation, dbu))
    return 1 if any(found.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
