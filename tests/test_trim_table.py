import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORNER_FILES = ["data/trim_searches_tt.txt", "data/trim_searches_ss_cold.txt", "data/trim_searches_ff_hot.txt"]
sys.path.insert(0, str(ROOT / "scripts"))
import trim_table  # noqa: E402


def searches_text(corner="linear", sums=None, nominal_offset=-1.5, transistor=(16, 15), prebias=22):
    """Dies whose bridge error rises by 0.125 LSB a word. sums maps a sum to (dies, mean E at word 0, spread)."""
    if sums is None:
        sums = {30: (100, -1.6, 0.1), 31: (300, -1.5, 0.1), 32: (600, -1.4, 0.1)}
    lines = ["# test searches", f"corner = {corner}", f"prebias = {prebias}",
             f"dies = {sum(count for count, _, _ in sums.values())}", "first_seed = 100001",
             f"transistor_cal_a = {transistor[0]}", f"transistor_cal_b = {transistor[1]}",
             "model_cal_a = 15", "model_cal_b = 16"]
    lines += [f"nominal_e_t{word} = {nominal_offset + 0.125 * word:.6f}" for word in range(32)]
    for total, (count, error, spread) in sums.items():
        for word in range(32):
            mean = error + 0.125 * word
            lines.append(f"{total} {word} {count} {mean:.6f} {mean - spread:.6f} {mean + spread:.6f}")
    return "\n".join(lines) + "\n"


def corner_of(tmp_path, name="linear", **settings):
    path = tmp_path / f"{name}.txt"
    path.write_text(searches_text(corner=name, **settings))
    return trim_table.read_searches(path)


def run_script(output, *searches):
    return subprocess.run([sys.executable, "scripts/trim_table.py", str(output), "--searches", *map(str, searches)],
                          cwd=ROOT, capture_output=True, text=True)


# reached sums

def test_each_reached_sum_takes_the_word_that_cancels_its_mean(tmp_path):
    prebias, words, _ = trim_table.build_table([corner_of(tmp_path)])
    # E at word 0 of -1.6, -1.5 and -1.4 LSB is cancelled nearest by 12.8, 12 and 11.2 words
    assert prebias == 22
    assert words[30:33] == [13, 12, 11]


def test_worst_corner_sets_the_word_in_either_order(tmp_path):
    # sum 31: one corner wants word 12 with dies 0.2 LSB wide, the other word 13 with no spread.
    # Word 12 leaves at most 0.2 + 0.125 LSB, word 13 leaves 0.325 + 0.125 LSB.
    wide = corner_of(tmp_path, "wide", sums={31: (100, -1.5, 0.2)})
    narrow = corner_of(tmp_path, "narrow", sums={31: (100, -1.625, 0.0)})
    assert trim_table.build_table([wide])[1][31] == 12
    assert trim_table.build_table([narrow])[1][31] == 13
    assert trim_table.build_table([wide, narrow])[1][31] == 12
    assert trim_table.build_table([narrow, wide])[1][31] == 12


def test_transistor_nominal_sum_counts_the_nominal_die(tmp_path):
    # dies alone want word 12 (mean +0.02), but the nominal die there leaves +0.4 LSB, and word 11
    # takes the least of |mean| plus worst (0.105 + 0.275)
    sums = {31: (100, -1.48, 0.1)}
    away = corner_of(tmp_path, "away", sums=sums, nominal_offset=-1.1, transistor=(16, 16))
    on_it = corner_of(tmp_path, "on_it", sums=sums, nominal_offset=-1.1, transistor=(16, 15))
    assert trim_table.build_table([away])[1][31] == 12
    assert trim_table.build_table([on_it])[1][31] == 11


# sums that no die reaches

def test_unreached_sums_move_half_a_step_a_sum_from_the_corner_centre(tmp_path):
    # mean sum 31.5 at a mean error of -1.45 LSB, so sum 33 stands for -1.2625 LSB
    _, words, _ = trim_table.build_table([corner_of(tmp_path)])
    assert words[33] == 10
    assert words[40] == 3
    assert words[29] == 14
    assert words[20] == 23
    assert words[0] == 31 and words[63] == 0


def test_unreached_sums_ignore_the_words_of_the_edge_sums(tmp_path):
    # every reached sum holds dies of the same error, as with a search that sees only noise
    flat = corner_of(tmp_path, sums={30: (100, -1.5, 0.05), 31: (100, -1.5, 0.05), 32: (100, -1.5, 0.05)})
    _, words, _ = trim_table.build_table([flat])
    assert words[30:33] == [12, 12, 12]
    assert words[36] == 7
    assert words[26] == 17


