# =============================================================================
# test_model.py   Real-number model and agreement bench in Icarus
# =============================================================================

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

import behavioural

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"
RECORD = 65536

# Reads the model's codes at each rising edge and its states and input
# sample of the same cycle.
CODES_TB = """
`timescale 1ns / 100fs
module codes_tb;
  logic       clk = 1'b0, rst_n = 1'b0;
  logic [2:0] v1_t;
  logic [6:0] v2_t;
  int         out, count;

  mash_model model (.clk, .rst_n, .v1_t, .v2_t);

  always #976.5625 clk = ~clk;

  initial begin
    if (!$value$plusargs("count=%d", count)) $fatal(1, "codes_tb needs +count=N");
    out = $fopen("codes.txt", "w");
    repeat (4) @(posedge clk);
    #488.28125 rst_n = 1'b1;
    repeat (count) begin
      @(posedge clk);
      $fdisplay(out, "%b %b %.15e %.15e %.15e", v1_t, v2_t, model.u, model.x1, model.x2);
    end
    $fclose(out);
    $finish;
  end
endmodule
"""


# -----------------------------------------------------------------------------
# Builds and runs
# -----------------------------------------------------------------------------
def compile_top(folder, top, sources):
    image = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return image


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_build")
    (folder / "codes_tb.sv").write_text(CODES_TB)
    package = MODEL / "mash_model_pkg.sv"
    return {
        "codes": compile_top(folder, "codes_tb", [package, MODEL / "mash_model.sv", folder / "codes_tb.sv"]),
        "agree": compile_top(folder, "agree_tb", [package, MODEL / "agree_tb.sv"]),
    }


def simulate(image, folder, *plusargs):
    return subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True)


