# =============================================================================
# planted.py   MASH 2-0 loop with planted NTF and DAC errors
# =============================================================================

from mash.combine import C1, C2, STAGE2_LSB
from behavioural import A1, A2


def run(u, c1_error=0.0, c2_error=0.0, leak1=0.0, leak2=0.0, unit_errors=(0.0, 0.0, 0.0)):
    """Levels k1 and k2 of the loop of behavioural.run with its errors planted.

    Each integrator keeps 1 - leak of its state per cycle, and unit k weighs
    1 + unit_errors[k]. Code bit k (lowest threshold first) puts unit k on the
    positive reference, as the thermometer wiring of integ1 does.
    """
    weights = [1 + error for error in unit_errors]
    dac = [(sum(weights[:ones]) - sum(weights[ones:])) / 3 for ones in range(4)]
    flash = [k * STAGE2_LSB for k in range(-3, 4)]
    gain1, gain2 = C1 * (1 + c1_error), C2 * (1 + c2_error)
    keep1, keep2 = 1 - leak1, 1 - leak2

    # Scalar loop
    x1 = x2 = 0.0
    k1, k2 = [], []
    for sample in map(float, u):
        y = sample + A1 * x1 + A2 * x2
        ones = (y > -2 / 3) + (y > 0) + (y > 2 / 3)
        k1.append(2 * ones - 3)
        k2.append(2 * sum(x2 > threshold for threshold in flash) - 7)
        x1, x2 = keep1 * x1 + gain1 * (sample - dac[ones]), keep2 * x2 + gain2 * x1
    return k1, k2
