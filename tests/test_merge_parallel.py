import os
import re
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge_parallel"
SCRIPT = ROOT / "layout" / "merge_parallel.py"
sys.path.insert(0, str(ROOT / "layout"))

from merge_parallel import NetlistError, number

KIT = "ihp-sg13g2"


def run(source, tmp_path):
    target = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    return done, target


def merged(case, tmp_path):
    done, target = run(CASES / case, tmp_path)
    assert done.returncode == 0, done.stderr
    merging, tying = done.stderr.strip().splitlines()
    return target.read_text(), merging


def instances(text):
    """Instance lines by name: terminals and parameters as numbers."""
    found = {}
    for line in text.splitlines():
        if line[:1].lower() == "x":
            tokens = line.split()
            split = next(index for index, token in enumerate(tokens) if "=" in token)
            parameters = dict(token.split("=") for token in tokens[split:])
            found[tokens[0]] = (tokens[1:split - 1], {key: number(value) for key, value in parameters.items()})
    return found


def test_numbers_and_suffixes():
    assert number("0.48p") == Fraction(48, 10**14)
    assert number("4.68u") == Fraction(468, 10**8)
    assert number("1meg") == 10**6
    assert number("1m") == Fraction(1, 1000)
    assert number("1e15") == 10**15
    for text in ("2x", "2um", "1e", "u", ""):
        with pytest.raises(NetlistError):
            number(text)


def test_example_row_becomes_one_device(tmp_path):
    text, report = merged("example.spice", tmp_path)
    assert report == "merged 3 devices into 1"
    devices = instances(text)
    assert list(devices) == ["X0"]
    nodes, parameters = devices["X0"]
    assert nodes == ["d", "g", "vdd", "vdd"]
    assert parameters["m"] == 3
    assert parameters["as"] * 10**12 == pytest.approx(0.48, rel=1e-9)
    assert parameters["ad"] * 10**12 == pytest.approx(0.48, rel=1e-9)
    assert parameters["ps"] * 10**6 == pytest.approx((4.68 + 2 * 2.38) / 3, rel=1e-9)
    assert parameters["w"] * 10**6 == 2 and parameters["l"] * 10**6 == 8
    source = (CASES / "example.spice").read_text().splitlines()
    kept = [line for line in source if not line.startswith(("X", "Rfloat"))]
    assert [line for line in text.splitlines() if not line.startswith(("X", "Rfloat"))] == kept


def test_floating_node_tied_through_1_gohm(tmp_path):
    done, target = run(CASES / "example.spice", tmp_path)
    assert done.stderr.splitlines()[1] == "tied 1 floating nodes through 1e9 ohm"
    lines = target.read_text().splitlines()
    assert "Rfloat0 untied_substrate 0 1e9" in lines
    # a resistor of another value to ground is no tie
    assert "Rsubstrate untied_substrate 0 1m" in lines


def test_unequal_width_or_length_stays_apart(tmp_path):
    text, report = merged("unequal_size.spice", tmp_path)
    assert report == "merged 3 devices into 3"
    assert text == (CASES / "unequal_size.spice").read_text()


def test_swapped_drain_merges_and_other_gate_or_bulk_does_not(tmp_path):
    text, report = merged("terminals.spice", tmp_path)
    assert report == "merged 4 devices into 3"
    devices = instances(text)
    assert list(devices) == ["X0", "X2", "X3"]
    nodes, parameters = devices["X0"]
    assert nodes == ["d", "g", "vdd", "vdd"]
    assert parameters["m"] == 2
    # areas follow the nets: X1 has its source on d
    assert parameters["ad"] * 10**12 == pytest.approx((0.68 + 0.5) / 2, rel=1e-9)
    assert parameters["as"] * 10**12 == pytest.approx((0.38 + 0.2) / 2, rel=1e-9)
    assert parameters["pd"] * 10**6 == pytest.approx((4.68 + 3.5) / 2, rel=1e-9)
    assert parameters["ps"] * 10**6 == pytest.approx((2.38 + 1.4) / 2, rel=1e-9)
    source = (CASES / "terminals.spice").read_text().splitlines()
    assert [line for line in text.splitlines() if line.startswith(("X2", "X3"))] == source[4:6]


