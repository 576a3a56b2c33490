#!/usr/bin/env python3
"""Gate-charge error: what is left of the residue after a plane fit in the input and the DAC code."""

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
    return measure.post_main("gate_charge_post", figures)


if __name__ == "__main__":
    sys.exit(main())
