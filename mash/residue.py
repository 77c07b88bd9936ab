# =============================================================================
# residue.py   Ideal rebuild of the second integrator's output
# =============================================================================

import numpy as np

from .combine import C1, C2

STAGE1_LSB_V = 1.0           # 2/3 of the 1.5 V differential DAC range
RESIDUE_LSB_V = C1 * C2 * STAGE1_LSB_V


def rebuild(held, level, reference, x1_start, x2_start, offset=0.0):
    """x2 of lossless delaying integrators fed with the held input samples and the DAC charge.

    held and reference are volts per cycle, level is v1 in units of the full scale.
    """
    held, level, reference = (np.asarray(a, float) for a in (held, level, reference))
    count = held.size
    x1, x2 = np.empty(count), np.empty(count)
    x1[0], x2[0] = x1_start, x2_start
    for n in range(count - 1):
        x1[n + 1] = x1[n] + C1 * (held[n] + offset - level[n] * reference[n])
        x2[n + 1] = x2[n] + C2 * x1[n]
    return x2


def residue_error(held, level, reference, x1, x2):
    """Rms of x2 against its rebuild, in % of a stage-1 LSB referred to x2, and the fitted input offset.

    The rebuild starts from the circuit's own x1 and x2 in the first cycle. One input
    offset is fitted by least squares, since x2 is linear in it.
    """
    arrays = [np.asarray(a, float) for a in (held, level, reference, x1, x2)]
    count = arrays[0].size
    if count < 8 or any(a.shape != (count,) for a in arrays):
        raise ValueError("held, level, reference, x1 and x2 must be equal records of eight cycles or more")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ValueError("a record holds nan or inf")
    held, level, reference, x1, x2 = arrays
    base = rebuild(held, level, reference, x1[0], x2[0])
    slope = rebuild(np.zeros(count), np.zeros(count), np.zeros(count), 0.0, 0.0, offset=1.0)
    offset = float(np.dot(x2 - base, slope) / np.dot(slope, slope))
    error = x2 - (base + offset * slope)
    return float(100 * np.sqrt(np.mean(error[1:] ** 2)) / RESIDUE_LSB_V), offset


def one_step_fit(held, level, reference, x1, x2):
    """Least-squares fit of each integrator's step, against the ideal coefficients.

    x1 steps by c1 (held - level * reference) plus an offset, and x2 by c2 x1 plus an
    offset. The gain errors are in % of c1 and c2, the fit residuals in uV rms.
    """
    held, level, reference, x1, x2 = (np.asarray(a, float) for a in (held, level, reference, x1, x2))
    ones = np.ones(held.size - 1)
    first = np.column_stack([held[:-1], -level[:-1] * reference[:-1], ones])
    second = np.column_stack([x1[:-1], ones])
    (a_held, a_dac, _), *_ = np.linalg.lstsq(first, np.diff(x1), rcond=None)
    (a_x1, _), *_ = np.linalg.lstsq(second, np.diff(x2), rcond=None)
    rest1 = np.diff(x1) - first @ np.array([a_held, a_dac, 0.0])
    rest2 = np.diff(x2) - a_x1 * x1[:-1]
    return {
        "step_held_error_pct": float(100 * (a_held / C1 - 1)),
        "step_dac_error_pct": float(100 * (a_dac / C1 - 1)),
        "step_x1_error_pct": float(100 * (a_x1 / C2 - 1)),
        "step_x1_rms_uv": 1e6 * float(np.std(rest1)),
        "step_x2_rms_uv": 1e6 * float(np.std(rest2)),
    }
