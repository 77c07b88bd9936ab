import functools

import numpy as np
import pytest

from mash import spectrum, trim
import behavioural
import planted

RECORD = 65536
DISCARD = 512
TONE_BIN = 129

# name              planted errors
CASES = {
    "ntf_up":       dict(c1_error=0.010, c2_error=-0.006, leak1=0.005, leak2=0.003),
    "ntf_down":     dict(c1_error=-0.008, c2_error=0.005, leak1=0.002, leak2=0.004),
    "units_a":      dict(unit_errors=(0.003, -0.002, 0.001)),
    "units_b":      dict(unit_errors=(-0.002, 0.001, 0.003)),
    "units_beyond": dict(unit_errors=(0.0, 0.06, 0.0)),
}


@functools.lru_cache(maxsize=None)
def levels(case):
    noise = np.random.default_rng(5).normal(0, 1e-4, RECORD + DISCARD)
    u = behavioural.tone(RECORD + DISCARD, TONE_BIN, RECORD, phase=0.3) + noise
    k1, k2 = planted.run(u, **CASES[case])
    return np.array(k1[DISCARD:]), np.array(k2[DISCARD:])


def expected(c1_error=0.0, c2_error=0.0, leak1=0.0, leak2=0.0, unit_errors=(0.0, 0.0, 0.0)):
    """Trims, in codes, that cancel the planted errors exactly.

    With p = 1 - leak, the loop gives X2 = g z^-2 (U - DAC) / P(z), where
    g = c1 c2 (1 + c1_error)(1 + c2_error) and P(z) = (1 - p1 z^-1)(1 - p2 z^-1).
    The DAC gives (1 + gain) V1 plus an error at the inner levels, where gain is the
    mean unit error. Y loses V1 when its NTF is K P(z) with K = c1 c2 / (g (1 + gain)),
    so n0 = K - 1, n1 = K (p1 + p2) - 2 and n2 = K p1 p2 - 1. Y loses the inner-level
    error when each level L(k1) + k1/3 equals that DAC level over (1 + gain).
    """
    weights = [1 + error for error in unit_errors]
    dac = [(sum(weights[:ones]) - sum(weights[ones:])) / 3 for ones in range(4)]
    gain = np.mean(unit_errors)
    scale = 1 / ((1 + c1_error) * (1 + c2_error) * (1 + gain))
    keep1, keep2 = 1 - leak1, 1 - leak2
    return {
        "trim_n0": (scale - 1) * 4096,
        "trim_n1": (scale * (keep1 + keep2) - 2) * 4096,
        "trim_n2": (scale * keep1 * keep2 - 1) * 4096,
        "trim_lo": (dac[1] / (1 + gain) + 1 / 3) * 16384,
        "trim_hi": (dac[2] / (1 + gain) - 1 / 3) * 16384,
    }


def ntf_terms(trims):
    """N(z) in powers of d = 1 - z^-1: the d^0 and d^1 terms, in codes.

    In band |d| < 0.1, so the in-band power fixes the d^0 term within a code and the
    d^1 term within a few. The d^2 term is the NTF gain, which c1 and c2 errors
    move. Its leakage is shaped like the stage-2 error, so the fit leaves it near
    nominal and only its effect on the SNDR is checked.
    """
    return trims["trim_n0"] - trims["trim_n1"] + trims["trim_n2"], trims["trim_n1"] - 2 * trims["trim_n2"]


def sndr(k1, k2, trims):
    untrimmed, columns = trim.regressors(k1, k2)
    output = untrimmed + sum(trims.get(name, 0) * columns[name] for name in trim.NAMES)
    return spectrum.sndr_db(output, TONE_BIN, 1024, signal_bins=1, skip_bins=3)


def capture_words(k1, k2):
    ones1, ones2 = (np.asarray(k1) + 3) // 2, (np.asarray(k2) + 7) // 2
    return (((1 << ones1) - 1) << 7) | ((1 << ones2) - 1)


def write_capture(path, words):
    path.write_text("".join(f"{int(word)}\n" for word in words))
    return path


# -----------------------------------------------------------------------------
# Planted loop
# -----------------------------------------------------------------------------

