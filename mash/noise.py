# =============================================================================
# noise.py   Input-referred noise estimate of the modulator
# =============================================================================

import numpy as np

from .combine import C1

BOLTZMANN = 1.380649e-23
OSR = 32
LOW_HZ = 20.0
BAND_HZ = 8e3
CS2_OVER_CS1 = 0.25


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


def sampled_inband(output_rms, gain, osr):
    """In-band input-referred rms of a white noise sampled at the output of a gain stage."""
    if gain <= 0 or osr <= 0:
        raise ValueError("gain and OSR must be positive")
    return float(output_rms / gain / np.sqrt(osr))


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
