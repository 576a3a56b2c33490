import re
import sys
from pathlib import Path
from statistics import NormalDist

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from badger_trim import noise_transient_post  # noqa: E402
from badger_trim.measure import MeasurementError  # noqa: E402


def lines(input_a=-0.1, input_b=0.1, sigma=0.2, trip=0.02, decisions=400, **changes):
    """Log lines with the counts that a comparator of this noise and trip point would give."""
    ones = {key: round(decisions * NormalDist().cdf((value - trip) / sigma))
            for key, value in (("a", input_a), ("b", input_b))}
    figures = {"input_a_mv": input_a, "input_b_mv": input_b, "ones_a": ones["a"], "ones_b": ones["b"],
               "decisions_a": decisions, "decisions_b": decisions}
    figures.update(changes)
    return [f"{name} = {value}" for name, value in figures.items()]


@pytest.mark.parametrize("sigma", [0.1, 0.2])
def test_known_noise_and_trip_point(sigma):
    result = noise_transient_post.figures(lines(sigma=sigma, decisions=100000))
    assert result["transient_noise_mv"] == pytest.approx(sigma, rel=0.01)
    assert result["trip_mv"] == pytest.approx(0.02, abs=0.002)


def test_error_shrinks_with_more_decisions():
    few = noise_transient_post.figures(lines(decisions=400))
    many = noise_transient_post.figures(lines(decisions=6400))
    assert few["transient_noise_error_mv"] / many["transient_noise_error_mv"] == pytest.approx(4, rel=0.1)


def test_swapped_inputs_fail():
    with pytest.raises(MeasurementError, match="not above"):
        noise_transient_post.figures(lines(input_a=0.1, input_b=-0.1))


def test_fewer_ones_at_the_higher_input_fails():
    with pytest.raises(MeasurementError, match="no more ones"):
        noise_transient_post.figures(lines(ones_a=300, ones_b=100))


@pytest.mark.parametrize("changes", [{"ones_a": 0}, {"ones_b": 400}, {"decisions_a": 399}, {"ones_a": 12.5}])
def test_unresolved_or_short_runs_fail(changes):
    with pytest.raises(MeasurementError):
        noise_transient_post.figures(lines(**changes))


def test_missing_count_fails():
    text = [line for line in lines() if not line.startswith("ones_b")]
    with pytest.raises(MeasurementError, match="ones_b"):
        noise_transient_post.figures(text)


def devices(text, subcircuit):
    """Device lines of one subcircuit, without its noise sources."""
    body = re.search(rf"^\.subckt {subcircuit} .*?^\.ends", text, re.M | re.S).group(0)
    return [line for line in body.splitlines() if line[:1] in ("x", "X")]


def test_noisy_copy_matches_the_comparator():
    product = devices((ROOT / "spice/comparator.spice").read_text(), "comparator")
    copy = devices((ROOT / "benches/comparator_noise_transient.sp").read_text(), "comparator_noisy")
    assert copy == product
