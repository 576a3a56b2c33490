import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from badger_trim import measure, model_run  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_dc_records_are_read_in_order():
    result = model_run.read_records(CASES / "model_dc_run.txt", "dc")
    assert (result["trim"], result["cal_a"], result["cal_b"]) == (11, 16, 15)
    assert result["inputs"] == [-0.7, -0.5, 0.7]
    assert result["codes"] == [79, 203, 948]


def test_unfinished_run_fails():
    with pytest.raises(measure.MeasurementError):
        model_run.read_records(CASES / "model_dc_run_unfinished.txt", "dc")


def test_garbled_line_fails(tmp_path):
    text = (CASES / "model_dc_run.txt").read_text().replace("code -0.500000 203", "code -0.5 two")
    (tmp_path / "garbled.txt").write_text(text)
    with pytest.raises(measure.MeasurementError):
        model_run.read_records(tmp_path / "garbled.txt", "dc")


def test_dies_run_without_dies_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("end 0\n")
    with pytest.raises(measure.MeasurementError):
        model_run.read_records(tmp_path / "empty.txt", "dies")


def test_missing_binary_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        model_run.run(tmp_path / "p.txt", "dc", tmp_path, inputs=[0.0], binary=tmp_path / "none")


# linearity mode

def linearity_text():
    return (CASES / "model_linearity_run.txt").read_text()


def read_linearity(tmp_path, text):
    (tmp_path / "run.txt").write_text(text)
    return model_run.read_records(tmp_path / "run.txt", "linearity")


def test_linearity_records_hold_each_die_with_its_levels_and_the_first_dies_a_sine():
    result = model_run.read_records(CASES / "model_linearity_run.txt", "linearity")
    assert [die["die"] for die in result["dies"]] == [0, 1, 2]
    assert (result["dies"][1]["trim"], result["dies"][1]["cal_a"], result["dies"][1]["cal_b"]) == (12, 16, 17)
    assert result["dies"][0]["residual_lsb"] == -0.12926
    assert list(result["levels"][0]) == [-0.823678313, -0.822077520, 0.820465265, 0.822066058]
    assert result["levels"][2][2] == 0.818118721
    assert result["level_widths"] == [1e-6] * 3 and result["level_conversions"] == [8, 9, 8]
    assert len(result["sines"]) == 2
    assert list(result["sines"][1]) == [501, 699, 901, 699, 501, 301, 99, 299]


@pytest.mark.parametrize("line", ["levels 1 9 1.0000e-06 -0.821844888 -0.820245903 0.818637962 0.820236947",
                                  "sine 0 500 700 900 700 500 300 100 300",
                                  "die 1 12 16 17 0.041733 -1.807541"])
def test_linearity_record_with_a_line_missing_fails(tmp_path, line):
    text = linearity_text().replace(line + "\n", "")
    with pytest.raises(measure.MeasurementError):
        read_linearity(tmp_path, text)


@pytest.mark.parametrize("old, new", [
    ("levels 1 9", "levels 0 9"),                  # levels of another die
    ("sine 0 500", "sine 1 500"),
    ("die 1 12", "die 2 12"),                      # a die skipped
    ("levels 1 9 1.0000e-06", "levels 1 3 1.0000e-06"),   # fewer conversions than levels
    ("levels 1 9 1.0000e-06", "levels 1 9 0"),     # no bracket
    ("levels 1 9 1.0000e-06", "levels 1 9 nan"),
    ("-0.820245903", "-0.82o245903"),
    ("-0.820245903", "inf"),
    ("levels 2 8 1.0000e-06 -0.821336225 -0.819735001 0.818118721 0.819719945", "levels 2 8 1.0000e-06"),
    ("levels 2 8 1.0000e-06 -0.821336225 -0.819735001 0.818118721 0.819719945", "levels 2 8"),
    ("levels 2 8 1.0000e-06 -0.821336225 -0.819735001 0.818118721 0.819719945", "levels"),
    ("sine 0 500 700 900 700 500 300 100 300", "sine"),
    ("sine 0 500 700", "sine 0 500 7x0"),
    ("sine 0 500 700 900 700 500 300 100 300", "sine 0"),
    ("end 4612\n", ""),
    ("end 4612\n", "sine 2 1 2\nend 4612\nsine 2 1 2\n"),
])
def test_garbled_linearity_record_fails(tmp_path, old, new):
    text = linearity_text()
    assert old in text
    with pytest.raises(measure.MeasurementError):
        read_linearity(tmp_path, text.replace(old, new, 1))


def test_a_sine_after_a_die_without_one_fails(tmp_path):
    text = linearity_text().replace("sine 0 500 700 900 700 500 300 100 300\n", "")
    text = text.replace("end 4612", "sine 2 1 2 3\nend 4612")
    with pytest.raises(measure.MeasurementError):
        read_linearity(tmp_path, text)


