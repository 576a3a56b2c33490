"""Model parameters: the capacitor network of one side, fitted to the block benches' steps."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from badger_trim import measure  # noqa: E402

# cap_cmim: 1.5 fF/um2 at typical, and the kit's mismatch of 1% over sqrt(area in um2)
CAP_DENSITY_FF = 1.5
MISMATCH_PER_ROOT_UM2 = 0.01
KELVIN = 273.15

MSB = range(5, 10)
LSB = range(0, 5)
CAL = range(0, 5)

STEPS = ([f"step_b{k}" for k in range(10)] + ["step_term"] + [f"step_cal{k}" for k in CAL]
         + ["step_lsb_side"] + [f"step_lsb_side_float{k}" for k in CAL])
FIGURES = STEPS + ["alpha", "offset_v", "offset_sigma_v", "noise_v",
                   "sampler_hd3", "sampler_amplitude_v", "sampler_frequency_hz"]


def array_units(cells_text):
    """Capacitor instances of the P side of main_dac and cal_dac: {(plus, minus): (count, w_um, l_um)}."""
    units = {}
    for cell in ("main_dac", "cal_dac"):
        match = re.search(rf"^\.subckt {cell}\b.*?^\.ends", cells_text, re.MULTILINE | re.DOTALL)
        if not match:
            raise measure.MeasurementError(f"no subcircuit {cell} in the cells netlist")
        for line in match.group(0).splitlines():
            fields = line.split()
            if len(fields) < 6 or fields[3] != "cap_cmim":
                continue
            sizes = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            try:
                w = float(sizes["w"].rstrip("u"))
                l = float(sizes["l"].rstrip("u"))
            except (KeyError, ValueError):
                raise measure.MeasurementError(f"unreadable capacitor: {line.strip()}")
            key = (fields[1], fields[2])
            if key[0] == key[1]:
                continue
            count, w0, l0 = units.get(key, (0, w, l))
            if (w0, l0) != (w, l):
                raise measure.MeasurementError(f"capacitors of two sizes on {key}")
            units[key] = (count + 1, w, l)
    return units


SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)", text.lower())
    try:
        return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    except (AttributeError, ValueError):
        raise measure.MeasurementError(f"unreadable capacitance {text!r}") from None


def plate_coupling(cells_text):
    """Wiring capacitance between each pair of P-side cal plates in cal_dac, in fF: {(j, k): C}, j < k.

    A schematic has none, so every pair is then zero."""
    match = re.search(r"^\.subckt cal_dac\b.*?^\.ends", cells_text, re.MULTILINE | re.DOTALL)
    if not match:
        raise measure.MeasurementError("no subcircuit cal_dac in the cells netlist")
    plates = {f"calp{k}": k for k in CAL}
    coupling = {(j, k): 0.0 for j in CAL for k in CAL if j < k}
    for line in match.group(0).splitlines():
        found = CAPACITOR.match(line.strip())
        if not found or found.group(1) not in plates or found.group(2) not in plates:
            continue
        pair = tuple(sorted((plates[found.group(1)], plates[found.group(2)])))
        if pair[0] != pair[1]:
            coupling[pair] += farads(found.group(3)) / 1e-15
    return coupling


def group(units, plus, minus):
    if (plus, minus) not in units:
        raise measure.MeasurementError(f"no capacitor between {plus} and {minus}")
    count, w, l = units[(plus, minus)]
    return count, w * l, count * w * l * CAP_DENSITY_FF


def fit(measured, cells_text, temperature_c=27.0, vrefp=0.9, vrefn=0.1, vcm=0.5):
    """Capacitances of one side (fF) that reproduce every measured step exactly.

    With iso on and the top plate, comparator input and LSB node floating, a 1 V move of a plate
    on the top plate gives C_k Y_L / D, one on the LSB node C_j Cb / D, where D = Y_T Y_L - Cb^2 and
    Y_T, Y_L are the total capacitances on the two nodes. The input, sampled on the top plate with
    the LSB node held, reaches the comparator as alpha = (C_sampled Y_L - Cb^2) / D. A floated cal
    capacitor leaves C_cal Cp / (C_cal + Cp) on the LSB node. The steps fix every ratio, and the
    scale comes from the bridge and the drawn totals of both sides, so coupling that moves weight
    from one bit to another is kept."""
    values = {name: measure.finite(measured.get(name), name) for name in FIGURES}
    units = array_units(cells_text)
    swing = 2.0 * (vrefp - vrefn)
    gain = {name: values[name] / swing for name in STEPS}

    msb = {k: group(units, "top_p", f"bp{k}") for k in MSB}
    iso_count, _, iso_cap = group(units, "cmp_p", "bp9")
    lsb = {k: group(units, "lsb_p", f"bp{k}") for k in LSB}
    term = group(units, "lsb_p", "term_p")
    _, bridge_area, bridge = group(units, "top_p", "lsb_p")
    cal = {k: group(units, "lsb_p", f"calp{k}") for k in CAL}
    unit_area = msb[5][1]
    cal_area = cal[0][1]

    # D and Y_L from the LSB side and the MSB bits, with the array's own capacitor values
    lsb_side = sum(lsb[k][2] for k in LSB) + term[2]
    if gain["step_lsb_side"] <= 0 or gain["step_b9"] <= 0:
        raise measure.MeasurementError("steps must be positive")
    determinant = bridge * lsb_side / gain["step_lsb_side"]
    msb_total = sum(msb[k][2] for k in MSB) + iso_cap
    y_lsb = determinant * sum(gain[f"step_b{k}"] for k in MSB) / msb_total
    y_top = (determinant + bridge ** 2) / y_lsb

    # each bit and cal capacitor as its own step gives it
    parameters = {}
    for k in MSB:
        total = gain[f"step_b{k}"] * determinant / y_lsb
        if k == 9:
            parameters["cap_iso"] = total * iso_count / (iso_count + msb[9][0])
            parameters["units_iso"] = iso_count
            total -= parameters["cap_iso"]
        parameters[f"cap_msb{k}"] = total
        parameters[f"units_msb{k}"] = msb[k][0]
    for k in LSB:
        parameters[f"cap_lsb{k}"] = gain[f"step_b{k}"] * determinant / bridge
        parameters[f"units_lsb{k}"] = lsb[k][0]
    parameters["cap_term"] = gain["step_term"] * determinant / bridge
    parameters["units_term"] = term[0]
    for k in CAL:
        parameters[f"cap_cal{k}"] = gain[f"step_cal{k}"] * determinant / bridge
        parameters[f"units_cal{k}"] = cal[k][0]
    parameters["cap_bridge"] = bridge

    # node parasitics: whatever the totals hold beyond the capacitors
    sampled = (values["alpha"] * determinant + bridge ** 2) / y_lsb
    top_caps = sum(parameters[f"cap_msb{k}"] for k in MSB) + bridge
    lsb_caps = (sum(parameters[f"cap_lsb{k}"] for k in LSB) + parameters["cap_term"] + bridge
                + sum(parameters[f"cap_cal{k}"] for k in CAL))
    parameters["cap_top_par"] = sampled - top_caps
    parameters["cap_cmp_par"] = y_top - sampled - parameters["cap_iso"]
    parameters["cap_lsb_par"] = y_lsb - lsb_caps

    # Plate parasitic of each floated cal capacitor, from the LSB-side step with it floated. The
    # wiring between cal plates is kept apart from it, because it drops out between two floated
    # plates, so a word of several floated bits removes more than its bits one at a time.
    coupling = plate_coupling(cells_text)
    for (j, k), value in coupling.items():
        parameters[f"cap_couple{j}{k}"] = value
    for k in CAL:
        floated = bridge * lsb_side / gain[f"step_lsb_side_float{k}"]
        removed = y_lsb - (floated + bridge ** 2) / y_top
        c_cal = parameters[f"cap_cal{k}"]
        if not 0 < removed < c_cal:
            raise measure.MeasurementError(f"cal capacitor {k} removes {removed:.3g} fF of {c_cal:.3g} fF")
        wiring = sum(value for pair, value in coupling.items() if k in pair)
        parameters[f"cap_plate{k}"] = c_cal ** 2 / removed - c_cal - wiring
        if parameters[f"cap_plate{k}"] < 0:
            raise measure.MeasurementError(f"cal plate {k}: its wiring to the other plates, {wiring:.3g} fF, "
                                           f"exceeds its fitted parasitic")

    for name in ("cap_top_par", "cap_cmp_par", "cap_lsb_par"):
        if parameters[name] < 0:
            raise measure.MeasurementError(f"{name} comes out negative ({parameters[name]:.3g} fF)")

    parameters["unit_sigma"] = MISMATCH_PER_ROOT_UM2 / math.sqrt(unit_area)
    parameters["bridge_sigma"] = MISMATCH_PER_ROOT_UM2 / math.sqrt(bridge_area)
    parameters["cal_unit_sigma"] = MISMATCH_PER_ROOT_UM2 / math.sqrt(cal_area)
    parameters["offset_v"] = values["offset_v"]
    parameters["offset_sigma_v"] = values["offset_sigma_v"]
    parameters["noise_v"] = values["noise_v"]

    # tracking error tau3 vd^2 dvd/dt: its third harmonic is tau3 A^2 w / 4 of the fundamental
    omega = 2 * math.pi * values["sampler_frequency_hz"]
    amplitude = values["sampler_amplitude_v"]
    if omega <= 0 or amplitude <= 0:
        raise measure.MeasurementError("sampler frequency and amplitude must be positive")
    parameters["tau3"] = 4 * abs(values["sampler_hd3"]) / (amplitude ** 2 * omega)

    parameters.update(vrefp=vrefp, vrefn=vrefn, vcm=vcm, temperature_k=temperature_c + KELVIN)
    return parameters


def write(path, parameters, header=None):
    with open(path, "w") as out:
        if header:
            out.write(f"# {header}\n")
        for name, value in parameters.items():
            out.write(f"{name} = {value:.9g}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the model's parameters to a model bench run's figures.")
    parser.add_argument("measured", type=Path, help="measured.txt of a model bench run")
    parser.add_argument("cells", type=Path, help="cells.spice of the same run")
    parser.add_argument("out", type=Path)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        lines = args.measured.read_text().splitlines()
        measured = measure.read_figures(lines, [name for name in FIGURES])
        parameters = fit(measured, args.cells.read_text())
    except (OSError, measure.MeasurementError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    write(args.out, parameters, header=f"Generated by python/badger_trim/model_fit.py from the model bench at "
                                       f"{args.corner} (make model-die); do not edit.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
