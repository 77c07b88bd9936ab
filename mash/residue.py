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


def _checked(held, level, reference, x1, x2):
    arrays = [np.asarray(a, float) for a in (held, level, reference, x1, x2)]
    count = arrays[0].size
    if count < 8 or any(a.shape != (count,) for a in arrays):
        raise ValueError("held, level, reference, x1 and x2 must be equal records of eight cycles or more")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ValueError("a record holds nan or inf")
    return arrays


def rebuild_offsets(count, c1=C1, c2=C2):
    """x2 of the rebuild for a unit offset at integrator 1's input and at integrator 2's."""
    zeros = np.zeros(count)
    first = rebuild(zeros, zeros, zeros, 0.0, 0.0, offset=1.0)
    second = c2 * np.arange(count, dtype=float)
    return first, second


def residue_error(held, level, reference, x1, x2, offsets=1):
    """Rms of x2 against its rebuild, in % of a stage-1 LSB referred to x2, and the fitted offsets.

    The rebuild starts from the circuit's own x1 and x2 in the first cycle. One input
    offset is fitted by least squares, since x2 is linear in it. With offsets=2 an
    offset at integrator 2's input is fitted too, which the loop absorbs in x1 but a
    rebuild from the input and the codes cannot.
    """
    if offsets not in (1, 2):
        raise ValueError("offsets must be 1 or 2")
    held, level, reference, x1, x2 = _checked(held, level, reference, x1, x2)
    base = rebuild(held, level, reference, x1[0], x2[0])
    slopes = np.column_stack(rebuild_offsets(held.size)[:offsets])
    fitted, *_ = np.linalg.lstsq(slopes, x2 - base, rcond=None)
    error = x2 - (base + slopes @ fitted)
    found = float(100 * np.sqrt(np.mean(error[1:] ** 2)) / RESIDUE_LSB_V)
    return (found, float(fitted[0])) if offsets == 1 else (found, float(fitted[0]), float(fitted[1]))


def one_step_fit(held, level, reference, x1, x2):
    """Least-squares fit of each integrator's step, against the ideal coefficients.

    x1 steps by c1 (held - level * reference) less a leak of x1 plus an offset, and
    x2 by c2 x1 less a leak of x2 plus an offset. The gain errors are in % of c1 and
    c2, the leaks in ppm of the output a cycle, and the fit residuals in uV rms.
    """
    held, level, reference, x1, x2 = _checked(held, level, reference, x1, x2)
    ones = np.ones(held.size - 1)
    first = np.column_stack([held[:-1], -level[:-1] * reference[:-1], -x1[:-1], ones])
    second = np.column_stack([x1[:-1], -x2[:-1], ones])
    terms1, *_ = np.linalg.lstsq(first, np.diff(x1), rcond=None)
    terms2, *_ = np.linalg.lstsq(second, np.diff(x2), rcond=None)
    return {
        "step_held_error_pct": float(100 * (terms1[0] / C1 - 1)),
        "step_dac_error_pct": float(100 * (terms1[1] / C1 - 1)),
        "step_leak1_ppm": float(1e6 * terms1[2]),
        "step_x1_error_pct": float(100 * (terms2[0] / C2 - 1)),
        "step_leak2_ppm": float(1e6 * terms2[1]),
        "step_x1_rms_uv": 1e6 * float(np.std(np.diff(x1) - first @ terms1)),
        "step_x2_rms_uv": 1e6 * float(np.std(np.diff(x2) - second @ terms2)),
    }
