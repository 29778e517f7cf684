"""Records of the filter's model: the trim transfer of every code at three temperatures, and the
offset after trim of many parts drawn from the spreads that the model bench measured."""

import argparse
import math
import random
import re
import statistics
import subprocess
import sys
from pathlib import Path

from measure import FULL_SCALE, MeasurementError, figure, read_tagged, step_statistics

ROOT = Path(__file__).resolve().parents[1]
TEMPERATURES = (-40, 27, 105)
ROOM = 27
SPREAD_NAMES = ("offset_uv", "drift_uv_per_c", "step_error", "step_tc_ppm")
OFFSET_LIMIT_UV = 500
DRIFT_LIMIT_UV_PER_C = 3.5
PARTS_A_DECK = 200
PART_PARAMETERS = ("offset", "drift", "step_error", "step_tc")
CONSTANT_VECTORS = ("zero", "dc_gain", "out", "code", "best", "low", "high", "out_low", "out_high", "k",
                    "part", "value")
GAIN_CONTROL = ["option temp=27", "op", "let zero = v(outp) - v(outn)", "alter vdiff dc = 1m", "op",
                "let dc_gain = (v(outp) - v(outn) - zero)/1m", "alter vdiff dc = 0", "print dc_gain"]
LIMITS = {"range_down_mv": ("at least", 10), "range_up_mv": ("at least", 10),
          "step_mean_uv": ("at most", 80), "step_max_uv": ("at most", 120)}


class RecordError(RuntimeError):
    pass


def read_card(folder):
    """The model card and the supply of one model bench run."""
    card = (folder / "model_card.spice").read_text().strip()
    if not card.startswith(".model filter_model lowpass_model "):
        raise RecordError(f"{folder}/model_card.spice holds no model card")
    header = (folder / "header.spice").read_text()
    supply = re.search(r"(?m)^\.param vdd=(\S+)", header)
    if supply is None:
        raise RecordError(f"{folder}/header.spice sets no vdd")
    return card, float(supply[1])


def corner_name(folder):
    """The corner and sample that the header's title line names, without the bench's own settings."""
    words = (folder / "header.spice").read_text().splitlines()[0].lstrip("* ").split()
    return " ".join(word for word in words if not word.startswith("spreads="))


def card_values(card):
    values = {}
    for word in card.split()[3:]:
        name, _, value = word.partition("=")
        values[name] = float(value)
    return values


def model_deck(card, supply, control):
    image = ROOT / "build" / "model" / "lowpass.osdi"
    if not image.exists():
        raise RecordError(f"{image} is missing; run make model")
    lines = ["* filter model", f".param vdd={supply}", card]
    for line in (ROOT / "benches" / "model_fixture.spice").read_text().splitlines():
        match = re.match(r"\.include\s+(\S+)", line)
        lines.append(f'.include "{ROOT / match[1]}"' if match else line)
    # vectors made before the first analysis live in the constant plot and survive later ones
    prelude = [f"let {name} = 0" for name in CONSTANT_VECTORS]
    lines += [".control", f"pre_osdi {image}", "set num_threads=1"] + prelude + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(deck, path):
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (path.with_suffix(".log")).write_text(text)
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|no such", text):
        raise RecordError(f"ngspice failed on {path}; see {path.with_suffix('.log')}")
    return text


def transfer_control():
    control = []
    for temperature in TEMPERATURES:
        control += [f"option temp={temperature}", f"let code = {-FULL_SCALE}",
                    f"while code le {FULL_SCALE}", "  alter vcode dc = $&code", "  op",
                    "  let out = v(outp) - v(outn)", "  destroy all",
                    f'  echo "point {temperature} $&code $&out"', "  let code = code + 1", "end"]
    return control


def transfer_figures(text):
    """Range and steps of the model's transfer at each temperature, input-referred through its DC gain."""
    gain = figure(text, "dc_gain")
    points = {}
    for temperature, code, out in read_tagged(text, "point", 3):
        points.setdefault(temperature, []).append((code, out / gain))
    figures = {}
    for temperature in TEMPERATURES:
        if temperature not in points:
            raise MeasurementError(f"no point at {temperature} C")
        figures[temperature] = step_statistics(points[temperature])
    return figures


def instance_card(card):
    """The card without the part's own parameters, and the alter lines that set them on the instance."""
    values = card_values(card)
    shared = {name: value for name, value in values.items() if name not in PART_PARAMETERS}
    alters = [f"alter ndut {name} = {values[name]:.6e}" for name in PART_PARAMETERS if name in values]
    return ".model filter_model lowpass_model " + " ".join(f"{n}={v:.6e}" for n, v in shared.items()), alters


def trim_record(folders, work):
    rows = []
    order = {"tt": 0, "ss_cold": 1, "ff_hot": 2}
    for folder in sorted(folders, key=lambda folder: order.get(corner_name(folder), 3)):
        card, supply = read_card(folder)
        card, alters = instance_card(card)
        text = run(model_deck(card, supply, alters + GAIN_CONTROL + transfer_control()), work / f"{folder.name}_transfer.sp")
        for temperature, values in transfer_figures(text).items():
            rows.append((corner_name(folder), temperature, values))
    return rows


