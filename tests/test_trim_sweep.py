import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from measure import MeasurementError, step_statistics
import code_ramp
from code_ramp import HOLD, START
from trim_sweep import MAJOR_TRANSITIONS, sweep


def staircase(t):
    return -255 if t < START else min(255, -254 + math.floor((t - START) / HOLD))


def write_run(folder, step, gain=1.0, lag=None, points=None, fallback=()):
    """A staircase of equal steps; lag maps a code to the amount by which its plateau is read short."""
    lag = lag or {}
    times = [START + (j + share) * HOLD for j in range(-4, 512) for share in (0.05, 0.5, 0.95)]
    rows = "\n".join(f"{t:.9e} {gain * step * (staircase(t) - lag.get(staircase(t), 0)):.9e}" for t in times)
    (folder / "sweep.txt").write_text(rows + "\n")
    codes = sorted({code for pair in MAJOR_TRANSITIONS for code in pair}) if points is None else points
    lines = "\n".join(("Note: Transient op started\nNote: Transient op finished successfully\n" if code in fallback else "")
                      + f"point {code} {gain * step * code:.9e}" for code in codes)
    (folder / "run.log").write_text(f"dc_gain = {gain}\n{lines}\n")


def test_generated_staircase_is_current(tmp_path):
    code_ramp.main(tmp_path / "code_ramp.spice")
    assert (tmp_path / "code_ramp.spice").read_text() == (ROOT / "benches/code_ramp.spice").read_text()


def test_known_step_and_gain(tmp_path):
    write_run(tmp_path, 60e-6, gain=0.98)
    offsets, disagreement = sweep(tmp_path)
    figures = step_statistics(offsets)
    assert figures["step_mean_uv"] == pytest.approx(60, rel=1e-6)
    assert figures["range_up_mv"] == pytest.approx(15.3, rel=1e-6)
    assert disagreement == pytest.approx(0, abs=1e-12)


def test_swapped_sign_is_negative(tmp_path):
    write_run(tmp_path, -60e-6)
    assert step_statistics(sweep(tmp_path)[0])["step_max_uv"] < 0


def test_unsettled_major_transition_fails(tmp_path):
    # code 128 read a third of a step short of its operating point
    write_run(tmp_path, 60e-6, lag={128: 1 / 3})
    with pytest.raises(MeasurementError, match="127 to 128"):
        sweep(tmp_path)


def test_small_lag_is_measured(tmp_path):
    write_run(tmp_path, 60e-6, lag={-63: 1.5e-6 / 60e-6})
    assert sweep(tmp_path)[1] == pytest.approx(1.5e-6, rel=1e-3)


def test_missing_operating_point_fails(tmp_path):
    write_run(tmp_path, 60e-6, points=[0, 1, 63, 64])
    with pytest.raises(MeasurementError, match="no operating point"):
        sweep(tmp_path)


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(OSError):
        sweep(tmp_path)
    write_run(tmp_path, 60e-6)
    (tmp_path / "sweep.txt").write_text("0 1 0\n")
    with pytest.raises(MeasurementError):
        sweep(tmp_path)


def test_operating_point_from_the_transient_fallback_fails(tmp_path):
    write_run(tmp_path, 60e-6, fallback=[192])
    with pytest.raises(MeasurementError, match="code 192 came from"):
        sweep(tmp_path)


def test_fallback_of_the_sweep_itself_is_not_a_point(tmp_path):
    write_run(tmp_path, 60e-6)
    log = tmp_path / "run.log"
    log.write_text(log.read_text() + "Note: Transient op started\nNote: Transient op finished successfully\n")
    assert sweep(tmp_path)[1] == pytest.approx(0, abs=1e-12)
