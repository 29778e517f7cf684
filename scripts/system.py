"""The system bench: a DC search for the best code, then the whole job in one transient.

The logic's co-simulation can run only once in an ngspice process, so the DC search runs in a
process of its own with the logic's reset levels in its place. Both decks hold the same kit
devices in the same order, so they draw the same mismatch, and both print one device's
threshold shift to show it."""

import os
import re
import subprocess
import sys
from pathlib import Path

from measure import MeasurementError, figure, read_table, rejection_db, tone

ROOT = Path(__file__).resolve().parents[1]
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
WINDOW = (6.2e-3, 6.4e-3)
PASS_HZ, STOP_HZ = 10e3, 1e6
FAILURE = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                     r"no such command|Unable to open|mismatched|can not be reused|failed!")


class SimulationError(RuntimeError):
    pass


def deck(bench, folder):
    """A bench deck with the corner's header and the cells' netlist, runnable in the run folder."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    lines = [f"* {bench} at {os.environ.get('SIGNOFF_CORNER', '?')}",
             f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    if not re.search(r"(?im)^\.subckt\s+sg13g2_buf_1\b", netlist):
        lines.append(f'.include "{os.environ["PDK_ROOT"]}/{STANDARD_CELLS}"')
    for line in (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]:
        match = re.match(r"\.include\s+(\S+)", line)
        lines.append(f'.include "{ROOT / match[1]}"' if match else line)
    text = "\n".join(lines) + "\n.end\n"
    # ngspice lowers the case of sim_args, so the image is linked into the run folder.
    link = folder / "trim_ctrl.vvp"
    if "trim_logic" in text:
        link.unlink(missing_ok=True)
        link.symlink_to(ROOT / "build" / "logic" / "trim_ctrl.vvp")
    path = folder / f"{bench}.sp"
    path.write_text(text)
    return path


def simulate(path):
    # ngspice writes its notes to stderr, unbuffered, so a shared file can split a printed line.
    log, notes = path.with_suffix(".log"), path.with_suffix(".err")
    with open(log, "w") as out, open(notes, "w") as err:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=out, stderr=err)
    text = log.read_text(errors="replace")
    found = FAILURE.search(text) or FAILURE.search(notes.read_text(errors="replace"))
    if done.returncode or found:
        raise SimulationError(f"{path.name}: {found[0] if found else f'exit code {done.returncode}'}; see {log} and {notes}")
    return text


def main(folder):
    folder = Path(folder)
    if not (ROOT / "build/logic/trim_ctrl.vvp").exists():
        raise SimulationError("build/logic/trim_ctrl.vvp is missing; run make build")
    dc = simulate(deck("system_dc", folder))
    tran = simulate(deck("system_tran", folder))

    witness_dc, witness_tran = figure(dc, "witness_delvto_uv"), figure(tran, "witness_delvto_uv")
    if abs(witness_dc - witness_tran) > 1e-3:
        raise SimulationError(f"the two runs drew different mismatch: {witness_dc} and {witness_tran} uV")
    best, searched = figure(dc, "best"), figure(tran, "searched")
    vos_code0_uv = figure(dc, "vos_code0_uv")
    x1_mv = figure(tran, "x1_at_strobe_mv")
    print(f"witness_delvto_uv = {witness_dc:.6g}")
    print(f"best_code = {round(best)}")
    print(f"searched_code = {round(searched)}")
    print(f"code_error = {round(abs(searched - best))}")
    print(f"search_ms = {figure(tran, 'search_ms'):.6g}")
    print(f"vos_code0_uv = {vos_code0_uv:.6g}")
    print(f"test_gain = {x1_mv * 1e3 / vos_code0_uv:.6g}")

    time, output, _, source = read_table((folder / "tones.txt").read_text())
    amplitude = {(name, hz): tone(time, values, hz, *WINDOW) for name, values in (("in", source), ("out", output))
                 for hz in (PASS_HZ, STOP_HZ)}
    print(f"tone_10khz_out_mv = {amplitude['out', PASS_HZ] * 1e3:.6g}")
    print(f"tone_1mhz_out_mv = {amplitude['out', STOP_HZ] * 1e3:.6g}")
    value = rejection_db(amplitude["in", PASS_HZ], amplitude["out", PASS_HZ], amplitude["in", STOP_HZ], amplitude["out", STOP_HZ])
    print(f"rejection_db = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (MeasurementError, SimulationError, OSError, KeyError, IndexError, ValueError) as error:
        sys.exit(f"system: {error}")
