import random
import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from measure import MeasurementError
import model
import model_records

CASES = ROOT / "tests" / "cases" / "model"


def known(name):
    return (CASES / name).read_text()


def test_parameters_of_known_blocks():
    parameters = model.model_parameters(known("blocks_known.log"))
    assert parameters["g1"] == pytest.approx(7e-6)
    assert parameters["g4"] == pytest.approx(4e-6)
    assert parameters["gain1"] == pytest.approx(1000)
    assert parameters["gain2"] == pytest.approx(2000)
    assert parameters["gain3"] == pytest.approx(5000)
    assert parameters["gain4"] == pytest.approx(500)
    # x1: C1, OTA1 and OTA3 outputs, the switches, OTA2's input and the latch
    assert parameters["c1"] == pytest.approx((16000 + 100 + 300 + 50 + 20 + 10) * 1e-15)
    # output: C2, OTA2 and OTA4 outputs, the switches, and the inputs of OTA3 and OTA4
    assert parameters["c2"] == pytest.approx((8000 + 200 + 400 + 60 + 30 + 40) * 1e-15)


def test_missing_block_figure_fails():
    text = known("blocks_known.log").replace("latch_ff", "latch_capacitance")
    with pytest.raises(MeasurementError, match="latch_ff"):
        model.model_parameters(text)


def test_garbled_block_figure_fails():
    text = known("blocks_known.log").replace("g3_us = 5.0000000000e+00", "g3_us = nan")
    with pytest.raises(MeasurementError):
        model.model_parameters(text)


def test_negative_transconductance_fails():
    text = known("blocks_known.log").replace("g2_us = 6.0", "g2_us = -6.0")
    with pytest.raises(MeasurementError, match="OTA2"):
        model.model_parameters(text)


@pytest.mark.parametrize("model_hz, transistor_hz, error", [(95e3, 100e3, 5.0), (105e3, 100e3, 5.0),
                                                             (100e3, 50e3, 100.0), (50e3, 100e3, 50.0)])
def test_fc_error_is_relative_to_the_transistors(model_hz, transistor_hz, error):
    assert model.fc_error_pct(model_hz, transistor_hz) == pytest.approx(error)


def test_fc_error_refuses_a_missing_frequency():
    with pytest.raises(MeasurementError):
        model.fc_error_pct(0, 100e3)
    with pytest.raises(MeasurementError):
        model.fc_error_pct(100e3, -1)


def test_spreads_of_a_known_part():
    part = model.spreads(known("offset_known.log"))
    assert part["offset_uv"] == pytest.approx(1000)
    assert part["offset_cold_uv"] == pytest.approx(900)
    assert part["offset_hot_uv"] == pytest.approx(1300)
    assert part["drift_uv_per_c"] == pytest.approx(400 / 145)
    assert part["step_uv"] == pytest.approx(60)
    assert part["step_error"] == pytest.approx(60e-6 / model.NOMINAL_STEP - 1)
    assert part["step_tc_ppm"] == pytest.approx(100, rel=1e-4)


def test_spreads_refuse_a_falling_transfer():
    text = known("offset_known.log")
    swapped = (text.replace("output_up_", "output_held_").replace("output_down_", "output_up_")
               .replace("output_held_", "output_down_"))
    with pytest.raises(MeasurementError, match="does not rise"):
        model.spreads(swapped)


def test_spreads_refuse_a_missing_reading():
    text = "\n".join(line for line in known("offset_known.log").splitlines() if "down_hot" not in line)
    with pytest.raises(MeasurementError, match="output_down_hot_uv"):
        model.spreads(text)


def test_cholesky_of_a_known_matrix():
    lower = model_records.cholesky([[4.0, 2.0], [2.0, 10.0]])
    assert sum(lower, []) == pytest.approx([2.0, 0.0, 1.0, 3.0])


def test_cholesky_keeps_a_constant_column_zero():
    lower = model_records.cholesky([[1.0, 0.0], [0.0, 0.0]])
    assert sum(lower, []) == pytest.approx([1.0, 0.0, 0.0, 0.0])


def test_cholesky_refuses_an_indefinite_matrix():
    with pytest.raises(MeasurementError):
        model_records.cholesky([[1.0, 2.0], [2.0, 1.0]])


def test_parts_keep_the_samples_mean_and_correlation():
    generator = random.Random(7)
    samples = []
    for _ in range(200):
        a = generator.gauss(0, 1)
        samples.append({"offset_uv": 1000 * a, "drift_uv_per_c": 1 + 0.5 * a + 0.1 * generator.gauss(0, 1)})
    parts = model_records.draw_parts(samples, 20000, seed=3)
    offsets = [part["offset_uv"] for part in parts]
    drifts = [part["drift_uv_per_c"] for part in parts]
    assert statistics.fmean(drifts) == pytest.approx(statistics.fmean(s["drift_uv_per_c"] for s in samples), abs=0.02)
    assert statistics.stdev(offsets) == pytest.approx(statistics.stdev(s["offset_uv"] for s in samples), rel=0.05)
    assert statistics.correlation(offsets, drifts) == pytest.approx(0.98, abs=0.02)


