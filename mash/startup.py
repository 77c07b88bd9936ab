# =============================================================================
# startup.py   Settling of the output common modes after power-up
# =============================================================================

import numpy as np


def settle_time(time, signals, centre, band, end=None):
    """Last exit of any signal from centre +- band, or the record's end if one ends outside it.

    end is the record's end where the signals are samples taken before it.
    """
    if not signals:
        raise ValueError("no signals given")
    last = time[0]
    for signal in signals:
        signal = np.asarray(signal, float)
        if signal.shape != time.shape or not np.all(np.isfinite(signal)):
            raise ValueError("a signal does not match the time axis or holds nan")
        outside = np.abs(signal - centre) > band
        if outside[-1]:
            return float(time[-1] if end is None else end)
        if outside.any():
            index = np.nonzero(outside)[0][-1]
            level = centre + np.sign(signal[index] - centre) * band
            share = (signal[index] - level) / (signal[index] - signal[index + 1])
            last = max(last, time[index] + share * (time[index + 1] - time[index]))
    return float(last)
