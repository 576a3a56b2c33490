#!/usr/bin/env python3
"""Analog power, energy per conversion and idle power from the power bench's charges."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from badger_trim import measure  # noqa: E402

# source: (voltage name, charge figure); ngspice counts a source's current into its + terminal
SOURCES = {
    "vdd": "q_vdd",
    "vrefp": "q_vrefp",
    "vrefn": "q_vrefn",
    "vcm": "q_vcm",
    "vinp": "q_vinp",
    "vinn": "q_vinn",
}

IDLE_WINDOW_S = 20e-6
IDLE_DELAY_S = 10e-6
EDGE_TOLERANCE_S = 5e-9


def figures(lines, volts):
    values = measure.read_figures(lines, list(SOURCES.values()) + ["period_s"])
    period = values["period_s"]
    drawn = {name: -values[charge] for name, charge in SOURCES.items()}
    power = measure.average_power_uw([(volts[name], drawn[name]) for name in SOURCES], period)
    return {
        "analog_uw": power,
        "vrefp_current_ua": 1e6 * drawn["vrefp"] / period,
        "vrefn_current_ua": 1e6 * drawn["vrefn"] / period,
        "vdd_uw": measure.average_power_uw([(volts["vdd"], drawn["vdd"])], period),
        "analog_energy_pj": power * period * 1e6,
    }


def idle_figures(lines):
    """Average power over the idle window, once the window is shown to hold no conversion."""
    names = [f"q_idle_{name}" for name in SOURCES] + [f"idle_{name}_v" for name in SOURCES]
    names += ["idle_from_s", "idle_to_s", "last_valid_s", "clock_period_s",
              "idle_sample_max_v", "idle_latch_max_v"]
    values = measure.read_figures(lines, names)
    window = values["idle_to_s"] - values["idle_from_s"]
    if window < IDLE_WINDOW_S - EDGE_TOLERANCE_S:
        raise measure.MeasurementError(f"idle window of {window * 1e6:.3g} us, under 20 us")
    last_end = values["last_valid_s"] + values["clock_period_s"]
    if values["idle_from_s"] - last_end < IDLE_DELAY_S - EDGE_TOLERANCE_S:
        raise measure.MeasurementError("the idle window starts less than 10 us after the last conversion")
    half = values["idle_vdd_v"] / 2
    if values["idle_sample_max_v"] > half or values["idle_latch_max_v"] > half:
        raise measure.MeasurementError("the input was sampled or the comparator strobed in the idle window")
    sources = [(values[f"idle_{name}_v"], -values[f"q_idle_{name}"]) for name in SOURCES]
    return {"analog_idle_uw": measure.average_power_uw(sources, window)}


def source_volts(lines):
    """Mean voltage of each source over the cycle, as the deck prints it."""
    names = ["vdd_v", "vrefp_v", "vrefn_v", "vcm_v", "vinp_v", "vinn_v"]
    values = measure.read_figures(lines, names)
    return {name[:-2]: values[name] for name in names}


def all_figures(lines):
    """Every figure of the run. An idle window that can't be judged leaves out the idle power
    alone, so that its rows read as not measured while the conversion's power still stands."""
    result = figures(lines, source_volts(lines))
    try:
        result.update(idle_figures(lines))
    except measure.MeasurementError as error:
        print(f"power_post: no idle power: {error}", file=sys.stderr)
    return result


def main():
    return measure.post_main("power_post", all_figures)


if __name__ == "__main__":
    sys.exit(main())
