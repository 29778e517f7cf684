"""Merges the parallel MOS fingers of an extracted netlist into devices with m.

Drain and source of a reversed finger are swapped back, together with its junction areas and
perimeters, so that each net keeps the junction that the extraction gave it. The kit computes all
four junction figures from its own formula when as is zero, and that formula gives the two sides of
an even number of gates unequal areas. A finger that has no source area is therefore merged only
with others that have none and face the same way.

Magic leaves the body of each rppd segment as a node held only by its coupling capacitances and
ties it to ground through 1e15 ohm. Below the solver's pivot tolerance of 1e-13 S that conductance
drives every operating point into gmin stepping, which took six minutes for one OTA. We tie those
nodes through 1 Gohm instead, which moves no DC voltage and grounds a body of a few fF only below
a few hundred Hz."""

import re
import sys
from fractions import Fraction
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
# kit devices and their terminals
TERMINALS = {**{model: 4 for model in MOS}, "rppd": 3, "rsil": 3, "rhigh": 3,
             "cap_cmim": 2, "cap_rfcmim": 3, "dantenna": 2, "dpantenna": 2}
JUNCTIONS = ("as", "ad", "ps", "pd")
REVERSED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
SCALES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
# the kit's test for a given source area
GIVEN_AREA = Fraction(1, 10**50)
# Magic's tie of a floating node, and ours
FLOATING_TIE = Fraction(10**15)
NODE_TIE = "1e9"


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"not a SPICE number: {text}")
    return Fraction(match[1]) * Fraction(10) ** SCALES.get((match[2] or "").lower(), 0)


def spice(value):
    return str(value.numerator) if value.denominator == 1 else format(float(value), ".12g")


def statements(lines):
    """Physical lines gathered with their continuations."""
    gathered = []
    for index, line in enumerate(lines, 1):
        if line.startswith("+"):
            if not gathered or gathered[-1]["text"].lstrip()[:1] in ("", "*"):
                raise NetlistError(f"line {index}: continuation without a statement")
            gathered[-1]["lines"].append(line)
            gathered[-1]["text"] += " " + line[1:]
        else:
            gathered.append({"line": index, "lines": [line], "text": line})
    return gathered


def parameters(tokens, where):
    found = {}
    for token in tokens:
        key, _, value = token.partition("=")
        if not key or not value or "=" in value:
            raise NetlistError(f"{where}: unparsed parameter {token}")
        if key.lower() in found:
            raise NetlistError(f"{where}: {key} given twice")
        try:
            found[key.lower()] = (key, value, number(value))
        except NetlistError as error:
            raise NetlistError(f"{where}: {error}") from None
    return found


def device(text, where):
    tokens = text.split()
    split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if split < 3:
        raise NetlistError(f"{where}: no terminals or no model")
    name, *nodes, model = tokens[:split]
    if model.lower() not in TERMINALS:
        raise NetlistError(f"{where}: unknown device {model}")
    if len(nodes) != TERMINALS[model.lower()]:
        raise NetlistError(f"{where}: {model} takes {TERMINALS[model.lower()]} terminals, not {len(nodes)}")
    found = parameters(tokens[split:], where)
    if model.lower() in MOS:
        for key in ("w", "l"):
            if key not in found:
                raise NetlistError(f"{where}: {model} without {key}")
        if multiplier(found) <= 0:
            raise NetlistError(f"{where}: m is not positive")
    return {"name": name, "nodes": nodes, "model": model, "parameters": found}


def check_element(text, where):
    """A resistor or capacitor: two nodes, a value and numeric parameters."""
    tokens = text.split()
    if len(tokens) < 4 or "=" in "".join(tokens[:4]):
        raise NetlistError(f"{where}: unparsed {tokens[0]}")
    try:
        number(tokens[3])
    except NetlistError as error:
        raise NetlistError(f"{where}: {error}") from None
    parameters(tokens[4:], where)


def floating_tie(text):
    tokens = text.split()
    return len(tokens) == 4 and tokens[2] == "0" and number(tokens[3]) == FLOATING_TIE


