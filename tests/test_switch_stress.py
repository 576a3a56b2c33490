import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from badger_trim import switch_stress_post as post  # noqa: E402
from badger_trim.measure import MeasurementError  # noqa: E402

CELL = """* two devices
.subckt sample_switch vin top cmp vcm sample sample_b cm cm_b iso iso_b hold hold_b vdd vss
xmn top sample node vss sg13_lv_nmos w=1u l=0.13u
+ ng=1
xmp node sample_b boot boot sg13_lv_pmos w=1u l=0.13u ng=1
xc boot node cap_cmim w=8u l=8u
.ends sample_switch
"""
SUPPLY = 1.2
TIMES = np.linspace(0, 100e-9, 1001)


def pulse(start_ns, stop_ns, high, low=0.0):
    """A flat wave at low with a step to high from start to stop."""
    wave = np.full(len(TIMES), low)
    wave[(TIMES >= start_ns * 1e-9) & (TIMES < stop_ns * 1e-9)] = high
    return wave


def quiet_waves():
    """Every node of both cells at a level that stresses nothing."""
    flat = np.full(len(TIMES), 0.5)
    waves = {name: flat.copy() for name in ("vinp", "vinn", "top_p", "top_n", "cmp_p", "cmp_n", "vcm",
                                            "sample", "sample_b", "cm", "cm_b", "iso", "iso_b", "hold", "hold_b")}
    waves["vdd"] = np.full(len(TIMES), SUPPLY)
    for instance in ("xsw_p", "xsw_n"):
        waves[f"{instance}.node"] = flat.copy()
        waves[f"{instance}.boot"] = np.full(len(TIMES), SUPPLY)
    return waves


def run(waves):
    ports, devices = post.read_cell(CELL)
    return post.figures(TIMES, waves, ports, devices, SUPPLY, settle_s=0)


def test_cell_devices_with_continuation_lines():
    ports, devices = post.read_cell(CELL)
    assert ports[0] == "vin" and ports[-1] == "vss"
    assert [(d.name, d.kind, d.drain, d.gate, d.source, d.body) for d in devices] == [
        ("xmn", "n", "top", "sample", "node", "vss"), ("xmp", "p", "node", "sample_b", "boot", "boot")]


def test_missing_cell_or_devices_fail():
    with pytest.raises(MeasurementError):
        post.read_cell(CELL.replace("sample_switch", "other"))
    with pytest.raises(MeasurementError):
        post.read_cell(".subckt sample_switch a b\n.ends sample_switch\n")


def test_quiet_cells_read_no_stress():
    result, _ = run(quiet_waves())
    assert result["junction_forward_v"] < 0.01
    assert result["peak_terminal_v"] == pytest.approx(0.7)
    assert result["time_above_vdd_ns"] == 0


def test_nmos_junction_below_ground():
    waves = quiet_waves()
    waves["top_n"] = pulse(10, 20, -0.25, 0.5)
    result, where = run(waves)
    assert result["junction_forward_v"] == pytest.approx(0.25)
    assert where["junction"] == "xsw_n.xmn drain"


def test_pmos_drain_above_its_well_and_well_below_substrate():
    waves = quiet_waves()
    waves["xsw_p.node"] = pulse(10, 20, SUPPLY + 0.4, 0.5)
    result, where = run(waves)
    assert result["junction_forward_v"] == pytest.approx(0.4)
    assert where["junction"] == "xsw_p.xmp drain"

    waves = quiet_waves()
    waves["xsw_p.boot"] = pulse(10, 20, -0.15, SUPPLY)
    waves["xsw_p.node"] = pulse(10, 20, -0.1, 0.5)
    result, where = run(waves)
    assert result["junction_forward_v"] == pytest.approx(0.15)
    assert where["junction"] == "xsw_p.xmp well"


def test_peak_pair_and_longest_time_above_supply():
    # 2 ns at 1.45 V on the P cell's gate-source, then 5 ns at 1.3 V on the N cell's gate-drain
    waves = quiet_waves()
    waves["sample"] = pulse(10, 12, 0.5 + 1.45, 0.5)
    waves["top_n"] = pulse(40, 45, 0.5 - 1.3, 0.5)
    result, where = run(waves)
    assert result["peak_terminal_v"] == pytest.approx(1.45)
    assert where["peak"].startswith("xsw_p.xmn")
    assert result["time_above_vdd_ns"] == pytest.approx(5.0, abs=0.2)
    assert where["above"].startswith("xsw_n.xmn")


def test_longest_stretch_in_both_orders():
    short_first = np.maximum(pulse(10, 12, 2.0), pulse(50, 56, 2.0))
    long_first = np.maximum(pulse(10, 16, 2.0), pulse(50, 52, 2.0))
    assert post.longest_above(TIMES, short_first, 1.0) * 1e9 == pytest.approx(6.0, abs=0.2)
    assert post.longest_above(TIMES, long_first, 1.0) * 1e9 == pytest.approx(6.0, abs=0.2)


def test_crossings_are_interpolated():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    # above 1 from t = 0.5 to t = 2.5
    assert post.longest_above(times, values, 1.0) == pytest.approx(2.0)
    assert post.longest_above(times, values, np.array([1.0, 1.0, 1.0, 1.0])) == pytest.approx(2.0)


def test_small_rail_undershoot_does_not_count():
    waves = quiet_waves()
    waves["xsw_n.node"] = pulse(10, 60, -0.005, 0.5)
    waves["sample_b"] = np.full(len(TIMES), SUPPLY)
    result, _ = run(waves)
    assert result["time_above_vdd_ns"] == 0


def test_missing_node_fails():
    waves = quiet_waves()
    del waves["xsw_p.boot"]
    with pytest.raises(MeasurementError, match="xsw_p.boot"):
        run(waves)


def test_wave_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(top_p) xsw_p.boot\n 0 0.5 1.2\n 1e-9 0.55 1.25\n 1e-9 0.6 1.3\n")
    times, waves = post.read_wave(good)
    assert list(times) == [0, 1e-9]
    assert list(waves["top_p"]) == [0.5, 0.6] and list(waves["xsw_p.boot"]) == [1.2, 1.3]

    for text in ("", " time top_p\n 0 0.5\n 1e-9\n", " time top_p\n 0 0.5\n 1e-9 x\n",
                 " time top_p\n 1e-9 0.5\n 0 0.6\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(MeasurementError):
            post.read_wave(bad)
