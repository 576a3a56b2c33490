#!/usr/bin/env python3
"""Gate-charge error: what is left of the residue after a plane fit in the input and the DAC code."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from badger_trim import measure  # noqa: E402

POINTS = 17


def figures(lines):
    names = [f"{kind}_{i}" for kind in ("vin", "residue", "code") for i in range(POINTS)]
    values = measure.read_figures(lines, names)
    column = {kind: [values[f"{kind}_{i}"] for i in range(POINTS)] for kind in ("vin", "residue", "code")}
    return {"gate_charge_lsb": measure.plane_fit_residual(column["vin"], column["code"], column["residue"])}


def main():
    log = Path(sys.argv[1] if len(sys.argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "run.log")
    try:
        result = figures(log.read_text().splitlines())
    except (OSError, measure.MeasurementError) as error:
        print(f"gate_charge_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
