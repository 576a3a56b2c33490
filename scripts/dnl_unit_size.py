#!/usr/bin/env python3
"""Design run: DNL and INL over the model's drawn dies with every capacitor's area scaled.

Reads the parameter file that the model bench fitted at a corner, divides the mismatch sigma of
the unit, bridge and cal capacitors by sqrt(k) for an array whose every capacitor is k times the
area (Pelgrom: sigma of a capacitor ratio goes as one over the root of its area), and runs the
model bench's linearity records (the same dies, seed, trim and noiseless ramp) on each. Only the
mismatch is scaled: parasitic ratios, kT/C and the comparator load stay those of the fitted die,
so the figures isolate what a larger unit does to the mismatch part of the DNL and INL.
"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from badger_trim import measure, model_bench, model_post, model_run  # noqa: E402

SIGMAS = ("unit_sigma", "bridge_sigma", "cal_unit_sigma")


def scaled_parameters(text, area_scale):
    """The parameter file's text with each mismatch sigma divided by sqrt(area_scale)."""
    lines, found = [], set()
    for line in text.splitlines():
        fields = line.split("=")
        name = fields[0].strip()
        if name in SIGMAS and len(fields) == 2:
            value = measure.finite(fields[1], name) / math.sqrt(area_scale)
            line = f"{name} = {value:.8g}"
            found.add(name)
        lines.append(line)
    missing = [name for name in SIGMAS if name not in found]
    if missing:
        raise measure.MeasurementError(f"parameter file has no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def linearity_spread(records):
    fits = model_post.ramp_fits(records["ramps"])
    if len(fits) != model_bench.LINEARITY_DIES:
        raise measure.MeasurementError(f"{len(fits)} dies, not {model_bench.LINEARITY_DIES}")
    return {name: model_post.spread([abs(fit[f"{name}_lsb"]) for fit in fits], f"{name} over the dies")
            for name in ("dnl", "inl")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", type=Path, help="model_parameters.txt from a model bench run")
    parser.add_argument("folder", type=Path, help="run folder")
    parser.add_argument("--scale", type=float, required=True, help="area of every capacitor, times the present")
    args = parser.parse_args(argv)
    try:
        folder = args.folder.resolve()
        folder.mkdir(parents=True, exist_ok=True)
        parameters = folder / "model_parameters.txt"
        parameters.write_text(scaled_parameters(args.parameters.read_text(), args.scale))
        records = model_run.run(parameters, "linearity", folder, count=model_bench.LINEARITY_DIES,
                                seed=model_bench.MODEL_SEED, noise=True,
                                samples=model_bench.LINEARITY_RAMP_SAMPLES,
                                amplitude_v=model_bench.LINEARITY_RAMP_AMPLITUDE_V,
                                cycles=model_bench.SINE_CYCLES, sine_samples=model_bench.SINE_SAMPLES,
                                sine_amplitude_v=model_bench.SINE_AMPLITUDE_V)
        spread = linearity_spread(records)
    except (OSError, ValueError, measure.MeasurementError) as error:
        print(f"dnl_unit_size: {error}", file=sys.stderr)
        return 1
    for name, figures in spread.items():
        print(f"area x{args.scale:g}: {name}_median_lsb = {figures['median']:.3f}, "
              f"{name}_p99_lsb = {figures['tail']:.3f}, {name}_worst_lsb = {figures['worst']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