def test_unset_area_merges_only_facing_the_same_way(tmp_path):
    # the kit's own junction formula is not symmetric for an even ng
    text, report = merged("unset_area.spice", tmp_path)
    assert report == "merged 4 devices into 3"
    devices = instances(text)
    assert list(devices) == ["X0", "X1", "X2"]
    assert devices["X0"][1]["m"] == 2 and devices["X0"][1]["as"] == 0
    source = (CASES / "unset_area.spice").read_text().splitlines()
    assert text.splitlines()[3:5] == source[3:5]


@pytest.mark.parametrize("case, name", [("multiplied.spice", "X0"), ("multiplied_reversed.spice", "X1")])
def test_multiplied_device_weighs_m_times(case, name, tmp_path):
    text, report = merged(case, tmp_path)
    assert report == "merged 2 devices into 1"
    devices = instances(text)
    assert list(devices) == [name]
    parameters = devices[name][1]
    assert parameters["m"] == 5
    assert parameters["as"] * 10**12 == pytest.approx((4 * 0.4 + 0.9) / 5, rel=1e-9)
    assert parameters["ad"] * 10**12 == pytest.approx((4 * 0.4 + 0.9) / 5, rel=1e-9)
    assert parameters["pd"] * 10**6 == pytest.approx((4 * 2.4 + 4.9) / 5, rel=1e-9)


def test_continued_lines(tmp_path):
    text, report = merged("continued.spice", tmp_path)
    assert report == "merged 2 devices into 1"
    source = (CASES / "continued.spice").read_text().splitlines()
    lines = text.splitlines()
    parameters = instances(text)["X0"][1]
    assert parameters["m"] == 2 and parameters["l"] * 10**6 == 8
    assert parameters["as"] * 10**12 == pytest.approx(0.38, rel=1e-9)
    # series resistor units and parallel capacitors kept as written
    assert lines[:2] == source[:2] and lines[3:] == source[6:]


@pytest.mark.parametrize("case, message", [
    ("garbled_width.spice", "line 3: not a SPICE number: 2x"),
    ("unknown_element.spice", "line 4: unknown element letter Q"),
    ("no_length.spice", "line 3: sg13_lv_pmos without l"),
    ("empty.spice", "no .subckt"),
    ("absent.spice", "No such file"),
])
def test_unreadable_input_fails(case, message, tmp_path):
    done, target = run(CASES / case, tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert not target.exists()


def simulate(netlist, folder):
    """Drain current of a row in operation and at 1 GHz with the drain driven."""
    kit = Path(os.environ["PDK_ROOT"]) / KIT
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    deck = folder / "row.sp"
    deck.write_text(f"""* row
.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {netlist}
Vdd vdd 0 1.2
Vg g 0 0.4
Vd d 0 dc 0.3 ac 1
Xrow vdd g d row
.control
set num_threads=1
op
let drain_dc = i(vd)
print drain_dc
ac lin 1 1g 1g
let drain_ac = mag(i(vd))
print drain_ac
.endc
.end
""")
    environment = {**os.environ, "PDK": KIT}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=environment, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"(?im)^\s*error|error:|unable to open", output), output
    return [float(re.search(rf"(?m)^{name}\s*=\s*(\S+)", output)[1]) for name in ("drain_dc", "drain_ac")]


def test_merged_row_draws_the_same_current(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    (tmp_path / "fingers").mkdir()
    (tmp_path / "merged").mkdir()
    done, target = run(CASES / "row.spice", tmp_path / "merged")
    assert done.returncode == 0 and done.stderr.splitlines()[0] == "merged 4 devices into 1", done.stderr
    fingers = simulate(CASES / "row.spice", tmp_path / "fingers")
    row = simulate(target, tmp_path / "merged")
    assert fingers[0] > 1e-6
    assert row[0] == pytest.approx(fingers[0], rel=1e-3)
    # at 1 GHz the drain junction's charge shows in the current
    assert row[1] == pytest.approx(fingers[1], rel=1e-3)
