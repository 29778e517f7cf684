import contextlib
import io
import json
import os
import random
import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
sys.path.insert(0, str(SCRIPT.parent))

from rules import LAYERS, SPACING_RULES, TIE_DISTANCE, main  # noqa: E402

KIT_DRC = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"

# Far from every test shape, so that each layout has Activ and metal.
BASE = {
    "Activ": [(-200, -200, -199, -199)],
    "pSD": [(-200, -200, -199, -199)],
    "Cont": [(-199.58, -199.58, -199.42, -199.42)],
    "Metal1": [(-300, -300, -299.5, -299.5)],
}


def draw(path, shapes, cell="ota_trim", base=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for source in (BASE, shapes) if base else (shapes,):
        for name, boxes in source.items():
            for box in boxes:
                top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *options):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


def figures(stdout):
    return {name: int(value) for name, value in re.findall(r"^(\w+_violations) = (\d+)$", stdout, re.M)}


def violations(stdout):
    found = []
    pattern = r"^(\S+) (\w+)(?: space ([\d.]+))? at ([-\d.]+),([-\d.]+) ([-\d.]+),([-\d.]+)$"
    for rule, layer, space, *corners in re.findall(pattern, stdout, re.M):
        found.append((rule, layer, float(space) if space else None, tuple(map(float, corners))))
    return found


def check(tmp_path, shapes):
    # In this process, which is faster than a run of the script.
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        code = main([str(draw(tmp_path / "case.gds", shapes))])
    stdout = printed.getvalue()
    assert code in (0, 1)
    counts = figures(stdout)
    listed = violations(stdout)
    assert set(counts) == {"latchup_violations", "wide_spacing_violations"}
    assert sum(counts.values()) == len(listed) == len(stdout.splitlines()) - 2
    assert code == (1 if listed else 0)
    return counts, listed


# Latch-up

def tie(x1, y1, x2, y2, contact=True):
    shapes = {"Activ": [(x1, y1, x2, y2)], "pSD": [(x1, y1, x2, y2)]}
    if contact:
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        shapes["Cont"] = [(x - 0.08, y - 0.08, x + 0.08, y + 0.08)]
    return shapes


def joined(*parts):
    shapes = {}
    for part in parts:
        for name, boxes in part.items():
            shapes.setdefault(name, []).extend(boxes)
    return shapes


def latchup_pieces(tmp_path, shapes):
    counts, listed = check(tmp_path, shapes)
    assert counts["wide_spacing_violations"] == 0
    assert all(rule == "LU.b" and layer == "Activ" for rule, layer, _, _ in listed)
    return [corners for _, _, _, corners in listed]


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("reach, pieces", [(19.9, 0), (20.1, 1)])
def test_farthest_part_of_n_active_from_a_tie(tmp_path, side, reach, pieces):
    # Tie from x 0 to 1, N+ ends at the reach beyond its near edge.
    near, far = (1 + 4, 1 + reach) if side > 0 else (-4, -reach)
    found = latchup_pieces(tmp_path, joined(tie(0, 0, 1, 1), {"Activ": [(min(near, far), 0, max(near, far), 1)]}))
    assert len(found) == pieces
    if pieces:
        left, _, right, _ = found[0]
        edge = 1 + TIE_DISTANCE if side > 0 else -TIE_DISTANCE
        assert (left, right) == ((edge, 21.1) if side > 0 else (-20.1, edge))


@pytest.mark.parametrize("side", [1, -1])
def test_near_and_far_n_active_on_either_side(tmp_path, side):
    near = (-19.9, 0, -4, 1) if side > 0 else (5, 0, 20.9, 1)
    far = (5, 0, 21.1, 1) if side > 0 else (-20.1, 0, -4, 1)
    found = latchup_pieces(tmp_path, joined(tie(0, 0, 1, 1), {"Activ": [near, far]}))
    assert len(found) == 1
    assert (found[0][0] > 20) if side > 0 else (found[0][2] < -19)


def test_long_strip_with_a_tie_at_one_end(tmp_path):
    # The kit's LU.b passes this strip: part of it lies near the tie.
    found = latchup_pieces(tmp_path, joined(tie(0, 0, 1, 1), {"Activ": [(2, 0, 60, 1)]}))
    assert found == [(21.0, 0.0, 60.0, 1.0)]


@pytest.mark.parametrize("offset, pieces", [(14.0, 0), (14.2, 1)])
def test_distance_across_a_corner_is_euclidean(tmp_path, offset, pieces):
    # 14.0 um each way is 19.80 um away and 14.2 um is 20.08 um.
    corner = 1 + offset
    shapes = joined(tie(0, 0, 1, 1), {"Activ": [(corner - 0.5, corner - 0.5, corner, corner)]})
    assert len(latchup_pieces(tmp_path, shapes)) == pieces


def test_tie_without_contact_is_no_tie(tmp_path):
    shapes = joined(tie(0, 0, 1, 1, contact=False), {"Activ": [(5, 0, 15, 1)]})
    assert len(latchup_pieces(tmp_path, shapes)) == 1


