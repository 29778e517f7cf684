"""The model bench: block figures at the corner, the model's AC response with them, and the
transistors' AC response, compared on the corner frequency."""

import os
import re
import subprocess
import sys
from pathlib import Path

from measure import MeasurementError, figure
from system import SimulationError, deck, simulate

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "model" / "lowpass.va"
OTAS = (1, 2, 3, 4)
COLD, ROOM, HOT = -40.0, 27.0, 105.0
FULL_SCALE = 255


def nominal_step():
    """The model's step at the fixture's vref, read from the model and the fixture's source."""
    model_text = MODEL_SOURCE.read_text()
    units = [re.search(rf"parameter real {name} = (\S+) ", model_text)
             for name in ("reference_resistor_units", "reference_branch_units")]
    source = re.search(r"(?m)^Vreference reference_source 0 (\S+)$",
                       (ROOT / "benches" / "sources.spice").read_text())
    if None in units or source is None:
        raise MeasurementError("the model's reference units or the fixture's vref cannot be read")
    return float(source[1]) / (float(units[0][1]) * float(units[1][1]))


NOMINAL_STEP = nominal_step()


def capacitances(blocks):
    """Differential capacitance of x1 and of the output, in farads, from the blocks run."""
    fetch = lambda name: figure(blocks, name) * 1e-15
    x1 = (fetch("c1_ff") + fetch("output1_ff") + fetch("output3_ff") + fetch("switch_x1_ff")
          + fetch("input2_ff") + fetch("latch_ff"))
    output = (fetch("c2_ff") + fetch("output2_ff") + fetch("output4_ff") + fetch("switch_out_ff")
              + fetch("input3_ff") + fetch("input4_ff"))
    return x1, output


def model_parameters(blocks):
    """The model's parameters from the blocks run: transconductance, gain and node capacitance."""
    parameters = {}
    for ota in OTAS:
        transconductance = figure(blocks, f"g{ota}_us") * 1e-6
        output_conductance = figure(blocks, f"output{ota}_ns") * 1e-9
        if transconductance <= 0 or output_conductance <= 0:
            raise MeasurementError(f"OTA{ota} gives a transconductance of {transconductance:.4g} S "
                                   f"and an output conductance of {output_conductance:.4g} S")
        parameters[f"g{ota}"] = transconductance
        parameters[f"gain{ota}"] = transconductance / output_conductance
    parameters["c1"], parameters["c2"] = capacitances(blocks)
    if min(parameters["c1"], parameters["c2"]) <= 0:
        raise MeasurementError(f"a node capacitance is not positive: {parameters['c1']:.4g} F, {parameters['c2']:.4g} F")
    return parameters


def model_card(parameters):
    words = " ".join(f"{name}={value:.6e}" for name, value in parameters.items())
    return f".model filter_model lowpass_model {words}\n"


def fc_error_pct(model_hz, transistor_hz):
    if not (model_hz > 0 and transistor_hz > 0):
        raise MeasurementError(f"corner frequencies must be positive: model {model_hz}, transistors {transistor_hz}")
    return 100 * abs(model_hz - transistor_hz) / transistor_hz


def compile_model(folder):
    image = folder / "lowpass.osdi"
    done = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(image)], capture_output=True, text=True)
    if done.returncode or not image.exists():
        raise SimulationError(f"openvaf: {done.stdout}{done.stderr}")
    return image


def model_deck(folder, image, parameters):
    """benches/ac.sp with the model in place of the transistors."""
    lines = [f"* model at {os.environ.get('SIGNOFF_CORNER', '?')}", f".param vdd={os.environ['SIGNOFF_VDD']}",
             f".temp {os.environ['SIGNOFF_TEMP']}", model_card(parameters).strip()]
    for line in (ROOT / "benches" / "ac.sp").read_text().splitlines()[1:]:
        match = re.match(r"\.include\s+(\S+)", line)
        if match and match[1] == "benches/fixture.spice":
            line = ".include benches/model_fixture.spice"
            match = re.match(r"\.include\s+(\S+)", line)
        if match:
            for included in (ROOT / match[1]).read_text().splitlines():
                inner = re.match(r"\.include\s+(\S+)", included)
                lines.append(f'.include "{ROOT / inner[1]}"' if inner else included)
            continue
        lines.append(line.replace("ac_response.txt", "model_response.txt"))
        if line.strip().lower() == ".control":
            lines += [f"pre_osdi {image}", "set num_threads=1"]
    path = folder / "model_ac.sp"
    path.write_text("\n".join(lines) + "\n.end\n")
    return path


def spreads(offset_run):
    """Input-referred offset, drift and trim step of one part, from the DC run of the filter."""
    gain = figure(offset_run, "dc_gain")
    if not 0.5 < gain < 2:
        raise MeasurementError(f"the filter's DC gain is {gain:.4g}, not near 1")
    output = {(code, side): figure(offset_run, f"output_{code}_{side}_uv") * 1e-6
              for code in ("zero", "up", "down") for side in ("room", "cold", "hot")}
    span = {side: output["up", side] - output["down", side] for side in ("room", "cold", "hot")}
    if span["room"] <= 0:
        raise MeasurementError("the output does not rise from the full negative code to the full positive one")
    step = span["room"] / gain / (2 * FULL_SCALE)
    return {
        "offset_uv": output["zero", "room"] / gain * 1e6,
        "offset_cold_uv": output["zero", "cold"] / gain * 1e6,
        "offset_hot_uv": output["zero", "hot"] / gain * 1e6,
        "drift_uv_per_c": (output["zero", "hot"] - output["zero", "cold"]) / gain / (HOT - COLD) * 1e6,
        "step_uv": step * 1e6,
        "step_error": step / NOMINAL_STEP - 1,
        "step_tc_ppm": (span["hot"] - span["cold"]) / span["room"] / (HOT - COLD) * 1e6,
    }


def main(folder):
    folder = Path(folder)
    blocks = simulate(deck("model_blocks", folder))
    parameters = model_parameters(blocks)
    transistors = simulate(deck("ac", folder))
    if os.environ.get("SIGNOFF_SPREADS", "0") not in ("0", ""):
        offset_run = simulate(deck("model_offset", folder))
        part = spreads(offset_run)
        print(f"vth_shift_mv = {figure(offset_run, 'vth_shift_mv'):.6g}")
        parameters.update(step_error=part["step_error"], step_tc=part["step_tc_ppm"] * 1e-6)
        for name, value in part.items():
            print(f"{name} = {value:.6g}")
    (folder / "model_card.spice").write_text(model_card(parameters))
    model = simulate(model_deck(folder, compile_model(folder), parameters))

    for ota in OTAS:
        print(f"g{ota}_us = {parameters[f'g{ota}'] * 1e6:.6g}")
        print(f"gain{ota} = {parameters[f'gain{ota}']:.6g}")
    print(f"c1_pf = {parameters['c1'] * 1e12:.6g}")
    print(f"c2_pf = {parameters['c2'] * 1e12:.6g}")
    fc_model, fc_transistors = figure(model, "fc_khz"), figure(transistors, "fc_khz")
    print(f"fc_model_khz = {fc_model:.6g}")
    print(f"fc_transistor_khz = {fc_transistors:.6g}")
    print(f"gain_model_db = {figure(model, 'gain_db'):.6g}")
    print(f"gain_transistor_db = {figure(transistors, 'gain_db'):.6g}")
    print(f"fc_error_pct = {fc_error_pct(fc_model, fc_transistors):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (MeasurementError, SimulationError, OSError, KeyError, IndexError, ValueError) as error:
        sys.exit(f"model: {error}")
