import numpy as np
import pytest

from mash import residue
from mash.combine import stage1_level
import behavioural

PERIOD = 1 / 512e3
REFERENCE = 1.5


def circuit_like(cycles=160, reference_error=-160e-6, skew=5e-9, offset=15e-6, integ2_offset=0.0):
    """A behavioural loop in volts whose references, sampling instant and input differ from nominal."""
    frequency, amplitude = 3e3, 0.6
    nominal = np.arange(cycles) * PERIOD
    held = amplitude * np.sin(2 * np.pi * frequency * (nominal + skew))
    reference = np.full(cycles, REFERENCE * (1 + reference_error))
    x1, x2 = 0.0012, -0.0007
    levels, states = np.zeros(cycles), np.zeros((cycles, 2))
    for n in range(cycles):
        states[n] = x1, x2
        y = held[n] / REFERENCE + behavioural.A1 * x1 / REFERENCE + behavioural.A2 * x2 / REFERENCE
        levels[n] = stage1_level([behavioural.stage1_bits(y)])[0]
        x1, x2 = x1 + 0.5 * (held[n] + offset - levels[n] * reference[n]), x2 + 0.75 * (x1 + integ2_offset)
    ideal_input = amplitude * np.sin(2 * np.pi * frequency * nominal)
    return held, levels, reference, states[:, 0], states[:, 1], ideal_input


def test_rebuild_from_measured_samples_is_exact():
    held, levels, reference, x1, x2, _ = circuit_like()
    error, offset = residue.residue_error(held, levels, reference, x1, x2)
    assert error < 0.5
    assert offset == pytest.approx(15e-6, rel=0.01)


def test_nominal_rebuild_misses_by_several_percent():
    held, levels, reference, x1, x2, ideal_input = circuit_like()
    nominal, _ = residue.residue_error(ideal_input, levels, np.full_like(reference, REFERENCE), x1, x2)
    assert nominal > 5


def test_offset_sign_is_recovered_both_ways():
    for planted in (-40e-6, 25e-6):
        held, levels, reference, x1, x2, _ = circuit_like(offset=planted)
        assert residue.residue_error(held, levels, reference, x1, x2)[1] == pytest.approx(planted, rel=0.01)


def test_error_is_in_stage1_lsb_referred_to_x2():
    held, levels, reference, x1, x2, _ = circuit_like(offset=0.0)
    wobble = 3.75e-3 * np.where(np.arange(x2.size) % 2, 1.0, -1.0)
    wobble[0] = 0.0
    error, _ = residue.residue_error(held, levels, reference, x1, x2 + wobble)
    assert error == pytest.approx(1.0, rel=0.03)


def test_second_offset_is_found_in_either_sign():
    for planted in (-1.2e-3, 0.6e-3):
        held, levels, reference, x1, x2, _ = circuit_like(integ2_offset=planted)
        one, _ = residue.residue_error(held, levels, reference, x1, x2)
        two, first, second = residue.residue_error(held, levels, reference, x1, x2, offsets=2)
        assert one > 2 and two < 0.5
        assert second == pytest.approx(planted, rel=0.01)
        assert first == pytest.approx(15e-6, abs=2e-6)


def test_second_offset_is_zero_where_none_is_planted():
    held, levels, reference, x1, x2, _ = circuit_like()
    one, offset = residue.residue_error(held, levels, reference, x1, x2)
    two, first, second = residue.residue_error(held, levels, reference, x1, x2, offsets=2)
    assert two <= one and abs(second) < 1e-7 and first == pytest.approx(offset, rel=1e-3)


def test_offset_count_other_than_one_or_two_fails():
    held, levels, reference, x1, x2, _ = circuit_like()
    with pytest.raises(ValueError):
        residue.residue_error(held, levels, reference, x1, x2, offsets=3)


@pytest.mark.parametrize("damage", ["short", "nan", "unequal"])
def test_bad_records_fail(damage):
    held, levels, reference, x1, x2, _ = circuit_like()
    if damage == "short":
        held, levels, reference, x1, x2 = (a[:5] for a in (held, levels, reference, x1, x2))
    elif damage == "nan":
        x2 = x2.copy()
        x2[10] = np.nan
    else:
        x1 = x1[:-1]
    with pytest.raises(ValueError):
        residue.residue_error(held, levels, reference, x1, x2)