def test_p_active_in_nwell_is_no_tie(tmp_path):
    shapes = joined(tie(0, 0, 1, 1), {"Activ": [(5, 0, 15, 1)], "NWell": [(-1, -1, 2, 2)]})
    assert len(latchup_pieces(tmp_path, shapes)) == 1


@pytest.mark.parametrize("cover", ["NWell", "PWell block", "nSD block", "pSD"])
def test_active_that_is_not_n_active_in_the_p_well(tmp_path, cover):
    shapes = {"Activ": [(50, 0, 60, 1)], cover: [(49, -1, 61, 2)]}
    assert latchup_pieces(tmp_path, shapes) == []


def ring(inner):
    return [(0, 0, inner + 2, 1), (0, inner + 1, inner + 2, inner + 2), (0, 1, 1, inner + 1),
            (inner + 1, 1, inner + 2, inner + 1)]


@pytest.mark.parametrize("inner, pieces", [(38, 0), (44, 1)])
def test_n_active_inside_a_tie_ring(tmp_path, inner, pieces):
    # The middle of the hole lies inner / 2 from the ring.
    shapes = {"Activ": ring(inner) + [(2, 2, inner, inner)], "pSD": ring(inner), "Cont": [(0.42, 0.42, 0.58, 0.58)]}
    found = latchup_pieces(tmp_path, shapes)
    assert len(found) == pieces
    if pieces:
        left, bottom, right, top = found[0]
        middle = 1 + inner / 2
        assert left < middle < right and bottom < middle < top and right - left < 2 * (inner / 2 - TIE_DISTANCE) + 0.1


def test_shapes_of_placed_cells_are_read_flat(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ota_trim")
    device = layout.create_cell("device")
    for name, boxes in BASE.items():
        for box in boxes:
            top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    device.shapes(layout.layer(*LAYERS["Activ"])).insert(db.DBox(0, 0, 2, 1))
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(100, 50))))
    layout.write(str(tmp_path / "case.gds"))
    code, stdout, _ = run(tmp_path / "case.gds")
    assert code == 1
    assert [corners for *_, corners in violations(stdout)] == [(100.0, 50.0, 102.0, 51.0)]


# Wide-line spacing: rule, layer, space, wider than, run above, narrow space (um)
SPACING_CASES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0, 0.18),
    ("M2.e", "Metal2", 0.24, 0.39, 1.0, 0.21),
    ("M5.e", "Metal5", 0.24, 0.39, 1.0, 0.21),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0, 0.22),
    ("M3.f", "Metal3", 0.6, 10.0, 10.0, 0.24),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, 2.0),
]
IDS = [case[0] for case in SPACING_CASES]


def lines(layer, width, space, run, side, neighbour_width):
    # Wide line from x 0, neighbour beside it on the given side.
    wide = (0, 0, width, run + 20)
    if side > 0:
        neighbour = (width + space, 10, width + space + neighbour_width, 10 + run)
    else:
        neighbour = (-space - neighbour_width, 10, -space, 10 + run)
    return {layer: [wide, neighbour]}


def spacing_found(tmp_path, shapes):
    counts, listed = check(tmp_path, shapes)
    assert counts["latchup_violations"] == 0
    return listed


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("rule, layer, space, width, run, narrow", SPACING_CASES, ids=IDS)
def test_neighbour_closer_than_the_limit(tmp_path, rule, layer, space, width, run, narrow, side):
    found = spacing_found(tmp_path, lines(layer, width + 0.01, space - 0.01, run + 0.01, side, width))
    assert [(found_rule, found_layer) for found_rule, found_layer, *_ in found] == [(rule, layer)]
    assert found[0][2] == pytest.approx(space - 0.01, abs=1e-6)


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("rule, layer, space, width, run, narrow", SPACING_CASES, ids=IDS)
def test_neighbour_beyond_the_limit(tmp_path, rule, layer, space, width, run, narrow, side):
    assert spacing_found(tmp_path, lines(layer, width + 0.01, space + 0.01, run + 0.01, side, width)) == []


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("rule, layer, space, width, run, narrow", SPACING_CASES, ids=IDS)
def test_line_at_the_width_limit_is_not_wide(tmp_path, rule, layer, space, width, run, narrow, side):
    assert spacing_found(tmp_path, lines(layer, width, narrow, run + 10, side, width)) == []


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("rule, layer, space, width, run, narrow", SPACING_CASES, ids=IDS)
def test_run_at_the_limit_is_not_above_it(tmp_path, rule, layer, space, width, run, narrow, side):
    assert spacing_found(tmp_path, lines(layer, width + 0.01, space - 0.01, run, side, width)) == []


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("rule, layer, space, width, run, narrow", SPACING_CASES, ids=IDS)
def test_two_wide_lines_are_one_violation(tmp_path, rule, layer, space, width, run, narrow, side):
    found = spacing_found(tmp_path, lines(layer, width + 0.01, space - 0.01, run + 0.01, side, width + 0.01))
    assert [(found_rule, found_layer) for found_rule, found_layer, *_ in found] == [(rule, layer)]


