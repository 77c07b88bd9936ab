# =============================================================================
# combine.py   MASH 2-0 output from the two stages' codes
# =============================================================================

import numpy as np

C1 = 1 / 2
C2 = 3 / 4
STAGE2_LSB = 3 / 64          # of the DAC full scale, 8 levels over +-0.1875


def thermometer_level(bits, levels):
    """Number of set bits in each row, as the DAC units and a ones counter see a code."""
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[1] != levels - 1:
        raise ValueError(f"expected rows of {levels - 1} bits")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    return bits.sum(axis=1)


def stage1_level(bits):
    """v1 in units of the DAC full scale: -1, -1/3, 1/3 or 1."""
    return (2 * thermometer_level(bits, 4) - 3) / 3


def stage2_level(bits):
    """v2 in units of the DAC full scale: odd multiples of half a stage-2 LSB."""
    return (2 * thermometer_level(bits, 8) - 7) * STAGE2_LSB / 2


def combine(v1, v2):
    """Y = z^-2 v1 + (1 - z^-1)^2 v2 / (c1 c2), from levels; the first two outputs are dropped."""
    v1, v2 = np.asarray(v1, float), np.asarray(v2, float)
    if v1.shape != v2.shape or v1.ndim != 1 or v1.size < 3:
        raise ValueError("v1 and v2 must be equal-length records of three or more")
    shaped = v2[2:] - 2 * v2[1:-1] + v2[:-2]
    return v1[:-2] + shaped / (C1 * C2)
