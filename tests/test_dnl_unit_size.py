import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "python"))
import dnl_unit_size  # noqa: E402
from badger_trim.measure import MeasurementError  # noqa: E402

PARAMETERS = "alpha = 0.889\nunit_sigma = 0.004\nbridge_sigma = 0.006\ncal_unit_sigma = 0.01\nnoise_v = 0.00025\n"


def values(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines()}


def test_four_times_the_area_halves_every_mismatch_sigma_and_nothing_else():
    scaled = values(dnl_unit_size.scaled_parameters(PARAMETERS, 4.0))
    assert scaled["unit_sigma"] == pytest.approx(0.002)
    assert scaled["bridge_sigma"] == pytest.approx(0.003)
    assert scaled["cal_unit_sigma"] == pytest.approx(0.005)
    assert scaled["alpha"] == 0.889 and scaled["noise_v"] == 0.00025


def test_a_parameter_file_without_a_sigma_fails():
    with pytest.raises(MeasurementError, match="bridge_sigma"):
        dnl_unit_size.scaled_parameters(PARAMETERS.replace("bridge_sigma", "bridge_size"), 2.0)


def test_a_garbled_sigma_fails():
    with pytest.raises(MeasurementError, match="unit_sigma"):
        dnl_unit_size.scaled_parameters(PARAMETERS.replace("0.004", "four"), 2.0)
