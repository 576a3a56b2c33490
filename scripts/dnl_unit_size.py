#!/usr/bin/env python3
"""Design run: DNL and INL over the model bench's 1,000 dies with the capacitor array changed."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from badger_trim import measure, model_bench, model_post, model_run  # noqa: E402

SIGMAS = ("unit_sigma", "bridge_sigma", "cal_unit_sigma")
MSB_CAPS = ["cap_msb5", "cap_msb6", "cap_msb7", "cap_msb8", "cap_msb9", "cap_iso", "cap_top_par"]
MSB_UNITS = ["units_msb5", "units_msb6", "units_msb7", "units_msb8", "units_msb9", "units_iso"]
LSB_CAPS = ["cap_lsb0", "cap_lsb1", "cap_lsb2", "cap_lsb3", "cap_lsb4", "cap_term", "cap_lsb_par"]
CAL_CAPS = [f"cap_cal{k}" for k in range(5)]
PLATE_CAPS = [f"cap_plate{k}" for k in range(5)]
REFERENCES = ["vrefp", "vrefn", "vcm"]
NEEDED = MSB_CAPS + MSB_UNITS + LSB_CAPS + CAL_CAPS + PLATE_CAPS + ["cap_bridge", "cap_cmp_par"] + REFERENCES
BITS = 10
MID_CODE = 1 << (BITS - 1)


def read_values(text):
    """Every name = number line of a parameter file."""
    values = {}
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and not line.lstrip().startswith("#"):
            name = fields[0].strip()
            values[name] = measure.finite(fields[1], name)
    return values


def with_values(text, changed):
    """The parameter file's text with the values in changed put in; each must be there already."""
    lines, found = [], set()
    for line in text.splitlines():
        name = line.split("=")[0].strip()
        if name in changed and len(line.split("=")) == 2:
            line = f"{name} = {changed[name]:.9g}"
            found.add(name)
        lines.append(line)
    missing = [name for name in changed if name not in found]
    if missing:
        raise measure.MeasurementError(f"parameter file has no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def scaled_parameters(text, area_scale):
    """The parameter file's text with each mismatch sigma divided by sqrt(area_scale)."""
    values = read_values(text)
    missing = [name for name in SIGMAS if name not in values]
    if missing:
        raise measure.MeasurementError(f"parameter file has no {', '.join(missing)}")
    return with_values(text, {name: values[name] / math.sqrt(area_scale) for name in SIGMAS})


def scaled_caps(values, factor):
    """Every capacitance, parasitics included, factor times the present."""
    return {name: factor * value if name.startswith("cap_") else value for name, value in values.items()}


def lsb_node_cap(values, floated):
    """Capacitance of the LSB node to everything but the bridge, with the cal plates in floated in series with their parasitic."""
    total = sum(values[name] for name in LSB_CAPS)
    for k in range(5):
        cal, plate = values[f"cap_cal{k}"], values[f"cap_plate{k}"]
        total += cal * plate / (cal + plate) if floated >> k & 1 else cal
    return total


def msb_unit_parameters(text, factor, floated):
    """The parameter file's text with the MSB side factor times its area and the bridge resized.

    With the LSB node at C_L (bridge aside) the LSB side's weight against an MSB capacitor goes as
    Cb / (Cb + C_L), so that ratio must grow by factor: Cb' = factor Cb C_L / (Cb + C_L - factor Cb).
    The bridge is one capacitor, so its sigma falls with the root of its growth."""
    values = read_values(text)
    missing = [name for name in NEEDED + ["bridge_sigma"] if name not in values]
    if missing:
        raise measure.MeasurementError(f"parameter file has no {', '.join(missing)}")
    bridge = values["cap_bridge"]
    lsb_node = lsb_node_cap(values, floated)
    if not bridge + lsb_node > factor * bridge:
        raise measure.MeasurementError(f"no bridge gives the LSB side its weight with an MSB side {factor} times as large")
    resized = factor * bridge * lsb_node / (bridge + lsb_node - factor * bridge)
    changed = {name: factor * values[name] for name in MSB_CAPS + MSB_UNITS}
    changed["cap_bridge"] = resized
    changed["bridge_sigma"] = values["bridge_sigma"] * math.sqrt(bridge / resized)
    return with_values(text, changed)


# costs of an array

def branches(values, floated):
    """One side's capacitors as (terminal, terminal, fF); bottom plates are b0 to b10 (termination)."""
    result = [("top", f"b{k}", values[f"cap_msb{k}"]) for k in range(5, 10)]
    result += [("cmp", "b9", values["cap_iso"])]
    result += [("lsb", f"b{k}", values[f"cap_lsb{k}"]) for k in range(5)] + [("lsb", "b10", values["cap_term"])]
    result += [("top", "lsb", values["cap_bridge"]), ("top", "gnd", values["cap_top_par"]),
               ("cmp", "gnd", values["cap_cmp_par"]), ("lsb", "gnd", values["cap_lsb_par"])]
    result += [("lsb", f"p{k}", values[f"cap_cal{k}"]) for k in range(5)]
    result += [(f"p{k}", "gnd", values[f"cap_plate{k}"]) for k in range(5)]
    return result


def terminal_charge(network, volts, terminal):
    return sum(c * (volts[terminal] - volts[b if a == terminal else a])
               for a, b, c in network if terminal in (a, b))


def solve(network, fixed, groups):
    """Voltages of every terminal: fixed ones given, each floating group (terminals, charge) solved."""
    index = {terminal: g for g, (terminals, _) in enumerate(groups) for terminal in terminals}
    matrix = np.zeros((len(groups), len(groups)))
    rhs = np.array([charge for _, charge in groups], dtype=float)
    for a, b, c in network:
        ga, gb = index.get(a), index.get(b)
        if ga == gb:
            continue
        for this, other, g_this, g_other in ((a, b, ga, gb), (b, a, gb, ga)):
            if g_this is None:
                continue
            matrix[g_this, g_this] += c
            if g_other is None:
                rhs[g_this] += c * fixed[other]
            else:
                matrix[g_this, g_other] -= c
    solution = np.linalg.solve(matrix, rhs)
    volts = dict(fixed)
    for terminal, g in index.items():
        volts[terminal] = solution[g]
    return volts


def side_energy_fj(values, floated, plate_code, sign, v_input):
    """Energy that vrefp and vrefn deliver to one side over a conversion of this plate code.

    The cycle runs from the sampling state (top plate on the input, comparator input on vcm, LSB
    node, termination and cal plates on the reference of their side, plates at mid code) through
    the ten trials with the top plate, comparator input and LSB node joined or floating, back to
    mid code, and into sampling again. The P side (sign +1) drives a plate code bit of 1 to vrefp;
    the N side mirrors it."""
    high, low = (values["vrefp"], values["vrefn"]) if sign > 0 else (values["vrefn"], values["vrefp"])
    network = branches(values, floated)
    floating_plates = [f"p{k}" for k in range(5) if floated >> k & 1]
    driven = [f"b{k}" for k in range(11)] + [f"p{k}" for k in range(5) if not floated >> k & 1]

    def plates(code):
        levels = {f"b{k}": high if code >> k & 1 else low for k in range(BITS)}
        levels.update({"b10": low, "gnd": 0.0})
        levels.update({f"p{k}": low for k in range(5)})
        return levels

    sampling = plates(MID_CODE)
    sampling.update({"top": values["vcm"] + sign * 0.5 * v_input, "cmp": values["vcm"], "lsb": low})
    states = [MID_CODE]
    kept = 0
    for bit in range(BITS - 1, 0, -1):
        kept |= plate_code & (1 << bit)
        states.append(kept | (1 << (bit - 1)))
    states.append(MID_CODE)

    groups = [(["top", "cmp"], terminal_charge(network, sampling, "top") + terminal_charge(network, sampling, "cmp")),
              (["lsb"], terminal_charge(network, sampling, "lsb"))]
    groups += [([plate], terminal_charge(network, sampling, plate)) for plate in floating_plates]
    energy = 0.0
    before = sampling
    for code in states[1:] + [None]:
        if code is None:
            after = sampling
            charged = driven + ["lsb"] + floating_plates
        else:
            fixed = {name: level for name, level in plates(code).items() if name not in floating_plates}
            after = solve(network, fixed, groups)
            charged = driven
        for terminal in charged:
            energy += after[terminal] * (terminal_charge(network, after, terminal)
                                         - terminal_charge(network, before, terminal))
        before = after
    return energy


def residue_free_input(values, floated, plate_code):
    """Differential input that leaves the joined top plates at balance with this plate code."""
    def imbalance(v_input):
        total = 0.0
        for sign in (1, -1):
            high, low = (values["vrefp"], values["vrefn"]) if sign > 0 else (values["vrefn"], values["vrefp"])
            network = branches(values, floated)
            sampling = {f"b{k}": high if MID_CODE >> k & 1 else low for k in range(BITS)}
            sampling.update({"b10": low, "gnd": 0.0, "top": values["vcm"] + sign * 0.5 * v_input,
                             "cmp": values["vcm"], "lsb": low})
            sampling.update({f"p{k}": low for k in range(5)})
            groups = [(["top", "cmp"], terminal_charge(network, sampling, "top")
                       + terminal_charge(network, sampling, "cmp")), (["lsb"], terminal_charge(network, sampling, "lsb"))]
            groups += [([f"p{k}"], terminal_charge(network, sampling, f"p{k}")) for k in range(5) if floated >> k & 1]
            fixed = {name: level for name, level in sampling.items() if name not in ("top", "cmp", "lsb")}
            fixed.update({f"b{k}": high if plate_code >> k & 1 else low for k in range(BITS)})
            for k in range(5):
                if floated >> k & 1:
                    del fixed[f"p{k}"]
            total += sign * solve(network, fixed, groups)["top"]
        return total

    at_zero = imbalance(0.0)
    return -at_zero / (imbalance(1.0) - at_zero)


def switching_energy_pj(values, floated, codes=range(0, 1 << BITS, 4)):
    """The references' energy per conversion, both sides, averaged over plate codes."""
    energies = []
    for code in codes:
        v_input = residue_free_input(values, floated, code)
        energies.append(sum(side_energy_fj(values, floated, code, sign, v_input) for sign in (1, -1)))
    return 1e-3 * float(np.mean(energies))


def array_costs(values, floated):
    """Sampled capacitance of one top plate, MIM capacitance of both arrays (fF) and switching energy (pJ)."""
    sampled = sum(values[f"cap_msb{k}"] for k in range(5, 10)) + values["cap_bridge"] + values["cap_top_par"]
    mim = sum(values[name] for name in MSB_CAPS[:-1] + LSB_CAPS[:-1] + CAL_CAPS + ["cap_bridge"])
    return {"sampled_ff": sampled, "mim_ff": 2 * mim, "energy_pj": switching_energy_pj(values, floated)}


# runs

def nominal_die(parameters, folder):
    """The nominal die's trim word and bridge error after it, without noise."""
    records = model_run.run(parameters, "linearity", folder, count=1, seed=0, sine_dies=0,
                            level_width_v=model_bench.LEVEL_WIDTH_V)
    return records["dies"][0]


def linearity_spread(records):
    fits = model_post.level_fits(records["levels"], records["level_widths"])
    if len(fits) != model_bench.LINEARITY_DIES:
        raise measure.MeasurementError(f"{len(fits)} dies, not {model_bench.LINEARITY_DIES}")
    spread = {name: model_post.spread([abs(fit[f"{name}_lsb"]) for fit in fits], f"{name} over the dies")
              for name in ("dnl", "inl")}
    spread["resolution_lsb"] = max(fit["resolution_lsb"] for fit in fits)
    return spread


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", type=Path, help="model_parameters.txt from a model bench run")
    parser.add_argument("folder", type=Path, help="run folder")
    change = parser.add_mutually_exclusive_group(required=True)
    change.add_argument("--scale", type=float,
                        help="area of every capacitor, times the present; only the mismatch sigmas change in the model")
    change.add_argument("--msb-unit", type=float,
                        help="area of b5 to b9, the iso units and the top plate's parasitic, times the present, "
                             "with the bridge resized so that the LSB side keeps its weight at the nominal trim word")
    args = parser.parse_args(argv)
    try:
        folder = args.folder.resolve()
        folder.mkdir(parents=True, exist_ok=True)
        text = args.parameters.read_text()
        parameters = folder / "model_parameters.txt"
        if args.scale is not None:
            label = f"area x{args.scale:g}"
            parameters.write_text(scaled_parameters(text, args.scale))
            (folder / "present").mkdir(exist_ok=True)
            present = nominal_die(args.parameters.resolve(), folder / "present")
            values = read_values(text)
            for name, factor in (("present", 1.0), (label, args.scale)):
                costs = array_costs(scaled_caps(values, factor), present["trim"])
                print(f"{name}: sampled on each top plate {costs['sampled_ff']:.0f} fF; MIM capacitance of both "
                      f"arrays {costs['mim_ff']:.0f} fF; reference switching energy {costs['energy_pj']:.2f} pJ "
                      f"a conversion, at the present die's word {present['trim']} with every capacitance scaled")
        else:
            label = f"MSB side x{args.msb_unit:g}"
            (folder / "present").mkdir(exist_ok=True)
            (folder / "nominal").mkdir(exist_ok=True)
            present = nominal_die(args.parameters.resolve(), folder / "present")
            changed = msb_unit_parameters(text, args.msb_unit, present["trim"])
            parameters.write_text(changed)
            nominal = nominal_die(parameters, folder / "nominal")
            for name, values, die in (("present", read_values(text), present),
                                      (label, read_values(changed), nominal)):
                costs = array_costs(values, die["trim"])
                print(f"{name}: nominal die trims to word {die['trim']}, bridge error {die['residual_lsb']:+.3f} LSB "
                      f"(untrimmed {die['untrimmed_lsb']:+.3f}); bridge {values['cap_bridge']:.1f} fF; "
                      f"sampled on each top plate {costs['sampled_ff']:.0f} fF; MIM capacitance of both arrays "
                      f"{costs['mim_ff']:.0f} fF; reference switching energy {costs['energy_pj']:.2f} pJ a conversion")
        records = model_run.run(parameters, "linearity", folder, count=model_bench.LINEARITY_DIES,
                                seed=model_bench.MODEL_SEED, noise=True, sine_dies=0,
                                level_width_v=model_bench.LEVEL_WIDTH_V)
        spread = linearity_spread(records)
    except (OSError, ValueError, np.linalg.LinAlgError, measure.MeasurementError) as error:
        print(f"dnl_unit_size: {error}", file=sys.stderr)
        return 1
    for name in ("dnl", "inl"):
        figures = spread[name]
        print(f"{label}: {name}_median_lsb = {figures['median']:.3f}, {name}_p99_lsb = {figures['tail']:.3f}, "
              f"{name}_worst_lsb = {figures['worst']:.3f}")
    print(f"{label}: {model_bench.LINEARITY_DIES} dies, levels bracketed within {spread['resolution_lsb']:.4f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
