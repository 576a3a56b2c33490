#!/usr/bin/env python3
"""Code error and ripple shift from the adc bench's printed codes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from badger_trim import measure  # noqa: E402

INPUTS = 8


def figures(lines):
    names = [f"vin_{i}" for i in range(INPUTS)]
    names += [f"code_clean_{i}" for i in range(INPUTS)]
    names += [f"code_ripple_{i}" for i in range(INPUTS)]
    names += ["code_full_high", "code_full_low"]
    values = measure.read_figures(lines, names)
    inputs = [values[f"vin_{i}"] for i in range(INPUTS)]
    clean = [values[f"code_clean_{i}"] for i in range(INPUTS)]
    ripple = [values[f"code_ripple_{i}"] for i in range(INPUTS)]
    plates = measure.read_figures(lines, ["trim_word"] + [f"cal{side}_{edge}_{k}" for side in "pn"
                                                         for edge in ("high", "low") for k in range(5)])
    trim = int(round(plates["trim_word"]))
    floated = [k for k in range(5) if trim >> k & 1]
    kept = [k for k in range(5) if not trim >> k & 1]

    def extreme(bits, edge, pick):
        return pick(plates[f"cal{side}_{edge}_{k}"] for side in "pn" for k in bits)

    groups = [f"clean_{i}" for i in range(INPUTS)] + [f"ripple_{i}" for i in range(INPUTS)]
    groups += ["full_high", "full_low"]
    residues = measure.read_figures(lines, [f"{kind}_{group}" for kind in ("residue", "step")
                                            for group in groups])
    step = measure.b0_step_v([values[f"code_{group}"] for group in groups],
                             [residues[f"step_{group}"] for group in groups])
    fractional = measure.fractional_codes(clean, [residues[f"residue_clean_{i}"] for i in range(INPUTS)], step)

    result = {
        "code_error_lsb": measure.endpoint_error_lsb(inputs, clean),
        "fractional_error_lsb": measure.endpoint_error_lsb(inputs, fractional),
        "b0_step_mv": 1e3 * step,
        "ripple_shift_lsb": measure.ripple_shift_lsb(clean, ripple),
        "range_margin_lsb": measure.range_margin_lsb(values["code_full_low"], values["code_full_high"]),
    }
    # a trim word of 0 floats no plate and one of 31 keeps none, so that group prints no figure
    for group, bits in (("floated", floated), ("kept", kept)):
        if bits:
            result[f"{group}_plate_max_v"] = extreme(bits, "high", max)
            result[f"{group}_plate_min_v"] = extreme(bits, "low", min)
    return result

def main():
    return measure.post_main("adc_post", figures)


if __name__ == "__main__":
    sys.exit(main())
