"""Tables for doc/records.rst from the spec/values.csv of signoff sim runs."""

import argparse
import csv
import math
import statistics
import sys
import tomllib
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]


class RecordError(ValueError):
    pass


class Figure:
    def __init__(self, row, condition, sample, value, unit, netlist):
        self.row = row
        self.condition = condition
        self.sample = sample
        self.value = value
        self.unit = unit
        self.netlist = netlist


class Limit:
    def __init__(self, entry):
        if "name" not in entry or "figure" not in entry:
            raise RecordError(f"a [[spec]] row lacks its name or figure: {entry}")
        self.name = entry["name"]
        self.figure = entry["figure"]
        self.low = entry.get("min")
        self.high = entry.get("max")
        self.unit = entry.get("unit")
        self.stretch = entry.get("stretch", False)
        self.sampled = "samples" in entry
        self.swept = set(entry.get("at", {})) - {"vdd", "temp"}
        self.everywhere = "corners" not in entry and "at" not in entry
        if self.low is None and self.high is None:
            raise RecordError(f"row {self.name} has neither min nor max")

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def margin(self, value):
        """Distance inside the nearer bound, negative outside."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def meets(self, value):
        return self.margin(value) >= 0

    def text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        return f"at least {self.low:g}"

    def status(self, met):
        word = "met" if met else "missed"
        return f"{word} (stretch)" if self.stretch else word


class Configuration:
    """Rows and corners of a configuration and of every file that it includes."""

    def __init__(self, path):
        self.limits = {}
        self.corners = {}
        self.read(Path(path), ())
        if not self.limits:
            raise RecordError(f"{path} and its includes hold no [[spec]] row")

    def read(self, path, seen):
        if path in seen:
            raise RecordError(f"{path} includes itself")
        try:
            with open(path, "rb") as file:
                table = tomllib.load(file)
        except tomllib.TOMLDecodeError as error:
            raise RecordError(f"{path} is not TOML: {error}") from None
        included = table.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            self.read(Path(name), seen + (path,))
        for entry in table.get("spec", []):
            limit = Limit(entry)
            if limit.name in self.limits:
                raise RecordError(f"row {limit.name} is written twice")
            self.limits[limit.name] = limit
        for corner in table.get("corner", []):
            if "name" not in corner:
                raise RecordError(f"a corner of {path} has no name")
            self.corners[corner["name"]] = corner


def parse_where(text):
    """Condition and sample number of a 'where' field such as 'ff_hot vdd=1.08 sample 3'."""
    words = text.split()
    sample = None
    if len(words) >= 3 and words[-2] == "sample":
        if not words[-1].isdigit():
            raise RecordError(f"where {text!r} has no sample number")
        sample = int(words[-1])
        words = words[:-2]
    if not words or "=" in words[0] or any("=" not in word for word in words[1:]):
        raise RecordError(f"where {text!r} names no corner")
    return " ".join(words), sample


def read_values(folder, limits):
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(f"no run folder {folder}")
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    with open(path, newline="") as file:
        lines = list(csv.reader(file))
    if not lines or lines[0] != HEADER:
        raise RecordError(f"{path} does not start with the header {','.join(HEADER)}")
    figures = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise RecordError(f"{path} line {number} holds {len(line)} fields, not {len(HEADER)}")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path} line {number}: {text!r} is not finite")
        if row not in limits:
            raise RecordError(f"{path} line {number}: row {row} is not in the limits")
        if limits[row].unit is not None and unit != limits[row].unit:
            raise RecordError(f"{path} line {number}: row {row} is in {unit!r}, its limit in {limits[row].unit!r}")
        condition, sample = parse_where(where)
        figures.append(Figure(row, condition, sample, value, unit, netlist))
    if not figures:
        raise RecordError(f"{path} holds no figures")
    return figures


class Statistics:
    def __init__(self, limit, figures):
        if len(figures) < 2:
            raise RecordError(f"row {limit.name} has {len(figures)} sample, and a standard deviation needs two")
        self.limit = limit
        self.count = len(figures)
        self.worst = min(figures, key=lambda figure: limit.margin(figure.value))
        values = [figure.value for figure in figures]
        self.mean = statistics.mean(values)
        self.deviation = statistics.stdev(values)

        # 3 sigma on the side of each bound
        self.edges = []
        if limit.low is not None:
            self.edges.append(self.mean - 3 * self.deviation)
        if limit.high is not None:
            self.edges.append(self.mean + 3 * self.deviation)

    @property
    def worst_met(self):
        return self.limit.meets(self.worst.value)

    @property
    def edges_met(self):
        return all(self.limit.meets(edge) for edge in self.edges)


def mismatch(folder, limits):
    """Statistics of each sampled row and condition, and the figures of rows that run once."""
    groups = {}
    single = {}
    for figure in read_values(folder, limits):
        key = (figure.row, figure.condition)
        if not limits[figure.row].sampled:
            if figure.sample is not None:
                raise RecordError(f"row {figure.row} takes no samples, and sample {figure.sample} is printed")
            if key in single:
                raise RecordError(f"row {figure.row} is printed twice at {figure.condition}")
            single[key] = figure
            continue
        if figure.sample is None:
            raise RecordError(f"row {figure.row} at {figure.condition} has no samples")
        groups.setdefault(key, []).append(figure)
    if not groups:
        raise RecordError(f"no row of {folder} has samples")
    for (row, condition), figures in groups.items():
        samples = [figure.sample for figure in figures]
        if len(set(samples)) != len(samples):
            raise RecordError(f"row {row} at {condition} repeats a sample")
        if len({figure.netlist for figure in figures}) != 1:
            raise RecordError(f"row {row} at {condition} mixes netlists")
    return {key: Statistics(limits[key[0]], figures) for key, figures in groups.items()}, list(single.values())


def number(value):
    return f"{value:.4g}"


def simple_table(header, rows):
    widths = [max(len(line[column]) for line in [header] + rows) for column in range(len(header))]
    border = "  ".join("=" * width for width in widths)

    def join(line):
        return "  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()

    return "\n".join([border, join(header), border] + [join(line) for line in rows] + [border])


def mismatch_text(results, single, limits, command, status=0):
    header = ["Row", "At", "Netlist", "Samples", "Worst", "Mean", "Std. dev.", "3 sigma", "Limit", "Unit",
              "Worst is", "3 sigma is"]
    rows = []
    for (row, condition), result in results.items():
        rows.append([row, condition, result.worst.netlist, str(result.count),
                     f"{number(result.worst.value)} (sample {result.worst.sample})", number(result.mean),
                     number(result.deviation), " to ".join(number(edge) for edge in result.edges),
                     result.limit.text(), result.worst.unit, result.limit.status(result.worst_met),
                     result.limit.status(result.edges_met)])
    text = f"Generated by ``make records`` with ``{command}``."
    if status:
        text += f" It ended with exit status {status}, which signoff gives for a missed row or a failed run."
    text += f"\n\n{simple_table(header, rows)}\n"
    if single:
        rows = [[figure.row, figure.condition, figure.netlist, number(figure.value), limits[figure.row].text(),
                 figure.unit, limits[figure.row].status(limits[figure.row].meets(figure.value))]
                for figure in single]
        header = ["Row", "At", "Netlist", "Value", "Limit", "Unit", "Status"]
        text += f"\nThe same command runs these rows once, without mismatch.\n\n{simple_table(header, rows)}\n"
    return text


def describe(condition, corners):
    words = condition.split()
    if words[0] not in corners:
        raise RecordError(f"there is no corner {words[0]}")
    corner = dict(corners[words[0]])
    missing = [key for key in ("process", "vdd", "temp") if key not in corner]
    if missing:
        raise RecordError(f"corner {words[0]} has no {' or '.join(missing)}")
    others = []
    for word in words[1:]:
        name, value = word.split("=", 1)
        if name in ("vdd", "temp"):
            corner[name] = float(value)
        else:
            others.append(f"{name} {value}")
    return ", ".join([f"{corner['process']}", f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                      f"res {corner.get('res', 'typ')}", f"cap {corner.get('cap', 'typ')}"] + others)


def crossing_lines(runs, configuration):
    """One line for each run and bench: crossing, bench, figures, command and whether all met."""
    limits = configuration.limits
    lines = []
    for folder, command in runs:
        benches = {}
        for figure in read_values(folder, limits):
            if figure.sample is not None:
                raise RecordError(f"{folder}: row {figure.row} has mismatch samples, and a crossing takes one run")
            printed = benches.setdefault((limits[figure.row].bench, figure.condition), {})
            if figure.row in printed:
                raise RecordError(f"{folder}: row {figure.row} is printed twice at {figure.condition}")
            printed[figure.row] = figure
        for (bench, condition), printed in benches.items():
            texts = []
            met = True
            # A row that names its corners or its conditions runs only there, so it is judged
            # where it was printed; every other row of the bench must be printed at every crossing.
            swept = {word.split("=")[0] for word in condition.split()[1:]} - {"vdd", "temp"}
            wanted = [limit for limit in limits.values() if limit.bench == bench
                      and (limit.name in printed or (limit.everywhere and limit.swept == swept))]
            for limit in wanted:
                if limit.name not in printed:
                    texts.append(f"{limit.name} not printed ({limit.text()}), missed")
                    met = False
                    continue
                figure = printed[limit.name]
                texts.append(f"{limit.name} {number(figure.value)} {figure.unit} ({limit.text()}), "
                             f"{limit.status(limit.meets(figure.value))}")
                met = met and (limit.meets(figure.value) or limit.stretch)
            lines.append((describe(condition, configuration.corners), bench, "; ".join(texts), command, met))
    return lines


def crossings_text(lines):
    text = ["Generated by ``make crossings``.", "", ".. list-table::", "   :header-rows: 1", "",
            "   * - Crossing", "     - Bench", "     - Figures", "     - Command"]
    for crossing, bench, figures, command, met in lines:
        text += [f"   * - {crossing}", f"     - {bench}", f"     - {figures}", f"     - ``{command}``"]
    return "\n".join(text) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", required=True, help="the configuration of the runs, with its includes")
    parser.add_argument("--output", required=True)
    modes = parser.add_subparsers(dest="mode", required=True)
    table = modes.add_parser("mismatch")
    table.add_argument("folder")
    table.add_argument("--command", required=True, help="the signoff sim command that made the folder")
    table.add_argument("--status", type=int, default=0, help="its exit status")
    crossings = modes.add_parser("crossings")
    crossings.add_argument("--run", nargs=2, action="append", required=True, metavar=("FOLDER", "COMMAND"))
    options = parser.parse_args(arguments)

    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    missed = []
    try:
        configuration = Configuration(options.config)
        if options.mode == "mismatch":
            results, single = mismatch(options.folder, configuration.limits)
            text = mismatch_text(results, single, configuration.limits, options.command, options.status)
        else:
            lines = crossing_lines(options.run, configuration)
            text = crossings_text(lines)
            missed = [f"{bench} at {crossing}" for crossing, bench, _, _, met in lines if not met]
    except (RecordError, OSError) as error:
        # The record keeps the failure in place of its table.
        if options.mode == "mismatch":
            made = f"Generated by ``make records`` with ``{options.command}``."
        else:
            made = "Generated by ``make crossings``."
        output.write_text(f"{made} No table could be written because {error}.\n")
        sys.exit(f"records: {error}")

    output.write_text(text)
    if missed:
        sys.exit("records: missed at a crossing: " + ", ".join(missed))


if __name__ == "__main__":
    main()
