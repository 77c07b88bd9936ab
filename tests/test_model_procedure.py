# =============================================================================
# test_model_procedure.py   Model bench procedure, records and Verilator build
# =============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from mash import model, trim
import behavioural
import planted
from test_trim import capture_words, expected

UNIT_ERRORS = (0.003, -0.002, 0.001)
NOMINAL = Path(__file__).resolve().parent / "cases" / "model_nominal.params"


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def write_words(path, words):
    path.write_text("".join(f"{int(word)}\n" for word in words))
    return path


# -----------------------------------------------------------------------------
# SNDR of a dout file
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude, sigma", [(0.5, 1e-4), (0.25, 1e-4), (0.5, 2e-5)])
def test_sndr_of_a_known_sine_in_a_dout_file(tmp_path, amplitude, sigma):
    count = model.SAMPLES
    generator = np.random.default_rng(4)
    level = amplitude * np.cos(2 * np.pi * model.TONE_BIN * np.arange(count) / count + 0.4)
    level += generator.normal(0, sigma, count)
    path = write_words(tmp_path / "dout.txt", np.round(level * trim.OUTPUT_SCALE))
    noise_bins = model.BAND_BIN - model.SKIP_BINS + 1 - 3
    known = 10 * np.log10(amplitude ** 2 * count / (4 * sigma ** 2 * noise_bins))
    assert model.sndr_of_dout(model.read_dout(path)) == pytest.approx(known, abs=0.5)


@pytest.mark.parametrize("text", ["", "5\n" * 65535, "5\n" * 65537, "5\n" * 100 + "x\n" + "5\n" * 65435,
                                  "5\n" * 100 + "4194304\n" + "5\n" * 65435])
def test_short_long_or_garbled_dout_fails(tmp_path, text):
    path = tmp_path / "dout.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_dout(path)


def test_missing_dout_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_dout(tmp_path / "absent.txt")


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def test_failing_or_missing_command_fails(tmp_path):
    with pytest.raises(model.ModelError, match="exited with 3"):
        model.run(["python3", "-c", "import sys; print('late'); sys.exit(3)"], tmp_path)
    with pytest.raises(model.ModelError, match="cannot start"):
        model.run([str(tmp_path / "absent")], tmp_path)


def test_compile_needs_every_source(tmp_path):
    with pytest.raises(model.ModelError, match="missing source"):
        model.compile_model(tmp_path, root=tmp_path)


def test_record_with_a_short_output_fails(tmp_path, monkeypatch):
    def short_run(command, cwd):
        out = next(word for word in command if word.startswith("+out="))[5:]
        write_words(tmp_path / out, [0] * 100)

    monkeypatch.setattr(model, "run", short_run)
    with pytest.raises(model.ModelError, match="not 65536"):
        model.record("model.vvp", tmp_path, "capture", None, -3.0, 1, True)


def test_record_leaves_no_stale_output(tmp_path, monkeypatch):
    write_words(tmp_path / "capture.txt", [0] * model.SAMPLES)
    monkeypatch.setattr(model, "run", lambda command, cwd: "")
    with pytest.raises(model.ModelError, match="cannot read"):
        model.record("model.vvp", tmp_path, "capture", None, -3.0, 1, True)


# -----------------------------------------------------------------------------
# Verilator build
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("verilator"))


def record_words(program, folder, *plusargs):
    out = folder / "words.txt"
    model.run([str(program), f"+out={out}", *plusargs], folder)
    return trim.read_words(out)


def test_built_model_gives_the_behavioural_codes(program, tmp_path):
    count, discard, tone_bin = 4096, 512, 5
    words = record_words(program, tmp_path, f"+params={NOMINAL}", "+ideal=1", "+noise=0", "+test_mode=1",
                         f"+samples={count}", f"+bin={tone_bin}", f"+discard={discard}")
    k1, k2 = trim.split_words(words)

    # Word i of the capture holds the codes of loop index discard - 1 + i.
    bits1, bits2, _ = behavioural.run(behavioural.tone(count + discard, tone_bin, count))
    assert np.array_equal(k1, 2 * bits1[discard - 1:-1].sum(axis=1) - 3)
    assert np.array_equal(k2, 2 * bits2[discard - 1:-1].sum(axis=1) - 7)
    assert set(k1) == {-3, -1, 1, 3}


