import numpy as np
import pytest

from mash import post, waves
import behavioural
from test_residue import circuit_like

VDD = 1.8
PERIOD = post.PERIOD
STEPS = 16


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.10e")


def clocked(count):
    """A time axis of STEPS points a cycle and the cycle index of each point."""
    time = np.arange(count * STEPS) * PERIOD / STEPS
    return time, np.arange(count * STEPS) // STEPS, np.arange(count * STEPS) % STEPS


def code_columns(bits, cycle, phase, prefix):
    """Bits that change one step after the decision in the middle of each cycle."""
    held = np.vstack([np.zeros((1, bits.shape[1])), bits])
    index = np.where(phase >= STEPS // 2 + 1, cycle + 1, cycle)
    return {f"{prefix}{k + 1}": VDD * held[index, k] for k in range(bits.shape[1])}


def conv_file(folder, swap_stage2=False):
    count = 1024 + 130
    bits1, bits2, _ = behavioural.run(behavioural.tone(count, 3, 1024))
    if swap_stage2:
        bits2 = 1 - bits2[:, ::-1]
    time, cycle, phase = clocked(count)
    lat = np.where((phase >= STEPS // 2) & (phase < STEPS - 2), VDD, 0.0)
    write(folder / "conv.dat", {"time": time, "lat": lat, **code_columns(bits1, cycle, phase, "d"), **code_columns(bits2, cycle, phase, "t")})


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_conv_of_an_ideal_loop(tmp_path, capsys):
    conv_file(tmp_path)
    assert post.main(["conv", "--folder", str(tmp_path), "--vdd", "1.8", "--discard", "128", "--samples", "1024"]) == 0
    assert figures(capsys.readouterr().out)["sndr_db"] >= 77


def test_conv_with_stage2_inputs_swapped_collapses(tmp_path, capsys):
    conv_file(tmp_path, swap_stage2=True)
    assert post.main(["conv", "--folder", str(tmp_path), "--vdd", "1.8", "--discard", "128", "--samples", "1024"]) == 0
    assert figures(capsys.readouterr().out)["sndr_db"] < 60


def test_mod_of_a_behavioural_loop(tmp_path, capsys):
    held, levels, reference, x1, x2, _ = circuit_like(cycles=170)
    count = held.size
    time, cycle, phase = clocked(count)
    ph1e = np.where(phase < STEPS // 2 - 1, VDD, 0.0)
    ph1 = np.where(phase < STEPS // 2, VDD, 0.0)
    ph2 = np.where((phase > STEPS // 2) & (phase < STEPS - 1), VDD, 0.0)
    bits = np.array([[1, 1, 1] if level > 0.5 else [1, 1, 0] if level > 0 else [1, 0, 0] if level > -0.5 else [0, 0, 0] for level in levels])
    # States change in ph2 and are read at the ph1e fall of the next cycle
    late = np.where(phase >= STEPS // 2 + 2, np.minimum(cycle + 1, count - 1), cycle)
    columns = {"time": time, "ph1": ph1, "ph1e": ph1e, "ph2": ph2, "x1": x1[late], "x2": x2[late], "held": held[cycle], "vref": reference[cycle]}
    columns |= {f"d{k + 1}": VDD * bits[cycle, k] for k in range(3)}
    columns |= {"v_vdd": np.full(time.size, VDD), "i_vdd": np.full(time.size, -50e-6)}
    write(tmp_path / "mod.dat", columns)
    assert post.main(["mod", "--folder", str(tmp_path), "--discard", "2", "--cycles", "160", "--sources", "vdd"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["residue_error_pct"] < 0.5
    assert found["residue_offset_uv"] == pytest.approx(15, rel=0.02)
    assert found["power_uw"] == pytest.approx(90 + 9)


def test_missing_file_fails(tmp_path, capsys):
    assert post.main(["conv", "--folder", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "time a\n1 2\n3\n", "time a\n1 x\n", "volts a\n1 2\n", "time a\n2 1\n1 1\n", "time a\n1 nan\n", "time a a\n1 2 0\n"])
def test_garbled_wave_files_fail(tmp_path, text):
    path = tmp_path / "conv.dat"
    path.write_text(text)
    with pytest.raises(waves.WaveError):
        waves.read(path)


def test_one_undecided_code_is_counted(tmp_path, capsys):
    conv_file(tmp_path)
    table = waves.read(tmp_path / "conv.dat")
    middle = 500 * STEPS + 12
    table["t7"][middle - 2:middle + 3] = 0.8
    write(tmp_path / "conv.dat", table)
    assert post.main(["conv", "--folder", str(tmp_path), "--discard", "128", "--samples", "1024"]) == 0
    assert figures(capsys.readouterr().out)["undecided_codes"] == 1


def test_code_between_levels_fails(tmp_path, capsys):
    conv_file(tmp_path)
    table = waves.read(tmp_path / "conv.dat")
    table["d2"][:] = 0.9
    write(tmp_path / "conv.dat", table)
    assert post.main(["conv", "--folder", str(tmp_path), "--discard", "128", "--samples", "1024"]) == 1


def test_crossings_find_each_edge_once():
    time = np.linspace(0, 10, 1001)
    square = np.where(np.sin(2 * np.pi * time / 2) > 0, 1.0, 0.0)
    assert waves.crossings(time, square, 0.5, rising=True) == pytest.approx([0, 2, 4, 6, 8], abs=0.01)
    assert waves.crossings(time, square, 0.5, rising=False) == pytest.approx([1, 3, 5, 7, 9], abs=0.01)
