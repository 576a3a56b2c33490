import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from badger_trim import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"
INPUTS = [-0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7]


def ideal(v, gain=1.0, offset=0.0):
    return round(511.5 + offset + gain * v / measure.LSB_V)


def test_endpoint_error_is_zero_for_a_straight_line_with_offset_and_gain():
    codes = [511.5 + 3 + 0.9 * v / measure.LSB_V for v in INPUTS]
    assert measure.endpoint_error_lsb(INPUTS, codes) == pytest.approx(0, abs=1e-9)


def test_endpoint_error_finds_one_bent_code():
    codes = [ideal(v) for v in INPUTS]
    codes[3] += 2
    assert measure.endpoint_error_lsb(INPUTS, codes) == pytest.approx(2, abs=0.01)


def test_endpoint_error_keeps_its_sign_free_and_order_free():
    codes = [ideal(v) for v in INPUTS]
    codes[5] -= 3
    codes[2] += 1
    forward = measure.endpoint_error_lsb(INPUTS, codes)
    backward = measure.endpoint_error_lsb(INPUTS[::-1], codes[::-1])
    assert forward == pytest.approx(3, abs=0.01)
    assert backward == forward


def test_endpoint_error_catches_half_gain_at_the_midpoints():
    # a bow that a factor of 2 in the fit would hide
    codes = [ideal(v) for v in INPUTS]
    codes[3] -= 4
    codes[4] += 4
    assert measure.endpoint_error_lsb(INPUTS, codes) == pytest.approx(4, abs=0.05)


@pytest.mark.parametrize("inputs, codes", [
    ([0.1, 0.2], [1, 2]),
    ([0.1, 0.2, 0.3], [1, 2]),
    ([0.1, 0.1, 0.1], [1, 2, 3]),
    ([0.1, 0.2, 0.3], [5, 7, 5]),
    ([0.1, "x", 0.3], [1, 2, 3]),
    ([0.1, float("nan"), 0.3], [1, 2, 3]),
])
def test_endpoint_error_refuses_bad_input(inputs, codes):
    with pytest.raises(measure.MeasurementError):
        measure.endpoint_error_lsb(inputs, codes)


def test_ripple_shift_picks_the_worst_in_either_order():
    clean = [100, 200, 300]
    assert measure.ripple_shift_lsb(clean, [101, 197, 300]) == 3
    assert measure.ripple_shift_lsb(clean, [103, 199, 300]) == 3
    assert measure.ripple_shift_lsb(clean, clean) == 0


def test_ripple_shift_refuses_unpaired_codes():
    with pytest.raises(measure.MeasurementError):
        measure.ripple_shift_lsb([1, 2], [1])
    with pytest.raises(measure.MeasurementError):
        measure.ripple_shift_lsb([], [])


def test_bridge_error_sign_and_scale():
    # LSB side worth 34 LSB against b5's 32: top plate falls by 2/32 of the b5 step
    assert measure.bridge_error_lsb(-0.002, 0.032) == pytest.approx(2.0)
    assert measure.bridge_error_lsb(+0.003, 0.032) == pytest.approx(-3.0)


def test_bridge_error_refuses_zero_or_garbled_steps():
    with pytest.raises(measure.MeasurementError):
        measure.bridge_error_lsb(0.001, 0)
    with pytest.raises(measure.MeasurementError):
        measure.bridge_error_lsb("nan", 0.03)


def test_average_power_sums_sources():
    # 1.2 V drawing 10 pC and 0.9 V drawing 1 pC in 10 us: 1.2 uW + 0.09 uW
    assert measure.average_power_uw([(1.2, 10e-12), (0.9, 1e-12)], 10e-6) == pytest.approx(1.29)


def test_average_power_counts_returned_charge_against_the_total():
    assert measure.average_power_uw([(1.2, 10e-12), (0.1, -2e-12)], 10e-6) == pytest.approx(1.18)


def test_average_power_refuses_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.average_power_uw([], 1e-5)
    with pytest.raises(measure.MeasurementError):
        measure.average_power_uw([(1.2, 1e-12)], 0)


def test_read_figures_from_a_log():
    lines = (CASES / "adc_run.log").read_text().splitlines()
    figures = measure.read_figures(lines, ["trim_word", "code_clean_0", "vin_7"])
    assert figures == {"trim_word": 12.0, "code_clean_0": 63.0, "vin_7": 0.7}