def test_planted_loop_without_errors_is_the_ideal_loop():
    u = behavioural.tone(3000, 7, 1024)
    bits1, bits2, _ = behavioural.run(u)
    k1, k2 = planted.run(u)
    assert k1 == list(2 * bits1.sum(axis=1) - 3)
    assert k2 == list(2 * bits2.sum(axis=1) - 7)


# -----------------------------------------------------------------------------
# Fit against planted errors
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["ntf_up", "ntf_down", "units_a", "units_b"])
def test_fit_gives_back_planted_errors(case):
    k1, k2 = levels(case)
    codes, answer = trim.fit(k1, k2), expected(**CASES[case])
    assert codes["trim_lo"] == pytest.approx(answer["trim_lo"], abs=1)
    assert codes["trim_hi"] == pytest.approx(answer["trim_hi"], abs=1)
    flat, slope = ntf_terms(codes)
    assert flat == pytest.approx(ntf_terms(answer)[0], abs=1)
    assert slope == pytest.approx(ntf_terms(answer)[1], abs=8)
    assert max(abs(codes[name]) for name in ("trim_n0", "trim_n1", "trim_n2")) < 400
    assert sndr(k1, k2, codes) > sndr(k1, k2, answer) - 0.1


@pytest.mark.xfail(strict=True, reason="listed miss: the NTF gain (n0, n1, n2 as 1:2:1) is hardly seen in band, "
                                      "so the fitted codes lie 30 to 130 codes from the exact ones (signoff/pending)")
@pytest.mark.parametrize("case", ["ntf_up", "ntf_down"])
def test_each_ntf_trim_within_one_code(case):
    k1, k2 = levels(case)
    codes, answer = trim.fit(k1, k2), expected(**CASES[case])
    for name in ("trim_n0", "trim_n1", "trim_n2"):
        assert codes[name] == pytest.approx(answer[name], abs=1)


def test_planted_cases_are_told_apart():
    up, down = expected(**CASES["ntf_up"]), expected(**CASES["ntf_down"])
    assert ntf_terms(up)[1] == pytest.approx(32.5, abs=0.5)
    assert ntf_terms(down)[1] == pytest.approx(24.6, abs=0.5)
    first, second = expected(**CASES["units_a"]), expected(**CASES["units_b"])
    assert (first["trim_lo"], first["trim_hi"]) == pytest.approx((25.5, -3.6), abs=0.1)
    assert (second["trim_lo"], second["trim_hi"]) == pytest.approx((-29.1, -25.5), abs=0.1)


def test_unit_errors_cost_more_than_ten_db_untrimmed():
    k1, k2 = levels("units_a")
    assert sndr(k1, k2, trim.fit(k1, k2)) > sndr(k1, k2, {}) + 10


def test_levels_only_leaves_the_ntf_alone():
    k1, k2 = levels("units_b")
    codes, answer = trim.fit(k1, k2, levels_only=True), expected(**CASES["units_b"])
    assert [codes[name] for name in ("trim_n0", "trim_n1", "trim_n2")] == [0, 0, 0]
    assert codes["trim_lo"] == pytest.approx(answer["trim_lo"], abs=1)
    assert codes["trim_hi"] == pytest.approx(answer["trim_hi"], abs=1)


def test_tone_bin_found_or_given():
    k1, k2 = levels("units_a")
    assert trim.solve(k1, k2)[1] == TONE_BIN
    assert trim.fit(k1, k2, tone_bin=TONE_BIN) == trim.fit(k1, k2)
    for outside in (2, 1024, 3000):
        with pytest.raises(trim.CaptureError):
            trim.fit(k1, k2, tone_bin=outside)


# -----------------------------------------------------------------------------
# Pin ends
# -----------------------------------------------------------------------------

def test_level_trims_clamp_at_both_ends():
    k1, k2 = levels("units_beyond")
    answer = expected(**CASES["units_beyond"])
    assert answer["trim_lo"] < -200 and answer["trim_hi"] > 200
    codes = trim.fit(k1, k2)
    assert (codes["trim_lo"], codes["trim_hi"]) == (-128, 127)
    ends_only = {"trim_lo": -128, "trim_hi": 127}
    assert sndr(k1, k2, codes) >= sndr(k1, k2, ends_only) > sndr(k1, k2, {}) + 5