# Layers and limits against the kit

KIT_NAMES = {
    "Activ": "activ_drw", "Cont": "cont_drw", "nSD block": "nsd_block", "pSD": "psd_drw", "NWell": "nwell_drw",
    "PWell block": "pwell_block", "Metal1": "metal1_drw", "Metal2": "metal2_drw", "Metal3": "metal3_drw",
    "Metal4": "metal4_drw", "Metal5": "metal5_drw", "TopMetal2": "topmetal2_drw",
}


def test_layers_match_the_kit():
    text = (KIT_DRC / "rule_decks" / "layers_def.drc").read_text()
    kit = {name: (int(layer), int(datatype))
           for name, layer, datatype in re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.M)}
    assert {name: kit[KIT_NAMES[name]] for name in LAYERS} == LAYERS


def test_limits_match_the_kit_and_the_cases():
    kit = json.loads((KIT_DRC / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert TIE_DISTANCE == kit["LU_b"]
    for rule, layer, space, width, run in SPACING_RULES:
        key = {"TM2.bR": "TM2_bR"}.get(rule, ("M1_" if layer == "Metal1" else "Mn_") + rule[-1])
        assert (space, width, run) == (kit[key], kit[key + "_w"], kit[key + "_cr"]), rule
    table = {rule: (layer, space, width, run) for rule, layer, space, width, run in SPACING_RULES}
    for rule, layer, space, width, run, _ in SPACING_CASES:
        assert table[rule] == (layer, space, width, run)
    assert sorted(table) == sorted([f"M{n}.{letter}" for n in range(1, 6) for letter in "ef"] + ["TM2.bR"])


# Inputs that cannot be judged

def test_missing_gds(tmp_path):
    code, stdout, stderr = run(tmp_path / "absent.gds")
    assert code == 2 and stdout == "" and "absent.gds" in stderr


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    code, stdout, stderr = run(path)
    assert code == 2 and stdout == "" and stderr


def test_cell_not_in_the_gds(tmp_path):
    code, stdout, stderr = run(draw(tmp_path / "case.gds", {}), "--cell", "nocell")
    assert code == 2 and stdout == "" and "nocell" in stderr


def test_chosen_cell_is_the_one_judged(tmp_path):
    layout = db.Layout()
    layout.read(str(draw(tmp_path / "clean.gds", {})))
    dirty = db.Layout()
    dirty.read(str(draw(tmp_path / "dirty.gds", {"Activ": [(50, 0, 60, 1)]}, cell="other")))
    layout.create_cell("other").copy_tree(dirty.cell("other"))
    layout.write(str(tmp_path / "both.gds"))
    code, _, stderr = run(tmp_path / "both.gds")
    assert code == 2 and "top cells" in stderr
    assert run(tmp_path / "both.gds", "--cell", "ota_trim")[0] == 0
    assert run(tmp_path / "both.gds", "--cell", "other")[0] == 1


@pytest.mark.parametrize("left_out", [["Activ", "pSD", "Cont"], ["Metal1"]])
def test_layout_without_the_layers_a_rule_reads(tmp_path, left_out):
    shapes = {name: boxes for name, boxes in BASE.items() if name not in left_out}
    code, stdout, stderr = run(draw(tmp_path / "case.gds", shapes, base=False))
    assert code == 2 and stdout == "" and stderr


# Block size

def test_block_of_two_thousand_devices_within_a_minute(tmp_path):
    # 45 x 45 devices on a 7 um pitch cover 0.1 mm2, each N+ area 1 um from its tie.
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ota_trim")
    device = layout.create_cell("device")
    shapes = {
        "Activ": [(0, 0, 3, 1), (0, 2, 3, 2.5)],
        "pSD": [(-0.2, 1.8, 3.2, 2.7)],
        "Cont": [(0.3, 0.4, 0.46, 0.56), (2.3, 0.4, 2.46, 0.56), (1, 2.1, 1.16, 2.26)],
        "Metal1": [(0.2, 0, 0.56, 3), (2.2, 0, 2.56, 3)],
    }
    for name, boxes in shapes.items():
        for box in boxes:
            device.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(), db.DVector(7, 0), db.DVector(0, 7), 45, 45))
    # 40 wide Metal2 lines, the odd ones 0.23 um from the even ones.
    for line in range(40):
        x = line // 2 * 7 + line % 2 * 0.63
        top.shapes(layout.layer(*LAYERS["Metal2"])).insert(db.DBox(x, 0, x + 0.4, 315))
    layout.write(str(tmp_path / "block.gds"))
    start = time.monotonic()
    code, stdout, stderr = run(tmp_path / "block.gds")
    assert time.monotonic() - start < 60
    assert code == 1, stderr
    assert figures(stdout) == {"latchup_violations": 0, "wide_spacing_violations": 20}
    assert {(rule, layer) for rule, layer, *_ in violations(stdout)} == {("M2.e", "Metal2")}
