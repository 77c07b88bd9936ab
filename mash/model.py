# =============================================================================
# model.py   Model records, trim fit and SNDR figures
# =============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import spectrum, trim

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("model/mash_model_pkg.sv", "model/mash_model.sv", "model/model_tb.sv", "rtl/mash_dsp.sv")
TOP = "model_tb"
PREFIX = "Vmodel_tb"

SAMPLES = 65536
DISCARD = 512
TONE_BIN = 129
BAND_BIN = 1024
SKIP_BINS = 3
LEVEL_DBFS = -3.0
HIGH_DBFS = -1.0
DOUT_LIMIT = 1 << 21


class ModelError(RuntimeError):
    pass


def emit(name, value):
    print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def read_params(path):
    """(name, value, source) of every line of a parameter file, in file order."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read the parameter file {path}: {error}") from None
    found, seen = [], set()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 3:
            raise ModelError(f"{path}, line {number}: {line.strip()!r} is not 'name value source'")
        try:
            float(words[1])
        except ValueError:
            raise ModelError(f"{path}, line {number}: {words[1]!r} is not a number") from None
        if words[0] in seen:
            raise ModelError(f"{path}, line {number}: {words[0]} is given twice")
        seen.add(words[0])
        found.append(tuple(words))
    if not found:
        raise ModelError(f"the parameter file {path} holds no parameter")
    return found


def run_seed():
    text = os.environ.get("SIGNOFF_SEED") or "1"
    try:
        return int(text)
    except ValueError:
        raise ModelError(f"SIGNOFF_SEED is {text!r}, not an integer") from None


# -----------------------------------------------------------------------------
# Verilator build and runs
# -----------------------------------------------------------------------------

def run(command, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot start {command[0]}: {error.strerror}") from None
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-10:])
        raise ModelError(f"{Path(command[0]).name} exited with {done.returncode}\n{tail}")
    return done.stdout


def make_variables(path):
    """Variables of a makefile written by Verilator, each as a list of words."""
    try:
        text = Path(path).read_text().replace("\\\n", " ")
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*\+?=(.*)", line)
        if match:
            found.setdefault(match.group(1), []).extend(match.group(2).split())
    return found


def compile_model(workdir, root=ROOT, sources=SOURCES):
    """Verilate the model bench and build it as one C++ unit, without optimization.

    Every run pays this build. One unit reads the runtime's headers once, and
    -O0 halves the compile for a record that runs in about a second anyway.
    """
    missing = [source for source in sources if not (Path(root) / source).is_file()]
    if missing:
        raise ModelError(f"missing source {', '.join(missing)} under {root}")
    build = Path(workdir).resolve() / "verilator"
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    run(["verilator", "--cc", "--exe", "--main", "--timing", "--timescale", "1ns/100fs",
         "--top-module", TOP, "--prefix", PREFIX, "-Mdir", str(build), *sources], root)

    variables = make_variables(build / f"{PREFIX}_classes.mk")
    runtime = Path(run(["verilator", "--getenv", "VERILATOR_ROOT"], root).strip()) / "include"
    units = [build / f"{name}.cpp" for group in ("VM_CLASSES_FAST", "VM_CLASSES_SLOW",
                                                 "VM_SUPPORT_FAST", "VM_SUPPORT_SLOW")
             for name in variables.get(group, [])]
    units += [runtime / f"{name}.cpp" for group in ("VM_GLOBAL_FAST", "VM_GLOBAL_SLOW")
              for name in variables.get(group, [])]
    absent = [str(unit) for unit in units if not unit.is_file()]
    if len(units) < 2 or absent:
        raise ModelError(f"Verilator's file list in {build} is empty or names absent files {absent}")
    (build / "unit.cpp").write_text("".join(f'#include "{unit}"\n' for unit in units))

    switches = ["VM_COVERAGE", "VM_TIMING", "VM_TRACE", "VM_TRACE_FST", "VM_TRACE_VCD", "VM_TRACE_SAIF"]
    defines = [f"-D{name}={variables.get(name, ['0'])[0]}" for name in switches]
    program = build / TOP
    run(["c++", "-O0", "-w", "-faligned-new", "-fcoroutines", "-DVERILATOR=1", "-DVM_SC=0", *defines,
         f"-I{build}", f"-I{runtime}", f"-I{runtime / 'vltstd'}", "unit.cpp", "-o", str(program),
         "-pthread", "-latomic"], build)
    return program


def read_dout(path, count=SAMPLES):
    """Exactly count signed decimal dout words."""
    try:
        words = trim.read_words(path)
    except trim.CaptureError as error:
        raise ModelError(str(error)) from None
    if words.size != count:
        raise ModelError(f"{path} holds {words.size} words, not {count}")
    if np.any(np.abs(words) >= DOUT_LIMIT):
        raise ModelError(f"{path} holds a word outside the 22-bit dout range")
    return words


def record(program, workdir, name, params, dbfs, seed, test_mode, ideal=False, trims=None, root=ROOT):
    """One model record through the logic, as dout words."""
    out = Path(workdir).resolve() / f"{name}.txt"
    if out.exists():
        out.unlink()
    settings = {
        "out": out, "dbfs": dbfs, "bin": TONE_BIN, "samples": SAMPLES, "discard": DISCARD,
        "seed": seed, "test_mode": int(test_mode), "ideal": int(ideal),
    }
    if params is not None:
        settings["params"] = Path(params).resolve()
    settings.update(trims or dict.fromkeys(trim.NAMES, 0))
    run([str(program), *(f"+{key}={value}" for key, value in settings.items())], root)
    return read_dout(out)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def sndr_of_dout(words):
    level = np.asarray(words, dtype=float) / trim.OUTPUT_SCALE
    return spectrum.sndr_db(level, TONE_BIN, BAND_BIN, signal_bins=1, skip_bins=SKIP_BINS)


def dsp_mismatches(capture, words, codes):
    """Words of a normal-mode record that differ from its test-mode capture combined here.

    Both records share the seed, so the codes are the same. The first two words
    depend on codes before the capture and are not compared.
    """
    k1, k2 = trim.split_words(capture)
    return int(np.count_nonzero(trim.dout_words(k1, k2, codes)[2:] != np.asarray(words)[2:]))


def procedure(workdir, params=None, seed=1, root=ROOT):
    """Figures of one model run, in print order."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    program = compile_model(workdir, root)

    def take(name, dbfs, test_mode, ideal=False, trims=None):
        return record(program, workdir, name, params, dbfs, seed, test_mode, ideal, trims, root)

    # Trimmed records
    capture = take("capture", LEVEL_DBFS, True)
    k1, k2 = trim.split_words(capture)
    codes = trim.fit(k1, k2, TONE_BIN)
    level = take("level", LEVEL_DBFS, False, trims=codes)
    high = take("high", HIGH_DBFS, False, trims=codes)

    # Ideal-NTF reference with its own level trims
    ideal_capture = take("ideal_capture", LEVEL_DBFS, True, ideal=True)
    ideal_codes = trim.fit(*trim.split_words(ideal_capture), TONE_BIN, levels_only=True)
    ideal = take("ideal_level", LEVEL_DBFS, False, ideal=True, trims=ideal_codes)

    figures = {"sndr_db": sndr_of_dout(level), "sndr_m1_db": sndr_of_dout(high)}
    figures["sndr_drop_db"] = figures["sndr_db"] - figures["sndr_m1_db"]
    figures["sndr_ideal_db"] = sndr_of_dout(ideal)
    figures["trim_gap_db"] = figures["sndr_ideal_db"] - figures["sndr_db"]
    figures["sndr_untrimmed_db"] = sndr_of_dout(trim.dout_words(k1, k2, {}))
    figures.update(codes)
    figures["trims_at_limit"] = sum(codes[name] in trim.pin_limits(name) for name in trim.NAMES)
    figures["ideal_trim_lo"], figures["ideal_trim_hi"] = ideal_codes["trim_lo"], ideal_codes["trim_hi"]
    figures["dsp_mismatches"] = dsp_mismatches(capture, level, codes) + dsp_mismatches(ideal_capture, ideal, ideal_codes)
    return figures


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mash.model")
    parser.add_argument("params", nargs="?", help="parameter file, 'name value source' a line")
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--nominal", action="store_true", help="run the model's own nominal values")
    parser.add_argument("--build-only", action="store_true", help="build the model bench and print its path")
    options = parser.parse_args(argv)
    if options.build_only:
        if options.nominal or options.params is not None:
            parser.error("--build-only takes no parameters")
    elif options.nominal == (options.params is not None):
        parser.error("give either a parameter file or --nominal")
    try:
        if options.build_only:
            print(compile_model(options.workdir))
            return 0
        seed = run_seed()
        if options.nominal:
            print("param all nominal from mash_model")
        else:
            for name, value, source in read_params(options.params):
                print(f"param {name} {value} from {source}")
        print(f"param seed {seed} from {'SIGNOFF_SEED' if os.environ.get('SIGNOFF_SEED') else 'default'}")
        figures = procedure(options.workdir, None if options.nominal else options.params, seed)
    except (ModelError, trim.CaptureError, ValueError) as error:
        print(f"Error: model: {error}")
        return 1
    for name, value in figures.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
