"""Range and steps of the trim from the staircase of codes that a trim_sweep run wrote.

The staircase is benches/code_ramp.spice, whose times scripts/code_ramp.py sets; the two must agree."""

import sys
from pathlib import Path

from code_ramp import HOLD, START
from measure import MeasurementError, figure, interpolate, read_table, read_tagged, step_statistics

SETTLED = 0.9

# Codes on both sides of the sign change and of each transition of the upper two bits, where
# most units switch at once and the staircase is slowest to settle.
MAJOR_TRANSITIONS = [(-192, -191), (-128, -127), (-64, -63), (-1, 0), (0, 1), (63, 64), (127, 128), (191, 192)]

# Largest difference between a step of the staircase and the same step between operating
# points, referred to the input.
AGREEMENT = 2e-6


def sample_times(codes):
    """Each code is read 0.9 of a hold after its edge, late in its plateau (code -255 before the first edge)."""
    return {code: START + (code + 255 - 1 + SETTLED) * HOLD for code in codes}


def fallback_points(text):
    """Codes whose operating point ngspice found only by its transient fallback, which stops
    after a fixed time whether or not the circuit has settled."""
    found, fell_back = [], False
    for line in text.splitlines():
        if line.startswith("Note: Transient op started"):
            fell_back = True
        elif line.startswith("point "):
            if fell_back:
                found.append(line.split()[1])
            fell_back = False
    return found


def sweep(folder):
    """Offsets at every code from the staircase, referred to the input, and the worst
    disagreement of a step with the operating points on both sides of it. Every major
    transition must have its operating points; a run may have more."""
    text = (Path(folder) / "run.log").read_text(errors="replace")
    gain = figure(text, "dc_gain")
    if not 0.5 < gain < 2:
        raise MeasurementError(f"dc_gain = {gain} is not a filter's passband gain")
    time, output = read_table((Path(folder) / "sweep.txt").read_text())
    swept = {value: interpolate(time, output, at) / gain for value, at in sample_times(range(-255, 256)).items()}
    fallback = fallback_points(text)
    if fallback:
        raise MeasurementError(f"the operating point at code {fallback[0]} came from ngspice's transient "
                               "fallback and not from a DC solution")
    points = {int(value): output / gain for value, output in read_tagged(text, "point", 2)}
    missing = [code for pair in MAJOR_TRANSITIONS for code in pair if code not in points]
    if missing:
        raise MeasurementError(f"no operating point at code {missing[0]}")
    worst = 0.0
    for low in sorted(points):
        high = low + 1
        if high not in points:
            continue
        staircase, operating = swept[high] - swept[low], points[high] - points[low]
        if abs(staircase - operating) > AGREEMENT:
            raise MeasurementError(f"the step from {low} to {high} is {staircase * 1e6:.2f} uV in the sweep and "
                                   f"{operating * 1e6:.2f} uV between operating points")
        worst = max(worst, abs(staircase - operating))
    return list(swept.items()), worst


if __name__ == "__main__":
    try:
        offsets, disagreement = sweep(sys.argv[1])
        for name, value in step_statistics(offsets).items():
            print(f"{name} = {value:.6g}")
        print(f"step_agreement_uv = {disagreement * 1e6:.6g}")
    except (MeasurementError, OSError, IndexError, KeyError) as error:
        sys.exit(f"trim_sweep: {error}")
