import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from badger_trim import model_bench, model_weights  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
HEADER = f"""* tt
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
"""


@pytest.mark.skipif(not MODELS.is_dir(), reason="needs the IHP SG13G2 models")
def test_mismatch_header_swaps_the_sections_that_have_a_variant():
    text = model_bench.mismatch_header(HEADER, 7)
    assert f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch" in text
    assert f".lib {MODELS}/cornerCAP.lib cap_typ_mismatch" in text
    assert f".lib {MODELS}/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=7 method=gear reltol=1e-4" in text
    assert "seed=1" not in text


@pytest.mark.skipif(not MODELS.is_dir(), reason="needs the IHP SG13G2 models")
def test_mismatch_header_without_a_variant_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.mismatch_header(f".lib {MODELS}/cornerDIO.lib dio_tt\n", 3)


def test_deck_gets_models_after_its_title_and_absolute_includes():
    text = "my deck\n.include spice/sar_adc.spice\n.include benches/sequencer_io.inc\n.param conversions = 18\n.end\n"
    deck = model_bench.with_models(text, "/h.spice", "/c.spice", [(".param conversions = 18", ".param conversions = 8")])
    lines = deck.splitlines()
    assert lines[:3] == ["my deck", ".include /h.spice", ".include /c.spice"]
    assert f".include {model_bench.ROOT}/spice/sar_adc.spice" in lines
    assert "$ROOT" not in deck
    assert f'simulation="{model_bench.ROOT}/build/cosim/sar_sequencer_cosim.so"' in deck
    assert ".param conversions = 8" in lines


def test_deck_edit_that_does_not_match_fails():
    with pytest.raises(model_bench.BenchError, match="exactly once"):
        model_bench.with_models("t\n.param a = 1\n", "/h", "/c", [(".param b = 1", ".param b = 2")])


def test_adc_deck_stops_after_the_clean_conversions():
    text = (model_bench.ROOT / "benches/adc.sp").read_text()
    deck = model_bench.with_models(text, "/h", "/c", [(".param conversions = 18", ".param conversions = 8")])
    assert ".param conversions = 8" in deck


def test_weights_schedule_never_goes_back_in_time():
    timeline = model_weights.timeline()
    times = [t for t, _ in timeline.states]
    assert times == sorted(times) and len(set(times)) == len(times)
    for line in timeline.pwl_sources() + timeline.input_sources():
        points = [float(field) for field in line.split("pwl(")[1].rstrip(")").split()[::2]]
        assert points == sorted(points)
    # every reading waits as long as a conversion's decision does, 280 ns, so the whole schedule
    # stays under 16 us of transient
    assert timeline.time < 16e-6


def test_weights_deck_reads_every_step_once():
    names = model_weights.read_names()
    assert len(names) == len(set(names))
    for name in model_bench.model_post.DIRECT_STEPS:
        assert f"{name}_before" in names and f"{name}_after" in names


def dc_records(inputs=model_bench.INPUTS, codes=(77, 201, 325, 449, 574, 698, 822, 946)):
    return {"inputs": list(inputs), "codes": list(codes), "trim": 11, "cal_a": 16, "cal_b": 15}


def test_model_dc_records_pair_with_the_inputs():
    result = model_bench.dc_codes(dc_records())
    assert result["codes"][0] == 77 and result["trim_word"] == 11


def test_model_dc_records_of_other_inputs_or_length_fail():
    with pytest.raises(model_bench.BenchError, match="converted"):
        model_bench.dc_codes(dc_records(inputs=[-v for v in model_bench.INPUTS]))
    with pytest.raises(model_bench.BenchError, match="returned 7"):
        model_bench.dc_codes(dc_records(codes=(1, 2, 3, 4, 5, 6, 7)))
    with pytest.raises(KeyError):
        model_bench.dc_codes({"codes": [1] * 8})


def test_model_die_records_must_hold_every_die():
    dies = {"dies": [{"trim": 11, "residual_lsb": 0.1}] * model_bench.DIES}
    words, residuals = model_bench.die_records(dies)
    assert len(words) == model_bench.DIES and residuals[0] == 0.1
    with pytest.raises(model_bench.BenchError, match="dies"):
        model_bench.die_records({"dies": dies["dies"][:-1]})


def test_adc_codes_are_read_from_the_log():
    lines = [f"vin_{k} = {v}" for k, v in enumerate(model_bench.INPUTS)]
    lines += [f"code_clean_{k} = {100 + k}" for k in range(8)]
    lines += ["trim_word           =  1.100000e+01", "cal_a = 16", "cal_b = 15"]
    result = model_bench.adc_figures(lines)
    assert result["codes"] == list(range(100, 108)) and result["trim_word"] == 11
    with pytest.raises(model_bench.MeasurementError, match="code_clean_7"):
        model_bench.adc_figures(lines[:15] + lines[16:])


# linearity over the dies

def ideal_levels(wide_code=None):
    """Levels 1.6 mV a code, with one code half an LSB wide and the next two 0.3 and 0.2 LSB narrow."""
    widths = np.full(1022, 1.6e-3)
    if wide_code:
        widths[wide_code - 1] += 0.8e-3
        widths[wide_code] -= 0.48e-3
        widths[wide_code + 1] -= 0.32e-3
    return -0.8176 + np.concatenate([[0.0], np.cumsum(widths)])


