# =============================================================================
# noise.py   Input-referred noise estimate of the modulator
# =============================================================================

import sys

import numpy as np

from .combine import C1

BOLTZMANN = 1.380649e-23
OSR = 32
LOW_HZ = 20.0
BAND_HZ = 8e3
CS2_OVER_CS1 = 0.25
ROLLOFF_DB = 40.0


def kelvin(celsius):
    return celsius + 273.15


def ktc_inband(capacitance, celsius, osr):
    """In-band rms of the ph1 kT/C noise of a differential pair of sampling capacitors."""
    if capacitance <= 0 or osr <= 0:
        raise ValueError("capacitance and OSR must be positive")
    return float(np.sqrt(2 * BOLTZMANN * kelvin(celsius) / (capacitance * osr)))


def integrate(frequency, density, low, high):
    """Rms over low to high of a noise density in V/sqrt(Hz).

    Each interval is taken as a power law between its end points, which is exact for
    white and flicker noise on a logarithmic sweep.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise and match the density")
    if not np.all(np.isfinite(density)) or np.any(density <= 0) or frequency[0] <= 0:
        raise ValueError("the density holds nan or a value that is not positive")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz is outside the analysis")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.exp(np.interp(np.log(points), np.log(frequency), 2 * np.log(density)))
    start, stop = points[:-1], points[1:]
    slope = np.log(power[1:] / power[:-1]) / np.log(stop / start)
    flat = np.abs(slope + 1) < 1e-9
    exponent = np.where(flat, 1.0, slope + 1)
    general = power[:-1] * start / exponent * ((stop / start) ** exponent - 1)
    pieces = np.where(flat, power[:-1] * start * np.log(stop / start), general)
    return float(np.sqrt(np.sum(pieces)))


def rolloff_db(frequency, density, above_hz):
    """Drop of the density from its highest value above above_hz to the end of the sweep."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    upper = frequency > above_hz
    if frequency.shape != density.shape or np.count_nonzero(upper) < 2:
        raise ValueError(f"the sweep holds fewer than two points above {above_hz:g} Hz")
    if np.any(density[upper] <= 0) or not np.all(np.isfinite(density[upper])):
        raise ValueError("the density holds nan or a value that is not positive")
    return float(20 * np.log10(density[upper].max() / density[-1]))


def one_value(column, name):
    """The one positive value that a column repeats on every row."""
    column = np.asarray(column, float)
    if column.size == 0 or column[0] <= 0 or not np.allclose(column, column[0], rtol=1e-9, atol=0):
        raise ValueError(f"{name} is not one positive value on every row")
    return float(column[0])


def sampled_inband(sampled_rms, osr):
    """In-band rms of a noise sampled once a cycle, whose power spreads evenly to half the clock."""
    if sampled_rms < 0 or osr <= 0:
        raise ValueError("the rms must not be negative and the OSR must be positive")
    return float(sampled_rms / np.sqrt(osr))


def first_order_shaped(sampled_rms, osr):
    """In-band rms of a white sampled noise behind (1 - z^-1), over the band fs/(2 OSR)."""
    if osr <= 0:
        raise ValueError("OSR must be positive")
    return float(sampled_rms * np.sqrt(np.pi ** 2 / (3 * osr ** 3)))


def total(terms):
    values = np.asarray(list(terms), float)
    if values.size == 0 or np.any(values < 0) or not np.all(np.isfinite(values)):
        raise ValueError("terms must be finite and not negative")
    return float(np.sqrt(np.sum(values ** 2)))


def stage2_inband(cs2, celsius):
    """Estimate of integrator 2's kT/C noise at the stage-1 input.

    Noise added at integrator 2's input reaches the output through (1 - z^-1)/c1.
    Both phases sample on Cs2 differentially, and the OTA is counted as much
    again, so the sampled variance is 2 * 2 * 2kT/Cs2.
    """
    if cs2 <= 0:
        raise ValueError("Cs2 must be positive")
    sampled = np.sqrt(8 * BOLTZMANN * kelvin(celsius) / cs2) / C1
    return first_order_shaped(sampled, OSR)


# -----------------------------------------------------------------------------
# Known-answer check of the referral
# -----------------------------------------------------------------------------

def parasitic_fit(early, late, integrating):
    """Parasitics of the summing node that keep its charge constant in ph1.

    early and late hold the differential output x1 and the node voltages at two
    instants of each ph1, as (x1, nodes), where nodes has one row per parasitic
    and the summing node first. Between the instants no charge reaches the node,
    so Ci1*d(vsum - x1) + sum(Cp*d(node)) = 0, fitted over all cycles.
    """
    out_step = np.asarray(late[0], float) - np.asarray(early[0], float)
    node_steps = np.atleast_2d(np.asarray(late[1], float) - np.asarray(early[1], float))
    if node_steps.shape[1] != out_step.size or out_step.size <= node_steps.shape[0]:
        raise ValueError("need more cycles than parasitics, with one reading of each node a cycle")
    if np.linalg.matrix_rank(node_steps) < node_steps.shape[0]:
        raise ValueError("the nodes do not move independently within ph1")
    target = -integrating * (node_steps[0] - out_step)
    return np.linalg.lstsq(node_steps.T, target, rcond=None)[0]


