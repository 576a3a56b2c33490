import sys
from pathlib import Path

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


def test_linearity_records_hold_each_die_with_its_ramp_and_sine():
    result = model_run.read_records(CASES / "model_linearity_run.txt", "linearity")
    assert [die["die"] for die in result["dies"]] == [0, 1]
    assert (result["dies"][1]["trim"], result["dies"][1]["cal_a"], result["dies"][1]["cal_b"]) == (12, 16, 17)
    assert result["dies"][0]["residual_lsb"] == -0.12926
    assert list(result["ramps"][0]) == [0, 0, 0, 1, 1, 2, 3, 3, 1023, 1023, 1023, 1023]
    assert list(result["ramps"][1]) == [0, 1, 1, 1, 2, 2, 1022, 1023, 1023]
    assert list(result["sines"][1]) == [501, 699, 901, 699, 501, 301, 99, 299]


@pytest.mark.parametrize("line", ["ramp 1 0 1 1 3 2 2 1022 1 1023 2", "sine 1 501 699 901 699 501 301 99 299",
                                  "die 1 12 16 17 0.041733 -1.807541"])
def test_linearity_record_with_a_line_missing_fails(tmp_path, line):
    text = linearity_text().replace(line + "\n", "")
    with pytest.raises(measure.MeasurementError):
        read_linearity(tmp_path, text)


@pytest.mark.parametrize("old, new", [
    ("ramp 1 0 1", "ramp 0 0 1"),                  # ramp of another die
    ("sine 0 500", "sine 1 500"),
    ("die 1 12", "die 2 12"),                      # a die skipped
    ("ramp 0 0 3 1 2", "ramp 0 0 3 1 0"),          # empty run
    ("ramp 0 0 3 1 2", "ramp 0 0 3 1 -2"),
    ("1023 4\n", "1023\n"),                        # code without its run length
    ("sine 0 500 700", "sine 0 500 7x0"),
    ("sine 0 500 700 900 700 500 300 100 300", "sine 0"),
    ("end 4612\n", ""),
    ("end 4612\n", "end 4612\nsine 1 1 2\n"),
])
def test_garbled_linearity_record_fails(tmp_path, old, new):
    text = linearity_text()
    assert old in text
    with pytest.raises(measure.MeasurementError):
        read_linearity(tmp_path, text.replace(old, new, 1))


def test_linearity_run_without_dies_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="no dies"):
        read_linearity(tmp_path, "end 0\n")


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
