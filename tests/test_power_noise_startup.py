import numpy as np
import pytest

from mash import noise, power, startup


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


def test_ktc_hand_value():
    assert noise.ktc_inband(1e-12, 85, 32) == pytest.approx(17.58e-6, rel=0.002)
    assert noise.ktc_inband(0.88e-12, 85, 32) == pytest.approx(18.74e-6, rel=0.002)


def test_integration_of_a_flat_density():
    frequency = np.logspace(0, 6, 121)
    assert noise.integrate(frequency, np.full(121, 10e-9), 1, 10001) == pytest.approx(1e-6, rel=1e-6)
    sloped = 1e-6 / np.sqrt(frequency)
    assert noise.integrate(frequency, sloped, 10, 1000) == pytest.approx(1e-6 * np.sqrt(np.log(100)), rel=1e-3)


def test_sampled_and_shaped_terms():
    assert noise.sampled_inband(64e-6, 0.5, 16) == pytest.approx(32e-6)
    assert noise.first_order_shaped(1.0, 32) == pytest.approx(np.sqrt(np.pi ** 2 / (3 * 32 ** 3)))
    assert noise.total([3e-6, 4e-6]) == pytest.approx(5e-6)


@pytest.mark.parametrize("call", [
    lambda: noise.ktc_inband(0, 85, 32),
    lambda: noise.integrate([1, 2, 3], [1e-9, np.nan, 1e-9], 1, 3),
    lambda: noise.integrate([1, 2, 3], [1e-9, 1e-9, 1e-9], 1, 10),
    lambda: noise.total([]),
])
def test_bad_noise_inputs_fail(call):
    with pytest.raises(ValueError):
        call()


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


def test_stage2_term_hand_value():
    celsius, cs2 = 85, 250e-15
    sampled = np.sqrt(8 * noise.BOLTZMANN * (celsius + 273.15) / cs2) / 0.5
    assert noise.stage2_inband(cs2, celsius) == pytest.approx(sampled * np.sqrt(np.pi ** 2 / (3 * 32 ** 3)))
    assert noise.stage2_inband(cs2 / 4, celsius) == pytest.approx(2 * noise.stage2_inband(cs2, celsius))