def charge_steps(x1, nodes, integrating, parasitics, sampling):
    """Change of the charge kept on the summing node from one cycle to the next, over Cs1."""
    x1, nodes = np.asarray(x1, float), np.atleast_2d(np.asarray(nodes, float))
    if x1.size < 3 or nodes.shape[1] != x1.size or min(integrating, sampling) <= 0:
        raise ValueError("need three cycles or more and positive capacitances")
    kept = integrating * (nodes[0] - x1) + np.asarray(parasitics, float) @ nodes
    return np.diff(kept) / sampling


def kept_charge_rms(table, cycles, period, early, late):
    """Per-cycle rms of the charge kept on the summing node over Cs1, and the fitted parasitics.

    table holds time, the differential output x1, the node voltages named in its
    entry nodes (the summing node first), and the capacitances ci (Ci1) and cs
    (Cs1). The last cycles + 1 whole cycles are read at early and late, two
    instants of ph1 counted from the start of each cycle.
    """
    time, x1 = np.asarray(table["time"], float), np.asarray(table["x1"], float)
    integrating, sampling = one_value(table["ci"], "ci"), one_value(table["cs"], "cs")
    last = np.floor((time[-1] - late) / period)
    if last - cycles < 1:
        raise ValueError(f"the record holds fewer than {cycles + 1} whole cycles")
    starts = (last - cycles + np.arange(cycles + 1)) * period
    pick = lambda offset, signal: np.interp(starts + offset, time, np.asarray(signal, float))
    reading = lambda offset: (pick(offset, x1), np.array([pick(offset, table[name]) for name in table["nodes"]]))
    parasitics = parasitic_fit(reading(early), reading(late), integrating)
    steps = charge_steps(*reading(late), integrating, parasitics, sampling)
    return float(np.std(steps)), parasitics


def read_raw(path):
    """Vectors of an ngspice binary raw file holding one real plot, by name."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is not a binary raw file")
    fields, names, listing = {}, [], False
    for line in data[:marker].decode(errors="replace").splitlines():
        parts = line.split()
        if listing and len(parts) >= 2 and parts[0].isdigit():
            names.append(parts[1].lower())
            continue
        listing = line.startswith("Variables:")
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", "") or "No. Points" not in fields:
        raise ValueError(f"{path} does not hold one real plot")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if len(names) != count or values.size != count * points:
        raise ValueError(f"{path} holds {values.size} values for {count} vectors of {points} points")
    table = values.reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def thermal_share(parts, instance):
    """Output density of one instance's devices, their flicker noise left out."""
    prefix = f"onoise.m.{instance}."
    power, devices = 0.0, 0
    for name, density in parts.items():
        tail = name[len(prefix):].split(".") if name.startswith(prefix) else []
        if len(tail) == 2:
            power, devices = power + density ** 2, devices + 1
        elif len(tail) == 3 and tail[2] == "1overf":
            power = power - density ** 2
    if devices == 0:
        raise ValueError(f"the spectrum holds no device of {instance}")
    return np.sqrt(np.maximum(power, 1e-40))


def random_steps_density(frequency, sigma, hold):
    """One-sided density of a source that takes a new Gaussian value of sigma every hold seconds."""
    shape = np.abs(np.sinc(np.asarray(frequency, float) * hold))
    return np.maximum(sigma * np.sqrt(2 * hold) * shape, 1e-20)


def check(folder, hold=10e-9, cycles=256, period=1 / 512e3):
    """Figures of the seeded transient against the .noise of the same network."""
    from . import waves
    parts = read_raw(folder / "check_noise.raw")
    frequency, output = parts["frequency"], parts["onoise_spectrum"]
    transfer = output / parts["inoise_spectrum"]
    table = waves.read(folder / "check_tran.dat")
    sigma = one_value(waves.column(table, "sd"), "sd")
    record = {name: waves.column(table, name) for name in ("vsum", "vn", "x1", "ci", "cs")}
    record |= {"time": table["time"], "nodes": ("vsum", "vn")}
    kept, parasitics = kept_charge_rms(record, cycles, period, 300e-9, 900e-9)
    sweep = (frequency[0], frequency[-1])
    injected = integrate(frequency, transfer * random_steps_density(frequency, sigma, hold), *sweep)
    ota = integrate(frequency, thermal_share(parts, "xdut.xota"), *sweep)
    return {
        "kept_charge_rms_uv": 1e6 * kept,
        "injected_estimate_uv": 1e6 * injected,
        "ota_thermal_term_uv": 1e6 * ota,
        "whole_output_uv": 1e6 * integrate(frequency, output, *sweep),
        "kept_charge_inband_uv": 1e6 * sampled_inband(kept, OSR),
        "ota_thermal_inband_uv": 1e6 * sampled_inband(ota, OSR),
        "referral_error_db": 20 * np.log10(kept / injected),
        "ota_term_error_db": 20 * np.log10(kept / ota),
        "ota_input_nv": 1e9 * sigma * np.sqrt(2 * hold),
        "summing_parasitic_ff": 1e15 * parasitics[0],
        "gate_parasitic_ff": 1e15 * parasitics[1],
    }


def main(argv=None):
    """python3 -m mash.noise FOLDER: the known-answer check of a noise_check run."""
    from pathlib import Path
    argv = sys.argv[1:] if argv is None else argv
    try:
        found = check(Path(argv[0]))
    except (IndexError, ValueError) as error:
        print(f"Error: noise check: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
