# =============================================================================
# test_agree.py   Agreement figure and the model's integrators
# =============================================================================

import tomllib
from pathlib import Path

import numpy as np
import pytest

import behavioural
from mash import agree

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"
CYCLES = 144
DAC_VOLTS = 1.5


def scaled_parameters(path, names, factor):
    lines = []
    for line in NOMINAL.read_text().splitlines():
        words = line.split()
        if words and words[0] in names:
            line = f"{words[0]} {float(words[1]) * factor:.9e} {words[2]}"
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def loop_cycles(noise_volts=0.0, seed=3):
    """Held samples, references and codes of the ideal loop, in volts, as the circuit bench gives them."""
    u = behavioural.tone(CYCLES + 1, 3, CYCLES + 1)
    u = u + np.random.default_rng(seed).normal(0.0, noise_volts / DAC_VOLTS, u.size)
    bits, _, states = behavioural.run(u)
    return {
        "held": DAC_VOLTS * u[:-1],
        "vref": np.full(CYCLES, DAC_VOLTS),
        "bits": bits[:-1],
        "x1": DAC_VOLTS * states[:-1, 0],
        "x2": DAC_VOLTS * states[:-1, 1],
    }


def model_states(tmp_path, parameter_file, cycles):
    stimulus = tmp_path / "stimulus.txt"
    agree.write_stimulus(stimulus, cycles)
    return agree.run_model(tmp_path, parameter_file, stimulus, CYCLES)


# -----------------------------------------------------------------------------
# rms figure
# -----------------------------------------------------------------------------

def test_rms_error_known_answer():
    circuit = np.sin(np.arange(64))
    assert agree.rms_error_pct(1.02 * circuit, circuit) == pytest.approx(2.0, abs=1e-9)
    assert agree.rms_error_pct(0.5 * circuit, circuit) == pytest.approx(50.0, abs=1e-9)


def test_rms_error_is_relative_to_the_circuit():
    small, large = np.sin(np.arange(64)), 1.1 * np.sin(np.arange(64))
    assert agree.rms_error_pct(large, small) == pytest.approx(10.0, abs=1e-9)
    assert agree.rms_error_pct(small, large) == pytest.approx(100 * (1 - 1 / 1.1), abs=1e-9)


@pytest.mark.parametrize("model, circuit", [
    (np.ones(10), np.ones(9)),
    (np.ones(4), np.ones(4)),
    (np.full(10, np.nan), np.ones(10)),
    (np.ones(10), np.zeros(10)),
])
def test_rms_error_rejects_bad_records(model, circuit):
    with pytest.raises(agree.AgreeError):
        agree.rms_error_pct(model, circuit)


# -----------------------------------------------------------------------------
# Model integrators on given samples
# -----------------------------------------------------------------------------

def test_ideal_integrators_rebuild_the_loop(tmp_path):
    cycles = loop_cycles()
    parameter_file = scaled_parameters(tmp_path / "nominal.params", set(), 1.0)
    states = model_states(tmp_path, parameter_file, cycles)
    figures = agree.compare(cycles, states)
    assert figures["x2_difference_pct"] < 0.5
    assert figures["x2_rms_error_pct"] < 0.2


def test_moved_capacitor_reads_its_own_difference(tmp_path):
    """Ci2 2% high scales x2 by 1/1.02 in the model, whatever the input's noise."""
    parameter_file = tmp_path / "nominal.params"
    scaled_parameters(parameter_file, set(), 1.0)
    moved = scaled_parameters(tmp_path / "moved.params", {"ci2p", "ci2n"}, 1.02)
    expected = 100 * (1 - 1 / 1.02)
    readings = []
    for seed in (1, 2, 3):
        cycles = loop_cycles(noise_volts=35e-6 * np.sqrt(32), seed=seed)
        reference = model_states(tmp_path, parameter_file, cycles)
        shifted = model_states(tmp_path, moved, cycles)
        readings.append(agree.rms_error_pct(shifted[:, 1], reference[:, 1]))
    assert readings == pytest.approx([expected] * 3, abs=0.05)


def test_short_stimulus_fails(tmp_path):
    cycles = loop_cycles()
    stimulus = tmp_path / "stimulus.txt"
    agree.write_stimulus(stimulus, cycles)
    lines = stimulus.read_text().splitlines()
    stimulus.write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(agree.AgreeError):
        agree.run_model(tmp_path, NOMINAL, stimulus, CYCLES)


def test_garbled_stimulus_fails(tmp_path):
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("0 0\n0.1 1.5 1 x 0\n")
    with pytest.raises(agree.AgreeError):
        agree.run_model(tmp_path, NOMINAL, stimulus, 1)


def test_common_mode_of_unequal_sides_does_not_accumulate(tmp_path):
    """Units 1% large on the p side and 1% small on the n side leave common-mode charge
    every cycle. The CMFB returns it, so x1 stays the difference of the two sides' charges."""
    count = 2000
    u = behavioural.tone(count + 1, 7, count + 1)
    bits, _, states = behavioural.run(u)
    cycles = {"held": DAC_VOLTS * u[:-1], "vref": np.full(count, DAC_VOLTS), "bits": bits[:-1],
              "x1": DAC_VOLTS * states[:-1, 0], "x2": DAC_VOLTS * states[:-1, 1]}
    parameter_file = scaled_parameters(tmp_path / "p.params", {"cu1p", "cu2p", "cu3p"}, 1.01)
    parameter_file = tmp_path / "unequal.params"
    lines = []
    for line in (tmp_path / "p.params").read_text().splitlines():
        words = line.split()
        if words and words[0] in ("cu1n", "cu2n", "cu3n"):
            line = f"{words[0]} {float(words[1]) * 0.99:.9e} {words[2]}"
        if words and words[0] in ("gain1", "gain2"):
            line = f"{words[0]} 1e9 {words[2]}"
        lines.append(line)
    parameter_file.write_text("\n".join(lines) + "\n")
    stimulus = tmp_path / "stimulus.txt"
    agree.write_stimulus(stimulus, cycles)
    states_model = agree.run_model(tmp_path, parameter_file, stimulus, count)

    unit, integrating = 333.3e-15, 2e-12
    held, level = cycles["held"], (2 * bits[:-1].sum(axis=1) - 3) / 3
    expected = cycles["x1"][0] + np.cumsum(3 * unit * (held - level * DAC_VOLTS) / integrating)
    assert np.max(np.abs(states_model[:, 0] - expected)) < 1e-3 * np.max(np.abs(expected))


