import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from badger_trim import measure, model_fit  # noqa: E402

CU = 5.6 * 5.6 * model_fit.CAP_DENSITY_FF
CB = 6.41 * 6.41 * model_fit.CAP_DENSITY_FF
U = 2.88 * 2.88 * model_fit.CAP_DENSITY_FF

# A known side: capacitors a little off their unit values, and parasitics on every node. The fit
# takes its scale from the bridge and the drawn totals of both sides, so those keep their drawn values.
KNOWN = {
    "msb": {5: 1.01 * CU, 6: 2.0 * CU, 7: 4.02 * CU, 8: 7.98 * CU, 9: 12.99 * CU},
    "iso": 3.0 * CU,
    "lsb": {0: 1.0 * CU, 1: 2.01 * CU, 2: 3.98 * CU, 3: 8.0 * CU, 4: 16.01 * CU},
    "term": 1.0 * CU,
    "cal": {k: (2 ** k) * U * (1 + 0.01 * k) for k in range(5)},
    "plate": {k: 0.3 * (2 ** k) + 0.5 for k in range(5)},
    "top_par": 35.0,
    "cmp_par": 120.0,
    "lsb_par": 60.0,
    # wiring between cal plates, as the extracted cal_dac has it
    "couple": {(2, 3): 10.0, (3, 4): 17.0, (0, 4): 0.5},
}


