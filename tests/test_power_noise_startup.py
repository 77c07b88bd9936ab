import numpy as np
import pytest

from mash import power, startup


def test_power_of_a_source_and_a_sink():
    time = np.linspace(0, 1e-3, 101)
    delivering = (np.full(101, 1.8), np.full(101, -10e-6))
    sinking = (np.full(101, 0.15), np.full(101, 2e-6))
    assert power.mean_power(time, {"vdd": delivering}, 0, 1e-3) == pytest.approx(18e-6)
    assert power.mean_power(time, {"vdd": delivering, "vrefn": sinking}, 0, 1e-3) == pytest.approx(17.7e-6)


def test_power_window_is_used():
    time = np.linspace(0, 2e-3, 201)
    current = np.where(time < 1e-3, -1e-6, -3e-6)
    assert power.mean_power(time, {"vdd": (np.ones(201), current)}, 1.2e-3, 1.8e-3) == pytest.approx(3e-6)
    with pytest.raises(Exception):
        power.mean_power(time, {"vdd": (np.ones(201), current)}, 1.2e-3, 3e-3)
    with pytest.raises(ValueError):
        power.mean_power(time, {}, 0, 1e-3)


def settling(time, last_exit, start_level=0.3):
    return np.where(time < last_exit, start_level, 0.9 + 0.01 * np.sin(time * 1e6))


def test_slow_start_is_measured_as_such():
    time = np.linspace(0, 312.5e-6, 20001)
    assert startup.settle_time(time, [settling(time, 198e-6)], 0.9, 0.05) == pytest.approx(198e-6, abs=0.1e-6)


def test_later_signal_sets_the_time_in_either_order():
    time = np.linspace(0, 312.5e-6, 20001)
    early, late = settling(time, 50e-6), settling(time, 120e-6, start_level=1.5)
    assert startup.settle_time(time, [early, late], 0.9, 0.05) == pytest.approx(120e-6, abs=0.1e-6)
    assert startup.settle_time(time, [late, early], 0.9, 0.05) == pytest.approx(120e-6, abs=0.1e-6)


def test_band_not_held_reads_the_record_end():
    time = np.linspace(0, 312.5e-6, 2001)
    drifting = 0.9 + 0.1 * time / time[-1]
    assert startup.settle_time(time, [drifting], 0.9, 0.05) == pytest.approx(312.5e-6)


def test_bad_startup_input_fails():
    time = np.linspace(0, 1e-4, 11)
    with pytest.raises(ValueError):
        startup.settle_time(time, [np.ones(10)], 0.9, 0.05)
    with pytest.raises(ValueError):
        startup.settle_time(time, [], 0.9, 0.05)
