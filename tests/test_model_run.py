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