def group_key(mos):
    drain, gate, source, bulk = (node.lower() for node in mos["nodes"])
    found = mos["parameters"]
    others = {key: value for key, (_, _, value) in found.items() if key not in JUNCTIONS and key != "m"}
    others.setdefault("ng", Fraction(1))
    given_area = found.get("as", (None, None, 0))[2] > GIVEN_AREA
    terminals = frozenset((drain, source)) if given_area else (drain, source)
    return (mos["model"].lower(), gate, bulk, terminals, tuple(sorted(others.items())), given_area)


def multiplier(found):
    return found.get("m", (None, None, Fraction(1)))[2]


def merged_line(group):
    first = group[0]
    total = sum(multiplier(mos["parameters"]) for mos in group)
    sums = {}
    for mos in group:
        flipped = mos["nodes"][0].lower() != first["nodes"][0].lower()
        for key in JUNCTIONS:
            given = mos["parameters"].get(REVERSED[key] if flipped else key)
            if given is not None:
                sums[key] = sums.get(key, 0) + multiplier(mos["parameters"]) * given[2]
    # an absent junction figure is the kit's default of 0
    written = []
    for key, (original, text, _) in first["parameters"].items():
        if key in JUNCTIONS:
            text = spice(sums.pop(key, Fraction(0)) / total)
        elif key == "m":
            text = spice(total)
        written.append(f"{original}={text}")
    written += [f"{key}={spice(value / total)}" for key, value in sums.items()]
    if "m" not in first["parameters"]:
        written.append(f"m={spice(total)}")
    return " ".join([first["name"], *first["nodes"], first["model"], *written])


def merge(text):
    """The netlist with its parallel MOS merged, the count of MOS in and out."""
    gathered = statements(text.splitlines())
    state = "before"
    groups = {}
    members = []
    ties = 0
    for statement in gathered:
        where = f"line {statement['line']}"
        stripped = statement["text"].strip()
        word = stripped.split()[0].lower() if stripped else ""
        if not stripped or stripped.startswith("*"):
            continue
        if word == ".subckt" and state == "before":
            state = "inside"
        elif word == ".ends" and state == "inside":
            state = "after"
        elif word == ".end" and state == "after":
            state = "end"
        elif word.startswith(".") or state != "inside":
            raise NetlistError(f"{where}: unexpected {stripped.split()[0]}")
        elif word[0] in "rc":
            check_element(stripped, where)
            if word[0] == "r" and floating_tie(stripped):
                statement["lines"] = [" ".join(stripped.split()[:3] + [NODE_TIE])]
                ties += 1
        elif word[0] == "x":
            found = device(stripped, where)
            if found["model"].lower() in MOS:
                statement["mos"] = found
                members.append(statement)
                groups.setdefault(group_key(found), []).append(found)
        else:
            raise NetlistError(f"{where}: unknown element letter {stripped[0]}")
    if state == "before":
        raise NetlistError("no .subckt")
    if state == "inside":
        raise NetlistError("no .ends")
    firsts = {id(group[0]): group for group in groups.values()}
    lines = []
    for statement in gathered:
        mos = statement.get("mos")
        if mos is None:
            lines.extend(statement["lines"])
        elif id(mos) in firsts:
            group = firsts[id(mos)]
            lines.extend(statement["lines"] if len(group) == 1 else [merged_line(group)])
    return "\n".join(lines) + "\n", len(members), len(groups), ties


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_parallel.py INPUT OUTPUT", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    try:
        text, devices, merged, ties = merge(source.read_text())
    except (NetlistError, UnicodeDecodeError) as error:
        print(f"{source}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"{source}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        target.write_text(text)
    except OSError as error:
        print(f"{target}: {error.strerror}", file=sys.stderr)
        return 1
    print(f"merged {devices} devices into {merged}", file=sys.stderr)
    print(f"tied {ties} floating nodes through {NODE_TIE} ohm", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
