import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "python"))
import trim_searches  # noqa: E402
from badger_trim import measure  # noqa: E402

LOG = """row trim_residual_dies, met on the schematic: 0.42 LSB (at most 0.45) at tt
model_cal_a = 15
model_cal_b = 16
transistor_trim_word = 11
transistor_cal_a = 16
transistor_cal_b = 14
"""


def die(cal_a, cal_b, first):
    return {"cal_a": cal_a, "cal_b": cal_b, "errors_lsb": [first + 0.1 * word for word in range(32)]}


def test_summary_groups_dies_by_their_sum():
    rows = trim_searches.summary([die(16, 15, -1.0), die(15, 16, -1.4), die(16, 16, -2.0)])
    by_key = {(total, word): rest for total, word, *rest in rows}
    assert sorted({total for total, _ in by_key}) == [31, 32]
    assert len(rows) == 2 * 32
    count, mean, least, greatest = by_key[(31, 10)]
    assert count == 2
    assert (mean, least, greatest) == pytest.approx((-0.2, -0.4, 0.0))
    assert by_key[(32, 0)] == pytest.approx([1, -2.0, -2.0, -2.0])


def test_summary_without_dies_fails():
    with pytest.raises(ValueError):
        trim_searches.summary([])


def test_bench_codes_are_read_from_the_log(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    codes = trim_searches.bench_codes(tmp_path / "run.log")
    assert codes == {"transistor_cal_a": 16, "transistor_cal_b": 14, "model_cal_a": 15, "model_cal_b": 16}


@pytest.mark.parametrize("old, new", [("transistor_cal_b = 14\n", ""), ("transistor_cal_a = 16", "transistor_cal_a = 32"),
                                      ("model_cal_a = 15", "model_cal_a = 15.5")])
def test_a_log_without_the_codes_fails(tmp_path, old, new):
    (tmp_path / "run.log").write_text(LOG.replace(old, new))
    with pytest.raises((ValueError, measure.MeasurementError)):
        trim_searches.bench_codes(tmp_path / "run.log")


def test_prebias_is_read_from_the_table(tmp_path):
    assert trim_searches.table_prebias(ROOT / "rtl" / "trim_table.svh") == 22
    (tmp_path / "table.svh").write_text("localparam logic [4:0] OTHER = 5'd3;\n")
    with pytest.raises(ValueError, match="PREBIAS"):
        trim_searches.table_prebias(tmp_path / "table.svh")


def test_missing_parameters_fail_and_write_nothing(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    out = tmp_path / "searches.txt"
    result = trim_searches.main([str(out), "--corner", "tt", "--parameters", str(tmp_path / "none.txt"),
                                 "--log", str(tmp_path / "run.log"), "--dies", "10"])
    assert result == 1
    assert not out.exists()
