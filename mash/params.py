# =============================================================================
# params.py   Model parameters from block runs at one corner
# =============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import netlist, waves

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TOP_CELLS = [ROOT / "cells" / name for name in ("quant2.spice", "flash3.spice", "mash.spice")]
TOP_PORTS = "vdd 0 inp inn vrefp vrefn vcm vcmi ibias clk rst d1 d2 d3 t1 t2 t3 t4 t5 t6 t7".split()
QUANT = [f"xdut.xq2.xd{k}" for k in (1, 2, 3)]
FLASH = [f"xdut.xf3.xt{k}" for k in range(1, 8)]
PRINTED = re.compile(r"^\s*(@\S+|[a-z][\w]*)\s*=\s*([-+0-9.e]+)\s*$", re.IGNORECASE)


class ParameterError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Running ngspice
# -----------------------------------------------------------------------------

def signoff_files():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise ParameterError(f"{missing} is not set; run under signoff") from None


def run_deck(folder, name, text):
    """Write a deck into its own folder, run it on one thread and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ParameterError(f"ngspice failed on {deck} (exit {result.returncode}); see {name}.log")
    for line in log.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "no such vector" in line.lower():
            raise ParameterError(f"{deck}: {line.strip()}")
    return log


def printed(log):
    """Values printed as name = number, by lower-case name."""
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def composed(title, includes, body=""):
    lines = [title] + [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join(lines) + "\n" + body + "\n.end\n"


# -----------------------------------------------------------------------------
# Capacitors, sum weights and thresholds from one run of the whole netlist
# -----------------------------------------------------------------------------

def crossing(sweep, signal):
    """Input where a preamplifier's output difference crosses zero, and its slope there."""
    sign = np.sign(signal)
    changes = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if len(changes) != 1:
        raise ParameterError(f"expected one zero crossing, found {len(changes)}")
    k = changes[0]
    slope = (signal[k + 1] - signal[k]) / (sweep[k + 1] - sweep[k])
    return sweep[k] - signal[k] / slope, slope


def read_columns(path):
    """A DC sweep written by wrdata, by column name; the sweep is the first column."""
    table = waves.read(path, scale="v-sweep")
    if len(table["v-sweep"]) < 3:
        raise ParameterError(f"{path}: fewer than three sweep points")
    return table


def netlist_run(folder):
    header, cells = signoff_files()
    subckts = netlist.read_subckts([cells.read_text()] + [path.read_text() for path in TOP_CELLS])
    elements = netlist.flatten(subckts, "mash", "xdut", TOP_PORTS)

    groups = {}
    for side in "pn":
        for unit in (1, 2, 3):
            groups[f"cu{unit}{side}"] = netlist.capacitors_between(
                elements, f"xdut.xint1.top{side}", f"xdut.xint1.bot{side}{unit}")
        groups[f"ci1{side}"] = netlist.capacitors_between(elements, f"xdut.xint1.sum{side}", f"xdut.x1{side}")
        groups[f"cs2{side}"] = netlist.capacitors_between(elements, f"xdut.xint2.top{side}", f"xdut.xint2.bot{side}")
        groups[f"ci2{side}"] = netlist.capacitors_between(elements, f"xdut.xint2.sum{side}", f"xdut.x2{side}")
    for name, members in groups.items():
        if not members:
            raise ParameterError(f"no capacitor found for {name} in {cells}")

    # summing-node parasitics: wires and the OTA input gates
    wires, gates = {}, {}
    for stage in (1, 2):
        for side in "pn":
            nets = {f"xdut.xint{stage}.sum{side}", f"xdut.xint{stage}.top{side}"}
            key = f"cp{stage}{side}"
            wires[key] = sum(e.value for e in elements if e.kind == "c" and nets & set(e.nodes)
                             and not set(e.nodes) <= nets)
            gates[key] = [e for e in elements if e.kind == "fet" and e.nodes[1] == f"xdut.xint{stage}.sum{side}"]
            if not gates[key]:
                raise ParameterError(f"no OTA input device found on xdut.xint{stage}.sum{side}")

    latch = [f"m.{comp}.xmin{side}.msky130_fd_pr__nfet_01v8" for comp in QUANT + FLASH for side in "pn"]
    probes = [f"print @{e.name}[capacitance]" for members in groups.values() for e in members]
    probes += [f"print @{e.name}[cgg]" for members in gates.values() for e in members]
    probes += [f"print @{name}[vth]" for name in latch]
    control = ".control\nop\n" + "\n".join(probes) + "\n.endc\n"
    text = composed("model parameters: whole netlist, static", [header, cells] + TOP_CELLS, control
                    + f".include {BENCHES / 'model_netlist.inc'}")
    log = run_deck(folder, "netlist", text)
    values = printed(log)

    def value(name, parameter):
        key = f"@{name}[{parameter}]"
        if key not in values:
            raise ParameterError(f"the netlist run did not print {key}")
        return values[key]

    result = [(name, sum(value(e.name, "capacitance") for e in members), "netlist")
              for name, members in groups.items()]
    for key in wires:
        result.append((key, wires[key] + sum(value(e.name, "cgg") for e in gates[key]), "netlist"))

    for weight in ("wup", "wun", "w1p", "w1n", "w2p", "w2n"):
        if weight not in values:
            raise ParameterError(f"the netlist run did not print {weight}")
        result.append((weight, values[weight], "netlist"))

    # thresholds: preamplifier balance plus the latch pair's threshold
    # difference referred through the preamplifier's gain
    table = read_columns(folder / "preamps.dat")
    sweep = table["v-sweep"]
    names = [f"q{k}" for k in (1, 2, 3)] + [f"f{k}" for k in range(1, 8)]
    thresholds = []
    for column, comp in zip(names, QUANT + FLASH):
        balance, gain = crossing(sweep, waves.column(table, column))
        if gain <= 0:
            raise ParameterError(f"{comp}: the preamplifier output falls with its input")
        latch_offset = value(f"m.{comp}.xminp.msky130_fd_pr__nfet_01v8", "vth") \
            - value(f"m.{comp}.xminn.msky130_fd_pr__nfet_01v8", "vth")
        thresholds.append(balance + latch_offset / gain)
    for index, threshold in enumerate(thresholds[:3]):
        result.append((f"thq{index + 1}", threshold, "netlist"))
    for index, threshold in enumerate(thresholds[3:]):
        result.append((f"thf{index + 1}", threshold, "netlist"))
    if sorted(thresholds[:3]) != thresholds[:3] or sorted(thresholds[3:]) != thresholds[3:]:
        raise ParameterError("comparator thresholds are not in ascending order")
    return result


