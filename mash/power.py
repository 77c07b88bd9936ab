# =============================================================================
# power.py   Mean power drawn from the bench sources
# =============================================================================

from .waves import mean_over


def mean_power(time, sources, start, stop):
    """Sum of the mean power that each voltage source delivers over a window.

    sources maps a name to (voltage, current), with ngspice's sign for a source's
    current (positive into its plus terminal, so a source that delivers power has a
    negative current). A source that takes power back counts against the sum.
    """
    if not sources:
        raise ValueError("no sources given")
    return sum(-mean_over(time, volts * amps, start, stop) for volts, amps in sources.values())
