# =============================================================================
# test_logic.py   Logic benches, planted fault and missing reset
# =============================================================================

import os
import re
import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from mash import combine

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "dsp_n1_sign.patch"
FULL_SCALE = 48 * 2**12
K2_D2_RESET = "      k2_d2 <= '0;\n"


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def copy_tree(destination):
    for folder in ("rtl", "tb", "model"):
        shutil.copytree(ROOT / folder, destination / folder)
    return destination


def run(script, tree, out, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(out))
    if path is not None:
        env["PATH"] = path
    return subprocess.run(["bash", str(tree / "tb" / script)], cwd=tree, env=env,
                          capture_output=True, text=True)


def figure(result, name):
    assert result.returncode == 0, result.stdout + result.stderr
    values = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
    assert len(values) == 1, result.stdout
    assert result.stdout.rstrip().splitlines()[-1] == f"{name} = {values[0]}"
    return int(values[0])


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {path}"
    path.write_text(text.replace(old, new))


def read_words(path):
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        assert len(fields) == 9 and len(fields[7]) == 10, line
        sampled, mode, n0, n1, n2, lo, hi, code, word = fields
        rows.append(dict(sampled=sampled == "1", test=mode == "1",
                         n=[int(n0), int(n1), int(n2)], lo=int(lo), hi=int(hi),
                         code=code, word=int(word)))
    return rows


def levels(code):
    """Stage-1 and stage-2 levels (k1, k2) of a 10-bit {v1_t, v2_t} record."""
    return 2 * code[:3].count("1") - 3, 2 * code[3:].count("1") - 7


def formula(row, history):
    """dout = 48 * 2^12 * Y, with Y taken straight from the defining sum."""
    if row["test"]:
        return int(history[-1], 2) if history else 0
    padded = [None] * (3 - len(history)) + history[-3:]
    k2 = [levels(code)[1] if code else 0 for code in reversed(padded)]
    k1 = levels(padded[0])[0] if padded[0] else 0
    trim = {-1: Fraction(row["lo"], 2**14), 1: Fraction(row["hi"], 2**14)}.get(k1, 0)
    n0, n1, n2 = (Fraction(value, 2**12) for value in row["n"])
    y = Fraction(k1, 3) + trim + Fraction(1, 16) * (
        k2[0] * (1 + n0) - k2[1] * (2 + n1) + k2[2] * (1 + n2))
    assert (FULL_SCALE * y).denominator == 1
    return int(FULL_SCALE * y)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    out = tmp_path_factory.mktemp("logic")
    return run("run_logic.sh", ROOT, out), out


# -----------------------------------------------------------------------------
# The tree
# -----------------------------------------------------------------------------

def test_bench_passes(bench):
    result, _ = bench
    assert figure(result, "failures") == 0


def test_reset_leaves_no_unknowns(tmp_path):
    assert figure(run("run_reset.sh", ROOT, tmp_path), "unknown_outputs") == 0


def test_words_follow_the_defining_sum(bench):
    rows = read_words(bench[1] / "logic_words.txt")
    history, checked = [], 0
    for row in rows:
        if not row["sampled"]:
            assert row["word"] == 0
            history = []
            continue
        assert row["word"] == formula(row, history)
        history.append(row["code"])
        checked += 1
    assert checked >= 2000
    assert any(row["test"] for row in rows)
    trims = [row["n"] + [row["lo"], row["hi"]] for row in rows if row["sampled"]]
    assert min(map(min, trims)) == -512 and max(map(max, trims)) == 511
    assert -128 in [row["lo"] for row in rows] and 127 in [row["hi"] for row in rows]


def test_untrimmed_words_match_the_combination(bench):
    rows = read_words(bench[1] / "logic_words.txt")
    first = next(i for i, row in enumerate(rows) if row["sampled"])
    run_rows = []
    for row in rows[first:]:
        if not row["sampled"] or row["test"] or any(row["n"]) or row["lo"] or row["hi"]:
            break
        run_rows.append(row)
    assert len(run_rows) > 100
    bits = np.array([[int(bit) for bit in reversed(row["code"])] for row in run_rows])
    v1 = combine.stage1_level(bits[:, 7:])
    v2 = combine.stage2_level(bits[:, :7])
    expected = combine.combine(v1, v2) * FULL_SCALE
    words = np.array([row["word"] for row in run_rows[3:]])
    assert words == pytest.approx(expected[:-1], abs=1e-6)


def test_formula_rejects_a_doubled_stage1_weight(bench):
    rows = read_words(bench[1] / "logic_words.txt")
    history, differing = [], 0
    for row in rows:
        if not row["sampled"]:
            history = []
            continue
        if not row["test"] and len(history) >= 3:
            k1 = levels(history[-3])[0]
            differing += formula(row, history) + 65536 * k1 != row["word"]
        history.append(row["code"])
    assert differing > 1000


# -----------------------------------------------------------------------------
# Copies with a fault
# -----------------------------------------------------------------------------

def test_fault_patch_fails_the_bench(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    text = FAULT.read_text()
    assert text.startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tree, check=True,
                   capture_output=True)
    assert figure(run("run_logic.sh", tree, tmp_path / "out"), "failures") > 0


def test_missing_reset_leaves_unknowns(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    edit(tree / "rtl" / "mash_dsp.sv", K2_D2_RESET, "")
    assert figure(run("run_reset.sh", tree, tmp_path / "out"), "unknown_outputs") > 0


# -----------------------------------------------------------------------------
# Runs that must fail
# -----------------------------------------------------------------------------

def test_missing_model_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "model" / "mash_model.sv").unlink()
    result = run("run_logic.sh", tree, tmp_path / "out")
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_bench_without_clock_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    edit(tree / "tb" / "logic_tb.sv", "  always #HALF_PERIOD clk = ~clk;\n", "")
    result = run("run_logic.sh", tree, tmp_path / "out")
    assert result.returncode != 0
    assert "no single 'failures = N' line" in result.stderr


def test_reset_without_figure_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    edit(tree / "tb" / "reset_tb.sv",
         '    $display("unknown_outputs = %0d", unknown_outputs);\n', "")
    result = run("run_reset.sh", tree, tmp_path / "out")
    assert result.returncode != 0
    assert "unknown_outputs = " not in result.stdout


@pytest.mark.parametrize("script", ["run_logic.sh", "run_reset.sh"])
def test_missing_iverilog_fails(tmp_path, script):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("bash", "dirname", "mkdir", "cat", "grep", "sed"):
        (tools / tool).symlink_to(shutil.which(tool))
    result = run(script, ROOT, tmp_path / "out", path=str(tools))
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr
