import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "python"))
import dnl_unit_size  # noqa: E402
from badger_trim.measure import MeasurementError  # noqa: E402

PARAMETERS = "alpha = 0.889\nunit_sigma = 0.004\nbridge_sigma = 0.006\ncal_unit_sigma = 0.01\nnoise_v = 0.00025\n"
DIE = ROOT / "tests" / "cases" / "model_die_tt.txt"


def values(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines() if "=" in line}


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


# twice the MSB-side unit

def lsb_weight(parameters, floated):
    bridge = parameters["cap_bridge"]
    return bridge / (bridge + dnl_unit_size.lsb_node_cap(parameters, floated)) / parameters["cap_msb5"]


@pytest.mark.parametrize("factor", [2.0, 1.5])
def test_msb_side_grows_and_the_lsb_side_keeps_its_weight(factor):
    text = DIE.read_text()
    before = values(text)
    after = values(dnl_unit_size.msb_unit_parameters(text, factor, 11))
    for name in ("cap_msb5", "cap_msb9", "cap_iso", "cap_top_par", "units_msb9", "units_iso"):
        assert after[name] == pytest.approx(factor * before[name])
    for name in ("cap_lsb4", "cap_term", "cap_cal4", "cap_lsb_par", "cap_cmp_par", "unit_sigma", "units_lsb4"):
        assert after[name] == before[name]
    assert lsb_weight(after, 11) == pytest.approx(lsb_weight(before, 11), rel=1e-7)
    assert lsb_weight(after, 0) != pytest.approx(lsb_weight(before, 0), rel=1e-6)
    grown = after["cap_bridge"] / before["cap_bridge"]
    assert grown > factor
    assert after["bridge_sigma"] == pytest.approx(before["bridge_sigma"] / grown ** 0.5)


def test_msb_side_of_a_file_without_the_bridge_fails():
    text = DIE.read_text().replace("cap_bridge", "cap_bridged")
    with pytest.raises(MeasurementError, match="cap_bridge"):
        dnl_unit_size.msb_unit_parameters(text, 2.0, 11)


def only_b9(ground=1000.0):
    """A side with b9 of 1000 fF and the top plate's parasitic alone; the rest all but absent."""
    parameters = {name: 1e-9 for name in dnl_unit_size.NEEDED}
    parameters.update({"cap_msb9": 1000.0, "cap_top_par": ground, "vrefp": 0.9, "vrefn": 0.1, "vcm": 0.5})
    return parameters


@pytest.mark.parametrize("ground, series", [(1000.0, 500.0), (3000.0, 750.0)])
def test_switching_energy_of_a_lone_msb(ground, series):
    # b9 falls and rises again in half the conversions, through C b9 in series with the parasitic,
    # so each side takes C_series (vrefp - vrefn)^2 / 2 on average
    energy = dnl_unit_size.switching_energy_pj(only_b9(ground), 0)
    assert energy == pytest.approx(2 * 0.5 * series * 0.8 ** 2 * 1e-3, rel=1e-6)


def test_switching_energy_grows_with_the_capacitance_and_the_square_of_the_swing():
    parameters = values(DIE.read_text())
    energy = dnl_unit_size.switching_energy_pj(parameters, 11, codes=range(0, 1024, 64))
    doubled = dnl_unit_size.scaled_caps(parameters, 2.0)
    assert doubled["cap_bridge"] == 2 * parameters["cap_bridge"] and doubled["vrefp"] == parameters["vrefp"]
    assert dnl_unit_size.switching_energy_pj(doubled, 11, codes=range(0, 1024, 64)) == pytest.approx(2 * energy)
    wider = dict(parameters, vrefp=0.5 + 2 * 0.4, vrefn=0.5 - 2 * 0.4)
    assert dnl_unit_size.switching_energy_pj(wider, 11, codes=range(0, 1024, 64)) == pytest.approx(4 * energy)


def test_costs_of_the_present_array():
    parameters = values(DIE.read_text())
    costs = dnl_unit_size.array_costs(parameters, 11)
    top = sum(parameters[f"cap_msb{k}"] for k in range(5, 10)) + parameters["cap_bridge"] + parameters["cap_top_par"]
    assert costs["sampled_ff"] == pytest.approx(top)
    assert 2000 < costs["mim_ff"] / 2 < 4000


def test_a_missing_parameter_file_fails(tmp_path, capsys):
    assert dnl_unit_size.main([str(tmp_path / "none.txt"), str(tmp_path / "run"), "--msb-unit", "2"]) == 1
    assert "none.txt" in capsys.readouterr().err


def test_spread_of_too_few_dies_fails():
    levels = [1.6e-3 * k for k in range(1023)]
    with pytest.raises(MeasurementError, match="1 dies"):
        dnl_unit_size.linearity_spread({"levels": [levels], "level_widths": [1e-6]})
