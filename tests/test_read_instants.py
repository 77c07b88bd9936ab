import numpy as np
import pytest

from mash import post, residue
from mash.combine import stage1_level
import behavioural
from test_post import VDD, figures, write

PERIOD = post.PERIOD
FALL = 0.45 * PERIOD
CLOSE = FALL + 4e-9
END = 0.97 * PERIOD
REFERENCE = 1.5


def axis(count):
    """Points of each cycle, placed so that every edge crosses vdd/2 at its nominal instant."""
    offsets = [0.0, FALL - 1e-9, FALL + 1e-9, CLOSE - 1e-9, CLOSE + 1e-9, 0.5 * PERIOD, 0.52 * PERIOD,
               0.75 * PERIOD, END - 1e-9, END + 1e-9]
    time = (np.arange(count)[:, None] * PERIOD + np.array(offsets)).ravel()
    return time, (time // PERIOD).astype(int), time % PERIOD


def phases(fraction):
    return {
        "ph1e": np.where(fraction < FALL, VDD, 0.0),
        "ph1": np.where(fraction < CLOSE, VDD, 0.0),
        "ph2": np.where((fraction > 0.51 * PERIOD) & (fraction < END), VDD, 0.0),
    }


def sine(time, amplitude=0.6, frequency=3e3):
    return amplitude * np.sin(2 * np.pi * frequency * time)


def loop(count, gain_held=0.5, gain_dac=0.5, gain_x1=0.75, offset=15e-6):
    """Integrator states and levels of a loop that samples the tracked sine at each ph1e fall."""
    held = sine(np.arange(count) * PERIOD + FALL)
    x1, x2 = 0.0012, -0.0007
    levels, states = np.zeros(count), np.zeros((count, 2))
    for n in range(count):
        states[n] = x1, x2
        y = (held[n] + behavioural.A1 * x1 + behavioural.A2 * x2) / REFERENCE
        levels[n] = stage1_level([behavioural.stage1_bits(y)])[0]
        x1, x2 = x1 + gain_held * (held[n] + offset) - gain_dac * levels[n] * REFERENCE, x2 + gain_x1 * x1
    return held, levels, states


def mod_file(folder, count=170, **gains):
    _, levels, states = loop(count, **gains)
    time, cycle, fraction = axis(count)
    after = np.minimum(np.where(fraction >= 0.75 * PERIOD, cycle + 1, cycle), count - 1)
    decided = np.where(fraction > FALL, cycle, np.maximum(cycle - 1, 0))
    bits = np.array([[level > -0.5, level > 0, level > 0.5] for level in levels], dtype=float)
    columns = {"time": time, **phases(fraction), "held": sine(time), "vref": np.full(time.size, REFERENCE)}
    columns |= {"x1": states[after, 0], "x2": states[after, 1]}
    columns |= {f"d{k + 1}": VDD * bits[decided, k] for k in range(3)}
    columns |= {"v_vdd": np.full(time.size, VDD), "i_vdd": np.full(time.size, -50e-6)}
    write(folder / "mod.dat", columns)


def run_mod(folder, capsys, *extra):
    assert post.main(["mod", "--folder", str(folder), "--discard", "2", "--cycles", "160", "--sources", "vdd", *extra]) == 0
    return figures(capsys.readouterr().out)


# -----------------------------------------------------------------------------
# Residue read instant
# -----------------------------------------------------------------------------

def test_residue_read_at_the_ph1e_fall_is_exact(tmp_path, capsys):
    mod_file(tmp_path)
    found = run_mod(tmp_path, capsys)
    assert found["residue_error_pct"] < 0.02
    assert found["residue_offset_uv"] == pytest.approx(15, rel=0.02)


def test_half_a_nanosecond_of_read_skew_moves_the_residue(tmp_path, capsys):
    mod_file(tmp_path)
    exact = run_mod(tmp_path, capsys)["residue_error_pct"]
    late = run_mod(tmp_path, capsys, "--hold-delay", "0.5e-9")["residue_error_pct"]
    assert late > 0.1 and late > 10 * exact


def test_one_step_fit_finds_planted_gain_errors_of_either_sign(tmp_path, capsys):
    mod_file(tmp_path, gain_held=0.495, gain_dac=0.495, gain_x1=0.76)
    found = run_mod(tmp_path, capsys)
    assert found["step_held_error_pct"] == pytest.approx(-1.0, abs=0.01)
    assert found["step_dac_error_pct"] == pytest.approx(-1.0, abs=0.01)
    assert found["step_x1_error_pct"] == pytest.approx(100 * (0.76 / 0.75 - 1), abs=0.01)
    mod_file(tmp_path, gain_held=0.5, gain_dac=0.503, gain_x1=0.74)
    found = run_mod(tmp_path, capsys)
    assert found["step_held_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["step_dac_error_pct"] == pytest.approx(0.6, abs=0.01)
    assert found["step_x1_error_pct"] == pytest.approx(100 * (0.74 / 0.75 - 1), abs=0.01)


def test_one_step_fit_of_ideal_steps_is_zero():
    held, levels, states = loop(60, offset=0.0)
    found = residue.one_step_fit(held, levels, np.full(60, REFERENCE), states[:, 0], states[:, 1])
    assert all(abs(value) < 1e-6 for value in found.values())


# -----------------------------------------------------------------------------
# Held-sample read instant
# -----------------------------------------------------------------------------

def sampling_file(folder, count=266, swap=False):
    """Held samples with a distorting step planted where the bottom plates open."""
    time, cycle, fraction = axis(count)
    sample = sine(np.arange(count) * PERIOD + FALL, amplitude=0.5, frequency=3 / (256 * PERIOD))
    held = sample[cycle] + np.where((fraction > CLOSE) | (fraction < FALL - 2e-9), 0.02 * sample[cycle] ** 3, 0.0)
    edges = phases(fraction)
    if swap:
        edges["ph1"], edges["ph1e"] = edges["ph1e"], edges["ph1"]
    write(folder / "sampling.dat", {"time": time, "ph1": edges["ph1"], "ph1e": edges["ph1e"], "held": held})


def run_sampling(folder, *extra):
    return post.main(["sampling", "--folder", str(folder), "--discard", "8", "--samples", "256", "--tone-bin", "3", *extra])


def test_held_sample_between_the_plate_openings_is_clean(tmp_path, capsys):
    sampling_file(tmp_path)
    assert run_sampling(tmp_path) == 0
    assert figures(capsys.readouterr().out)["held_sndr_db"] > 120


def test_read_after_the_bottom_plates_open_fails(tmp_path, capsys):
    sampling_file(tmp_path)
    assert run_sampling(tmp_path, "--hold-delay", "5e-9") == 1
    assert "bottom plates" in capsys.readouterr().out


def test_swapped_phases_read_the_planted_step(tmp_path, capsys):
    sampling_file(tmp_path, swap=True)
    assert run_sampling(tmp_path) == 0
    assert figures(capsys.readouterr().out)["held_sndr_db"] < 70


def test_sampling_without_ph1e_fails(tmp_path, capsys):
    time, _, fraction = axis(266)
    write(tmp_path / "sampling.dat", {"time": time, "ph1": phases(fraction)["ph1"], "held": np.zeros(time.size)})
    assert run_sampling(tmp_path) == 1


# -----------------------------------------------------------------------------
# Start-up read instants
# -----------------------------------------------------------------------------

def startup_file(folder, settle, count=160, kick=0.2, final=0.9):
    time, _, fraction = axis(count)
    # A kick right after every falling edge, settled 10 ns ahead of each one
    kicked = ((fraction > FALL) & (fraction < CLOSE)) | (fraction > END)
    level = np.where(time < settle, 0.5, final) + np.where(kicked, kick, 0.0)
    ph2 = phases(fraction)["ph2"]
    write(folder / "startup.dat", {"time": time, "ph1e": phases(fraction)["ph1e"], "ph2e": ph2, "cm1": level, "cm2": np.full(time.size, 0.9)})


def run_startup(folder):
    assert post.main(["startup", "--folder", str(folder)]) == 0


def test_startup_ignores_the_kicks_at_the_edges(tmp_path, capsys):
    startup_file(tmp_path, 100e-6)
    run_startup(tmp_path)
    assert figures(capsys.readouterr().out)["settle_us"] == pytest.approx(100, abs=1.0)


def test_startup_band_not_held_reads_the_record_end(tmp_path, capsys):
    startup_file(tmp_path, 100e-6, final=0.96)
    run_startup(tmp_path)
    assert figures(capsys.readouterr().out)["settle_us"] == pytest.approx(160 * PERIOD * 1e6, rel=0.01)


def test_startup_without_ph2e_fails(tmp_path, capsys):
    time, _, fraction = axis(20)
    write(tmp_path / "startup.dat", {"time": time, "ph1e": phases(fraction)["ph1e"], "cm1": np.full(time.size, 0.9), "cm2": np.full(time.size, 0.9)})
    assert post.main(["startup", "--folder", str(tmp_path)]) == 1


# -----------------------------------------------------------------------------
# Output excursions
# -----------------------------------------------------------------------------

def swing_file(folder, peaks, rst_falls=True):
    time = np.linspace(0, 100 * PERIOD, 20001)
    rst = np.where(time < 8 * PERIOD, VDD, 0.0) if rst_falls else np.full(time.size, VDD)
    columns = {"time": time, "rst": rst}
    for name, peak in peaks.items():
        wave = 0.9 + peak * np.sin(2 * np.pi * 6e3 * time + len(columns))
        columns[name] = np.where(time < 8 * PERIOD, 1.6, wave)
    write(folder / "swing.dat", columns)


def test_excursion_is_the_largest_distance_in_either_order(tmp_path, capsys):
    for first, second in ((0.35, 0.38), (0.38, 0.35)):
        swing_file(tmp_path, {"x1p": first, "x1n": 0.1, "x2p": 0.2, "x2n": second})
        assert post.main(["swing", "--folder", str(tmp_path)]) == 0
        found = figures(capsys.readouterr().out)
        assert found["excursion_v"] == pytest.approx(0.38, abs=0.002)
        assert found["x2n_low_v"] == pytest.approx(0.9 - second, abs=0.002)


def test_swing_without_a_reset_release_fails(tmp_path, capsys):
    swing_file(tmp_path, {"x1p": 0.1, "x1n": 0.1, "x2p": 0.1, "x2n": 0.1}, rst_falls=False)
    assert post.main(["swing", "--folder", str(tmp_path)]) == 1