def cells_text():
    lines = [".subckt main_dac top_p top_n cmp_p cmp_n lsb_p lsb_n vss"]
    index = 0

    def add(plus, minus, count, side):
        nonlocal index
        for _ in range(count):
            lines.append(f"X{index} {plus} {minus} cap_cmim l={side}u w={side}u")
            index += 1

    for k, count in zip(range(5, 10), (1, 2, 4, 8, 13)):
        add("top_p", f"bp{k}", count, 5.6)
        add("top_n", f"bn{k}", count, 5.6)
    add("cmp_p", "bp9", 3, 5.6)
    for k in range(5):
        add("lsb_p", f"bp{k}", 2 ** k, 5.6)
    add("lsb_p", "term_p", 1, 5.6)
    add("top_p", "lsb_p", 1, 6.41)
    add("vss", "vss", 4, 5.6)
    add("vss", "vss", 2, 2.88)
    lines.append("Cw0 top_p bp9 1.2e-15")
    lines += [".ends", ".subckt cal_dac lsb_p lsb_n vss"]
    for k in range(5):
        add("lsb_p", f"calp{k}", 2 ** k, 2.88)
    for number, ((j, k), value) in enumerate(KNOWN["couple"].items()):
        lines.append(f"Cw{number} calp{k} calp{j} {value * 1e-15:.6e}")
    lines.append("Cw9 caln3 caln4 17e-15")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def top_response(moves, floated=(), sampled=0.0):
    """Top-plate step of the known side for 1 V moves of plates, or a sampled input step."""
    nodes = ["top", "lsb"] + [f"plate{k}" for k in floated]
    index = {name: i for i, name in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    rhs = np.zeros(len(nodes))

    def branch(a, b, c, move=0.0):
        matrix[index[a], index[a]] += c
        if b in index:
            matrix[index[a], index[b]] -= c
            matrix[index[b], index[b]] += c
            matrix[index[b], index[a]] -= c
        else:
            rhs[index[a]] += c * move

    for k in range(5, 10):
        branch("top", f"b{k}", KNOWN["msb"][k], moves.get(k, 0.0))
    branch("top", "b9", KNOWN["iso"], moves.get(9, 0.0))
    for k in range(5):
        branch("lsb", f"b{k}", KNOWN["lsb"][k], moves.get(k, 0.0))
    branch("lsb", "term", KNOWN["term"], moves.get("term", 0.0))
    branch("top", "lsb", CB)
    branch("top", "ground", KNOWN["top_par"])
    branch("top", "ground", KNOWN["cmp_par"])
    branch("lsb", "ground", KNOWN["lsb_par"])
    for k in range(5):
        plate = f"plate{k}"
        branch("lsb", plate if k in floated else "held", KNOWN["cal"][k], moves.get(f"cal{k}", 0.0))
        if k in floated:
            branch(plate, "ground", KNOWN["plate"][k])
    for (j, k), value in KNOWN["couple"].items():
        ends = [f"plate{n}" if n in floated else "held" for n in (j, k)]
        if ends != ["held", "held"]:
            branch(*(ends if ends[0] != "held" else ends[::-1]), value)
    if sampled:
        # the sampled charge sits on the top plate's own capacitors against the held LSB node
        on_top = sum(KNOWN["msb"].values()) + CB + KNOWN["top_par"]
        rhs[index["top"]] += on_top * sampled
        rhs[index["lsb"]] -= CB * sampled
    return np.linalg.solve(matrix, rhs)[index["top"]]


def measured_figures():
    swing = 1.6
    figures = {f"step_b{k}": swing * top_response({k: 1.0}) for k in range(10)}
    figures["step_term"] = swing * top_response({"term": 1.0})
    for k in range(5):
        figures[f"step_cal{k}"] = swing * top_response({f"cal{k}": 1.0})
    side = {k: 1.0 for k in range(5)}
    side["term"] = 1.0
    figures["step_lsb_side"] = swing * top_response(side)
    for k in range(5):
        figures[f"step_lsb_side_float{k}"] = swing * top_response(side, floated=(k,))
    figures["alpha"] = top_response({}, sampled=1.0)
    figures.update(offset_v=0.4e-3, offset_sigma_v=0.9e-3, noise_v=0.25e-3, sampler_hd3=-3e-5,
                   sampler_amplitude_v=0.713, sampler_frequency_hz=48.8e3)
    return figures


def test_fit_returns_the_known_network():
    parameters = model_fit.fit(measured_figures(), cells_text())
    for k in range(5, 9):
        assert parameters[f"cap_msb{k}"] == pytest.approx(KNOWN["msb"][k], rel=1e-3)
    assert parameters["cap_msb9"] + parameters["cap_iso"] == pytest.approx(KNOWN["msb"][9] + KNOWN["iso"], rel=1e-3)
    for k in range(5):
        assert parameters[f"cap_lsb{k}"] == pytest.approx(KNOWN["lsb"][k], rel=1e-3)
        assert parameters[f"cap_cal{k}"] == pytest.approx(KNOWN["cal"][k], rel=1e-3)
        assert parameters[f"cap_plate{k}"] == pytest.approx(KNOWN["plate"][k], rel=2e-2)
    assert parameters["cap_term"] == pytest.approx(KNOWN["term"], rel=1e-3)
    assert parameters["cap_lsb_par"] == pytest.approx(KNOWN["lsb_par"], rel=1e-2)
    # the parasitic on the top plate splits between sampled and comparator sides by the input step
    assert parameters["cap_top_par"] == pytest.approx(KNOWN["top_par"], rel=2e-2)
    assert parameters["cap_cmp_par"] + parameters["cap_iso"] == pytest.approx(KNOWN["cmp_par"] + KNOWN["iso"], rel=1e-2)


def test_fit_counts_units_and_sets_mismatch():
    parameters = model_fit.fit(measured_figures(), cells_text())
    assert parameters["units_msb9"] == 13 and parameters["units_iso"] == 3
    assert parameters["units_lsb4"] == 16 and parameters["units_cal3"] == 8
    assert parameters["unit_sigma"] == pytest.approx(0.01 / 5.6)
    assert parameters["cal_unit_sigma"] == pytest.approx(0.01 / 2.88)


def test_tracking_coefficient_gives_the_third_harmonic():
    figures = measured_figures()
    parameters = model_fit.fit(figures, cells_text())
    omega = 2 * math.pi * figures["sampler_frequency_hz"]
    amplitude = figures["sampler_amplitude_v"]
    assert parameters["tau3"] * amplitude ** 2 * omega / 4 == pytest.approx(3e-5)
    doubled = dict(figures, sampler_amplitude_v=2 * amplitude)
    assert model_fit.fit(doubled, cells_text())["tau3"] == pytest.approx(parameters["tau3"] / 4)


def test_missing_or_garbled_figure_fails():
    figures = measured_figures()
    del figures["step_b5"]
    with pytest.raises(measure.MeasurementError):
        model_fit.fit(figures, cells_text())
    figures = dict(measured_figures(), step_cal2="nan")
    with pytest.raises(measure.MeasurementError):
        model_fit.fit(figures, cells_text())


def test_missing_cell_fails():
    with pytest.raises(measure.MeasurementError):
        model_fit.fit(measured_figures(), cells_text().replace("cal_dac", "other_dac"))


def test_swapped_float_step_fails():
    # a floated capacitor that adds weight instead of removing it is not a cal capacitor
    figures = measured_figures()
    figures["step_lsb_side_float3"] = 2 * figures["step_lsb_side"] - figures["step_lsb_side_float3"]
    with pytest.raises(measure.MeasurementError):
        model_fit.fit(figures, cells_text())


def test_wiring_between_cal_plates_is_read_and_kept_apart():
    parameters = model_fit.fit(measured_figures(), cells_text())
    for j in range(5):
        for k in range(j + 1, 5):
            assert parameters[f"cap_couple{j}{k}"] == pytest.approx(KNOWN["couple"].get((j, k), 0.0))
    # each plate's parasitic to ground comes out net of its wiring to the others
    assert parameters["cap_plate3"] == pytest.approx(KNOWN["plate"][3], rel=2e-2)
    assert parameters["cap_plate4"] == pytest.approx(KNOWN["plate"][4], rel=2e-2)


def test_wiring_values_in_any_form_and_twice_on_a_pair():
    text = ".subckt cal_dac lsb_p lsb_n vss\nC1 calp1 calp0 2f\nc2 calp0 calp1 1.5e-15\nCw3 calp2 vss 9f\n.ends\n"
    coupling = model_fit.plate_coupling(text)
    assert coupling[(0, 1)] == pytest.approx(3.5)
    assert coupling[(0, 2)] == 0.0 and len(coupling) == 10


def test_schematic_has_no_wiring_and_a_garbled_value_fails():
    assert set(model_fit.plate_coupling(".subckt cal_dac a b\n.ends\n").values()) == {0.0}
    with pytest.raises(measure.MeasurementError):
        model_fit.plate_coupling(".subckt cal_dac a b\nC1 calp1 calp0 two\n.ends\n")
    with pytest.raises(measure.MeasurementError):
        model_fit.plate_coupling(".subckt main_dac a b\n.ends\n")
