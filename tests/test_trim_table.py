import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import trim_table  # noqa: E402


def linear_figures():
    return trim_table.read_figures(CASES / "dac_weights_linear.txt")


def test_prebias_centres_the_nominal_null():
    prebias, _ = trim_table.build_table(linear_figures())
    assert prebias == 25


def test_word_for_the_nominal_sum_cancels_the_error():
    prebias, words = trim_table.build_table(linear_figures())
    # sum 31: E0 estimate 0.25 * (15.5 + 0.5 - 25) = -2.25 LSB, cancelled by 12 units of 0.19 LSB
    assert words[31] == 12
    assert words[2 * prebias] == 0


def test_words_fall_as_the_sum_rises():
    _, words = trim_table.build_table(linear_figures())
    assert all(a >= b for a, b in zip(words, words[1:]))
    assert words[0] > words[62]


def test_doubled_removal_weights_halve_the_word():
    figures = linear_figures()
    for t in range(32):
        figures[f"e_t{t}"] = -2.28 + 0.38 * t
    _, words = trim_table.build_table(figures)
    assert words[31] == 6


def test_a_step_far_from_a_quarter_lsb_fails():
    figures = linear_figures()
    figures["step_lsb"] = 0.5
    with pytest.raises(ValueError, match="quarter"):
        trim_table.build_table(figures)


def test_missing_word_fails(tmp_path):
    text = (CASES / "dac_weights_linear.txt").read_text().replace("e_t17 =", "e_x17 =")
    (tmp_path / "f.txt").write_text(text)
    with pytest.raises(ValueError, match="e_t17"):
        trim_table.build_table(trim_table.read_figures(tmp_path / "f.txt"))


def test_garbled_value_fails(tmp_path):
    text = (CASES / "dac_weights_linear.txt").read_text().replace("e_t3 = ", "e_t3 = 0.1.2")
    (tmp_path / "f.txt").write_text(text)
    with pytest.raises(ValueError):
        trim_table.read_figures(tmp_path / "f.txt")


def test_committed_table_is_the_generated_one(tmp_path):
    out = tmp_path / "trim_table.svh"
    subprocess.run([sys.executable, "scripts/trim_table.py", "--figures", "data/dac_weights_tt.txt", str(out)],
                   cwd=ROOT, check=True)
    assert out.read_text() == (ROOT / "rtl" / "trim_table.svh").read_text()


def test_script_exits_nonzero_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "scripts/trim_table.py", "--figures", str(tmp_path / "none.txt"),
                             str(tmp_path / "out.svh")], cwd=ROOT)
    assert result.returncode != 0
