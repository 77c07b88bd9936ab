# =============================================================================
# spectrum.py   SNDR of a coherent record
# =============================================================================

import numpy as np


def periodic_hann(length):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def sndr_db(record, tone_bin, band_bin, signal_bins=1, skip_bins=2):
    """SNDR of a record whose tone sits on an exact bin.

    The signal is the tone bin and signal_bins either side of it. The noise is every
    other bin from skip_bins up to band_bin inclusive, so DC and the window's
    spread of it (bins 0 and 1) are left out.
    """
    record = np.asarray(record, dtype=float)
    length = record.size
    if record.ndim != 1 or length < 16:
        raise ValueError("a record needs at least 16 samples")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds nan or inf")
    if not skip_bins + signal_bins <= tone_bin <= band_bin - signal_bins or band_bin > length // 2:
        raise ValueError(f"tone bin {tone_bin} does not fit between bin {skip_bins} and band edge {band_bin}")
    spectrum = np.abs(np.fft.rfft((record - record.mean()) * periodic_hann(length))) ** 2
    signal = spectrum[tone_bin - signal_bins:tone_bin + signal_bins + 1].sum()
    band = np.arange(skip_bins, band_bin + 1)
    noise = spectrum[band[np.abs(band - tone_bin) > signal_bins]].sum()
    if signal <= 0:
        raise ValueError("the record holds no tone")
    if noise <= 0:
        return float("inf")
    return float(10 * np.log10(signal / noise))
