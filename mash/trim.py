# =============================================================================
# trim.py   Least-squares fit of the logic's five trims
# =============================================================================

import argparse
import itertools
import math
import sys

import numpy as np

from .noise import BAND_HZ, LOW_HZ
from .spectrum import periodic_hann

SAMPLE_RATE = 512e3
MIN_WORDS = 4096
PRIOR_CODES = 64
OUTPUT_SCALE = 48 * 2 ** 12          # dout per unit of Y

# name          LSB       bits
PINS = {
    "trim_n0": (2 ** -12, 10),
    "trim_n1": (2 ** -12, 10),
    "trim_n2": (2 ** -12, 10),
    "trim_lo": (2 ** -14, 8),
    "trim_hi": (2 ** -14, 8),
}
NAMES = tuple(PINS)
LEVEL_NAMES = ("trim_lo", "trim_hi")


class CaptureError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Test-mode words
# -----------------------------------------------------------------------------

def thermometer_ones(codes, bits):
    """Ones count of each thermometer code, with bit 0 the lowest threshold."""
    codes = np.asarray(codes, dtype=np.int64)
    ones = np.zeros(codes.shape, dtype=np.int64)
    valid = np.zeros(codes.shape, dtype=bool)
    for count in range(bits + 1):
        match = codes == (1 << count) - 1
        ones[match], valid[match] = count, True
    if not valid.all():
        first = int(np.flatnonzero(~valid)[0])
        raise CaptureError(f"word {first + 1}: {int(codes[first]):#0{bits + 2}b} is not a {bits}-bit thermometer code")
    return ones


def split_words(words):
    """Levels k1 and k2 from test-mode dout words {v1_t, v2_t}."""
    words = np.asarray(words, dtype=np.int64)
    outside = (words < 0) | (words > 1023)
    if outside.any():
        first = int(np.flatnonzero(outside)[0])
        raise CaptureError(f"word {first + 1} is {int(words[first])}, outside 0..1023, so the record is not in test mode")
    k1 = 2 * thermometer_ones(words >> 7, 3) - 3
    k2 = 2 * thermometer_ones(words & 0x7F, 7) - 7
    return k1, k2


def read_words(path):
    try:
        with open(path, encoding="ascii") as source:
            lines = source.read().splitlines()
    except OSError as error:
        raise CaptureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CaptureError(f"{path} is not a text file of decimal words") from None
    while lines and not lines[-1].strip():
        lines.pop()
    words = []
    for number, line in enumerate(lines, 1):
        try:
            words.append(int(line.strip()))
        except ValueError:
            raise CaptureError(f"{path}, line {number}: {line.strip()!r} is not an integer") from None
    return np.array(words, dtype=np.int64)


def read_capture(path):
    words = read_words(path)
    if words.size < MIN_WORDS:
        raise CaptureError(f"{path} holds {words.size} words, fewer than {MIN_WORDS}")
    return split_words(words)


# -----------------------------------------------------------------------------
# Logic output
# -----------------------------------------------------------------------------

def delayed(signal, count):
    # The delays wrap around the record, so a coherent tone stays on its bin. The
    # wrapped samples fall where the window is zero or nearly so.
    return np.roll(signal, count)


def dout_words(k1, k2, codes):
    """dout = 48 * 2^12 * Y for every sample, in exact integers, as the logic forms it."""
    k1, k2 = np.asarray(k1, dtype=np.int64), np.asarray(k2, dtype=np.int64)
    n0, n1, n2, lo, hi = (int(codes.get(name, 0)) for name in NAMES)
    old = delayed(k1, 2)
    level = np.where(old == -1, lo, 0) + np.where(old == 1, hi, 0)
    shaped = k2 * (4096 + n0) - delayed(k2, 1) * (8192 + n1) + delayed(k2, 2) * (4096 + n2)
    return 65536 * old + 12 * level + 3 * shaped


def regressors(k1, k2):
    """Untrimmed Y and the change of Y per code of each trim."""
    k1, k2 = np.asarray(k1, dtype=float), np.asarray(k2, dtype=float)
    old = delayed(k1, 2)
    untrimmed = old / 3 + (k2 - 2 * delayed(k2, 1) + delayed(k2, 2)) / 16
    columns = {
        "trim_n0": k2 / 16,
        "trim_n1": -delayed(k2, 1) / 16,
        "trim_n2": delayed(k2, 2) / 16,
        "trim_lo": (old == -1).astype(float),
        "trim_hi": (old == 1).astype(float),
    }
    return untrimmed, {name: columns[name] * PINS[name][0] for name in NAMES}


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def band_bins(length):
    low = max(2, math.ceil(LOW_HZ * length / SAMPLE_RATE))
    high = math.floor(BAND_HZ * length / SAMPLE_RATE)
    return np.arange(low, high + 1)


def windowed_spectrum(signal, bins):
    signal = np.asarray(signal, dtype=float)
    return np.fft.rfft((signal - signal.mean()) * periodic_hann(signal.size))[bins]


def pin_limits(name):
    bits = PINS[name][1]
    return -(1 << (bits - 1)), (1 << (bits - 1)) - 1


