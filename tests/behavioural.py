# =============================================================================
# behavioural.py   Ideal MASH 2-0 loop for the measurement tests
# =============================================================================

import numpy as np

from mash.combine import C1, C2, STAGE2_LSB

A1 = 4.0
A2 = 8.0 / 3.0
FULL_SCALE = 0.8             # input full scale in units of the DAC range


def stage1_bits(y):
    return np.array([y > -2 / 3, y > 0, y > 2 / 3], dtype=int)


def stage2_bits(x2):
    return np.array([x2 > k * STAGE2_LSB for k in range(-3, 4)], dtype=int)


def run(u, x1=0.0, x2=0.0):
    """Codes of the ideal loop and its integrator states at each decision."""
    count = len(u)
    bits1, bits2 = np.zeros((count, 3), int), np.zeros((count, 7), int)
    states = np.zeros((count, 2))
    for n in range(count):
        states[n] = x1, x2
        y = u[n] + A1 * x1 + A2 * x2
        bits1[n], bits2[n] = stage1_bits(y), stage2_bits(x2)
        v1 = (2 * bits1[n].sum() - 3) / 3
        x1, x2 = x1 + C1 * (u[n] - v1), x2 + C2 * x1
    return bits1, bits2, states


def tone(count, tone_bin, record, dbfs=-3.0, phase=0.0):
    amplitude = FULL_SCALE * 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / record + phase)
