import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from badger_trim import measure, sampler_post  # noqa: E402

CASES = Path(__file__).parent / "cases"
FIN = 48828.125
STEP = 10e-9
AMPLITUDE = 0.713


def record(cycles, harmonics=(), step=STEP, fin=FIN, end_point=True):
    """A sine of AMPLITUDE with harmonics given as (order, dBc, phase), sampled on a uniform grid."""
    count = int(round(cycles / (fin * step)))
    times = np.arange(count + 1 if end_point else count) * step + 10.24e-6
    values = AMPLITUDE * np.sin(2 * math.pi * fin * times)
    for order, dbc, phase in harmonics:
        values += AMPLITUDE * 10 ** (dbc / 20) * np.sin(2 * math.pi * order * fin * times + phase)
    return times, values


def write_wave(path, times, values):
    lines = [" time              vtop             "]
    lines += [f" {t:.10e} {v:.10e} " for t, v in zip(times, values)]
    path.write_text("\n".join(lines) + "\n")


def deck_log(cycles=4):
    return [f"fin_hz = {FIN}", f"record_cycles = {cycles}", f"amplitude_v = {AMPLITUDE}"]


def test_known_third_harmonic_reads_back():
    times, values = record(4, [(3, -60, 0.7)])
    result = sampler_post.distortion(times, values, FIN)
    assert result["hd3_dbc"] == pytest.approx(-60, abs=0.1)
    assert result["thd_db"] == pytest.approx(-60, abs=0.1)
    assert result["fundamental_v"] == pytest.approx(AMPLITUDE, rel=1e-3)
    assert result["hd2_dbc"] < -120


def test_harmonics_land_in_their_own_orders():
    times, values = record(3, [(2, -70, 0.0), (3, -60, 1.0), (5, -80, 2.0)])
    result = sampler_post.distortion(times, values, FIN)
    assert result["hd2_dbc"] == pytest.approx(-70, abs=0.1)
    assert result["hd3_dbc"] == pytest.approx(-60, abs=0.1)
    assert result["hd5_dbc"] == pytest.approx(-80, abs=0.1)
    expected = 10 * math.log10(10 ** -7 + 10 ** -6 + 10 ** -8)
    assert result["thd_db"] == pytest.approx(expected, abs=0.1)

    swapped = sampler_post.distortion(*record(3, [(2, -60, 0.0), (3, -70, 1.0)]), FIN)
    assert swapped["hd2_dbc"] == pytest.approx(-60, abs=0.1)
    assert swapped["hd3_dbc"] == pytest.approx(-70, abs=0.1)


def test_record_without_the_repeated_end_point_is_accepted():
    times, values = record(4, [(3, -60, 0.0)], end_point=False)
    assert sampler_post.distortion(times, values, FIN)["hd3_dbc"] == pytest.approx(-60, abs=0.1)


def test_record_that_is_not_coherent_fails():
    times, values = record(3.5, [(3, -60, 0.0)])
    with pytest.raises(measure.MeasurementError, match="coherent"):
        sampler_post.distortion(times, values, FIN)
    # the right length at the wrong frequency
    times, values = record(4, [(3, -60, 0.0)])
    with pytest.raises(measure.MeasurementError, match="coherent"):
        sampler_post.distortion(times, values, FIN * 1.01)


def test_record_shorter_than_three_cycles_fails():
    times, values = record(2, [(3, -60, 0.0)])
    with pytest.raises(measure.MeasurementError, match="fewer than"):
        sampler_post.distortion(times, values, FIN)


def test_uneven_time_grid_fails():
    times, values = record(4)
    times[100] += 0.5 * STEP
    with pytest.raises(measure.MeasurementError, match="uniform"):
        sampler_post.distortion(times, values, FIN)


def test_figures_from_a_written_record(tmp_path):
    wave = tmp_path / sampler_post.WAVE_FILE
    write_wave(wave, *record(4, [(3, -60, 0.3)]))
    result = sampler_post.figures(deck_log(), wave)
    assert result["thd_db"] == pytest.approx(-60, abs=0.1)


def test_record_of_other_length_than_the_deck_ran_fails(tmp_path):
    wave = tmp_path / sampler_post.WAVE_FILE
    write_wave(wave, *record(3))
    with pytest.raises(measure.MeasurementError, match="cycles"):
        sampler_post.figures(deck_log(4), wave)


