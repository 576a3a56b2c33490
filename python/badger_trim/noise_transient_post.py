#!/usr/bin/env python3
"""Comparator rms noise from the fractions of ones at two inputs, under seeded transient noise."""

import math
import sys
from pathlib import Path
from statistics import NormalDist

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from badger_trim import measure  # noqa: E402
from badger_trim.measure import MeasurementError  # noqa: E402

MIN_DECISIONS = 400


def probit(ones, decisions, what):
    if decisions < MIN_DECISIONS or decisions != int(decisions):
        raise MeasurementError(f"{what}: {decisions} decisions, at least {MIN_DECISIONS} are needed")
    if not 0 < ones < decisions or ones != int(ones):
        raise MeasurementError(f"{what}: {ones} ones of {decisions}, so the noise is not resolved")
    return NormalDist().inv_cdf(ones / decisions)


def figures(lines):
    names = ["input_a_mv", "input_b_mv", "ones_a", "ones_b", "decisions_a", "decisions_b"]
    values = measure.read_figures(lines, names)
    z_a = probit(values["ones_a"], values["decisions_a"], "input a")
    z_b = probit(values["ones_b"], values["decisions_b"], "input b")
    step = values["input_b_mv"] - values["input_a_mv"]
    if not step > 0:
        raise MeasurementError(f"input b is not above input a ({step} mV)")
    if not z_b > z_a:
        raise MeasurementError("the higher input gave no more ones than the lower")
    sigma = step / (z_b - z_a)

    # binomial standard error of each fraction, carried through the probit
    errors = []
    for z, count in ((z_a, values["decisions_a"]), (z_b, values["decisions_b"])):
        p = NormalDist().cdf(z)
        errors.append(math.sqrt(p * (1 - p) / count) / NormalDist().pdf(z))
    return {
        "transient_noise_mv": sigma,
        "transient_noise_error_mv": sigma * math.hypot(*errors) / (z_b - z_a),
        "trip_mv": values["input_a_mv"] - sigma * z_a,
    }


def main():
    return measure.post_main("noise_transient_post", figures)


if __name__ == "__main__":
    sys.exit(main())