def test_linearity_run_without_dies_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="no dies"):
        read_linearity(tmp_path, "end 0\n")


# the model itself, on the nominal die without noise

@pytest.fixture(scope="module")
def nominal_levels(tmp_path_factory):
    if not model_run.BINARY.exists():
        pytest.fail(f"{model_run.BINARY} is missing: run make model")
    folder = tmp_path_factory.mktemp("levels")
    records = model_run.run(CASES / "model_die_tt.txt", "linearity", folder, count=1, seed=0, sine_dies=0,
                            level_width_v=1e-6)
    return records


def test_levels_are_found_within_their_width_by_one_conversion_each(nominal_levels):
    levels = nominal_levels["levels"][0]
    assert len(levels) == 1023 and nominal_levels["level_widths"] == [pytest.approx(1e-6)]
    # each level confirmed by two conversions where the static weights put it
    assert nominal_levels["level_conversions"] == [2 * 1023]
    assert np.all(np.diff(levels) > 1e-3) and levels[0] < -0.8 < 0.8 < levels[-1]


def test_levels_found_by_widening_and_bisection_agree(nominal_levels, tmp_path):
    # the static weights predict each level to a few pV, so a 1 pV bracket misses on some levels
    # and must be widened and bisected there
    records = model_run.run(CASES / "model_die_tt.txt", "linearity", tmp_path, count=1, seed=0, sine_dies=0,
                            level_width_v=1e-12)
    assert records["level_conversions"][0] > 2 * 1023
    assert records["level_widths"][0] <= 1e-12
    assert np.max(np.abs(records["levels"][0] - nominal_levels["levels"][0])) < 0.5e-6


def test_levels_agree_with_the_codes_of_inputs_converted_twice(nominal_levels, tmp_path):
    # run_dc keeps the second of two conversions, so a code that depended on the input before it
    # would differ here; inputs are written to 1 uV, hence 3 uV either side of each level
    edges = list(range(1, 1024, 31)) + [511, 512, 513, 1023]
    levels = nominal_levels["levels"][0]
    inputs = [levels[k - 1] + side for k in edges for side in (-3e-6, 3e-6)]
    records = model_run.run(CASES / "model_die_tt.txt", "dc", tmp_path, inputs=inputs)
    assert (records["trim"], records["cal_a"], records["cal_b"]) == (nominal_levels["dies"][0]["trim"],
                                                                     nominal_levels["dies"][0]["cal_a"],
                                                                     nominal_levels["dies"][0]["cal_b"])
    assert records["codes"] == [k - 1 + high for k in edges for high in (0, 1)]


# dies mode with the bridge error at every word

def dies_text(errors=True):
    lines = []
    for die, first in ((0, -1.5), (1, -1.25)):
        lines.append(f"die {die} 12 16 15 {first + 0.125 * 12:.6f} {first:.6f}")
        if errors:
            lines.append(f"errors {die} " + " ".join(f"{first + 0.125 * word:.6f}" for word in range(32)))
    return "\n".join(lines + ["end 20"]) + "\n"


def read_dies(tmp_path, text):
    (tmp_path / "dies.txt").write_text(text)
    return model_run.read_records(tmp_path / "dies.txt", "dies")


def test_dies_errors_are_kept_with_their_die(tmp_path):
    result = read_dies(tmp_path, dies_text())
    assert result["dies"][0]["errors_lsb"][12] == pytest.approx(0.0)
    assert result["dies"][1]["errors_lsb"][0] == pytest.approx(-1.25)
    assert result["dies"][1]["errors_lsb"][31] == pytest.approx(-1.25 + 0.125 * 31)
    assert "errors_lsb" not in read_dies(tmp_path, dies_text(errors=False))["dies"][0]


@pytest.mark.parametrize("old, new", [
    ("errors 1 ", "errors 0 "),                   # errors of the wrong die
    ("errors 1 ", "errors 2 "),
    (" 2.625000\n", "\n"),                       # a word short
    (" 2.625000\n", " 2.625000 2.75\n"),
    (" 2.625000\n", " nan\n"),
    (" 2.625000\n", " 2.6x\n"),
])
def test_garbled_dies_errors_fail(tmp_path, old, new):
    text = dies_text()
    assert old in text
    with pytest.raises(measure.MeasurementError):
        read_dies(tmp_path, text.replace(old, new, 1))


def test_a_die_without_errors_among_dies_with_them_fails(tmp_path):
    text = "\n".join(line for line in dies_text().splitlines() if not line.startswith("errors 0")) + "\n"
    with pytest.raises(measure.MeasurementError, match="die 0"):
        read_dies(tmp_path, text)


def test_errors_before_any_die_fail(tmp_path):
    text = dies_text().splitlines()
    with pytest.raises(measure.MeasurementError):
        read_dies(tmp_path, "\n".join([text[1], text[0]] + text[2:]) + "\n")