def test_fundamental_far_from_the_source_fails(tmp_path):
    wave = tmp_path / sampler_post.WAVE_FILE
    times, values = record(4)
    write_wave(wave, times, 0.5 * values)
    with pytest.raises(measure.MeasurementError, match="fundamental"):
        sampler_post.figures(deck_log(), wave)


def test_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("\n".join(deck_log()) + "\n")
    assert sampler_post.main([str(tmp_path / "run.log")]) == 1


def test_missing_deck_figure_fails(tmp_path):
    wave = tmp_path / sampler_post.WAVE_FILE
    write_wave(wave, *record(4))
    (tmp_path / "run.log").write_text(f"fin_hz = {FIN}\nrecord_cycles = 4\n")
    assert sampler_post.main([str(tmp_path / "run.log")]) == 1


def test_garbled_record_fails():
    with pytest.raises(measure.MeasurementError, match="not a number"):
        sampler_post.read_wave(CASES / "sampler_wave_garbled.txt")


def test_empty_record_fails(tmp_path):
    wave = tmp_path / sampler_post.WAVE_FILE
    wave.write_text(" time              vtop             \n")
    with pytest.raises(measure.MeasurementError, match="no samples"):
        sampler_post.read_wave(wave)


def test_main_prints_the_figures(tmp_path, capsys):
    write_wave(tmp_path / sampler_post.WAVE_FILE, *record(4, [(3, -60, 0.0)]))
    (tmp_path / "run.log").write_text("\n".join(deck_log()) + "\n")
    assert sampler_post.main([str(tmp_path / "run.log")]) == 0
    printed = measure.read_figures(capsys.readouterr().out.splitlines(), ["thd_db", "hd3_dbc"])
    assert printed["hd3_dbc"] == pytest.approx(-60, abs=0.1)


def test_record_one_step_short_of_whole_cycles_fails():
    times, values = record(4, end_point=False)
    with pytest.raises(measure.MeasurementError, match="coherent"):
        sampler_post.distortion(times[:-1], values[:-1], FIN)


def cubic_record(coefficient, order=3, cycles=4):
    times, x = record(cycles, end_point=False)
    return x + coefficient * x ** order, cycles


@pytest.mark.parametrize("sign", [1, -1])
def test_third_harmonic_keeps_the_sign_of_the_cubic(sign):
    # x + c x^3 of a sine of amplitude A has a third harmonic of c A^3 / 4
    coefficient = sign * 0.02
    values, cycles = cubic_record(coefficient)
    phasors = sampler_post.phasors(values, cycles)
    fundamental = AMPLITUDE + 0.75 * coefficient * AMPLITUDE ** 3
    expected = coefficient * AMPLITUDE ** 3 / 4 / fundamental
    assert sampler_post.signed_ratio(phasors, 3) == pytest.approx(expected, rel=1e-3)
    assert abs(sampler_post.relative_phase(phasors, 3)) == pytest.approx(0 if sign > 0 else math.pi, abs=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_second_harmonic_keeps_the_sign_of_the_square(sign):
    # x + c x^2 has a second harmonic of c A^2 / 2
    coefficient = sign * 0.01
    values, cycles = cubic_record(coefficient, order=2)
    phasors = sampler_post.phasors(values, cycles)
    expected = coefficient * AMPLITUDE / 2
    assert sampler_post.signed_ratio(phasors, 2) == pytest.approx(expected, rel=1e-3)


def test_harmonic_phase_does_not_depend_on_the_time_origin():
    times, values = record(4, [(3, -60, 1.0)], end_point=False)
    first = sampler_post.phasors(values, 4)
    shifted = sampler_post.phasors(np.roll(values, 300), 4)
    assert sampler_post.relative_phase(shifted, 3) == pytest.approx(sampler_post.relative_phase(first, 3), abs=1e-9)
    assert sampler_post.signed_ratio(first, 3) == pytest.approx(sampler_post.signed_ratio(shifted, 3), abs=1e-12)


def test_record_keeps_whole_cycles(tmp_path):
    wave = tmp_path / sampler_post.WAVE_FILE
    write_wave(wave, *record(4, [(3, -60, 0.3)]))
    printed, values, cycles = sampler_post.record(deck_log(), wave)
    assert cycles == 4
    assert len(values) == round(4 / (FIN * STEP))
    assert printed["amplitude_v"] == AMPLITUDE
