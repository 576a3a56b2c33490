#!/usr/bin/env python3
"""Code error and ripple shift from the adc bench's printed codes."""

import os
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
    plates = measure.read_figures(lines, [f"cal{side}_{edge}_{k}" for side in "pn"
                                          for edge in ("high", "low") for k in range(5)])
    return {
        "code_error_lsb": measure.endpoint_error_lsb(inputs, clean),
        "ripple_shift_lsb": measure.ripple_shift_lsb(clean, ripple),
        "range_margin_lsb": measure.range_margin_lsb(values["code_full_low"], values["code_full_high"]),
        "cal_plate_max_v": max(value for name, value in plates.items() if "_high_" in name),
        "cal_plate_min_v": min(value for name, value in plates.items() if "_low_" in name),
    }


def main():
    log = Path(sys.argv[1] if len(sys.argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "run.log")
    try:
        result = figures(log.read_text().splitlines())
    except (OSError, measure.MeasurementError) as error:
        print(f"adc_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
