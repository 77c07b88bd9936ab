# =============================================================================
# agree.py   Model integrators against the whole circuit
# =============================================================================

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import params, post, waves

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "mash_model_pkg.sv", ROOT / "model" / "agree_tb.sv"]


class AgreeError(RuntimeError):
    pass


def circuit_cycles(folder, discard, cycles, vdd):
    """Held input, reference, bits and integrator outputs of each scored cycle, as mod reads them."""
    options = argparse.Namespace(discard=discard, cycles=cycles, hold_delay=0.0, vdd=vdd)
    return post.mod_cycles(waves.read(folder / "mod.dat"), options)[0]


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


def compare(cycles, states):
    """Model states after each cycle against the circuit's at the next scored instant."""
    circuit_x2 = cycles["x2"][1:]
    model_x2 = states[:-1, 1]
    circuit_rms = np.sqrt(np.mean(circuit_x2 ** 2))
    return {
        "x2_rms_error_pct": rms_error_pct(model_x2, circuit_x2),
        "x2_difference_pct": float(100 * np.sqrt(np.mean((model_x2 - circuit_x2) ** 2)) / circuit_rms),
        "x1_difference_pct": float(100 * np.sqrt(np.mean((states[:-1, 0] - cycles["x1"][1:]) ** 2))
                                   / np.sqrt(np.mean(cycles["x1"][1:] ** 2))),
        "x2_circuit_rms_mv": float(1e3 * circuit_rms),
        "x2_model_rms_mv": float(1e3 * np.sqrt(np.mean(model_x2 ** 2))),
    }


def main(argv=None):
    options = argparse.ArgumentParser(prog="python3 -m mash.agree")
    options.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/agree"))
    options.add_argument("--discard", type=int, default=12)
    options.add_argument("--cycles", type=int, default=144)
    options.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    args = options.parse_args(argv)
    folder = Path(args.folder)
    try:
        header, cells = params.signoff_files()
        values = params.block_values(folder) + [("noise_uv", 0.0, "off")]
        parameter_file = folder / "params.txt"
        params.write(parameter_file, values)

        deck = (ROOT / "benches" / "mod.sp").read_text().splitlines()
        body = [params.absolute_include(line) for line in deck[1:]]
        params.run_deck(folder / "mod", "mod", params.composed(deck[0], [header, cells], "\n".join(params.without_end(body))))
        cycles = circuit_cycles(folder / "mod", args.discard, args.cycles, args.vdd)
        stimulus = folder / "stimulus.txt"
        write_stimulus(stimulus, cycles)
        states = run_model(folder, parameter_file, stimulus, args.cycles)
        figures = compare(cycles, states)
    except (params.ParameterError, AgreeError, post.MeasureError, ValueError) as error:
        print(f"Error: agree: {error}")
        return 1
    for name, value, source in values:
        print(f"param {name} {value:.6g} from {source}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