def cholesky(matrix):
    """Lower factor of a symmetric positive semi-definite matrix; a zero pivot leaves its column zero."""
    size = len(matrix)
    lower = [[0.0] * size for _ in range(size)]
    for row in range(size):
        for column in range(row + 1):
            total = matrix[row][column] - sum(lower[row][k] * lower[column][k] for k in range(column))
            if row == column:
                if total < -1e-12 * max(1.0, abs(matrix[row][row])):
                    raise MeasurementError("the covariance is not positive semi-definite")
                lower[row][column] = math.sqrt(max(total, 0.0))
            elif lower[column][column] > 0:
                lower[row][column] = total / lower[column][column]
    return lower


def draw_parts(samples, count, seed):
    """Parts with the samples' means and covariance, from a fixed seed."""
    if len(samples) < 3:
        raise MeasurementError(f"{len(samples)} samples are too few for a covariance")
    names = list(samples[0])
    columns = [[sample[name] for sample in samples] for name in names]
    means = [statistics.fmean(column) for column in columns]
    covariance = [[statistics.covariance(a, b) for b in columns] for a in columns]
    lower = cholesky(covariance)
    generator = random.Random(seed)
    parts = []
    for _ in range(count):
        normals = [generator.gauss(0.0, 1.0) for _ in names]
        parts.append({name: means[i] + sum(lower[i][k] * normals[k] for k in range(i + 1))
                      for i, name in enumerate(names)})
    return parts


def read_samples(folders):
    samples = []
    for folder in folders:
        text = (folder / "command.log").read_text()
        samples.append({name: figure(text, name) for name in SPREAD_NAMES})
    return samples


def parts_control(parts, first):
    """Trim at 27 C by bisection on the output, then the best code and its neighbours at each end.
    The parts' values are composed before the first analysis, so they stay in the constant plot."""
    control = []
    for name, scale in (("offset", 1e-6), ("drift", 1e-6), ("step_error", 1.0), ("step_tc", 1e-6)):
        key = {"offset": "offset_uv", "drift": "drift_uv_per_c", "step_error": "step_error",
               "step_tc": "step_tc_ppm"}[name]
        # Each value in parentheses, or nutmeg reads "1 -2" as one difference. A trailing zero keeps
        # a single part a vector, which nutmeg would not index.
        control.append(f"compose part_{name} values "
                       + " ".join(f"({part[key] * scale:.6e})" for part in parts) + " (0)")
        control += [f"if length(part_{name}) ne {len(parts) + 1}",
                    f'  echo "ERROR: part_{name} does not hold {len(parts)} values"', "end"]
    control += GAIN_CONTROL + [
        f"while k lt {len(parts)}",
        "  let value = part_offset[$&k]", "  alter ndut offset = $&value",
        "  let value = part_drift[$&k]", "  alter ndut drift = $&value",
        "  let value = part_step_error[$&k]", "  alter ndut step_error = $&value",
        "  let value = part_step_tc[$&k]", "  alter ndut step_tc = $&value",
        "  option temp=27",
        f"  let low = {-FULL_SCALE - 1}", f"  let high = {FULL_SCALE + 1}",
        "  let out_low = -1", "  let out_high = 1",
        "  while high - low gt 1",
        "    let code = floor((low + high)/2)", "    alter vcode dc = $&code", "    op",
        "    let out = v(outp) - v(outn)", "    destroy all",
        "    if out ge 0", "      let high = code", "      let out_high = out",
        "    else", "      let low = code", "      let out_low = out", "    end",
        "  end",
        "  let best = high",
        f"  if high gt {FULL_SCALE}", f"    let best = {FULL_SCALE}", "  end",
        f"  if low gt {-FULL_SCALE - 1}", f"    if high lt {FULL_SCALE + 1}",
        "      if abs(out_low) lt abs(out_high)", "        let best = low", "      end", "    end", "  end",
        "  let part = k + " + str(first),
        "  foreach neighbour -1 0 1",
        "    let code = best + $neighbour",
        f"    if abs(code) le {FULL_SCALE}",
        "      alter vcode dc = $&code",
    ]
    for temperature in TEMPERATURES:
        control += [f"      option temp={temperature}", "      op", "      let out = v(outp) - v(outn)",
                    "      destroy all", f'      echo "part $&part $neighbour {temperature} $&code $&out"']
    control += ["    end", "  end", "  let k = k + 1", "end"]
    return control


