import numpy as np
import pytest

from mash import combine


def test_stage1_levels():
    bits = [[0, 0, 0], [1, 0, 0], [1, 1, 0], [1, 1, 1]]
    assert combine.stage1_level(bits) == pytest.approx([-1, -1 / 3, 1 / 3, 1])


def test_stage2_levels():
    bits = [[0] * 7, [1] * 7, [1, 1, 1, 1, 0, 0, 0]]
    assert combine.stage2_level(bits) == pytest.approx([-0.1640625, 0.1640625, 0.0234375])


def test_combination_delays_v1_and_shapes_v2():
    v1 = np.array([1.0, 0.0, -1.0, 0.5, 0.25])
    v2 = np.array([0.0, 0.0, 0.375, 0.0, 0.0])
    assert combine.combine(v1, v2) == pytest.approx([1.0 + 1.0, 0.0 - 2.0, -1.0 + 1.0])


def test_cancellation_sign():
    error = np.random.default_rng(1).uniform(-0.3, 0.3, 64)
    shaped_error = error.copy()
    shaped_error[2:] = error[2:] - 2 * error[1:-1] + error[:-2]
    shaped_error[:2] = [error[0], error[1] - 2 * error[0]]
    x2 = np.concatenate(([0.0, 0.0], -combine.C1 * combine.C2 * error[:-2]))
    output = combine.combine(shaped_error, x2)
    assert output == pytest.approx(np.zeros(62), abs=1e-12)
    flipped = combine.combine(shaped_error, -x2)
    assert np.max(np.abs(flipped)) > 0.1


@pytest.mark.parametrize("bits", [[[0, 2, 0]], [[1, 0]], [[0.5, 0, 0]]])
def test_garbled_codes_fail(bits):
    with pytest.raises(ValueError):
        combine.stage1_level(bits)


def test_records_of_unequal_length_fail():
    with pytest.raises(ValueError):
        combine.combine(np.zeros(10), np.zeros(9))