def quantised_sine(harmonic_dbc=None):
    phase = 2 * np.pi * model_bench.SINE_CYCLES * np.arange(model_bench.SINE_SAMPLES) / model_bench.SINE_SAMPLES
    values = 511.5 + 460 * np.sin(phase)
    if harmonic_dbc is not None:
        values += 460 * 10 ** (harmonic_dbc / 20) * np.sin(3 * phase)
    return np.round(values).astype(int)


def linearity_run(wide_die=570, wide_code=512, harmonic_die=3):
    dies = [{"die": k, "trim": 11 + k % 3, "cal_a": 16, "cal_b": 15 - k % 2, "residual_lsb": 0.1}
            for k in range(model_bench.LINEARITY_DIES)]
    levels, sine = ideal_levels(), quantised_sine()
    records = {"dies": dies, "levels": [levels] * len(dies), "level_widths": [1e-6] * len(dies),
               "level_conversions": [2046] * len(dies), "sines": [sine] * model_bench.LINEARITY_SINE_DIES}
    records["levels"][wide_die] = ideal_levels(wide_code)
    records["sines"][harmonic_die] = quantised_sine(-50)
    dies_run = {"dies": [dict(die) for die in dies]}
    return records, dies_run


def test_linearity_over_the_dies_names_the_worst_die_and_code():
    records, dies_run = linearity_run()
    result = model_bench.linearity_figures(records, dies_run)
    assert result["dnl_dies_worst_lsb"] == pytest.approx(0.5)
    assert (result["dnl_dies_worst_die"], result["dnl_dies_worst_code"]) == (570, 512)
    assert (result["inl_dies_worst_die"], result["inl_dies_worst_code"]) == (570, 513)
    assert result["inl_dies_worst_lsb"] == pytest.approx(0.5)
    assert result["dnl_dies_median_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["dnl_dies_p99_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["level_resolution_lsb"] == pytest.approx(1e-6 / 1.6e-3)
    assert result["sndr_dies_worst_die"] == 3
    ideal = model_bench.model_post.sndr_db(quantised_sine(), model_bench.SINE_CYCLES)
    assert result["sndr_dies_median_db"] == result["sndr_dies_p1_db"] == pytest.approx(ideal)
    assert result["sndr_dies_worst_db"] == pytest.approx(model_bench.model_post.sndr_db(quantised_sine(-50), 1999))
    assert result["sndr_dies_worst_db"] < 50.5


def test_p99_of_the_dies_is_their_eleventh_worst_or_near_it():
    # ten dies at 0.5 LSB and the rest at 0.25: the 99th percentile of 1,000 lies between the
    # tenth and eleventh worst
    records, dies_run = linearity_run()
    for die in range(model_bench.LINEARITY_DIES):
        records["levels"][die] = ideal_levels(100 + die % 800) if die % 100 == 7 else ideal_levels()
    quarter = ideal_levels()
    quarter[600:] += 0.4e-3
    quarter[601:] -= 0.4e-3
    for die in range(model_bench.LINEARITY_DIES):
        if die % 100 != 7:
            records["levels"][die] = quarter
    result = model_bench.linearity_figures(records, dies_run)
    assert 0.25 < result["dnl_dies_p99_lsb"] < 0.5
    assert result["dnl_dies_median_lsb"] == pytest.approx(0.25)


def test_linearity_dies_must_trim_as_in_the_dies_run():
    records, dies_run = linearity_run()
    dies_run["dies"][940]["cal_b"] += 1
    with pytest.raises(model_bench.BenchError, match="die 940"):
        model_bench.linearity_figures(records, dies_run)


def test_linearity_run_of_the_wrong_size_fails():
    records, dies_run = linearity_run()
    short = dict(records, dies=records["dies"][:-1], levels=records["levels"][:-1])
    with pytest.raises(model_bench.BenchError, match="returned 999 dies"):
        model_bench.linearity_figures(short, dies_run)
    with pytest.raises(model_bench.BenchError, match="199 sines"):
        model_bench.linearity_figures(dict(records, sines=records["sines"][1:]), dies_run)
    records["sines"][9] = records["sines"][9][:-1]
    with pytest.raises(model_bench.BenchError, match="die 9"):
        model_bench.linearity_figures(records, dies_run)
    records, dies_run = linearity_run()
    with pytest.raises(model_bench.BenchError, match="dies run"):
        model_bench.linearity_figures(records, {"dies": dies_run["dies"][:150]})


def test_linearity_die_with_falling_or_coarse_levels_fails():
    records, dies_run = linearity_run()
    levels = records["levels"][12].copy()
    levels[[400, 410]] = levels[[410, 400]]
    records["levels"][12] = levels
    with pytest.raises(model_bench.MeasurementError, match="die 12"):
        model_bench.linearity_figures(records, dies_run)
    records, dies_run = linearity_run()
    records["level_widths"][730] = 1e-5
    with pytest.raises(model_bench.MeasurementError, match="die 730: .*coarser"):
        model_bench.linearity_figures(records, dies_run)