def test_unreached_sums_take_the_least_largest_miss_over_the_corners(tmp_path):
    # sum 36 stands for -0.875 LSB at one corner and -0.625 LSB at the other: words 7 and 5 alone,
    # and word 6 misses both by 0.125 LSB
    near = corner_of(tmp_path, "near", sums={31: (100, -1.5, 0.05)})
    far = corner_of(tmp_path, "far", sums={31: (100, -1.25, 0.05)})
    assert trim_table.build_table([near])[1][36] == 7
    assert trim_table.build_table([far])[1][36] == 5
    assert trim_table.build_table([near, far])[1][36] == 6
    assert trim_table.build_table([far, near])[1][36] == 6


# prediction

def test_prediction_weights_each_sum_by_its_dies(tmp_path):
    sums = {30: (100, -1.6, 0.1), 31: (300, -1.5, 0.05), 32: (600, -1.4, 0.3)}
    _, _, predicted = trim_table.build_table([corner_of(tmp_path, sums=sums)])
    # +0.025, 0 and -0.025 LSB left by words 13, 12 and 11
    assert predicted[0]["mean"] == pytest.approx((100 * 0.025 - 600 * 0.025) / 1000, abs=1e-6)
    assert predicted[0]["worst"] == pytest.approx(0.325, abs=1e-6)
    assert predicted[0]["transistor_word"] == 12
    assert predicted[0]["nominal_residual"] == pytest.approx(0.0, abs=1e-6)


# bad input

def test_no_corner_fails():
    with pytest.raises(ValueError, match="no corner"):
        trim_table.build_table([])


def test_searches_with_different_prebiases_fail(tmp_path):
    with pytest.raises(ValueError, match="pre-bias"):
        trim_table.build_table([corner_of(tmp_path, "a"), corner_of(tmp_path, "b", prebias=21)])


def test_a_corner_given_twice_fails(tmp_path):
    with pytest.raises(ValueError, match="twice"):
        trim_table.build_table([corner_of(tmp_path, "a"), corner_of(tmp_path, "a")])


@pytest.mark.parametrize("old, new, message", [
    ("nominal_e_t17 =", "nominal_x17 =", "nominal_e_t17"),
    ("transistor_cal_b = 15\n", "", "transistor_cal_b"),
    ("corner = linear\n", "", "corner"),
    ("31 7 300", "31 7 301", "sum 31"),
    ("dies = 1000", "dies = 999", "add up"),
    ("31 4 300 -1.000000", "31 4 300 -1.0.0", "number"),
    ("31 4 300 -1.000000", "31 4 300 nan", "finite"),
    ("31 4 300 -1.000000 -1.100000", "31 4 300 -1.000000 -0.900000", "order"),
    ("31 4 300 -1.000000 -1.100000 -0.900000", "31 4 300 -1.000000 -1.100000", "neither"),
    ("prebias = 22", "prebias = 22.5", "whole"),
])
def test_garbled_searches_fail_and_say_why(tmp_path, old, new, message):
    text = searches_text()
    assert old in text
    (tmp_path / "garbled.txt").write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        trim_table.read_searches(tmp_path / "garbled.txt")


def test_a_line_given_twice_fails(tmp_path):
    text = searches_text() + "31 4 300 -1.000000 -1.100000 -0.900000\n"
    (tmp_path / "twice.txt").write_text(text)
    with pytest.raises(ValueError, match="twice"):
        trim_table.read_searches(tmp_path / "twice.txt")


# the committed table

def test_committed_table_is_the_generated_one(tmp_path):
    out = tmp_path / "trim_table.svh"
    result = run_script(out, *CORNER_FILES)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (ROOT / "rtl" / "trim_table.svh").read_text()
    assert out.read_text().splitlines()[0] == ("// Generated by scripts/trim_table.py from data/trim_searches_tt.txt, "
                                               "data/trim_searches_ss_cold.txt and data/trim_searches_ff_hot.txt; "
                                               "do not edit.")
    assert "PREBIAS = 5'd22;" in out.read_text()
    assert result.stdout.count("predicted residual mean") == 3


def test_script_fails_on_a_missing_corner_file(tmp_path):
    out = tmp_path / "out.svh"
    result = run_script(out, CORNER_FILES[0], tmp_path / "none.txt")
    assert result.returncode != 0
    assert not out.exists()


def test_script_fails_on_a_garbled_corner_file(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text((ROOT / CORNER_FILES[1]).read_text().replace("prebias =", "prebias:"))
    out = tmp_path / "out.svh"
    result = run_script(out, CORNER_FILES[0], garbled, CORNER_FILES[2])
    assert result.returncode != 0 and "garbled.txt" in result.stderr
    assert not out.exists()


def test_script_fails_on_a_file_given_twice(tmp_path):
    result = run_script(tmp_path / "out.svh", CORNER_FILES[0], CORNER_FILES[0])
    assert result.returncode != 0
