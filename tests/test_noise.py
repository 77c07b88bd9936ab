# =============================================================================
# test_noise.py   Noise estimate and its known-answer check
# =============================================================================

import numpy as np
import pytest

from mash import noise, post

FLOOR = 50e-9
CORNER_HZ = 2e3
BANDWIDTH_HZ = 5e6


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def density_of(frequency, floor=FLOOR, bandwidth=BANDWIDTH_HZ):
    return floor * np.sqrt(1 + CORNER_HZ / frequency) / np.sqrt(1 + (frequency / bandwidth) ** 2)


def noise_file(folder, scale=1.0, bandwidth=BANDWIDTH_HZ, cap=1e-12, ratio=0.05, stop_hz=1e10):
    frequency = np.logspace(1, np.log10(stop_hz), 181)
    columns = {
        "frequency": frequency,
        "density": scale * density_of(frequency, bandwidth=bandwidth),
        "cap": np.full(frequency.size, cap),
        "ratio": np.full(frequency.size, ratio),
    }
    table = np.column_stack(list(columns.values()))
    np.savetxt(folder / "noise.dat", table, header=" ".join(columns), comments="", fmt="%.10e")
    return columns


def run_bench(folder, capsys):
    assert post.main(["noise", "--folder", str(folder), "--temp", "85"]) == 0
    return figures(capsys.readouterr().out)


# -----------------------------------------------------------------------------
# Terms
# -----------------------------------------------------------------------------

def test_ktc_hand_value():
    assert noise.ktc_inband(1e-12, 85, 32) == pytest.approx(17.58e-6, rel=0.002)
    assert noise.ktc_inband(0.88e-12, 85, 32) == pytest.approx(18.74e-6, rel=0.002)


def test_integration_of_a_flat_density():
    frequency = np.logspace(0, 6, 121)
    assert noise.integrate(frequency, np.full(121, 10e-9), 1, 10001) == pytest.approx(1e-6, rel=1e-6)
    sloped = 1e-6 / np.sqrt(frequency)
    assert noise.integrate(frequency, sloped, 10, 1000) == pytest.approx(1e-6 * np.sqrt(np.log(100)), rel=1e-3)


def test_sampled_and_shaped_terms():
    assert noise.sampled_inband(64e-6, 16) == pytest.approx(16e-6)
    assert noise.first_order_shaped(1.0, 32) == pytest.approx(np.sqrt(np.pi ** 2 / (3 * 32 ** 3)))
    assert noise.total([3e-6, 4e-6]) == pytest.approx(5e-6)


def test_stage2_term_hand_value():
    celsius, cs2 = 85, 250e-15
    sampled = np.sqrt(8 * noise.BOLTZMANN * (celsius + 273.15) / cs2) / 0.5
    assert noise.stage2_inband(cs2, celsius) == pytest.approx(sampled * np.sqrt(np.pi ** 2 / (3 * 32 ** 3)))
    assert noise.stage2_inband(cs2 / 4, celsius) == pytest.approx(2 * noise.stage2_inband(cs2, celsius))


