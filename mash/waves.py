# =============================================================================
# waves.py   Waveform files written by ngspice's wrdata
# =============================================================================

import numpy as np


class WaveError(ValueError):
    pass


def read(path, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    if not names or names[0] != scale:
        raise WaveError(f"{path}: the first column must be {scale}")
    if len(set(name.lower() for name in names)) != len(names):
        raise WaveError(f"{path}: a column name appears twice, as a complex vector writes it")
    if not rows:
        raise WaveError(f"{path}: no data rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise WaveError(f"{path}: a row is not numeric or has a missing column") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise WaveError(f"{path}: rows do not match the {len(names)} column names")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: the data holds nan or inf")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: {scale} goes backwards")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveError(f"no column {name}; there are {', '.join(waves)}") from None


# -----------------------------------------------------------------------------
# Edges and sampling
# -----------------------------------------------------------------------------

def crossings(time, signal, level, rising):
    """Times where the signal crosses the level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = signal[index], signal[index + 1]
    share = (level - start) / (stop - start)
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, signal, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveError("a sampling instant lies outside the record")
    return np.interp(instants, time, signal)


def mean_over(time, signal, start, stop):
    """Time-weighted mean of a sampled signal between two instants."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:g} to {stop:g} s is outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return np.trapezoid(values, points) / (stop - start)
