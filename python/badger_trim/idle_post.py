#!/usr/bin/env python3
"""Code shift after a long idle against the same inputs converted back-to-back."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from badger_trim import measure  # noqa: E402

IDLE_S = 100e-6
CONVERSION_CLOCKS = 16
EDGE_TOLERANCE_S = 5e-9


def check_timing(values):
    """Refuse a run whose conversions or idle did not fall where the comparison needs them."""
    clock = values["clock_period_s"]
    valid = [values[f"valid_{n}_s"] for n in range(1, 6)]
    if values["start_high_s"] - values["start_low_s"] < IDLE_S:
        raise measure.MeasurementError("start is low for less than 100 us")
    for first, second in ((0, 1), (1, 2), (3, 4)):
        spacing = valid[second] - valid[first]
        if abs(spacing - CONVERSION_CLOCKS * clock) > EDGE_TOLERANCE_S:
            raise measure.MeasurementError(f"valid rises {first + 1} and {second + 1} are "
                                           f"{spacing * 1e6:.4g} us apart, not one conversion")
    if not valid[2] < values["start_high_s"] < valid[3]:
        raise measure.MeasurementError("a conversion ran while start was low")
    idle = (valid[3] - (CONVERSION_CLOCKS - 1) * clock) - (valid[2] + clock)
    if idle < IDLE_S - EDGE_TOLERANCE_S:
        raise measure.MeasurementError(f"the ADC idled for {idle * 1e6:.4g} us, under 100 us")
    switch = values["switch_after_s"] - valid[3]
    if not 0 < switch < clock:
        raise measure.MeasurementError("the input after the idle does not change in the last clock "
                                       "of the first conversion, as it does back-to-back")


def figures(lines):
    names = ["code_back_to_back_a", "code_back_to_back_b", "code_after_idle_a", "code_after_idle_b",
             "clock_period_s", "start_low_s", "start_high_s", "switch_after_s",
             "trim_before", "trim_after", "cal_done_min_v"]
    names += [f"valid_{n}_s" for n in range(1, 6)]
    values = measure.read_figures(lines, names)
    check_timing(values)
    before = [values["code_back_to_back_a"], values["code_back_to_back_b"]]
    after = [values["code_after_idle_a"], values["code_after_idle_b"]]
    held = values["trim_before"] == values["trim_after"] and values["cal_done_min_v"] > 0.5
    return {
        "idle_code_shift_lsb": measure.code_shift_lsb(before, after),
        "idle_trim_held": 1 if held else 0,
    }


def main():
    return measure.post_main("idle_post", figures)


if __name__ == "__main__":
    sys.exit(main())
