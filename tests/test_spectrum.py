import numpy as np
import pytest

from mash.spectrum import sndr_db
from mash import combine
import behavioural


def expected_db(amplitude, sigma, length, noise_bins):
    return 10 * np.log10(amplitude ** 2 * length / (4 * sigma ** 2 * noise_bins))


def test_sine_with_white_noise_of_known_level():
    length, tone_bin, band = 8192, 37, 4096
    generator = np.random.default_rng(7)
    for amplitude, sigma in ((1.0, 1e-3), (0.5, 1e-3), (1.0, 1e-4)):
        record = amplitude * np.cos(2 * np.pi * tone_bin * np.arange(length) / length + 0.3)
        record += generator.normal(0, sigma, length)
        noise_bins = band - 2 + 1 - 3
        assert sndr_db(record, tone_bin, band) == pytest.approx(expected_db(amplitude, sigma, length, noise_bins), abs=0.5)


def test_half_amplitude_reads_six_db_less():
    length, tone_bin = 4096, 11
    noise = np.random.default_rng(3).normal(0, 1e-3, length)
    wave = np.sin(2 * np.pi * tone_bin * np.arange(length) / length)
    full, half = sndr_db(wave + noise, tone_bin, 64), sndr_db(0.5 * wave + noise, tone_bin, 64)
    assert full - half == pytest.approx(6.02, abs=0.3)


def test_ideal_mash_reads_at_least_77_db_at_30_starts():
    readings = []
    for start in range(30):
        u = behavioural.tone(1024 + 130, 3, 1024, phase=0.21 * start)
        bits1, bits2, _ = behavioural.run(u, x1=0.01 * (start % 5), x2=-0.005 * (start % 3))
        output = combine.combine(combine.stage1_level(bits1), combine.stage2_level(bits2))
        readings.append(sndr_db(output[128:128 + 1024], 3, 16))
    assert min(readings) >= 77


def test_rectangular_leakage_is_avoided():
    length, tone_bin = 1024, 3
    wave = np.sin(2 * np.pi * tone_bin * np.arange(length) / length + 1.0)
    assert sndr_db(wave + 1e-9 * np.cos(np.arange(length)), tone_bin, 16) > 120


@pytest.mark.parametrize("record, tone_bin, band", [
    (np.ones(8), 3, 4),
    (np.array([0.0, np.nan] * 64), 3, 16),
    (np.sin(np.arange(1024)), 1, 16),
    (np.sin(np.arange(1024)), 16, 16),
    (np.sin(np.arange(1024)), 3, 600),
])
def test_bad_input_fails(record, tone_bin, band):
    with pytest.raises(ValueError):
        sndr_db(record, tone_bin, band)
