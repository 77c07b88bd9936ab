# =============================================================================
# datasheet_plots.py   Datasheet plots from a CI run's folders
# =============================================================================
# python3 scripts/datasheet_plots.py build/signoff/mash/spec doc
# Writes model_spectrum.png, model_sndr_level.png and conv_spectrum.png. The
# level sweep reruns the model on the typical run's parameters and trims.

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mash import combine, model, post, spectrum, trim, waves  # noqa: E402

FS = 512e3
LEVELS = [-80, -60, -40, -30, -20, -10, -6, -3, -2, -1, 0]
FIGURE = (6.4, 3.6)


def figures_of(log):
    text = log.read_text()
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+|inf)$", text, re.MULTILINE)}


def spectrum_dbfs(record, full_scale):
    length = record.size
    window = spectrum.periodic_hann(length)
    magnitude = np.abs(np.fft.rfft((record - record.mean()) * window)) / (window.sum() / 2)
    return np.arange(magnitude.size) * FS / length, 20 * np.log10(np.maximum(magnitude, 1e-12) / full_scale)


def plot_spectrum(frequency, level, title, path):
    figure, axes = plt.subplots(figsize=FIGURE)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.6)
    axes.axvline(8e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def model_runs(spec):
    runs = {}
    for folder in sorted((spec / "model").iterdir()):
        log = folder / "command.log"
        if log.is_file():
            figures = figures_of(log)
            if "sndr_db" in figures:
                runs[folder.name] = (folder, figures)
    if not runs:
        raise SystemExit(f"no model run with sndr_db under {spec / 'model'}")
    return runs


def model_spectrum(runs, out):
    name, (folder, figures) = min(runs.items(), key=lambda item: item[1][1]["sndr_db"])
    words = model.read_dout(folder / "level.txt")
    frequency, level = spectrum_dbfs(words / trim.OUTPUT_SCALE, combine_full_scale())
    plot_spectrum(frequency, level, f"Model, -3 dBFS after trim, {name.replace('_sample_', ', sample ')}: {figures['sndr_db']:.1f} dB SNDR",
                  out / "model_spectrum.png")
    return name


def combine_full_scale():
    return 0.8           # input full scale in units of the DAC range


def model_level_sweep(runs, out, work):
    folder, figures = runs["tt"]
    codes = {name: int(figures[name]) for name in trim.NAMES}
    program = model.compile_model(work)
    sndr = []
    for dbfs in LEVELS:
        words = model.record(program, work, "sweep", folder / "params.txt", dbfs, 1, False, trims=codes)
        sndr.append(model.sndr_of_dout(words))
    figure, axes = plt.subplots(figsize=FIGURE)
    axes.plot(LEVELS, sndr, marker="o")
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("Model at tt, trims of the tt run, 1007.8 Hz", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_sndr_level.png", dpi=100)
    plt.close(figure)
    return dict(zip(LEVELS, sndr))


def conv_spectrum(spec, out):
    options = argparse.Namespace(vdd=1.8, discard=128, samples=1024)
    stage1, stage2, _, _ = post.conv_levels(waves.read(spec / "conv" / "tt" / "conv.dat"), options)
    output = combine.combine(stage1, stage2)
    frequency, level = spectrum_dbfs(output, combine_full_scale())
    sndr = spectrum.sndr_db(output, 3, 16, signal_bins=1)
    plot_spectrum(frequency, level, f"Transistors (conv, tt), 1024 samples: {sndr:.1f} dB SNDR", out / "conv_spectrum.png")
    return sndr


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=Path, help="a CI run's spec folder, e.g. build/signoff/mash/spec")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    runs = model_runs(args.spec)
    work = Path("build/plots")
    work.mkdir(parents=True, exist_ok=True)
    print(f"model spectrum from {model_spectrum(runs, args.out)}")
    for dbfs, sndr in model_level_sweep(runs, args.out, work).items():
        print(f"model at tt, {dbfs} dBFS: {sndr:.2f} dB")
    print(f"conv at tt: {conv_spectrum(args.spec, args.out):.2f} dB")


if __name__ == "__main__":
    main()
