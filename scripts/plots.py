#!/usr/bin/env python3
"""Datasheet plots: bridge error against trim word, and codes against input, from the runs' figures."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))
from badger_trim import measure  # noqa: E402


def bridge_error(figures_file, output):
    lines = figures_file.read_text().splitlines()
    values = measure.read_figures(lines, [f"e_t{t}" for t in range(32)])
    words = list(range(32))
    errors = [values[f"e_t{t}"] for t in words]
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(words, errors, "o-", markersize=3)
    axis.axhspan(-0.5, 0.5, color="0.9", label="bridge residual limit")
    axis.axhline(0, color="0.5", linewidth=0.8)
    axis.set_xlabel("trim word t")
    axis.set_ylabel("bridge error E (LSB)")
    axis.set_title("E with trim word forced, tt, schematic", fontsize=10)
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def transfer(run_log, output):
    lines = run_log.read_text().splitlines()
    names = [f"vin_{i}" for i in range(8)] + [f"code_clean_{i}" for i in range(8)]
    names += ["code_full_low", "code_full_high"]
    values = measure.read_figures(lines, names)
    inputs = [values[f"vin_{i}"] for i in range(8)] + [-0.8, 0.8]
    codes = [values[f"code_clean_{i}"] for i in range(8)] + [values["code_full_low"], values["code_full_high"]]
    low, high = codes[0], codes[7]
    slope = (high - low) / (inputs[7] - inputs[0])
    errors = [c - (low + slope * (v - inputs[0])) for v, c in zip(inputs, codes)]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    top.plot(inputs, codes, "o")
    top.set_ylabel("code")
    top.set_ylim(-20, 1043)
    top.axhline(0, color="0.6", linewidth=0.8)
    top.axhline(1023, color="0.6", linewidth=0.8)
    top.set_title("Whole ADC after start-up trim, tt, schematic", fontsize=10)
    bottom.stem(inputs, errors)
    bottom.axhspan(-1, 1, color="0.9")
    bottom.set_xlabel("differential input (V)")
    bottom.set_ylabel("error after endpoint fit (LSB)")
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dac-figures", type=pathlib.Path, default=pathlib.Path("data/dac_weights_tt.txt"))
    parser.add_argument("--adc-log", type=pathlib.Path, required=True)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/plots"))
    args = parser.parse_args(argv)
    try:
        bridge_error(args.dac_figures, args.out / "bridge_error.png")
        transfer(args.adc_log, args.out / "transfer.png")
    except (OSError, measure.MeasurementError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
