# =============================================================================
# post.py   Figures of the whole-circuit and sampling benches
# =============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import combine, noise, power, residue, spectrum, startup, waves

PERIOD = 1 / 512e3
SHORT_CYCLES = 48              # residue also printed over this many first cycles


class MeasureError(RuntimeError):
    pass


def bits_at(table, names, instants, vdd):
    """Logic levels of the named nodes at the instants, and how many were between 30% and 70% of vdd.

    A comparator that is still undecided is read against vdd/2, as a register would
    take it. More than 1% of such samples means a garbled record, which is an error.
    """
    columns = [waves.sample(table["time"], waves.column(table, name), instants) for name in names]
    volts = np.stack(columns, axis=1)
    undecided = int(np.count_nonzero((volts > 0.3 * vdd) & (volts < 0.7 * vdd)))
    if undecided > 0.01 * volts.size:
        raise MeasureError(f"{undecided} samples of {', '.join(names)} are between logic levels")
    return (volts > 0.5 * vdd).astype(int), undecided


def edges(table, name, vdd, rising):
    found = waves.crossings(table["time"], waves.column(table, name), vdd / 2, rising)
    if found.size < 2:
        raise MeasureError(f"{name} has fewer than two edges")
    return found


def pick(instants, discard, count):
    if instants.size < discard + count:
        raise MeasureError(f"the record holds {instants.size} cycles, fewer than {discard} + {count}")
    return instants[discard:discard + count]


def emit(name, value):
    print(f"{name} = {value:.6g}")


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def held_instants(table, options, count):
    """Instants where the held input is read: each ph1e fall plus the read delay.

    The top plates open at the ph1e fall, and the charge that ph2 moves is fixed
    from then on. The bottom plates open at the next ph1 fall, after which their
    channel charge moves the voltage across the units but not that charge, so
    every read must come before it.
    """
    falls = pick(edges(table, "ph1e", options.vdd, rising=False), options.discard, count)
    instants = falls + options.hold_delay
    closes = edges(table, "ph1", options.vdd, rising=False)
    following = np.searchsorted(closes, falls, side="right")
    if np.any(following >= closes.size):
        raise MeasureError("a read cycle has no ph1 fall after its ph1e fall")
    if np.any(instants >= closes[following]):
        raise MeasureError("the held input would be read after the bottom plates open")
    return instants


