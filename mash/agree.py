# =============================================================================
# agree.py   Whole circuit's residue, power and model agreement
# =============================================================================

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import combine, params, post, residue, waves

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "mash_model_pkg.sv", ROOT / "model" / "agree_tb.sv"]


SWING_OUTPUT_V = 0.8          # differential, each output 0.4 V from its common mode


class AgreeError(RuntimeError):
    pass


def write_stimulus(path, cycles):
    lines = [f"{cycles['x1'][0]:.9e} {cycles['x2'][0]:.9e}"]
    for held, vref, bits in zip(cycles["held"], cycles["vref"], cycles["bits"]):
        lines.append(f"{held:.9e} {vref:.9e} {bits[0]} {bits[1]} {bits[2]}")
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, parameter_file, stimulus, count):
    binary = folder / "agree.vvp"
    output = folder / "model_states.txt"
    compile_step = subprocess.run(["iverilog", "-g2012", "-s", "agree_tb", "-o", str(binary)] + [str(s) for s in SOURCES],
                                  capture_output=True, text=True)
    if compile_step.returncode != 0:
        raise AgreeError(f"iverilog failed: {compile_step.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+params={parameter_file}", f"+in={stimulus}", f"+out={output}"],
                         capture_output=True, text=True)
    (folder / "agree_vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout.upper():
        raise AgreeError(f"the model's integrators failed; see {folder / 'agree_vvp.log'}")
    try:
        states = np.loadtxt(output, ndmin=2)
    except (OSError, ValueError) as error:
        raise AgreeError(f"cannot read {output}: {error}") from None
    if states.shape != (count, 2):
        raise AgreeError(f"{output} holds {states.shape[0]} rows of {states.shape[1]}, expected {count} of 2")
    return states


def rms_error_pct(model_x2, circuit_x2):
    """Difference of the two rms values of x2, in % of the circuit's."""
    model_x2, circuit_x2 = np.asarray(model_x2, float), np.asarray(circuit_x2, float)
    if model_x2.shape != circuit_x2.shape or model_x2.size < 8:
        raise AgreeError("the two x2 records must be equal and of eight cycles or more")
    if not (np.all(np.isfinite(model_x2)) and np.all(np.isfinite(circuit_x2))):
        raise AgreeError("an x2 record holds nan or inf")
    circuit_rms = np.sqrt(np.mean(circuit_x2 ** 2))
    if circuit_rms <= 0:
        raise AgreeError("the circuit's x2 is zero throughout")
    return float(100 * abs(np.sqrt(np.mean(model_x2 ** 2)) - circuit_rms) / circuit_rms)


def leak_difference_pct(figures):
    """Largest difference of the two integrators' leaks, model against circuit, in % of the circuit's.

    The leak of a step is Cs/(A Ci) for an OTA of gain A, so it follows each OTA's
    gain alone, while the capacitor ratios set the gain terms.
    """
    worst = 0.0
    for name in ("step_leak1_ppm", "step_leak2_ppm"):
        circuit, model = figures[f"circuit_{name}"], figures[f"model_{name}"]
        if not (np.isfinite(circuit) and np.isfinite(model)) or circuit <= 0:
            raise AgreeError(f"the circuit's {name} is {circuit:.4g}, so no leak can be compared")
        worst = max(worst, 100 * abs(model / circuit - 1))
    return float(worst)


def held_slopes(table, output):
    """Slope of a held DC transfer where its output crosses +output and -output."""
    sweep, vod = table["v-sweep"], waves.column(table, "vod")
    slopes = []
    for level in (output, -output):
        index = np.nonzero(np.diff(np.sign(vod - level)))[0]
        if index.size != 1:
            raise AgreeError(f"the held transfer crosses {level:+.2f} V {index.size} times, not once")
        near = slice(max(index[0] - 2, 0), index[0] + 4)
        if sweep[near].size < 3:
            raise AgreeError(f"the held transfer has too few points near {level:+.2f} V")
        slopes.append(abs(np.polyfit(sweep[near], vod[near], 1)[0]))
    return slopes


def tanh_slope(gain, vsat, output):
    """Slope of the model's vod = vsat tanh(gain vin / vsat) where it gives vod = output."""
    if gain <= 0 or vsat <= 0:
        raise AgreeError(f"the model's gain {gain:.4g} and vsat {vsat:.4g} must be positive")
    ratio = abs(output) / vsat
    return gain * (1 - ratio ** 2) if ratio < 1 else 0.0


def transfer_error_pct(tables, values, output=SWING_OUTPUT_V):
    """Largest error of the model's OTA gain at the swing point against the held transfers, in %."""
    worst = 0.0
    for stage, table in tables.items():
        model = tanh_slope(values[f"gain{stage}"], values[f"vsat{stage}"], output)
        for circuit in held_slopes(table, output):
            worst = max(worst, 100 * abs(model / circuit - 1))
    return float(worst)


def model_series(cycles, states):
    """The model's x1 and x2 on the circuit's scored cycles, from the circuit's first state."""
    x1 = np.concatenate([[cycles["x1"][0]], states[:-1, 0]])
    x2 = np.concatenate([[cycles["x2"][0]], states[:-1, 1]])
    return x1, x2


def compare(cycles, states):
    """Model states after each cycle against the circuit's at the next scored instant.

    Beside the rms figures, each integrator's one-step fit and the residue against
    the ideal rebuild are printed for both, on the same held samples, references and
    codes, with the model's term less the circuit's.
    """
    circuit_x2 = cycles["x2"][1:]
    model_x2 = states[:-1, 1]
    circuit_rms = np.sqrt(np.mean(circuit_x2 ** 2))
    figures = {
        "x2_rms_error_pct": rms_error_pct(model_x2, circuit_x2),
        "x2_difference_pct": float(100 * np.sqrt(np.mean((model_x2 - circuit_x2) ** 2)) / circuit_rms),
        "x1_difference_pct": float(100 * np.sqrt(np.mean((states[:-1, 0] - cycles["x1"][1:]) ** 2))
                                   / np.sqrt(np.mean(cycles["x1"][1:] ** 2))),
        "x2_circuit_rms_mv": float(1e3 * circuit_rms),
        "x2_model_rms_mv": float(1e3 * np.sqrt(np.mean(model_x2 ** 2))),
    }
    level = combine.stage1_level(cycles["bits"])
    samples = (cycles["held"], level, cycles["vref"])
    circuit = residue.one_step_fit(*samples, cycles["x1"], cycles["x2"])
    model_x1, model_x2_series = model_series(cycles, states)
    model = residue.one_step_fit(*samples, model_x1, model_x2_series)
    circuit["residue_error_pct"] = residue.residue_error(*samples, cycles["x1"], cycles["x2"])[0]
    model["residue_error_pct"] = residue.residue_error(*samples, model_x1, model_x2_series)[0]
    for name in circuit:
        figures[f"circuit_{name}"] = circuit[name]
        figures[f"model_{name}"] = model[name]
        figures[f"difference_{name}"] = model[name] - circuit[name]
    return figures


def run_circuit(folder):
    """The mod deck on the run's header and netlist, in a folder of its own."""
    header, cells = params.signoff_files()
    deck = (ROOT / "benches" / "mod.sp").read_text().splitlines()
    body = [params.absolute_include(line) for line in deck[1:]]
    params.run_deck(folder, "mod", params.composed(deck[0], [header, cells], "\n".join(params.without_end(body))))


def main(argv=None):
    options = argparse.ArgumentParser(prog="python3 -m mash.agree")
    options.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/mod"))
    options.add_argument("--discard", type=int, default=12)
    options.add_argument("--cycles", type=int, default=144)
    options.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    args = options.parse_args(argv)
    folder = Path(args.folder)
    read = post.parser().parse_args(["mod", "--folder", str(folder / "mod"), "--discard", str(args.discard),
                                     "--cycles", str(args.cycles), "--vdd", str(args.vdd)])
    try:
        # Model parameters of this corner and sample, noise off
        values = params.block_values(folder) + [("noise_uv", 0.0, "off")]
        parameter_file = folder / "params.txt"
        params.write(parameter_file, values)
        for name, value, source in values:
            print(f"param {name} {value:.6g} from {source}")

        # Whole circuit: residue and power
        run_circuit(folder / "mod")
        post.mod(folder / "mod", read)

        # Model integrators on the same held samples
        cycles = post.mod_cycles(waves.read(folder / "mod" / "mod.dat"), read)[0]
        stimulus = folder / "stimulus.txt"
        write_stimulus(stimulus, cycles)
        states = run_model(folder, parameter_file, stimulus, args.cycles)
        figures = compare(cycles, states)
        figures["leak_difference_pct"] = leak_difference_pct(figures)
        tables = {stage: params.read_columns(folder / f"ota{stage}" / "ota_dc.dat") for stage in (1, 2)}
        figures["transfer_error_pct"] = transfer_error_pct(tables, {name: value for name, value, _ in values})
    except (params.ParameterError, AgreeError, post.MeasureError, waves.WaveError, ValueError) as error:
        print(f"Error: mod: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
