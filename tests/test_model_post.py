import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from badger_trim import model_post  # noqa: E402
from badger_trim.measure import MeasurementError  # noqa: E402

CASES = Path(__file__).parent / "cases"
SAMPLES = 4096
CYCLES = 1999


def sine_codes(amplitude_dbfs=0.0, noise_lsb=0.0, harmonic=None, offset=0.0, seed=1):
    phase = 2 * math.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    amplitude = 512 * 10 ** (amplitude_dbfs / 20)
    values = 511.5 + offset + amplitude * np.sin(phase)
    if harmonic:
        order, dbc = harmonic
        values += amplitude * 10 ** (dbc / 20) * np.sin(order * phase + 0.4)
    values += np.random.default_rng(seed).normal(0, noise_lsb, SAMPLES) if noise_lsb else 0
    return np.clip(np.round(values), 0, 1023)


# SNDR

def test_ideal_ten_bit_sine_gives_the_quantisation_limit():
    assert model_post.sndr_db(sine_codes(-0.01), CYCLES) == pytest.approx(61.9, abs=0.3)


def test_one_db_below_full_scale_loses_one_db():
    assert model_post.sndr_db(sine_codes(-1.0), CYCLES) == pytest.approx(60.9, abs=0.3)


def test_known_noise_sets_the_sndr():
    # 20 LSB rms of noise under a sine of 450 LSB peak: 10 log10(450^2 / 2 / (400 + 1/12))
    expected = 10 * math.log10(450 ** 2 / 2 / (400 + 1 / 12))
    codes = sine_codes(20 * math.log10(450 / 512), noise_lsb=20)
    assert model_post.sndr_db(codes, CYCLES) == pytest.approx(expected, abs=0.2)


def test_a_harmonic_counts_as_distortion():
    assert model_post.sndr_db(sine_codes(-1.0, harmonic=(3, -40)), CYCLES) == pytest.approx(40, abs=0.2)


def test_dc_offset_is_left_out():
    plain = model_post.sndr_db(sine_codes(-1.0), CYCLES)
    assert model_post.sndr_db(sine_codes(-1.0, offset=40.3), CYCLES) == pytest.approx(plain, abs=0.3)


def test_wrong_cycle_count_fails():
    with pytest.raises(MeasurementError, match="largest"):
        model_post.sndr_db(sine_codes(-1.0), CYCLES - 2)


def test_cycle_count_that_repeats_phases_fails():
    with pytest.raises(MeasurementError, match="phases"):
        model_post.sndr_db(sine_codes(-1.0), 2000)