def test_parts_need_samples():
    with pytest.raises(MeasurementError):
        model_records.draw_parts([{"offset_uv": 1.0}, {"offset_uv": 2.0}], 10, seed=1)


def part_lines(part, readings):
    """readings: {neighbour: {temperature: output in volts}}"""
    return "\n".join(f"part {part} {neighbour} {temperature} {neighbour} {value:.6e}"
                     for neighbour, values in readings.items() for temperature, value in values.items())


def test_part_results_pick_the_worst_in_either_order():
    good = {-40: 10e-6, 27: 0.0, 105: -20e-6}
    bad = {-40: 600e-6, 27: 300e-6, 105: 100e-6}
    for neighbours in ({-1: bad, 0: good, 1: good}, {-1: good, 0: good, 1: bad}):
        results = model_records.part_results(part_lines(4, neighbours), gain=1.0)
        best, worst = results[4]
        assert best[0] == pytest.approx(20e-6)
        assert best[1] == pytest.approx(20e-6 / 78)
        assert worst[0] == pytest.approx(600e-6)
        assert worst[1] == pytest.approx(300e-6 / 67)


def test_part_results_divide_by_the_gain():
    readings = {0: {-40: 200e-6, 27: 100e-6, 105: 0.0}}
    best, _ = model_records.part_results(part_lines(1, readings), gain=0.5)[1]
    assert best[0] == pytest.approx(400e-6)
    assert best[1] == pytest.approx(200e-6 / 67)


def test_part_results_refuse_a_missing_temperature():
    with pytest.raises(MeasurementError, match="temperature"):
        model_records.part_results(part_lines(2, {0: {-40: 0.0, 27: 0.0}}), gain=1.0)


def test_share_counts_both_limits():
    results = {1: ((400e-6, 3e-6), (400e-6, 3e-6)), 2: ((600e-6, 1e-6), (600e-6, 1e-6)),
               3: ((100e-6, 4e-6), (100e-6, 4e-6)), 4: ((100e-6, 1e-6), (700e-6, 1e-6))}
    assert model_records.share(results, 0) == pytest.approx(0.5)
    assert model_records.share(results, 1) == pytest.approx(0.25)


def test_transfer_of_known_steps():
    lines = ["dc_gain = 2.0"] + [f"point {t} {code} {2.0 * 60e-6 * code:.9e}"
                                 for t in (-40, 27, 105) for code in range(-255, 256)]
    figures = model_records.transfer_figures("\n".join(lines))
    assert figures[27]["step_mean_uv"] == pytest.approx(60)
    assert figures[105]["range_up_mv"] == pytest.approx(15.3)
    assert figures[-40]["range_down_mv"] == pytest.approx(15.3)


def test_transfer_refuses_a_missing_temperature():
    lines = ["dc_gain = 1.0"] + [f"point 27 {code} {60e-6 * code:.9e}" for code in range(-255, 256)]
    with pytest.raises(MeasurementError, match="-40"):
        model_records.transfer_figures("\n".join(lines))


MODEL_IMAGE = ROOT / "build" / "model" / "lowpass.osdi"
CARD = ".model filter_model lowpass_model g1=7e-6 g2=7e-6 g3=7e-6 g4=7e-6 c1=16.5e-12 c2=8.3e-12"


def test_parts_on_the_model(tmp_path):
    """Needs make model. Offsets of either sign and a drift, with a known best code each."""
    if not MODEL_IMAGE.exists():
        pytest.fail(f"{MODEL_IMAGE} is missing; run make model")
    step = model.NOMINAL_STEP
    parts = [{"offset_uv": -266.0, "drift_uv_per_c": 0.0, "step_error": 0.0, "step_tc_ppm": 0.0},
             {"offset_uv": 1000.0, "drift_uv_per_c": 2.0, "step_error": 0.0, "step_tc_ppm": 0.0},
             {"offset_uv": -9000.0, "drift_uv_per_c": -1.0, "step_error": 0.02, "step_tc_ppm": 0.0}]
    results = model_records.evaluate_parts(CARD, 1.2, parts, tmp_path)
    assert model_records.evaluate_parts(CARD, 1.2, parts[:1], tmp_path)[0] == results[0]
    for index, part in enumerate(parts):
        code = round(-part["offset_uv"] * 1e-6 / (step * (1 + part["step_error"])))
        residual = part["offset_uv"] * 1e-6 + code * step * (1 + part["step_error"])
        best, _ = results[index]
        worst = max(abs(residual + part["drift_uv_per_c"] * 1e-6 * (temperature - 27)) for temperature in (-40, 27, 105))
        assert best[0] == pytest.approx(worst, abs=3e-6)
        assert best[1] == pytest.approx(abs(part["drift_uv_per_c"]) * 1e-6, abs=0.05e-6)
