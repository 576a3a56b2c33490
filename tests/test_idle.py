import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python" / "badger_trim"))
import idle_post  # noqa: E402
from badger_trim import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"


def idle_log(replace=None):
    lines = (CASES / "idle_run.log").read_text().splitlines()
    for old, new in (replace or {}).items():
        lines = [new if line.startswith(old + " ") else line for line in lines]
    return [line for line in lines if line is not None]


def test_the_shift_is_the_larger_of_the_two_inputs():
    # A moved from 320 to 321 and B from 704 to 702
    assert idle_post.figures(idle_log()) == {"idle_code_shift_lsb": 2, "idle_trim_held": 1}


def test_the_shift_is_the_same_in_either_order_and_either_input():
    swapped = idle_log({"code_back_to_back_a": "code_back_to_back_a = 321",
                        "code_after_idle_a": "code_after_idle_a = 320",
                        "code_back_to_back_b": "code_back_to_back_b = 702",
                        "code_after_idle_b": "code_after_idle_b = 704"})
    assert idle_post.figures(swapped)["idle_code_shift_lsb"] == 2
    a_worse = idle_log({"code_after_idle_a": "code_after_idle_a = 317"})
    assert idle_post.figures(a_worse)["idle_code_shift_lsb"] == 3


def test_equal_codes_shift_nothing():
    same = idle_log({"code_after_idle_a": "code_after_idle_a = 320",
                     "code_after_idle_b": "code_after_idle_b = 704"})
    assert idle_post.figures(same)["idle_code_shift_lsb"] == 0


def test_a_new_trim_word_or_a_dropped_cal_done_is_not_held():
    assert idle_post.figures(idle_log({"trim_after": "trim_after = 13"}))["idle_trim_held"] == 0
    assert idle_post.figures(idle_log({"cal_done_min_v": "cal_done_min_v = 0"}))["idle_trim_held"] == 0


@pytest.mark.parametrize("replace, message", [
    # start back high 90 us after it fell
    ({"start_high_s": "start_high_s = 1.265625e-04"}, "less than 100 us"),
    # a conversion while start was low
    ({"valid_4_s": "valid_4_s = 5.062511e-05", "valid_5_s": "valid_5_s = 6.062511e-05"}, "start was low"),
    # the conversion after the idle begins a clock later than the deck assumed
    ({"valid_4_s": "valid_4_s = 1.525001100e-04", "valid_5_s": "valid_5_s = 1.625001100e-04"},
     "last clock"),
    # valid rises a clock early in the back-to-back pair
    ({"valid_3_s": "valid_3_s = 4.000011000e-05"}, "not one conversion"),
    ({"code_after_idle_b": None}, "code_after_idle_b"),
    ({"valid_5_s": "valid_5_s = garbled"}, "valid_5_s"),
])
def test_a_run_with_the_wrong_timing_or_a_missing_figure_fails(replace, message):
    with pytest.raises(measure.MeasurementError, match=message):
        idle_post.figures(idle_log(replace))


def test_an_idle_shorter_than_100_us_fails():
    # start low long enough, but the conversion after it begins 99.4 us after the last one ended
    lines = idle_log({"valid_4_s": "valid_4_s = 1.500001100e-04", "valid_5_s": "valid_5_s = 1.600001100e-04",
                      "switch_after_s": "switch_after_s = 1.501000e-04",
                      "start_high_s": "start_high_s = 1.400000e-04",
                      "start_low_s": "start_low_s = 3.900000e-05"})
    with pytest.raises(measure.MeasurementError, match="under 100 us"):
        idle_post.figures(lines)


def test_a_missing_log_fails(tmp_path, capsys):
    assert measure.post_main("idle_post", idle_post.figures, [str(tmp_path / "run.log")]) == 1