# -----------------------------------------------------------------------------
# Rows that tie the model's OTA terms to the transistors
# -----------------------------------------------------------------------------

def row_limit(name):
    rows = tomllib.loads((ROOT / "signoff" / "mash.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


def leak_figures(model_leaks, circuit_leaks):
    figures = {}
    for index, (model, circuit) in enumerate(zip(model_leaks, circuit_leaks), 1):
        figures[f"model_step_leak{index}_ppm"] = model
        figures[f"circuit_step_leak{index}_ppm"] = circuit
    return figures


def test_leak_difference_known_answer_in_both_orders():
    assert agree.leak_difference_pct(leak_figures((150, 200), (100, 200))) == pytest.approx(50.0)
    assert agree.leak_difference_pct(leak_figures((200, 150), (200, 100))) == pytest.approx(50.0)
    assert agree.leak_difference_pct(leak_figures((50, 190), (100, 200))) == pytest.approx(50.0)


@pytest.mark.parametrize("circuit", [(0.0, 100.0), (100.0, -5.0), (np.nan, 100.0)])
def test_leak_difference_without_a_circuit_leak_fails(circuit):
    with pytest.raises(agree.AgreeError):
        agree.leak_difference_pct(leak_figures((100.0, 100.0), circuit))


def model_against_model(tmp_path, names, factor):
    """Step figures of the model with parameters moved, against the nominal model as the circuit."""
    cycles = loop_cycles()
    nominal = scaled_parameters(tmp_path / "nominal.params", set(), 1.0)
    moved = scaled_parameters(tmp_path / "moved.params", names, factor)
    as_circuit = dict(cycles)
    as_circuit["x1"], as_circuit["x2"] = agree.model_series(cycles, model_states(tmp_path, nominal, cycles))
    return agree.compare(as_circuit, model_states(tmp_path, moved, cycles))


def test_same_model_reads_no_leak_difference(tmp_path):
    figures = model_against_model(tmp_path, set(), 1.0)
    assert agree.leak_difference_pct(figures) < 1e-6


@pytest.mark.parametrize("names", [{"gain1"}, {"gain2"}])
def test_halved_gain_fails_the_step_row(tmp_path, names):
    figures = model_against_model(tmp_path, names, 0.5)
    assert agree.leak_difference_pct(figures) > row_limit("model_steps")
    assert agree.leak_difference_pct(figures) == pytest.approx(100.0, rel=0.1)


def tanh_table(gain, vsat, span=2e-3, step=5e-6):
    sweep = np.arange(-span / 2, span / 2 + step / 2, step)
    return {"v-sweep": sweep + 0.6, "vod": vsat * np.tanh(gain * sweep / vsat)}


def test_transfer_of_the_same_tanh_reads_zero():
    tables = {1: tanh_table(4000, 1.3), 2: tanh_table(3000, 1.4)}
    values = {"gain1": 4000, "vsat1": 1.3, "gain2": 3000, "vsat2": 1.4}
    assert agree.transfer_error_pct(tables, values) < 0.5


@pytest.mark.parametrize("name, factor, expected", [
    ("gain1", 0.5, 50.0), ("gain2", 0.5, 50.0), ("gain1", 2.0, 100.0), ("vsat1", 0.5, 100.0), ("vsat2", 0.5, 100.0),
])
def test_moved_model_parameter_fails_the_transfer_row(name, factor, expected):
    tables = {1: tanh_table(4000, 1.3), 2: tanh_table(3000, 1.4)}
    values = {"gain1": 4000, "vsat1": 1.3, "gain2": 3000, "vsat2": 1.4}
    values[name] *= factor
    found = agree.transfer_error_pct(tables, values)
    assert found == pytest.approx(expected, abs=1.0)
    assert found > row_limit("model_transfer")


def test_transfer_that_never_reaches_the_swing_fails():
    tables = {1: tanh_table(4000, 0.7), 2: tanh_table(3000, 1.4)}
    values = {"gain1": 4000, "vsat1": 1.3, "gain2": 3000, "vsat2": 1.4}
    with pytest.raises(agree.AgreeError):
        agree.transfer_error_pct(tables, values)


def test_transfer_with_a_garbled_sweep_fails():
    table = tanh_table(4000, 1.3)
    table["vod"] = np.concatenate([table["vod"], table["vod"][::-1]])
    table["v-sweep"] = np.concatenate([table["v-sweep"], table["v-sweep"][::-1]])
    with pytest.raises(agree.AgreeError):
        agree.transfer_error_pct({1: table, 2: tanh_table(3000, 1.4)}, {"gain1": 4000, "vsat1": 1.3, "gain2": 3000, "vsat2": 1.4})
