"""Writes the datasheet's plots from the runs of make plots (build/plots)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure import MeasurementError, read_table
from trim_sweep import sweep

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPERATURES = (-40, 27, 105)
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red",
           -40: "tab:green", 27: "tab:blue", 105: "tab:red"}
SIZE = (7.0, 3.6)


def one(folder, pattern):
    found = sorted(folder.glob(pattern))
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} files match {pattern} under {folder}, not one")
    return found[0]


def frequency_response(runs):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = runs / f"model_{corner}"
        for name, style, label in (("ac_response.txt", "-", "transistors"), ("model_response.txt", "--", "model")):
            frequency, response = read_table(one(folder, f"spec/model/{corner}/{name}").read_text())
            axes.semilogx(frequency, response, style, color=COLOURS[corner], label=f"{corner}, {label}")
    axes.set_xlim(1e3, 1e7)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(DOC / "frequency_response.png", dpi=110)
    plt.close(figure)


def trim_transfer(runs):
    curves = {}
    for temperature in TEMPERATURES:
        folder = one(runs / "trim_sweep", f"spec/trim_sweep/tt_temp_{temperature}*")
        points, _ = sweep(folder)
        curves[temperature] = dict(points)
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    codes = sorted(curves[27])
    for temperature in TEMPERATURES:
        left.plot(codes, [curves[temperature][code] * 1e3 for code in codes], color=COLOURS[temperature],
                  label=f"{temperature} C")
        right.plot(codes, [(curves[temperature][code] - curves[27][code]) * 1e6 for code in codes],
                   color=COLOURS[temperature], label=f"{temperature} C")
    left.set_xlabel("signed code")
    left.set_ylabel("offset at the input (mV)")
    right.set_xlabel("signed code")
    right.set_ylabel("change from 27 C (uV)")
    for axes in (left, right):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(DOC / "trim_transfer.png", dpi=110)
    plt.close(figure)


def search(runs):
    time, x1, _, code = read_table(one(runs / "system", "spec/system/tt/search.txt").read_text())
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), sharex=True)
    upper.plot([t * 1e3 for t in time], [v * 1e3 for v in x1], color="tab:blue")
    upper.set_ylabel("x1 (mV)")
    lower.step([t * 1e3 for t in time], code, where="post", color="tab:red")
    lower.set_ylabel("code in force")
    lower.set_xlabel("time (ms)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "search.png", dpi=110)
    plt.close(figure)


def main(argv):
    runs = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "plots"
    try:
        frequency_response(runs)
        trim_transfer(runs)
        search(runs)
    except (MeasurementError, OSError, ValueError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main(sys.argv)