def test_rolloff_is_read_from_the_highest_point_in_either_order():
    frequency = np.logspace(3, 9, 61)
    peaked = np.where(frequency < 1e6, 1e-8, 1e-10)
    peaked[20] = 4e-8
    assert noise.rolloff_db(frequency, peaked, 8e3) == pytest.approx(52.04, abs=0.01)
    late = peaked.copy()
    late[20], late[40] = 1e-8, 4e-8
    assert noise.rolloff_db(frequency, late, 8e3) == pytest.approx(52.04, abs=0.01)
    flicker_only = np.where(frequency < 8e3, 1e-6, 1e-8)
    assert noise.rolloff_db(frequency, flicker_only, 8e3) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("call", [
    lambda: noise.ktc_inband(0, 85, 32),
    lambda: noise.integrate([1, 2, 3], [1e-9, np.nan, 1e-9], 1, 3),
    lambda: noise.integrate([1, 2, 3], [1e-9, 1e-9, 1e-9], 1, 10),
    lambda: noise.rolloff_db([1, 2, 3], [1e-9, 1e-9, 1e-9], 5),
    lambda: noise.sampled_inband(1e-6, 0),
    lambda: noise.total([]),
])
def test_bad_noise_inputs_fail(call):
    with pytest.raises(ValueError):
        call()


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def test_terms_of_a_known_spectrum(tmp_path, capsys):
    columns = noise_file(tmp_path)
    found = run_bench(tmp_path, capsys)
    upper = columns["frequency"] > 8e3
    drop = 20 * np.log10(columns["density"][upper].max() / columns["density"][-1])
    white = FLOOR * np.sqrt(np.pi / 2 * BANDWIDTH_HZ)
    assert found["ph2_uv"] == pytest.approx(1e6 * white / np.sqrt(32), rel=0.01)
    inband = FLOOR * np.sqrt(CORNER_HZ * np.log(8e3 / 20) + 8e3 - 20)
    assert found["flicker_uv"] == pytest.approx(1e6 * inband, rel=0.01)
    assert found["ktc_uv"] == pytest.approx(found["ktc_hand_uv"], rel=1e-3)
    assert found["top_parasitic_ratio"] == pytest.approx(0.05)
    assert found["rolloff_db"] == pytest.approx(drop, abs=1e-3)
    assert found["rolloff_db"] > 60
    parts = [found[name] for name in ("ktc_uv", "ph2_uv", "flicker_uv", "stage2_uv")]
    assert found["vin_uvrms"] == pytest.approx(np.sqrt(np.sum(np.square(parts))), rel=1e-4)


def test_doubled_density_doubles_both_spectrum_terms(tmp_path, capsys):
    noise_file(tmp_path)
    single = run_bench(tmp_path, capsys)
    noise_file(tmp_path, scale=2.0)
    double = run_bench(tmp_path, capsys)
    assert double["ph2_uv"] == pytest.approx(2 * single["ph2_uv"], rel=1e-5)
    assert double["flicker_uv"] == pytest.approx(2 * single["flicker_uv"], rel=1e-5)
    assert double["ktc_uv"] == pytest.approx(single["ktc_uv"], rel=1e-9)


def test_smaller_sampling_cap_raises_the_ktc_term(tmp_path, capsys):
    noise_file(tmp_path, cap=0.5e-12)
    found = run_bench(tmp_path, capsys)
    assert found["ktc_uv"] == pytest.approx(np.sqrt(2) * found["ktc_hand_uv"], rel=1e-3)


def test_sweep_stopped_short_of_the_rolloff_fails(tmp_path, capsys):
    noise_file(tmp_path, stop_hz=2e8)
    assert post.main(["noise", "--folder", str(tmp_path)]) == 1
    assert "dB below its plateau" in capsys.readouterr().out


def test_cap_that_changes_between_rows_fails(tmp_path):
    columns = noise_file(tmp_path)
    columns["cap"][5] = 2e-12
    np.savetxt(tmp_path / "noise.dat", np.column_stack(list(columns.values())), header=" ".join(columns), comments="", fmt="%.10e")
    assert post.main(["noise", "--folder", str(tmp_path)]) == 1


def test_missing_or_garbled_spectrum_fails(tmp_path):
    assert post.main(["noise", "--folder", str(tmp_path)]) == 1
    (tmp_path / "noise.dat").write_text("frequency density cap ratio\n10 nan 1e-12 0.05\n20 1e-8 1e-12 0.05\n")
    assert post.main(["noise", "--folder", str(tmp_path)]) == 1


# -----------------------------------------------------------------------------
# Known-answer check of the referral
# -----------------------------------------------------------------------------

def kept_record(steps, parasitic, integrating=2e-12, sampling=1e-12, wander=1e-3, seed=5):
    """Output and summing node at two ph1 instants of each cycle, keeping a known charge."""
    generator = np.random.default_rng(seed)
    kept = np.concatenate(([0.0], np.cumsum(steps * sampling)))
    readings = []
    for _ in range(2):
        vsum = wander * generator.standard_normal(kept.size)
        x1 = vsum - (kept - parasitic * vsum) / integrating
        readings.append((x1, vsum[np.newaxis, :]))
    return readings


def test_parasitic_and_steps_are_recovered():
    steps = np.random.default_rng(2).normal(0, 70e-6, 300)
    early, late = kept_record(steps, parasitic=150e-15)
    assert noise.parasitic_fit(early, late, 2e-12) == pytest.approx([150e-15], rel=1e-6)
    found = noise.charge_steps(*late, 2e-12, [150e-15], 1e-12)
    assert found == pytest.approx(steps, abs=1e-12)