def sampling(folder, options):
    table = waves.read(folder / "sampling.dat")
    held = waves.sample(table["time"], waves.column(table, "held"), held_instants(table, options, options.samples))
    emit("held_sndr_db", spectrum.sndr_db(held, options.tone_bin, options.samples // 2))
    emit("held_amplitude_v", np.sqrt(2) * np.std(held))


def conv_levels(table, options):
    """Stage levels at each scored decision, the decision count and the undecided codes."""
    decisions = pick(edges(table, "lat", options.vdd, rising=True), options.discard, options.samples + 2)
    instants = decisions + PERIOD / 4
    bits1, undecided1 = bits_at(table, ["d1", "d2", "d3"], instants, options.vdd)
    bits2, undecided2 = bits_at(table, [f"t{k}" for k in range(1, 8)], instants, options.vdd)
    return combine.stage1_level(bits1), combine.stage2_level(bits2), decisions.size, undecided1 + undecided2


def conv(folder, options):
    stage1, stage2, count, undecided = conv_levels(waves.read(folder / "conv.dat"), options)
    output = combine.combine(stage1, stage2)
    band = options.samples // (2 * noise.OSR)
    emit("sndr_db", spectrum.sndr_db(output, options.tone_bin, band, signal_bins=1))
    emit("stage1_sndr_db", spectrum.sndr_db(stage1[2:], options.tone_bin, band, signal_bins=1))
    emit("cycles", count)
    emit("undecided_codes", undecided)


def mod_cycles(table, options):
    """Held input, reference, bits and integrator outputs of each scored cycle of a mod record.

    The reference is read at the end of the cycle's ph2 and the bits halfway to it;
    the rest at the held-input instant. Also returns the instants and the undecided count.
    """
    time = table["time"]
    instants = held_instants(table, options, options.cycles)
    ends = waves.crossings(time, waves.column(table, "ph2"), options.vdd / 2, rising=False)
    following = np.searchsorted(ends, instants, side="right")
    if np.any(following >= ends.size):
        raise MeasureError("a scored cycle has no end of ph2")
    ends = ends[following]
    bits, undecided = bits_at(table, ["d1", "d2", "d3"], (instants + ends) / 2, options.vdd)
    cycles = {name: waves.sample(time, waves.column(table, name), instants) for name in ("held", "x1", "x2")}
    cycles["vref"] = waves.sample(time, waves.column(table, "vref"), ends)
    cycles["bits"] = bits
    return cycles, instants, undecided


def mod(folder, options):
    table = waves.read(folder / "mod.dat")
    time = table["time"]
    cycles, instants, undecided = mod_cycles(table, options)
    held, reference, x1, x2 = (cycles[name] for name in ("held", "vref", "x1", "x2"))
    level = combine.stage1_level(cycles["bits"])
    error, offset = residue.residue_error(held, level, reference, x1, x2)
    emit("residue_error_pct", error)
    emit("residue_offset_uv", offset * 1e6)
    short = min(SHORT_CYCLES, held.size)
    emit(f"residue_{short}_cycles_pct", residue.residue_error(*(a[:short] for a in (held, level, reference, x1, x2)))[0])
    error, offset, second = residue.residue_error(held, level, reference, x1, x2, offsets=2)
    emit("residue_two_offsets_pct", error)
    emit("residue_two_offsets_input_uv", offset * 1e6)
    emit("residue_two_offsets_integ2_uv", second * 1e6)
    for name, value in residue.one_step_fit(held, level, reference, x1, x2).items():
        emit(name, value)
    emit("x2_rms_mv", 1e3 * np.sqrt(np.mean(x2 ** 2)))
    emit("undecided_codes", undecided)
    sources = {name: (waves.column(table, f"v_{name}"), waves.column(table, f"i_{name}")) for name in options.sources}
    drawn = power.mean_power(time, sources, instants[0], instants[-1])
    emit("power_uw", 1e6 * (drawn + options.vdd * options.bias_ua * 1e-6))


def settled_instants(table, options):
    """Instants 10 ns ahead of each ph1e and ph2e fall, where the common modes are settled."""
    falls = [edges(table, name, options.vdd, rising=False) for name in ("ph1e", "ph2e")]
    instants = np.sort(np.concatenate(falls)) - options.lead
    instants = instants[instants >= table["time"][0]]
    if instants.size < 2:
        raise MeasureError("the record holds fewer than two ph1e or ph2e falls")
    return instants


def startup_bench(folder, options):
    table = waves.read(folder / "startup.dat")
    instants = settled_instants(table, options)
    levels = [waves.sample(table["time"], waves.column(table, name), instants) for name in ("cm1", "cm2")]
    settled = startup.settle_time(instants, levels, options.vcm, options.band, table["time"][-1])
    emit("settle_us", 1e6 * settled)


def swing(folder, options):
    """Largest distance of any OTA output from VCM at any instant after the reset."""
    table = waves.read(folder / "swing.dat")
    time = table["time"]
    release = waves.crossings(time, waves.column(table, "rst"), options.vdd / 2, rising=False)
    if release.size != 1:
        raise MeasureError(f"rst falls {release.size} times in the record, not once")
    after = time > release[0]
    if np.count_nonzero(after) < 2:
        raise MeasureError("the record ends at the release of rst")
    outputs = {name: waves.column(table, name)[after] for name in ("x1p", "x1n", "x2p", "x2n")}
    for name, values in outputs.items():
        emit(f"{name}_low_v", float(np.min(values)))
        emit(f"{name}_high_v", float(np.max(values)))
    emit("excursion_v", max(float(np.max(np.abs(values - options.vcm))) for values in outputs.values()))


def noise_bench(folder, options):
    """Input-referred in-band noise estimate of the modulator, each term printed in uV.

    The spectrum is that of the charge leaving integ1's units when ph2e opens, over
    Cs1, so it is referred to the input already. The whole sweep is sampled once a
    cycle and one part in OSR of it lands in band. Its part from 20 Hz to 8 kHz is
    the flicker term, which counts the in-band white noise a second time.
    """
    table = waves.read(folder / "noise.dat", scale="frequency")
    frequency, density = table["frequency"], waves.column(table, "density")
    sampling_cap = noise.one_value(waves.column(table, "cap"), "cap")
    top_ratio = noise.one_value(waves.column(table, "ratio"), "ratio")
    rolloff = noise.rolloff_db(frequency, density, noise.BAND_HZ)
    if rolloff < options.rolloff_db:
        raise MeasureError(f"the density ends {rolloff:.1f} dB below its plateau, short of {options.rolloff_db:g} dB")
    terms = {
        "ktc_uv": noise.ktc_inband(sampling_cap, options.temp, noise.OSR),
        "ph2_uv": noise.sampled_inband(noise.integrate(frequency, density, frequency[0], frequency[-1]), noise.OSR),
        "flicker_uv": noise.integrate(frequency, density, noise.LOW_HZ, noise.BAND_HZ),
        "stage2_uv": noise.stage2_inband(sampling_cap * noise.CS2_OVER_CS1, options.temp),
    }
    for name, value in terms.items():
        emit(name, 1e6 * value)
    emit("ktc_hand_uv", 1e6 * noise.ktc_inband(1e-12, options.temp, noise.OSR))
    emit("sampling_cap_pf", 1e12 * sampling_cap)
    emit("top_parasitic_ratio", top_ratio)
    emit("rolloff_db", rolloff)
    emit("vin_uvrms", 1e6 * noise.total(terms.values()))


BENCHES = {"noise": noise_bench, "sampling": sampling, "conv": conv, "mod": mod, "startup": startup_bench, "swing": swing}


def parser():
    top = argparse.ArgumentParser(prog="python3 -m mash.post")
    top.add_argument("bench", choices=sorted(BENCHES))
    top.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    top.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    top.add_argument("--discard", type=int, default=0)
    top.add_argument("--samples", type=int, default=1024)
    top.add_argument("--cycles", type=int, default=144)
    top.add_argument("--tone-bin", type=int, default=3)
    top.add_argument("--hold-delay", type=float, default=0.0)
    top.add_argument("--lead", type=float, default=10e-9)
    top.add_argument("--bias-ua", type=float, default=5.0)
    top.add_argument("--sources", nargs="+", default=["vdd", "vrefp", "vrefn", "vcm", "vcmi"])
    top.add_argument("--vcm", type=float, default=0.9)
    top.add_argument("--band", type=float, default=0.05)
    top.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "27")))
    top.add_argument("--rolloff-db", type=float, default=noise.ROLLOFF_DB)
    return top


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        BENCHES[options.bench](Path(options.folder), options)
    except (MeasureError, waves.WaveError, ValueError) as error:
        print(f"Error: {options.bench}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
