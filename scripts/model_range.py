"""Devices of our netlists outside the geometry for which the kit's MOS models are fitted."""

import re
import sys
from pathlib import Path

# sg13g2_lv models: L from 0.13 to 10 um, W of a finger from 0.15 to 10 um
LENGTH = (0.13e-6, 10e-6)
FINGER = (0.15e-6, 10e-6)
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class RangeError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([munp]?)", text.lower())
    if not match:
        raise RangeError(f"{text!r} is no number")
    return float(match[1]) * SCALE[match[2]]


def devices(text):
    """(name, L, W of a finger) of every sg13_lv device line; continuation lines are joined.
    A device whose width is a subcircuit parameter is skipped, with its name returned apart."""
    lines, found, parametric = [], [], []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or not re.search(r"\bsg13_lv_[np]mos\b", line):
            continue
        values = dict(re.findall(r"\b(w|l|ng)=(\S+)", line.split("$")[0]))
        if "w" not in values or "l" not in values:
            raise RangeError(f"{words[0]} has no w or l")
        if values["w"].startswith("{"):
            parametric.append(words[0])
            continue
        fingers = int(values.get("ng", "1"))
        if fingers < 1:
            raise RangeError(f"{words[0]} has ng={fingers}")
        found.append((words[0], number(values["l"]), number(values["w"]) / fingers))
    return found, parametric


def outside(text):
    found, _ = devices(text)
    return [name for name, length, finger in found
            if not LENGTH[0] <= length <= LENGTH[1] or not FINGER[0] <= finger <= FINGER[1]]


if __name__ == "__main__":
    failed = False
    for path in sys.argv[1:]:
        try:
            names = outside(Path(path).read_text())
        except (RangeError, OSError) as error:
            sys.exit(f"model_range: {path}: {error}")
        for name in names:
            print(f"{path}: {name} lies outside the kit's model range")
            failed = True
    sys.exit(1 if failed else 0)