def part_results(text, gain):
    """For each part, the worst offset and drift of its best code and of the worst of it and its neighbours."""
    readings = {}
    for part, neighbour, temperature, code, out in read_tagged(text, "part", 5):
        readings.setdefault(int(part), {}).setdefault(int(neighbour), {})[temperature] = out / gain
    results = {}
    for part, codes in readings.items():
        figures = {}
        for neighbour, offsets in codes.items():
            if set(offsets) != set(TEMPERATURES):
                raise MeasurementError(f"part {part} code {neighbour} lacks a temperature")
            worst = max(abs(value) for value in offsets.values())
            drift = max(abs(offsets[end] - offsets[ROOM]) / abs(end - ROOM) for end in TEMPERATURES if end != ROOM)
            figures[neighbour] = (worst, drift)
        if 0 not in figures:
            raise MeasurementError(f"part {part} has no reading at its best code")
        results[part] = (figures[0], (max(value[0] for value in figures.values()),
                                       max(value[1] for value in figures.values())))
    return results


def share(results, which):
    met = sum(1 for result in results.values()
              if result[which][0] <= OFFSET_LIMIT_UV * 1e-6 and result[which][1] <= DRIFT_LIMIT_UV_PER_C * 1e-6)
    return met / len(results)


def evaluate_parts(card, supply, parts, work):
    """Each part trimmed at 27 C and read at -40, 27 and 105 C, in decks of a few hundred parts."""
    results = {}
    for first in range(0, len(parts), PARTS_A_DECK):
        chunk = parts[first:first + PARTS_A_DECK]
        text = run(model_deck(card, supply, parts_control(chunk, first)), work / f"parts_{first}.sp")
        results.update(part_results(text, figure(text, "dc_gain")))
    if len(results) != len(parts):
        raise MeasurementError(f"{len(results)} parts were read, not {len(parts)}")
    return results


def parts_record(folders, work, count, seed):
    folders = [folder for folder in folders if re.search(r"_sample_\d+$", folder.name)]
    samples = read_samples(folders)
    cards = [card_values(read_card(folder)[0]) for folder in folders]
    supply = read_card(folders[0])[1]
    mean_card = {name: statistics.fmean(card[name] for card in cards) for name in cards[0]
                 if name not in PART_PARAMETERS}
    card = ".model filter_model lowpass_model " + " ".join(f"{name}={value:.6e}" for name, value in mean_card.items())
    parts = draw_parts(samples, count, seed)
    results = evaluate_parts(card, supply, parts, work)
    return samples, results


def format_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def trim_table(rows):
    body = []
    for corner, temperature, values in rows:
        cells = [corner, f"{temperature:g}"]
        for name in ("range_down_mv", "range_up_mv", "step_mean_uv", "step_max_uv"):
            side, limit = LIMITS[name]
            value = values[name]
            met = value >= limit if side == "at least" else value <= limit
            cells.append(f"{value:.4g}" + ("" if met else " (missed)"))
        body.append(cells)
    return format_table(["Corner", "Temperature (C)", "Range down (mV)", "Range up (mV)",
                         "Mean step (uV)", "Largest step (uV)"], body)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Records of the filter's model.")
    parser.add_argument("record", choices=("trim", "parts"))
    parser.add_argument("runs", type=Path, help="folder of the model bench runs (signoff sim --out)")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--parts", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    folders = sorted(path.parent for path in args.runs.glob("**/model_card.spice"))
    if not folders:
        print(f"error: no model bench run under {args.runs}", file=sys.stderr)
        return 1
    work = args.runs / "records"
    work.mkdir(exist_ok=True)
    try:
        if args.record == "trim":
            rows = trim_record(folders, work)
            text = (f"Generated by ``scripts/model_records.py trim`` from the runs of ``{args.command}``.\n\n"
                    + trim_table(rows) + "\n")
        else:
            samples, results = parts_record(folders, work, args.parts, args.seed)
            spread = [[name, f"{statistics.fmean(s[name] for s in samples):.4g}",
                       f"{statistics.stdev(s[name] for s in samples):.4g}"] for name in SPREAD_NAMES]
            best = share(results, 0)
            neighbours = share(results, 1)
            worst_offset = max(result[0][0] for result in results.values()) * 1e6
            worst_drift = max(result[0][1] for result in results.values()) * 1e6
            text = (f"Generated by ``scripts/model_records.py parts`` from the {len(samples)} samples of "
                    f"``{args.command}``, with {args.parts} parts drawn from seed {args.seed}.\n\n"
                    + format_table(["Spread", "Mean", "Std. dev."], spread) + "\n\n"
                    + format_table(["Code after trim", "Share meeting 500 uV and 3.5 uV/C", "Worst offset (uV)",
                                    "Worst drift (uV/C)"],
                                   [["best", f"{best:.4%}", f"{worst_offset:.4g}", f"{worst_drift:.4g}"],
                                    ["worst of best and neighbours", f"{neighbours:.4%}",
                                     f"{max(r[1][0] for r in results.values()) * 1e6:.4g}",
                                     f"{max(r[1][1] for r in results.values()) * 1e6:.4g}"]]) + "\n")
    except (RecordError, MeasurementError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