def run_codes(images, folder, count, *plusargs):
    result = simulate(images["codes"], folder, f"+count={count}", *plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = (folder / "codes.txt").read_text().split()
    fields = np.array(rows, dtype=object).reshape(-1, 5)
    bits1 = np.array([[int(c) for c in reversed(code)] for code in fields[:, 0]])
    bits2 = np.array([[int(c) for c in reversed(code)] for code in fields[:, 1]])
    return bits1, bits2, fields[:, 2:].astype(float)


def run_agree(images, folder, params, start, cycles, *plusargs):
    lines = [f"{start[0]!r} {start[1]!r}"] + [" ".join(map(str, cycle)) for cycle in cycles]
    (folder / "in.txt").write_text("\n".join(lines) + "\n")
    result = simulate(images["agree"], folder, f"+params={params}", "+in=in.txt", "+out=out.txt", *plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    return np.loadtxt(folder / "out.txt", ndmin=2)


def nominal_values():
    values = {}
    for line in NOMINAL.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value, _ = line.split()
            values[name] = float(value)
    return values


def write_params(path, values, source="bench"):
    path.write_text("".join(f"{name} {value!r} {source}\n" for name, value in values.items()))
    return path


# -----------------------------------------------------------------------------
# Whole loop
# -----------------------------------------------------------------------------
def test_ideal_model_codes_equal_behavioural_loop(images, tmp_path):
    count = RECORD + 512
    bits1, bits2, _ = run_codes(images, tmp_path, count, "+ideal=1", "+noise=0")
    u = behavioural.tone(count, 129, RECORD, dbfs=-3.0)
    expected1, expected2, _ = behavioural.run(u)
    assert bits1.shape == expected1.shape
    mismatches = np.flatnonzero((bits1 != expected1).any(axis=1) | (bits2 != expected2).any(axis=1))
    assert mismatches.size == 0, f"first mismatch at sample {mismatches[:1]}"
    assert len(set(map(tuple, bits1))) == 4
    assert bits2.sum(axis=1).min() <= 2 and bits2.sum(axis=1).max() >= 5


def test_defaults_are_the_nominal_file(images, tmp_path):
    built_in = run_codes(images, tmp_path, 3000)
    from_file = run_codes(images, tmp_path, 3000, f"+params={NOMINAL}")
    for left, right in zip(built_in, from_file):
        assert np.array_equal(left, right)


def test_input_tone_and_noise(images, tmp_path):
    count, record, tone_bin = 8192, 1024, 5
    clean = run_codes(images, tmp_path, count, "+noise=0", "+dbfs=-6", f"+bin={tone_bin}",
                      f"+samples={record}", "+phase=0.5")[2][:, 0]
    tone = 1.2 * 10 ** (-6 / 20) * np.sin(2 * np.pi * tone_bin * np.arange(count) / record + 0.5)
    assert clean == pytest.approx(tone, abs=1e-12)

    noisy = run_codes(images, tmp_path, count, "+dbfs=-6", f"+bin={tone_bin}", f"+samples={record}",
                      "+phase=0.5", "+seed=7")[2][:, 0]
    sigma = np.std(noisy - tone)
    assert sigma == pytest.approx(35e-6 * math.sqrt(32), rel=0.05)
    other = run_codes(images, tmp_path, count, "+dbfs=-6", f"+bin={tone_bin}", f"+samples={record}",
                      "+phase=0.5", "+seed=8")[2][:, 0]
    assert not np.allclose(other, noisy)


# -----------------------------------------------------------------------------
# One step of the integrator equation
# -----------------------------------------------------------------------------
def unequal_values(**changes):
    values = nominal_values()
    values.update(cu1p=340e-15, cu2p=333e-15, cu3p=327e-15, cu1n=330e-15, cu2n=336e-15, cu3n=331e-15,
                  ci1p=2.02e-12, ci1n=1.97e-12, cp1p=0.31e-12, cp1n=0.28e-12,
                  cs2p=252e-15, cs2n=247e-15, ci2p=335e-15, ci2n=331e-15, cp2p=0.11e-12, cp2n=0.09e-12)
    values.update(changes)
    return values


def side_charge(values, side, held, vref, bits):
    units = [values[f"cu{k}{side}"] for k in (1, 2, 3)]
    sign = 1.0 if side == "p" else -1.0
    return sum(cu * sign * (held / 2 - (vref / 2 if bit else -vref / 2)) for cu, bit in zip(units, bits))


def test_very_high_gain_gives_the_ideal_step(images, tmp_path):
    values = unequal_values(gain1=1e9, gain2=1e9)
    params = write_params(tmp_path / "p.params", values)
    x1, x2 = 0.04, 0.03
    held, vref, bits = 0.35, 1.49, (1, 1, 0)
    out = run_agree(images, tmp_path, params, (x1, x2), [(held, vref, *bits)])
    x1p = x1 / 2 + side_charge(values, "p", held, vref, bits) / values["ci1p"]
    x1n = -x1 / 2 + side_charge(values, "n", held, vref, bits) / values["ci1n"]
    x2p = x2 / 2 + values["cs2p"] * x1 / 2 / values["ci2p"]
    x2n = -x2 / 2 - values["cs2n"] * x1 / 2 / values["ci2n"]
    assert out[0, 0] == pytest.approx(x1p - x1n, rel=1e-6)
    assert out[0, 1] == pytest.approx(x2p - x2n, rel=1e-6)


def test_gain_of_1000_gives_the_hand_leak(images, tmp_path):
    values = unequal_values(gain1=1000.0, gain2=1000.0)
    params = write_params(tmp_path / "p.params", values)
    x1 = 0.02
    out = run_agree(images, tmp_path, params, (x1, 0.0), [(0.0, 0.0, 0, 0, 0)])

    # Small swings keep atanh's curvature below 1e-7 of the result.
    gain = 1000.0
    leak = {}
    for side in "pn":
        ci, cp = values[f"ci1{side}"], values[f"cp1{side}"]
        cs = sum(values[f"cu{k}{side}"] for k in (1, 2, 3))
        leak[side] = (ci + (ci + cp) / gain) / (ci + (ci + cs + cp) / gain)
    assert out[0, 0] == pytest.approx(x1 / 2 * leak["p"] + x1 / 2 * leak["n"], rel=1e-6)
    assert abs(out[0, 0] / x1 - 1) > 4e-4

    step = {}
    for side, sign in (("p", 1.0), ("n", -1.0)):
        ci, cs, cp = values[f"ci2{side}"], values[f"cs2{side}"], values[f"cp2{side}"]
        step[side] = sign * cs * x1 / 2 / (ci + (ci + cs + cp) / gain)
    assert out[0, 1] == pytest.approx(step["p"] - step["n"], rel=1e-6)


def exact_step(x_old, charge, ci, cs, cp, gain, vsat):
    half = vsat / 2

    def error(v):
        return half / gain * math.atanh(v / half)

    target = ci * x_old + (ci + cp) * error(x_old) + charge
    low, high = -half * (1 - 1e-12), half * (1 - 1e-12)
    for _ in range(200):
        middle = (low + high) / 2
        if ci * middle + (ci + cs + cp) * error(middle) > target:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def test_large_step_matches_an_exact_solve(images, tmp_path):
    values = unequal_values(gain1=300.0, vsat1=1.0)
    params = write_params(tmp_path / "p.params", values)
    held, vref, bits = 0.9, 1.5, (0, 0, 0)
    out = run_agree(images, tmp_path, params, (0.1, 0.0), [(held, vref, *bits)])
    x1p = exact_step(0.05, side_charge(values, "p", held, vref, bits), values["ci1p"],
                     values["cu1p"] + values["cu2p"] + values["cu3p"], values["cp1p"], 300.0, 1.0)
    x1n = exact_step(-0.05, side_charge(values, "n", held, vref, bits), values["ci1n"],
                     values["cu1n"] + values["cu2n"] + values["cu3n"], values["cp1n"], 300.0, 1.0)
    assert 0.4 < x1p < 0.5
    assert out[0, 0] == pytest.approx(x1p - x1n, rel=1e-9)


@pytest.mark.parametrize("held", [20.0, -20.0])
def test_overdriven_output_stays_below_the_rail(images, tmp_path, held):
    values = nominal_values()
    params = write_params(tmp_path / "p.params", values)
    out = run_agree(images, tmp_path, params, (0.0, 0.0), [(held, 1.5, 0, 0, 0)] * 3)
    x1 = out[:, 0] * math.copysign(1.0, held)
    assert np.all(x1 < values["vsat1"])
    assert np.all(x1 > 0.999 * values["vsat1"])
    assert np.all(np.isfinite(out))


def test_agreement_bench_follows_ideal_integrators(images, tmp_path):
    values = unequal_values()
    params = write_params(tmp_path / "p.params", values)
    rng = np.random.default_rng(3)
    cycles = [(round(rng.uniform(-0.8, 0.8), 6), round(1.5 + rng.uniform(-0.01, 0.01), 6),
               *sorted(rng.integers(0, 2, 3), reverse=True)) for _ in range(20)]
    out = run_agree(images, tmp_path, params, (0.05, -0.02), cycles, "+ideal=1")

    # With Ci1 at twice a side's unit sum, each side moves by
    # held/4 - (vref/4) * (weighted mean of the unit signs).
    x1, x2 = 0.05, -0.02
    expected = []
    for held, vref, *bits in cycles:
        steps = []
        for side in "pn":
            units = np.array([values[f"cu{k}{side}"] for k in (1, 2, 3)])
            signs = np.where(np.array(bits) == 1, 1.0, -1.0)
            steps.append(held / 4 - vref / 4 * (units @ signs) / units.sum())
        x1, x2 = x1 + steps[0] + steps[1], x2 + 0.75 * x1
        expected.append(x2)
    assert out[:, 1] == pytest.approx(expected, abs=1e-12)
    assert np.ptp(expected) > 0.05


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------
def nominal_lines():
    return [line for line in NOMINAL.read_text().splitlines() if line and not line.startswith("#")]


@pytest.mark.parametrize("damage, quoted", [
    ("missing", "parameter gain2 is missing"),
    ("garbled", "0.3e-12x"),
    ("unknown", "cp3p 1e-13 netlist"),
    ("repeated", "thq2 0.001 comp"),
    ("short", "vsat1 2.4'"),
    ("long", "noise_uv 35 noise extra"),
    ("descending", "thf3 thf4"),
])
def test_bad_parameter_file_fails(images, tmp_path, damage, quoted):
    lines = nominal_lines()
    if damage == "missing":
        lines = [line for line in lines if not line.startswith("gain2 ")]
    elif damage == "garbled":
        lines = [line.replace("0.3e-12 ", "0.3e-12x ") if line.startswith("cp1n") else line for line in lines]
    elif damage == "unknown":
        lines.append("cp3p 1e-13 netlist")
    elif damage == "repeated":
        lines.append("thq2 0.001 comp")
    elif damage == "short":
        lines = ["vsat1 2.4" if line.startswith("vsat1") else line for line in lines]
    elif damage == "long":
        lines = ["noise_uv 35 noise extra" if line.startswith("noise_uv") else line for line in lines]
    else:
        lines = ["thf4 -0.08 bench" if line.startswith("thf4") else line for line in lines]
    (tmp_path / "bad.params").write_text("\n".join(lines) + "\n")
    (tmp_path / "in.txt").write_text("0 0\n0.1 1.5 1 0 0\n")
    for image, plusargs in ((images["agree"], ["+in=in.txt", "+out=out.txt"]), (images["codes"], ["+count=10"])):
        result = simulate(image, tmp_path, "+params=bad.params", *plusargs)
        assert result.returncode != 0
        assert quoted in result.stdout + result.stderr


@pytest.mark.parametrize("text, quoted", [
    ("0 0\n0.1 1.5 1 2 0\n", "0.1 1.5 1 2 0"),
    ("0 0\n0.1 1.5 1 0\n", "0.1 1.5 1 0"),
    ("0 0\n0.1 1.5v 1 0 0\n", "0.1 1.5v 1 0 0"),
    ("0.01\n0.1 1.5 1 0 0\n", "expected 'x1 x2'"),
    ("0 0\n", "holds no cycles"),
    ("", "is empty"),
])
def test_bad_agreement_input_fails(images, tmp_path, text, quoted):
    (tmp_path / "in.txt").write_text(text)
    result = simulate(images["agree"], tmp_path, f"+params={NOMINAL}", "+in=in.txt", "+out=out.txt")
    assert result.returncode != 0
    assert quoted in result.stdout + result.stderr


@pytest.mark.parametrize("plusargs, quoted", [
    (["+params=absent.params"], "cannot open parameter file"),
    (["+dbfs=loud"], "+dbfs=loud is not a number"),
    (["+noise=2"], "+noise=2 must be 0 or 1"),
    (["+bin=40000"], "+bin=40000 must lie"),
    (["+seed=1.5"], "+seed=1.5 is not an integer"),
])
def test_bad_model_settings_fail(images, tmp_path, plusargs, quoted):
    result = simulate(images["codes"], tmp_path, "+count=10", *plusargs)
    assert result.returncode != 0
    assert quoted in result.stdout + result.stderr


def test_agreement_bench_needs_its_files(images, tmp_path):
    result = simulate(images["agree"], tmp_path, f"+params={NOMINAL}", "+out=out.txt")
    assert result.returncode != 0
    assert "needs +in=FILE" in result.stdout + result.stderr