def test_read_figures_fails_on_a_missing_figure():
    lines = (CASES / "adc_run_truncated.log").read_text().splitlines()
    with pytest.raises(measure.MeasurementError, match="code_ripple_7"):
        measure.read_figures(lines, ["code_ripple_7"])


def test_read_figures_fails_on_a_garbled_value():
    with pytest.raises(measure.MeasurementError):
        measure.read_figures(["code_clean_0 = 6x3"], ["code_clean_0"])


def test_endpoint_residual_allows_a_flat_line_and_finds_a_bump():
    xs = [-0.8, -0.4, 0.0, 0.4, 0.8]
    error, slope = measure.endpoint_residual(xs, [0.1, 0.1, 0.35, 0.1, 0.1])
    assert slope == 0
    assert error == pytest.approx(0.25)
    error, _ = measure.endpoint_residual(xs[::-1], [0.1, 0.1, -0.35, 0.1, 0.1])
    assert error == pytest.approx(0.45)


def test_read_figures_takes_a_meas_line_with_its_window():
    lines = ["q_vdd               =  -3.05906e-11 from=  2.12500e-05 to=  3.12500e-05"]
    assert measure.read_figures(lines, ["q_vdd"]) == {"q_vdd": -3.05906e-11}


def test_power_post_from_a_log():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python" / "badger_trim"))
    import power_post
    lines = (CASES / "power_run.log").read_text().splitlines()
    result = power_post.figures(lines, power_post.source_volts(lines))
    # 1.2 V x 30 pC + 0.9 V x 4 pC - 0.1 V x 4 pC + 0.5 V x 0.1 pC + 0.65 V x 0.2 pC - 0.35 V x 0.2 pC in 10 us
    assert result["analog_uw"] == pytest.approx(3.6 + 0.36 - 0.04 + 0.005 + 0.013 - 0.007)
    assert result["vrefp_current_ua"] == pytest.approx(0.4)
    assert result["vrefn_current_ua"] == pytest.approx(-0.4)


def test_power_post_fails_without_a_source():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python" / "badger_trim"))
    import power_post
    lines = [line for line in (CASES / "power_run.log").read_text().splitlines() if not line.startswith("q_vcm")]
    with pytest.raises(measure.MeasurementError, match="q_vcm"):
        power_post.figures(lines, power_post.source_volts(lines))


def power_post_module():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python" / "badger_trim"))
    import power_post
    return power_post


def power_log(replace=None):
    lines = (CASES / "power_run.log").read_text().splitlines()
    for old, new in (replace or {}).items():
        lines = [new if line.startswith(old) else line for line in lines]
    return [line for line in lines if line is not None]


def test_power_post_energy_is_the_conversion_power_over_one_conversion():
    result = power_post_module().figures(power_log(), power_post_module().source_volts(power_log()))
    # 3.931 uW over 10 us
    assert result["analog_energy_pj"] == pytest.approx(39.31)


def test_power_post_idle_power_from_the_idle_window():
    result = power_post_module().idle_figures(power_log())
    # 1.2 V x 2.4 pC + 0.9 V x 0.1 pC - 0.1 V x 0.1 pC + 0.5 V x 0.02 pC in 20 us
    assert result["analog_idle_uw"] == pytest.approx((2.88 + 0.09 - 0.01 + 0.01) / 20)


def test_power_post_idle_counts_returned_reference_charge_against_the_total():
    lines = power_log({"q_idle_vrefp": "q_idle_vrefp = 1.0e-13", "q_idle_vrefn": "q_idle_vrefn = -1.0e-13"})
    result = power_post_module().idle_figures(lines)
    assert result["analog_idle_uw"] == pytest.approx((2.88 - 0.09 + 0.01 + 0.01) / 20)