# -----------------------------------------------------------------------------
# OTA transfer and noise from the block benches' decks
# -----------------------------------------------------------------------------

def corner_header(folder):
    """The run's header with the mismatch switched off.

    The OTA transfer and the noise estimate are corner figures. Their benches hold
    the CMFB node at DC, and with a mismatched OTA the held output common mode can
    sit hundreds of mV from the clocked one, so they take the corner's devices
    without mismatch while the capacitors and thresholds keep the sample's draws.
    """
    header, _ = signoff_files()
    text, count = re.subn(r"(?im)^(\.param\s+MC_MM_SWITCH\s*=\s*)\S+", r"\g<1>0", header.read_text())
    if count != 1:
        raise ParameterError(f"{header} does not set MC_MM_SWITCH exactly once")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "corner_header.spice"
    path.write_text(text)
    return path


def ota_run(folder, stage):
    """Held DC transfer of one OTA in its integrator network: centre gain and clip level."""
    _, cells = signoff_files()
    header = corner_header(folder)
    source = BENCHES / f"ota{stage}.sp"
    parameters = [line for line in source.read_text().splitlines() if line.startswith(".param")]
    if not parameters:
        raise ParameterError(f"{source} has no .param lines")
    body = "\n".join(parameters) + "\n" + "\n".join(
        f".include {BENCHES / name}" for name in ("ota_sources.inc", "ota_network.inc")) \
        + f"\n.control\n.include {BENCHES / 'model_ota.inc'}\n.endc"
    run_deck(folder, f"ota{stage}", composed(f"model parameters: OTA {stage} transfer", [header, cells], body))
    table = read_columns(folder / "ota_dc.dat")
    vin, vod = table["v-sweep"], waves.column(table, "vod")
    _, gain = crossing(vin, vod)
    near = np.abs(vin - vin[np.argmin(np.abs(vod))]) <= 20e-6
    if near.sum() >= 3:
        gain = np.polyfit(vin[near], vod[near], 1)[0]
    high, low = vod.max(), vod.min()
    if high < 0.8 or low > -0.8:
        raise ParameterError(f"OTA {stage}: the sweep did not reach the clip levels ({low:.3f} to {high:.3f} V)")
    return [(f"gain{stage}", abs(gain), f"ota{stage}"), (f"vsat{stage}", (high - low) / 2, f"ota{stage}")]


def absolute_include(line):
    """A bench deck's line, with an include made absolute so the deck can run elsewhere."""
    match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
    return f".include {(BENCHES / match.group(1)).resolve()}" if match else line


def without_end(lines):
    lines = list(lines)
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    return lines


def noise_run(folder):
    _, cells = signoff_files()
    header = corner_header(folder)
    source = (BENCHES / "noise.sp").read_text().splitlines()
    body = without_end(absolute_include(line) for line in source[1:])
    text = composed("model parameters: noise estimate", [header, cells], "\n".join(body))
    run_deck(folder, "noise", text)
    post = subprocess.run([sys.executable, "-m", "mash.post", "noise", "--folder", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    values = printed(post.stdout)
    if post.returncode != 0 or "vin_uvrms" not in values:
        raise ParameterError(f"the noise estimate failed; see {folder / 'post.log'}")
    return [("noise_uv", values["vin_uvrms"], "noise")]


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------

def write(path, values):
    lines = [f"{name:<10} {value:.9g} {source}" for name, value, source in values]
    for name, value, _ in values:
        if not math.isfinite(value):
            raise ParameterError(f"{name} is not finite")
    Path(path).write_text("# name value run\n" + "\n".join(lines) + "\n")


def references():
    return [("vrefp", 1.65, "bench"), ("vrefn", 0.15, "bench")]


def block_values(folder):
    """References, the static netlist's values and both OTA transfers, each with its run."""
    return (references() + netlist_run(folder / "netlist")
            + ota_run(folder / "ota1", 1) + ota_run(folder / "ota2", 2))


def main(argv=None):
    options = argparse.ArgumentParser(prog="python3 -m mash.params")
    options.add_argument("--out", required=True)
    options.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/params"))
    args = options.parse_args(argv)
    folder = Path(args.folder)
    try:
        values = block_values(folder) + noise_run(folder / "noise")
        write(args.out, values)
    except (ParameterError, ValueError) as error:
        print(f"Error: model parameters: {error}")
        return 1
    print(f"wrote {len(values)} parameters to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
