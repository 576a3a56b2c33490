#!/usr/bin/env python3
"""Average analog power and reference current from the power bench's charges."""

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
    }


def source_volts(lines):
    """Mean voltage of each source over the cycle, as the deck prints it."""
    names = ["vdd_v", "vrefp_v", "vrefn_v", "vcm_v", "vinp_v", "vinn_v"]
    values = measure.read_figures(lines, names)
    return {name[:-2]: values[name] for name in names}


def main():
    return measure.post_main("power_post", lambda lines: figures(lines, source_volts(lines)))


if __name__ == "__main__":
    sys.exit(main())