@pytest.mark.parametrize("replace, message", [
    ({"idle_to_s": "idle_to_s = 5.125E-05"}, "under 20 us"),
    ({"last_valid_s": "last_valid_s = 3.3e-05"}, "10 us"),
    ({"idle_latch_max_v": "idle_latch_max_v = 1.2"}, "strobed"),
    ({"idle_sample_max_v": "idle_sample_max_v = 1.19"}, "sampled"),
    ({"q_idle_vcm": None}, "q_idle_vcm"),
    ({"q_idle_vdd": "q_idle_vdd = nan"}, "q_idle_vdd"),
])
def test_power_post_idle_refuses_a_short_late_busy_or_garbled_window(replace, message):
    with pytest.raises(measure.MeasurementError, match=message):
        power_post_module().idle_figures(power_log(replace))


def test_power_post_prints_every_figure(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text((CASES / "power_run.log").read_text())
    assert measure.post_main("power_post", power_post_module().all_figures, [str(log)]) == 0
    printed = capsys.readouterr().out
    for name in ("analog_uw", "analog_energy_pj", "analog_idle_uw"):
        assert f"{name} = " in printed


def test_power_post_keeps_the_conversion_figures_when_the_idle_window_is_refused(capsys):
    result = power_post_module().all_figures(power_log({"idle_latch_max_v": "idle_latch_max_v = 1.2"}))
    assert result["analog_uw"] == pytest.approx(3.931)
    assert "analog_idle_uw" not in result
    assert "strobed" in capsys.readouterr().err


def test_power_post_without_the_conversion_charges_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("\n".join(power_log({"q_vdd ": None})) + "\n")
    assert measure.post_main("power_post", power_post_module().all_figures, [str(log)]) == 1


def test_adc_post_from_a_log():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python" / "badger_trim"))
    import adc_post
    result = adc_post.figures((CASES / "adc_run.log").read_text().splitlines())
    assert result["code_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["ripple_shift_lsb"] == 1
    # trim word 12 floats bits 2 and 3
    assert result["floated_plate_max_v"] == pytest.approx(0.53)
    assert result["floated_plate_min_v"] == pytest.approx(0.07)
    assert result["kept_plate_max_v"] == pytest.approx(0.54)
    assert result["kept_plate_min_v"] == pytest.approx(0.06)
    assert result["range_margin_lsb"] == 13
    # the codes lie on a line, but the residues put input -0.1 V a quarter LSB off it
    assert result["fractional_error_lsb"] == pytest.approx(0.25, abs=1e-6)
    assert result["b0_step_mv"] == pytest.approx(1.4)


def test_range_margin_is_the_nearer_end_in_either_order():
    assert measure.range_margin_lsb(14, 1010) == 13
    assert measure.range_margin_lsb(9, 1020) == 3
    assert measure.range_margin_lsb(0, 1000) == 0
    assert measure.range_margin_lsb(30, 1023) == 0


def test_range_margin_refuses_swapped_or_impossible_codes():
    with pytest.raises(measure.MeasurementError):
        measure.range_margin_lsb(1010, 14)
    with pytest.raises(measure.MeasurementError):
        measure.range_margin_lsb(-1, 1000)
    with pytest.raises(measure.MeasurementError):
        measure.range_margin_lsb(10, 1024)


def test_plane_fit_is_zero_on_a_plane_and_finds_a_bump():
    xs = [-0.8 + 0.1 * i for i in range(17)]
    ds = [round(512 - 662 * x) for x in xs]
    plane = [3 + 600 * x - 0.9 * d for x, d in zip(xs, ds)]
    assert measure.plane_fit_residual(xs, ds, plane) == pytest.approx(0, abs=1e-6)
    bumped = list(plane)
    bumped[8] += 1.0
    # one point of 17 lifted by 1 keeps about 0.8 of it after the fit
    assert 0.7 < measure.plane_fit_residual(xs, ds, bumped) < 0.95
    assert measure.plane_fit_residual(xs[::-1], ds[::-1], bumped[::-1]) == pytest.approx(
        measure.plane_fit_residual(xs, ds, bumped))


def test_plane_fit_refuses_degenerate_input():
    xs = [0.1, 0.2, 0.3, 0.4]
    with pytest.raises(measure.MeasurementError):
        measure.plane_fit_residual(xs, [2 * x for x in xs], [1, 2, 3, 4])
    with pytest.raises(measure.MeasurementError):
        measure.plane_fit_residual(xs[:3], [1, 2, 3], [1, 2, 3])
    with pytest.raises(measure.MeasurementError):
        measure.plane_fit_residual(xs, [1, 2, 3, "x"], [1, 2, 3, 4])


def test_post_main_fails_on_a_missing_log(tmp_path, capsys):
    assert measure.post_main("test_post", lambda lines: {"x": 1.0}, [str(tmp_path / "none.log")]) == 1
    assert "test_post" in capsys.readouterr().err


def test_post_main_prints_its_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("a = 2\n")
    assert measure.post_main("test_post", lambda lines: measure.read_figures(lines, ["a"]), [str(log)]) == 0
    assert capsys.readouterr().out == "a = 2\n"


def test_adc_post_leaves_out_the_floated_group_when_the_trim_word_is_zero():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python" / "badger_trim"))
    import adc_post
    lines = [line if not line.startswith("trim_word") else "trim_word = 0"
             for line in (CASES / "adc_run.log").read_text().splitlines()]
    result = adc_post.figures(lines)
    assert "floated_plate_max_v" not in result
    assert result["kept_plate_max_v"] == pytest.approx(0.54)
    assert result["kept_plate_min_v"] == pytest.approx(0.06)


def ideal_conversion(x, step=1.4e-3):
    """Code, b0 residue and clock-14 step of an ideal converter whose unquantised code is x."""
    code = int(x)
    residue = step * (x - (code - (code & 1)) - 1)
    return code, residue, step if not code >> 1 & 1 else -step


def test_fractional_codes_follow_the_input_of_an_ideal_converter():
    xs = [64.1, 190.93, 317.5, 447.02, 576.77, 702.31, 831.64, 957.2]
    codes, residues, steps = zip(*(ideal_conversion(x) for x in xs))
    step = measure.b0_step_v(codes, steps)
    assert step == pytest.approx(1.4e-3)
    fractional = measure.fractional_codes(codes, residues, step)
    assert fractional == pytest.approx([x - 1 for x in xs], abs=1e-9)
    assert measure.endpoint_error_lsb(INPUTS, fractional) == pytest.approx(measure.endpoint_error_lsb(INPUTS, xs))


def test_fractional_codes_catch_a_swapped_residue_sign_and_a_doubled_step():
    xs = [64.1, 190.93, 317.5, 447.02, 576.77, 702.31, 831.64, 957.2]
    codes, residues, steps = zip(*(ideal_conversion(x) for x in xs))
    swapped = measure.fractional_codes(codes, [-r for r in residues], 1.4e-3)
    doubled = measure.fractional_codes(codes, residues, 2.8e-3)
    assert measure.endpoint_error_lsb(INPUTS, swapped) > 0.5
    assert measure.endpoint_error_lsb(INPUTS, doubled) > 0.25


def test_b0_step_uses_only_conversions_with_b1_at_zero():
    # codes 4 and 8 have b1 at 0; 6 and 7 have it at 1, whose clock-14 step also takes b1 away
    assert measure.b0_step_v([6, 4, 7, 8], [-1.0e-3, 1.5e-3, -2.0e-3, 1.3e-3]) == pytest.approx(1.4e-3)
    assert measure.b0_step_v([8, 7, 6, 4], [1.3e-3, -2.0e-3, -1.0e-3, 1.5e-3]) == pytest.approx(1.4e-3)
    assert measure.b0_step_v([6, 4, 8, 12], [-1e-3, 1.1e-3, 1.5e-3, 1.2e-3]) == pytest.approx(1.2e-3)


def test_b0_step_refuses_what_it_cannot_read():
    with pytest.raises(measure.MeasurementError):
        measure.b0_step_v([3, 7, 6], [1e-3, 1e-3, 1e-3])
    with pytest.raises(measure.MeasurementError):
        measure.b0_step_v([4, 8], [-1e-3, -1e-3])
    with pytest.raises(measure.MeasurementError):
        measure.b0_step_v([4, 8], [1e-3])
    with pytest.raises(measure.MeasurementError):
        measure.fractional_codes([4, 8], [1e-3, "x"], 1e-3)


def test_adc_post_fails_without_a_residue():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python" / "badger_trim"))
    import adc_post
    lines = [line for line in (CASES / "adc_run.log").read_text().splitlines()
             if not line.startswith("residue_clean_5")]
    with pytest.raises(measure.MeasurementError, match="residue_clean_5"):
        adc_post.figures(lines)