def least_squares(k1, k2, tone_bin=None, levels_only=False):
    """Stacked real and imaginary in-band parts of the trim columns and of -Y, and the tone bin."""
    k1, k2 = np.asarray(k1), np.asarray(k2)
    if k1.ndim != 1 or k1.shape != k2.shape or k1.size < MIN_WORDS:
        raise CaptureError(f"k1 and k2 must be equal records of {MIN_WORDS} samples or more")
    if not np.isin(k1, (-3, -1, 1, 3)).all() or not np.isin(k2, np.arange(-7, 8, 2)).all():
        raise CaptureError("k1 must be -3, -1, 1 or 3 and k2 odd from -7 to 7")
    for level, name in ((-1, "trim_lo"), (1, "trim_hi")):
        if not np.any(k1 == level):
            raise CaptureError(f"stage 1 never takes level {level}, so {name} cannot be fitted")

    untrimmed, columns = regressors(k1, k2)
    names = LEVEL_NAMES if levels_only else NAMES
    bins = band_bins(k1.size)
    target = windowed_spectrum(untrimmed, bins)

    # Tone bins
    if tone_bin is None:
        tone_bin = int(bins[np.argmax(np.abs(target))])
    if not bins[0] < tone_bin < bins[-1]:
        raise CaptureError(f"tone bin {tone_bin} is not inside bins {bins[0]} to {bins[-1]}")
    kept = np.abs(bins - tone_bin) > 1
    matrix = np.stack([windowed_spectrum(columns[name], bins)[kept] for name in names], axis=1)
    return names, np.vstack([matrix.real, matrix.imag]), -np.concatenate([target[kept].real, target[kept].imag]), tone_bin


def prior_weight(matrix, rhs):
    """Weight of a prior of PRIOR_CODES rms on each trim, against the fit's own residual.

    The in-band power hardly depends on the NTF gain (n0, n1 and n2 moved together as
    1:2:1), because its leakage is shaped like the stage-2 error that it trades with.
    Left free, that direction wanders by a few hundred codes and can drive n1 onto a pin
    end, so the weak prior holds it near nominal at a cost well under 0.1 dB.
    """
    solution, _, rank, _ = np.linalg.lstsq(matrix, rhs, rcond=None)
    if rank < matrix.shape[1]:
        raise CaptureError("the record does not determine every trim")
    residual = matrix @ solution - rhs
    return float(residual @ residual) / (matrix.shape[0] - matrix.shape[1]) / PRIOR_CODES ** 2


def nearest_codes(names, values, matrix, rhs, weight):
    """Integer codes, within the pins, of least cost among the neighbours of the values.

    Rounding each trim on its own can leave n0 - n1 + n2 off by 1.5 codes, which leaks
    the stage-1 error unshaped, so every floor and ceiling is tried. A value that is
    already whole, such as a trim held at a pin end, is kept.
    """
    low = np.array([pin_limits(name)[0] for name in names])
    high = np.array([pin_limits(name)[1] for name in names])
    steps = (np.arange(1 << len(names))[:, None] >> np.arange(len(names))) & 1
    candidates = np.clip(np.floor(values) + steps * (values != np.floor(values)), low, high)
    costs = np.sum((candidates @ matrix.T - rhs) ** 2, axis=1) + weight * np.sum(candidates ** 2, axis=1)
    best = candidates[np.argmin(costs)]
    return {name: int(code) for name, code in zip(names, best)}


def weighted_solution(k1, k2, tone_bin, levels_only):
    """Least-squares trims with the prior, each within its pins.

    Every choice of trims held at a pin end is tried, with the others fitted, and the
    best one that stays within the pins is kept. Clipping a free fit instead can
    leave n0 - n1 + n2 unbalanced.
    """
    names, matrix, rhs, tone_bin = least_squares(k1, k2, tone_bin, levels_only)
    weight = prior_weight(matrix, rhs)
    gram = matrix.T @ matrix + weight * np.eye(len(names))
    projection = matrix.T @ rhs
    low = np.array([pin_limits(name)[0] for name in names], dtype=float)
    high = np.array([pin_limits(name)[1] for name in names], dtype=float)

    best, best_cost = None, np.inf
    for held in itertools.product((None, "low", "high"), repeat=len(names)):
        values = np.array([{"low": end_low, "high": end_high}.get(state, 0.0)
                           for state, end_low, end_high in zip(held, low, high)])
        free = np.array([state is None for state in held])
        if free.any():
            remainder = projection[free] - gram[np.ix_(free, ~free)] @ values[~free]
            values[free] = np.linalg.solve(gram[np.ix_(free, free)], remainder)
            if np.any(values[free] < low[free]) or np.any(values[free] > high[free]):
                continue
        cost = values @ gram @ values - 2 * projection @ values
        if cost < best_cost:
            best, best_cost = values, cost
    return names, best, matrix, rhs, weight, tone_bin


def solve(k1, k2, tone_bin=None, levels_only=False):
    """Trims in codes, unrounded, that leave the least in-band power in Y beside the tone."""
    names, values, _, _, _, tone_bin = weighted_solution(k1, k2, tone_bin, levels_only)
    found = dict.fromkeys(NAMES, 0.0)
    found.update(zip(names, (float(value) for value in values)))
    return found, tone_bin


def fit(k1, k2, tone_bin=None, levels_only=False):
    """Trim codes within the pins; with levels_only, n0 = n1 = n2 = 0."""
    names, values, matrix, rhs, weight, _ = weighted_solution(k1, k2, tone_bin, levels_only)
    codes = dict.fromkeys(NAMES, 0)
    codes.update(nearest_codes(names, values, matrix, rhs, weight))
    return codes


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mash.trim")
    parser.add_argument("capture", help="test-mode dout words, one a line")
    parser.add_argument("--levels-only", action="store_true")
    parser.add_argument("--tone-bin", type=int)
    options = parser.parse_args(argv)
    try:
        k1, k2 = read_capture(options.capture)
        codes = fit(k1, k2, options.tone_bin, options.levels_only)
    except CaptureError as error:
        print(f"Error: trim: {error}")
        return 1
    for name, code in codes.items():
        print(f"{name} = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