def test_wrong_parasitic_shows_as_extra_noise():
    steps = np.random.default_rng(2).normal(0, 70e-6, 300)
    _, late = kept_record(steps, parasitic=150e-15)
    right = np.std(noise.charge_steps(*late, 2e-12, [150e-15], 1e-12))
    wrong = np.std(noise.charge_steps(*late, 2e-12, [0.0], 1e-12))
    assert right == pytest.approx(np.std(steps), rel=1e-6)
    assert wrong > 1.2 * right


def test_still_summing_node_fails():
    flat = (np.zeros(10), np.zeros((1, 10)))
    with pytest.raises(ValueError):
        noise.parasitic_fit(flat, flat, 2e-12)
    with pytest.raises(ValueError):
        noise.charge_steps(np.zeros(2), np.zeros((1, 2)), 2e-12, [0.0], 1e-12)


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = [f"Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def test_raw_file_round_trip_and_truncation(tmp_path):
    frequency = np.logspace(1, 3, 5)
    write_raw(tmp_path / "a.raw", {"frequency": frequency, "onoise_spectrum": 2 * frequency})
    found = noise.read_raw(tmp_path / "a.raw")
    assert found["onoise_spectrum"] == pytest.approx(2 * frequency)
    (tmp_path / "b.raw").write_bytes((tmp_path / "a.raw").read_bytes()[:-8])
    with pytest.raises(ValueError):
        noise.read_raw(tmp_path / "b.raw")
    with pytest.raises(ValueError):
        noise.read_raw(tmp_path / "missing.raw")


def test_thermal_share_takes_the_instance_without_flicker():
    one = np.ones(3)
    parts = {
        "onoise.m.xdut.xota.xmi1.msky130_fd_pr__pfet_01v8_lvt": 5 * one,
        "onoise.m.xdut.xota.xmi1.msky130_fd_pr__pfet_01v8_lvt.1overf": 4 * one,
        "onoise.m.xdut.xota.xmi1.msky130_fd_pr__pfet_01v8_lvt.id": 3 * one,
        "onoise.m.xdut.xota.xmi2.msky130_fd_pr__pfet_01v8_lvt": 4 * one,
        "onoise.m.xdut.xmtp2.msky130_fd_pr__nfet_01v8": 100 * one,
    }
    assert noise.thermal_share(parts, "xdut.xota") == pytest.approx(5 * one)
    with pytest.raises(ValueError):
        noise.thermal_share(parts, "xdut.xother")


def test_random_steps_carry_their_variance():
    frequency = np.logspace(3, 12, 2000)
    density = noise.random_steps_density(frequency, 2e-3, 10e-9)
    assert density[0] ** 2 == pytest.approx(2 * (2e-3) ** 2 * 10e-9, rel=1e-6)
    wide = np.trapezoid(density ** 2, frequency)
    assert wide == pytest.approx((2e-3) ** 2, rel=0.02)


def test_kept_charge_of_a_planted_record():
    period, cycles, step = 1 / 512e3, 40, 50e-9
    time = np.arange(0, 43 * period, step)
    generator = np.random.default_rng(9)
    kept = np.cumsum(generator.normal(0, 70e-18, 43))[np.floor(time / period).astype(int)]
    vsum = 1e-3 * np.sin(2 * np.pi * time / 700e-9)
    vn = 0.3e-3 * np.sin(2 * np.pi * time / 230e-9 + 1)
    x1 = vsum - (kept - 150e-15 * vsum - 40e-15 * vn) / 2e-12
    record = {"time": time, "vsum": vsum, "vn": vn, "x1": x1, "nodes": ("vsum", "vn"),
              "ci": np.full(time.size, 2e-12), "cs": np.full(time.size, 1e-12)}
    rms, parasitics = noise.kept_charge_rms(record, cycles, period, 300e-9, 900e-9)
    assert parasitics == pytest.approx([150e-15, 40e-15], rel=1e-3)
    steps = np.diff(kept[np.searchsorted(time, (np.arange(2, 43) * period))]) / 1e-12
    assert rms == pytest.approx(np.std(steps), rel=1e-3)
    with pytest.raises(ValueError):
        noise.kept_charge_rms(record, 45, period, 300e-9, 900e-9)