def test_garbled_or_short_sine_record_fails():
    codes = list(sine_codes(-1.0))
    codes[17] = float("nan")
    with pytest.raises(MeasurementError):
        model_post.sndr_db(codes, CYCLES)
    codes[17] = "x"
    with pytest.raises(MeasurementError):
        model_post.sndr_db(codes, CYCLES)
    with pytest.raises(MeasurementError, match="fewer"):
        model_post.sndr_db(codes[:16] + codes[18:34], 5)
    with pytest.raises(MeasurementError, match="fit"):
        model_post.sndr_db(sine_codes(-1.0), SAMPLES // 2 + 1)


# DNL

def ramp(counts, low=20):
    """Ramp codes from a histogram: counts[i] hits of code low + i, shuffled."""
    codes = np.repeat(np.arange(low, low + len(counts)), counts)
    return list(np.random.default_rng(3).permutation(codes))


def test_one_wide_code_reads_its_dnl():
    counts = [40] + [200] * 50 + [7]
    counts[20] = 300
    counts[21] = 100
    result = model_post.dnl(ramp(counts))
    assert result["dnl_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert result["hits_per_code"] == pytest.approx(200)
    assert result["dnl_code"] in (20 + 20, 20 + 21)


@pytest.mark.parametrize("wide, narrow", [(30, 31), (31, 30)])
def test_worst_dnl_is_the_larger_one_in_either_order(wide, narrow):
    counts = [10] + [200] * 60 + [10]
    counts[wide] = 320
    counts[narrow] = 120
    counts[45] = 160
    # the mean stays at 200, so +0.6 against -0.4 and -0.2
    result = model_post.dnl(ramp(counts))
    assert result["dnl_lsb"] == pytest.approx(0.6, abs=1e-9)
    assert result["dnl_signed_lsb"] == pytest.approx(0.6, abs=1e-9)
    assert result["dnl_code"] == 20 + wide


def test_narrow_code_keeps_its_sign():
    counts = [10] + [200] * 60 + [10]
    counts[12] = 60
    counts[13] = 340
    counts[40] = 230
    counts[41] = 170
    result = model_post.dnl(ramp(counts))
    assert result["dnl_signed_lsb"] == pytest.approx(-0.7, abs=1e-9)
    assert result["dnl_code"] == 32


def test_end_codes_are_dropped():
    counts = [5000] + [150] * 40 + [9000]
    assert model_post.dnl(ramp(counts))["dnl_lsb"] == pytest.approx(0, abs=1e-12)


def test_missing_code_reads_minus_one():
    counts = [10] + [200] * 40 + [10]
    counts[10] = 0
    counts[11] = 400
    result = model_post.dnl(ramp(counts))
    assert result["dnl_lsb"] == pytest.approx(1.0, abs=1e-9)


def test_too_few_hits_fail():
    with pytest.raises(MeasurementError, match="hits"):
        model_post.dnl(ramp([10] + [50] * 40 + [10]))


def test_garbled_ramp_fails():
    codes = ramp([10] + [200] * 40 + [10])
    for bad in (float("nan"), 12.5, -1, 1024, "code"):
        broken = list(codes)
        broken[5] = bad
        with pytest.raises(MeasurementError):
            model_post.dnl(broken)
    with pytest.raises(MeasurementError):
        model_post.dnl([])


# transition levels, DNL and INL

def levels_of_widths(widths, first=6.5):
    """Transition levels 1 to 1023 in which code k (1 to 1022) is widths[k - 1] wide."""
    return first + np.concatenate([[0.0], np.cumsum(widths)])


def widths(steps=10, **changed):
    values = [float(steps)] * 1022
    for code, width in changed.items():
        values[int(code[1:]) - 1] = width
    return values


def level_linearity(values):
    return model_post.linearity(levels_of_widths(values))


def test_ideal_levels_have_no_dnl_or_inl():
    result = level_linearity(widths())
    assert result["lsb"] == pytest.approx(10)
    assert np.max(np.abs(result["dnl"])) == pytest.approx(0, abs=1e-12)
    assert np.max(np.abs(result["inl"])) == pytest.approx(0, abs=1e-12)


def test_gain_error_is_taken_out_by_the_endpoint_fit():
    result = level_linearity(widths(steps=12))
    assert result["lsb"] == pytest.approx(12)
    assert np.max(np.abs(result["dnl"])) == pytest.approx(0, abs=1e-12)


def test_wide_code_and_narrow_neighbour():
    # code 300 half an LSB wide, code 301 half an LSB narrow: every transition above 301 stays put
    result = level_linearity(widths(c300=15, c301=5))
    assert result["dnl"][299] == pytest.approx(0.5) and result["dnl"][300] == pytest.approx(-0.5)
    assert (result["dnl_lsb"], result["dnl_code"]) == (pytest.approx(0.5), 300)
    assert (result["inl_lsb"], result["inl_code"]) == (pytest.approx(0.5), 301)
    assert result["inl"][299] == pytest.approx(0) and result["inl"][301] == pytest.approx(0)


@pytest.mark.parametrize("wide, narrow", [(100, 700), (700, 100)])
def test_worst_dnl_is_the_larger_in_either_order(wide, narrow):
    result = level_linearity(widths(**{f"c{wide}": 16, f"c{narrow}": 6, "c400": 8}))
    assert (result["dnl_lsb"], result["dnl_code"]) == (pytest.approx(0.6), wide)


def test_narrow_code_keeps_its_sign():
    result = level_linearity(widths(c200=3, c201=13, c600=14))
    assert (result["dnl_lsb"], result["dnl_code"]) == (pytest.approx(-0.7), 200)


@pytest.mark.parametrize("low, high, sign", [(11, 9, 1), (9, 11, -1)])
def test_bowed_transfer_reads_its_inl(low, high, sign):
    # the lower half 1.1 LSB a code and the upper 0.9: transition 512 is 51.1 LSB off the end-point line
    result = level_linearity([low] * 511 + [high] * 511)
    assert result["lsb"] == pytest.approx(10)
    assert (result["inl_lsb"], result["inl_code"]) == (pytest.approx(sign * 51.1), 512)
    assert result["inl"][0] == 0 and result["inl"][-1] == pytest.approx(0, abs=1e-9)
    assert result["dnl"][0] == pytest.approx(sign * 0.1) and result["dnl"][-1] == pytest.approx(-sign * 0.1)


def test_missing_code_reads_minus_one():
    result = level_linearity(widths(c400=0, c401=20))
    assert (result["dnl_lsb"], result["dnl_code"]) == (pytest.approx(-1.0), 400)


def test_garbled_transition_levels_fail():
    levels = list(levels_of_widths(widths()))
    with pytest.raises(MeasurementError, match="1022 transition"):
        model_post.linearity(levels[1:])
    with pytest.raises(MeasurementError):
        model_post.linearity(levels[:-1] + [float("inf")])
    with pytest.raises(MeasurementError, match="above"):
        model_post.linearity(levels[::-1])
    with pytest.raises(MeasurementError):
        model_post.linearity(None)


# levels of many dies

def test_level_fits_give_each_die_its_own_fit_and_resolution_in_order():
    fits = model_post.level_fits([levels_of_widths(widths()), levels_of_widths(widths(c300=15, c301=5))],
                                 [0.02, 0.04])
    assert fits[0]["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert (fits[1]["dnl_lsb"], fits[1]["dnl_code"]) == (pytest.approx(0.5), 300)
    assert [fit["resolution_lsb"] for fit in fits] == [pytest.approx(0.002), pytest.approx(0.004)]


def test_levels_coarser_than_the_resolution_fail():
    levels = levels_of_widths(widths())
    model_post.level_fits([levels], [0.05])
    with pytest.raises(MeasurementError, match="die 0: .*coarser than 0.005"):
        model_post.level_fits([levels], [0.06])
    with pytest.raises(MeasurementError, match="die 1"):
        model_post.level_fits([levels, levels_of_widths(widths(steps=5))], [0.04, 0.04])


def test_coinciding_levels_may_cross_by_less_than_a_width():
    levels = levels_of_widths(widths(c400=0, c401=20))
    levels[400] -= 0.03
    assert model_post.level_fits([levels], [0.04])[0]["dnl_lsb"] == pytest.approx(-1.003)
    levels[400] -= 0.02
    with pytest.raises(MeasurementError, match="level 401 is more than a width below level 400"):
        model_post.level_fits([levels], [0.04])


def test_garbled_level_records_fail():
    levels = levels_of_widths(widths())
    for width in (0.0, -0.01, float("nan"), "wide", None):
        with pytest.raises(MeasurementError, match="die 0"):
            model_post.level_fits([levels], [width])
    with pytest.raises(MeasurementError, match="die 1"):
        model_post.level_fits([levels, levels[:-1]], [0.01, 0.01])
    with pytest.raises(MeasurementError, match="widths"):
        model_post.level_fits([levels, levels], [0.01])
    with pytest.raises(MeasurementError):
        model_post.level_fits([], [])


# spread over dies

def test_spread_of_a_known_list():
    values = [k / 1000 for k in range(1, 1001)]
    result = model_post.spread(values, "dnl")
    assert result["median"] == pytest.approx(0.5005)
    assert result["tail"] == pytest.approx(0.99001)
    assert (result["worst"], result["worst_die"]) == (pytest.approx(1.0), 999)
    result = model_post.spread(values, "sndr", low_tail=True)
    assert result["tail"] == pytest.approx(0.01099)
    assert (result["worst"], result["worst_die"]) == (pytest.approx(0.001), 0)


@pytest.mark.parametrize("low_tail", [False, True])
def test_worst_die_in_either_order(low_tail):
    sign = -1 if low_tail else 1
    for first, second in ((0.9, 0.8), (0.8, 0.9)):
        values = [0.3] * 150
        values[40] = sign * first
        values[120] = sign * second
        result = model_post.spread(values, "dnl", low_tail=low_tail)
        assert result["worst"] == pytest.approx(sign * 0.9)
        assert result["worst_die"] == (40 if first > second else 120)
        assert result["median"] == pytest.approx(0.3)


def test_spread_of_too_few_or_garbled_dies_fails():
    with pytest.raises(MeasurementError, match="fewer"):
        model_post.spread([0.1] * 99, "dnl")
    with pytest.raises(MeasurementError):
        model_post.spread([0.1] * 199 + [float("nan")], "dnl")
    with pytest.raises(MeasurementError):
        model_post.spread([0.1] * 199 + ["x"], "dnl")
    with pytest.raises(MeasurementError):
        model_post.spread(None, "dnl")


# agreement

TRANSISTOR = [77, 201, 325, 449, 574, 698, 822, 946]


@pytest.mark.parametrize("first, second", [(1, -2), (-2, 1)])
def test_agreement_is_the_largest_difference_in_either_order(first, second):
    model = list(TRANSISTOR)
    model[2] += first
    model[6] += second
    assert model_post.agreement_lsb(model, TRANSISTOR) == 2
    assert model_post.agreement_lsb(TRANSISTOR, model) == 2


def test_equal_codes_agree():
    assert model_post.agreement_lsb(TRANSISTOR, list(TRANSISTOR)) == 0


def test_agreement_needs_matching_lists():
    with pytest.raises(MeasurementError, match="against"):
        model_post.agreement_lsb(TRANSISTOR[:7], TRANSISTOR)
    with pytest.raises(MeasurementError):
        model_post.agreement_lsb([], [])
    with pytest.raises(MeasurementError):
        model_post.agreement_lsb(TRANSISTOR[:7] + [float("nan")], TRANSISTOR)
    with pytest.raises(MeasurementError):
        model_post.agreement_lsb(TRANSISTOR[:7] + [None], TRANSISTOR)


# trim residuals

def test_residual_percentiles_of_a_known_spread():
    residuals = [k / 1000 for k in range(1, 1001)]
    result = model_post.residual_figures(residuals)
    assert result["trim_residual_worst_lsb"] == pytest.approx(1.0)
    assert result["trim_residual_p99_lsb"] == pytest.approx(0.99, abs=0.001)
    assert result["trim_residual_mean_lsb"] == pytest.approx(0.5005)
    assert result["trim_residual_sigma_lsb"] == pytest.approx(math.sqrt((1000 ** 2 - 1) / 12) / 1000, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_residual_takes_either_sign_and_order(sign):
    spread = [0.1] * 499 + [-0.1] * 499
    for ends in ([sign * 0.7, -sign * 0.5], [-sign * 0.5, sign * 0.7]):
        result = model_post.residual_figures(spread + ends)
        assert result["trim_residual_worst_lsb"] == pytest.approx(0.7)
        assert result["trim_residual_p99_lsb"] == pytest.approx(0.1)
        assert result["trim_residual_mean_lsb"] == pytest.approx(sign * 0.2 / 1000)
        assert result["trim_residual_mean_abs_lsb"] == pytest.approx(0.2 / 1000)


def test_too_few_or_garbled_residuals_fail():
    with pytest.raises(MeasurementError, match="dies"):
        model_post.residual_figures([0.1] * 50)
    with pytest.raises(MeasurementError):
        model_post.residual_figures([0.1] * 999 + [float("inf")])
    with pytest.raises(MeasurementError):
        model_post.residual_figures(None)


# DAC steps

def linear_readings(alpha=0.87, lsb_v=1.4e-3, bridge_lsb=-1.5, charge=3e-5):
    """Readings of the weights deck from an ideal linear array with a bridge error on the LSB side."""
    lsb_scale = (32 + bridge_lsb) / 32
    weights = {k: lsb_v * 2 ** k * (lsb_scale if k < 5 else 1) for k in range(10)}
    term = lsb_v * lsb_scale
    readings = {}

    def put(name, step, before=charge):
        readings[f"{name}_before"] = before
        readings[f"{name}_after"] = before + step

    for k in range(6):
        put(f"step_b{k}", weights[k])
    put("step_term", term)
    for k in range(5):
        put(f"step_cal{k}", 0.26 * lsb_v * 2 ** k)
        put(f"step_lsb_side_float{k}", 32 * lsb_v * lsb_scale * (1 + 0.003 * 2 ** k))
    put("step_lsb_side", 32 * lsb_v * lsb_scale)
    for k in (6, 7, 8, 9):
        below = sum(weights[j] for j in range(k)) + term
        put(f"balance_b{k}", weights[k] - below, before=-2e-3)

    mid = 512

    def dac(code):
        return sum(weights[k] * ((code >> k & 1) - (mid >> k & 1)) for k in range(10))

    readings["alpha_high"] = alpha * 0.5 + dac(201) + charge
    readings["alpha_low"] = -alpha * 0.5 + dac(823) + charge
    return readings, weights


def test_steps_and_alpha_of_a_linear_array():
    readings, weights = linear_readings()
    steps = model_post.dac_steps(readings, 0.5, (201, 823))
    for k in range(10):
        assert steps[f"step_b{k}"] == pytest.approx(weights[k], rel=1e-9)
    assert steps["step_lsb_side"] == pytest.approx(32 * 1.4e-3 * 30.5 / 32, rel=1e-9)
    assert steps["step_cal3"] == pytest.approx(0.26 * 1.4e-3 * 8, rel=1e-9)
    assert steps["alpha"] == pytest.approx(0.87, rel=1e-9)


def test_alpha_away_from_balance_and_its_sign():
    # an alpha of 0.8 leaves both sampled inputs some 50 LSB from balance after the DAC move
    readings, _ = linear_readings(alpha=0.8)
    assert model_post.dac_steps(readings, 0.5, (201, 823))["alpha"] == pytest.approx(0.8, rel=1e-9)
    with pytest.raises(MeasurementError, match="alpha"):
        model_post.dac_steps(readings, -0.5, (201, 823))


def test_falling_step_fails():
    readings, _ = linear_readings()
    readings["step_b3_after"] = readings["step_b3_before"] - 1e-3
    with pytest.raises(MeasurementError, match="step_b3"):
        model_post.dac_steps(readings, 0.5, (201, 823))


def test_missing_or_garbled_reading_fails():
    readings, _ = linear_readings()
    del readings["balance_b8_after"]
    with pytest.raises(MeasurementError, match="balance_b8_after"):
        model_post.dac_steps(readings, 0.5, (201, 823))
    readings, _ = linear_readings()
    readings["step_cal2_before"] = "nan"
    with pytest.raises(MeasurementError):
        model_post.dac_steps(readings, 0.5, (201, 823))


def test_sigma_of_known_values():
    assert model_post.sigma([1.0, 3.0], "offset") == pytest.approx(math.sqrt(2))
    with pytest.raises(MeasurementError):
        model_post.sigma([1.0], "offset")
    with pytest.raises(MeasurementError):
        model_post.sigma([1.0, "x"], "offset")


def recorded_readings(name):
    from badger_trim import measure, model_weights
    lines = (CASES / name).read_text().splitlines()
    return measure.read_figures(lines, model_weights.read_names())


def test_steps_of_a_recorded_weights_run():
    from badger_trim import model_weights
    steps = model_post.dac_steps(recorded_readings("model_weights_run.log"), model_weights.ALPHA_INPUT_V,
                                 (model_weights.ALPHA_CODE_HIGH, model_weights.ALPHA_CODE_LOW))
    # at tt the untrimmed LSB side is 1.55 LSB short of b5, and b9 is 512 LSB of about 1.4 mV
    lsb = steps["step_b9"] / 512
    assert (steps["step_lsb_side"] - steps["step_b5"]) / lsb == pytest.approx(-1.55, abs=0.05)
    assert lsb == pytest.approx(1.398e-3, rel=0.01)
    assert steps["alpha"] == pytest.approx(0.869, abs=0.005)
    assert steps["step_lsb_side_float4"] > steps["step_lsb_side_float0"] > steps["step_lsb_side"]


def test_truncated_weights_run_fails():
    with pytest.raises(MeasurementError, match="missing"):
        recorded_readings("model_weights_run_truncated.log")