@pytest.mark.parametrize("test_mode", [0, 1])
def test_built_model_matches_icarus_word_for_word(program, tmp_path, test_mode):
    image = tmp_path / "model.vvp"
    model.run(["iverilog", "-g2012", "-s", model.TOP, "-o", str(image), *model.SOURCES], model.ROOT)
    settings = [f"+params={NOMINAL}", "+samples=4096", "+bin=5", "+seed=3", f"+test_mode={test_mode}",
                "+trim_n0=-40", "+trim_n1=-90", "+trim_n2=-45", "+trim_lo=5", "+trim_hi=-3"]
    built = record_words(program, tmp_path, f"+states={tmp_path / 'built_states.txt'}", *settings)
    model.run(["vvp", "-n", str(image), f"+out={tmp_path / 'icarus.txt'}",
               f"+states={tmp_path / 'icarus_states.txt'}", *settings], tmp_path)
    icarus = trim.read_words(tmp_path / "icarus.txt")
    assert built.size == 4096
    assert np.array_equal(built, icarus)

    # states to all 16 printed digits
    assert (tmp_path / "built_states.txt").read_text() == (tmp_path / "icarus_states.txt").read_text()


def test_build_with_a_garbled_source_fails(tmp_path):
    for source in model.SOURCES:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(model.ROOT / source, tmp_path / source)
    path = tmp_path / "model" / "mash_model.sv"
    path.write_text(path.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(model.ModelError, match="verilator exited"):
        model.compile_model(tmp_path / "build", root=tmp_path)


def test_make_variables_join_continued_lines(tmp_path):
    path = tmp_path / "classes.mk"
    path.write_text("# comment\nVM_TIMING = 1\nVM_CLASSES_FAST += \\\n  Vtop \\\n  Vtop__main \\\n\n"
                    "VM_GLOBAL_FAST += \\\n  verilated \\\n")
    found = model.make_variables(path)
    assert found["VM_TIMING"] == ["1"]
    assert found["VM_CLASSES_FAST"] == ["Vtop", "Vtop__main"]
    assert found["VM_GLOBAL_FAST"] == ["verilated"]
    with pytest.raises(model.ModelError, match="cannot read"):
        model.make_variables(tmp_path / "absent.mk")


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def test_params_are_read_in_order(tmp_path):
    path = tmp_path / "set.params"
    path.write_text("# name value source\nvrefp 1.65 netlist\n\ngain1  2400  ota\n")
    assert model.read_params(path) == [("vrefp", "1.65", "netlist"), ("gain1", "2400", "ota")]


@pytest.mark.parametrize("text", ["vrefp 1.65\n", "vrefp high netlist\n", "vrefp 1.6 a\nvrefp 1.7 b\n", "# none\n"])
def test_bad_params_fail(tmp_path, text):
    path = tmp_path / "set.params"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_params(path)


# -----------------------------------------------------------------------------
# Procedure on a planted loop
# -----------------------------------------------------------------------------

class PlantedModel:
    """Stands in for the Icarus records: the planted loop and the logic's equation."""

    def __init__(self):
        self.calls = []

    def __call__(self, program, workdir, name, params, dbfs, seed, test_mode, ideal=False, trims=None, root=None):
        self.calls.append(dict(name=name, dbfs=dbfs, seed=seed, test_mode=test_mode, ideal=ideal, trims=trims))
        noise = np.random.default_rng(seed).normal(0, 1e-4, model.SAMPLES + model.DISCARD)
        u = behavioural.tone(model.SAMPLES + model.DISCARD, model.TONE_BIN, model.SAMPLES, dbfs) + noise
        errors = {} if ideal else dict(leak1=0.004, leak2=0.002)
        k1, k2 = planted.run(u, unit_errors=UNIT_ERRORS, **errors)
        k1, k2 = np.array(k1[model.DISCARD:]), np.array(k2[model.DISCARD:])
        return capture_words(k1, k2) if test_mode else trim.dout_words(k1, k2, trims)


def test_procedure_on_a_planted_loop(tmp_path, monkeypatch):
    fake = PlantedModel()
    monkeypatch.setattr(model, "compile_model", lambda workdir, root: "model.vvp")
    monkeypatch.setattr(model, "record", fake)
    found = model.procedure(tmp_path, params="set.params", seed=7)

    assert [call["name"] for call in fake.calls] == ["capture", "level", "high", "ideal_capture", "ideal_level"]
    assert {call["seed"] for call in fake.calls} == {7}
    assert [call["dbfs"] for call in fake.calls] == [-3.0, -3.0, -1.0, -3.0, -3.0]
    assert [call["ideal"] for call in fake.calls] == [False, False, False, True, True]
    assert fake.calls[1]["trims"] == fake.calls[2]["trims"] == {name: found[name] for name in trim.NAMES}
    assert [fake.calls[4]["trims"][name] for name in ("trim_n0", "trim_n1", "trim_n2")] == [0, 0, 0]

    answer = expected(unit_errors=UNIT_ERRORS, leak1=0.004, leak2=0.002)
    for name in ("trim_lo", "trim_hi"):
        assert found[name] == pytest.approx(answer[name], abs=1)
        assert found[f"ideal_{name}"] == pytest.approx(answer[name], abs=1)
    assert found["sndr_db"] > found["sndr_untrimmed_db"] + 10
    assert found["trim_gap_db"] == pytest.approx(found["sndr_ideal_db"] - found["sndr_db"])
    assert abs(found["trim_gap_db"]) < 1
    assert found["sndr_drop_db"] == pytest.approx(found["sndr_db"] - found["sndr_m1_db"])
    assert found["dsp_mismatches"] == 0
    assert found["trims_at_limit"] == 0


def test_trims_at_limit_counts_codes_at_pin_ends(tmp_path, monkeypatch):
    codes = {"trim_n0": -254, "trim_n1": -512, "trim_n2": 511, "trim_lo": 127, "trim_hi": -127}
    monkeypatch.setattr(model, "compile_model", lambda workdir, root: "model.vvp")
    monkeypatch.setattr(model, "record", PlantedModel())
    monkeypatch.setattr(trim, "fit", lambda *args, **kwargs: dict(codes))
    assert model.procedure(tmp_path, params="set.params", seed=7)["trims_at_limit"] == 3


def test_mismatches_count_words_off_the_combination():
    generator = np.random.default_rng(2)
    k1 = generator.choice([-3, -1, 1, 3], 5000)
    k2 = generator.choice(np.arange(-7, 8, 2), 5000)
    codes = {"trim_n0": 3, "trim_n1": -9, "trim_n2": 4, "trim_lo": 20, "trim_hi": -6}
    swapped = dict(codes, trim_lo=codes["trim_hi"], trim_hi=codes["trim_lo"])
    capture = capture_words(k1, k2)
    assert model.dsp_mismatches(capture, trim.dout_words(k1, k2, codes), codes) == 0
    off = model.dsp_mismatches(capture, trim.dout_words(k1, k2, swapped), codes)
    assert off == np.count_nonzero(np.isin(k1[:-2], (-1, 1)))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_echoes_params_and_seed(tmp_path, monkeypatch, capsys):
    path = tmp_path / "set.params"
    path.write_text("gain1 2400 ota\ncu1p 3.4e-13 mismatch\n")
    seen = {}

    def procedure(workdir, params, seed):
        seen.update(params=params, seed=seed)
        return {"sndr_db": 80.5, "trim_n0": -3}

    monkeypatch.setattr(model, "procedure", procedure)
    monkeypatch.setenv("SIGNOFF_SEED", "17")
    assert model.main([str(path), "--workdir", str(tmp_path / "run")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["param gain1 2400 from ota", "param cu1p 3.4e-13 from mismatch", "param seed 17 from SIGNOFF_SEED",
                     "sndr_db = 80.5", "trim_n0 = -3"]
    assert seen == {"params": str(path), "seed": 17}

    monkeypatch.delenv("SIGNOFF_SEED")
    assert model.main(["--nominal", "--workdir", str(tmp_path / "run")]) == 0
    assert seen == {"params": None, "seed": 1}
    assert capsys.readouterr().out.splitlines()[:2] == ["param all nominal from mash_model", "param seed 1 from default"]


def test_command_fails_on_a_bad_seed_or_missing_params(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model, "procedure", lambda workdir, params, seed: {"sndr_db": 80.0})
    monkeypatch.setenv("SIGNOFF_SEED", "one")
    assert model.main(["--nominal", "--workdir", str(tmp_path)]) == 1
    assert "SIGNOFF_SEED" in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_SEED")
    assert model.main([str(tmp_path / "absent.params"), "--workdir", str(tmp_path)]) == 1
    assert "cannot read the parameter file" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        model.main(["--workdir", str(tmp_path)])
    with pytest.raises(SystemExit):
        model.main(["--build-only", "--nominal", "--workdir", str(tmp_path)])


def test_build_only_prints_the_program(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model, "compile_model", lambda workdir: tmp_path / "verilator" / "model_tb")
    assert model.main(["--build-only", "--workdir", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip() == str(tmp_path / "verilator" / "model_tb")
