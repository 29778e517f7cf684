#!/usr/bin/env python3
"""Runs the trim_ctrl benches in Icarus and prints their counts as figures."""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "trim_ctrl.sv"]
TOOLS = ("iverilog", "vvp")
RUN_LIMIT_S = 600

# counts that each bench must print
BENCHES = {
    "trim_ctrl_bench": ("failures",),
    "code_load_bench": ("failures",),
    "reset_bench": ("unknown_outputs", "failures"),
}
FIGURES = ("failures", "unknown_outputs")


class BenchError(Exception):
    pass


def parse_counts(text, names):
    """Returns {name: count} for lines 'name = N'; any other line that begins with a name is garbled."""
    counts = {}
    for line in text.splitlines():
        for name in names:
            if not re.match(rf"\s*{name}\b", line):
                continue
            match = re.fullmatch(rf"\s*{name} = (\d+)\s*", line)
            if match is None:
                raise BenchError(f"garbled count: {line.strip()!r}")
            if name in counts:
                raise BenchError(f"{name} printed more than once")
            counts[name] = int(match.group(1))
    missing = [name for name in names if name not in counts]
    if missing:
        raise BenchError(f"missing count: {', '.join(missing)}")
    return counts


def echo(bench, text):
    """The benches' lines, with '=' turned to ':' so that only the totals read as figures."""
    return [f"{bench}: {line.replace('=', ':')}" for line in text.splitlines()]


def totals(counts_by_bench):
    return {figure: sum(counts.get(figure, 0) for counts in counts_by_bench.values())
            for figure in FIGURES}


def run_bench(bench, folder):
    image = folder / f"{bench}.vvp"
    source = ROOT / "tests" / "logic" / f"{bench}.sv"
    command = ["iverilog", "-g2012", "-I", str(source.parent), "-s", bench, "-o", str(image), str(source)]
    command += [str(path) for path in RTL]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{bench} does not compile:\n{compiled.stdout}{compiled.stderr}")
    try:
        run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True,
                             text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{bench} ran over {RUN_LIMIT_S} s") from error
    if run.returncode != 0:
        raise BenchError(f"{bench} stopped with code {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout + run.stderr


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compile and run the trim_ctrl benches. Exits non-zero when a bench "
                    "cannot run or its counts cannot be read; the counts themselves are judged "
                    "by the caller.")
    parser.add_argument("--folder", type=pathlib.Path, default=pathlib.Path.cwd(),
                        help="where the compiled benches are written and run (default: here)")
    args = parser.parse_args(argv)

    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print(f"error: {', '.join(missing)} not found", file=sys.stderr)
        return 1
    args.folder.mkdir(parents=True, exist_ok=True)

    counts_by_bench = {}
    try:
        for bench, names in BENCHES.items():
            text = run_bench(bench, args.folder.resolve())
            print("\n".join(echo(bench, text)))
            counts_by_bench[bench] = parse_counts(text, names)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for figure, count in totals(counts_by_bench).items():
        print(f"{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