def test_codes_clamp_at_the_pin_ends():
    names = trim.NAMES
    target = np.array([600.2, -700.7, 3.4, 200.0, -300.0])
    found = trim.nearest_codes(names, target, np.eye(5), target, 0.0)
    assert found == {"trim_n0": 511, "trim_n1": -512, "trim_n2": 3, "trim_lo": 127, "trim_hi": -128}
    assert [trim.pin_limits(name) for name in names] == [(-512, 511)] * 3 + [(-128, 127)] * 2


# -----------------------------------------------------------------------------
# Logic output
# -----------------------------------------------------------------------------

def test_dout_of_one_hand_computed_sample():
    k1 = np.array([-1, 3, 1, -3])
    k2 = np.array([3, -5, 7, 1])
    codes = {"trim_n0": 10, "trim_n1": -20, "trim_n2": 30, "trim_lo": -7, "trim_hi": 5}
    # 65536 * -1 + 12 * -7 + 3 * (7 * 4106 + 5 * 8172 + 3 * 4126)
    assert trim.dout_words(k1, k2, codes)[2] == 180320


def test_dout_words_and_regressors_agree():
    generator = np.random.default_rng(11)
    k1 = generator.choice([-3, -1, 1, 3], 5000)
    k2 = generator.choice(np.arange(-7, 8, 2), 5000)
    for codes in ({"trim_n0": -512, "trim_n1": 511, "trim_n2": -1, "trim_lo": 127, "trim_hi": -128},
                  {"trim_n0": 37, "trim_n1": -250, "trim_n2": 511, "trim_lo": -128, "trim_hi": 9}):
        untrimmed, columns = trim.regressors(k1, k2)
        output = untrimmed + sum(codes[name] * columns[name] for name in trim.NAMES)
        assert np.array_equal(trim.dout_words(k1, k2, codes), np.round(output * trim.OUTPUT_SCALE).astype(np.int64))
        assert np.max(np.abs(output * trim.OUTPUT_SCALE - np.round(output * trim.OUTPUT_SCALE))) < 1e-6


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_prints_the_five_codes(tmp_path, capsys):
    k1, k2 = levels("units_a")
    path = write_capture(tmp_path / "capture.txt", capture_words(k1, k2))
    assert trim.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(trim.NAMES)
    printed = {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in lines}
    assert printed == trim.fit(k1, k2)
    assert trim.main([str(path), "--levels-only"]) == 0
    assert "trim_n1 = 0" in capsys.readouterr().out.splitlines()


def garbled(words):
    lines = [str(word) for word in words]
    lines[100] = "12x"
    return "\n".join(lines)


def with_word(words, index, value):
    words = words.copy()
    words[index] = value
    return "\n".join(str(word) for word in words)


@pytest.mark.parametrize("make, message", [
    (lambda words: "\n".join(str(word) for word in words[:4095]), "fewer than 4096"),
    (garbled, "line 101"),
    (lambda words: with_word(words, 7, 65536), "not in test mode"),
    (lambda words: with_word(words, 7, -1), "not in test mode"),
    (lambda words: with_word(words, 9, (0b010 << 7) | 0b1111), "not a 3-bit thermometer"),
    (lambda words: with_word(words, 9, (0b011 << 7) | 0b0000101), "not a 7-bit thermometer"),
])
def test_bad_captures_fail(tmp_path, capsys, make, message):
    words = capture_words(*levels("units_a"))[:5000]
    path = tmp_path / "capture.txt"
    path.write_text(make(words))
    assert trim.main([str(path)]) == 1
    output = capsys.readouterr().out
    assert "Error: trim:" in output and message in output


def test_missing_or_binary_capture_fails(tmp_path, capsys):
    assert trim.main([str(tmp_path / "absent.txt")]) == 1
    assert "cannot read" in capsys.readouterr().out
    (tmp_path / "binary.txt").write_bytes(bytes(range(256)) * 40)
    assert trim.main([str(tmp_path / "binary.txt")]) == 1
    assert "Error: trim:" in capsys.readouterr().out
