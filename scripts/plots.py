#!/usr/bin/env python3
"""Datasheet plots from the figures of a sign-off run, the DAC figures and the model's records."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))
from badger_trim import measure, model_bench, model_post, model_run, power_post  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def bridge_error(figures_file, dies_file, output):
    lines = figures_file.read_text().splitlines()
    values = measure.read_figures(lines, [f"e_t{t}" for t in range(32)])
    words = list(range(32))
    errors = [values[f"e_t{t}"] for t in words]
    residuals = [die["residual_lsb"] for die in model_run.read_records(dies_file, "dies")["dies"]]
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    left.plot(words, errors, "o-", markersize=3)
    left.axhspan(-0.5, 0.5, color="0.9", label="bridge residual limit")
    left.axhline(0, color="0.5", linewidth=0.8)
    left.set_xlabel("trim word t")
    left.set_ylabel("bridge error E (LSB)")
    left.set_title("E with the trim word forced, tt, extracted arrays", fontsize=9)
    left.legend(loc="upper left", fontsize=8)
    right.hist(residuals, bins=40, color="C0")
    right.axvspan(-0.5, 0.5, color="0.9", zorder=0)
    right.set_xlabel("bridge error after trim (LSB)")
    right.set_ylabel("dies")
    right.set_title(f"{len(residuals)} dies with mismatch and noise, tt, model", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def dnl(ramp_file, linearity_files, output):
    """Left, the nominal die's DNL from the ramp with noise; right, each drawn die's worst |DNL|."""
    codes = np.array(model_run.read_records(ramp_file, "ramp")["codes"])
    low, high = codes.min(), codes.max()
    counts = np.bincount(codes - low)[1:-1]
    errors = counts / counts.mean() - 1
    worst = model_post.dnl(codes)
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.0), dpi=100, gridspec_kw={"width_ratios": [3, 2]})
    left.plot(np.arange(low + 1, high), errors, linewidth=0.6)
    left.axhspan(-0.5, 0.5, color="0.92", zorder=0)
    left.set_xlim(0, 1023)
    left.set_xlabel("code")
    left.set_ylabel("DNL (LSB)")
    left.set_title(f"nominal die (no mismatch), ramp with noise, tt (worst {worst['dnl_lsb']:.2f} LSB)", fontsize=9)
    bins = np.linspace(0, 1.2, 25)
    for corner, path in linearity_files.items():
        records = model_run.read_records(path, "linearity")
        worsts = [abs(fit["dnl_lsb"]) for fit in model_post.level_fits(records["levels"], records["level_widths"])]
        right.hist(worsts, bins=bins, histtype="step", label=f"{corner}: p99 {np.percentile(worsts, 99):.2f}")
    right.axvline(0.5, color="0.5", linewidth=0.8, linestyle="--")
    right.set_xlabel("worst |DNL| of a die (LSB)")
    right.set_ylabel("dies")
    right.set_title(f"{len(worsts)} trimmed dies, exact levels, model", fontsize=9)
    right.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def spectrum(sine_files, cycles, output):
    figure, axes = plt.subplots(len(sine_files), 1, figsize=(6, 1.9 * len(sine_files)), dpi=100, sharex=True)
    for axis, (corner, path) in zip(axes, sine_files.items()):
        codes = np.array(model_run.read_records(path, "sine")["codes"], dtype=float)
        count = len(codes)
        power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
        level = 10 * np.log10(power / power[cycles] + 1e-30)
        frequency = np.arange(len(power)) * 100.0 / count
        axis.plot(frequency[1:], level[1:], linewidth=0.5)
        axis.set_ylim(-130, 5)
        axis.set_ylabel("dBc")
        axis.set_title(f"{corner}: SNDR {model_post.sndr_db(codes, cycles):.1f} dB, model", fontsize=9)
    axes[-1].set_xlabel("frequency (kHz)")
    figure.tight_layout()
    figure.savefig(output)


def power(power_log, logic_uw, clock_tree_uw, output):
    lines = power_log.read_text().splitlines()
    volts = power_post.source_volts(lines)
    values = measure.read_figures(lines, list(power_post.SOURCES.values()) + ["period_s"])
    period = values["period_s"]
    names, powers = [], []
    for name, charge in power_post.SOURCES.items():
        names.append(name)
        powers.append(measure.average_power_uw([(volts[name], -values[charge])], period))
    names += ["logic, clock tree", "logic, rest"]
    powers += [clock_tree_uw, logic_uw - clock_tree_uw]
    figure, axis = plt.subplots(figsize=(6, 2.8), dpi=100)
    axis.barh(names, powers, color=["C0"] * 6 + ["C1"] * 2)
    axis.invert_yaxis()
    axis.set_xlabel("power at 100 kS/s (uW)")
    axis.set_title(f"Power by source at tt, {sum(powers):.1f} uW in all", fontsize=9)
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
    top.set_title("Whole ADC after start-up trim, tt, extracted arrays", fontsize=10)
    bottom.stem(inputs, errors)
    bottom.axhspan(-1, 1, color="0.9")
    bottom.set_xlabel("differential input (V)")
    bottom.set_ylabel("error after endpoint fit (LSB)")
    figure.tight_layout()
    figure.savefig(output)


def power_rate(analog_energy_pj, logic_energy_pj, idle_uw, idle_stopped_uw, output):
    rates = np.logspace(2, 5, 61)
    energy = analog_energy_pj + logic_energy_pj
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.loglog(rates, 1e-6 * energy * rates + idle_uw, label="idle with the clock running")
    axis.loglog(rates, 1e-6 * energy * rates + idle_stopped_uw, "--", label="idle with the clock stopped")
    axis.loglog(rates, 1e-6 * analog_energy_pj * rates, ":", color="0.5", label="analog conversions alone")
    axis.plot([1e3], [0.3], "v", color="C3", label="goal at 1 kS/s")
    axis.set_xlabel("sample rate (S/s)")
    axis.set_ylabel("power (uW)")
    axis.set_title(f"Power against rate at tt, {energy:.1f} pJ a conversion", fontsize=9)
    axis.grid(True, which="both", color="0.9")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dac-figures", type=pathlib.Path, default=pathlib.Path("data/dac_weights_tt.txt"))
    parser.add_argument("--run", type=pathlib.Path, default=pathlib.Path("build/signoff/badger_trim/spec"),
                        help="the spec folder of a sign-off run of signoff/badger_trim.toml")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/plots"))
    args = parser.parse_args(argv)
    model = args.run / "model"
    try:
        flow = measure.read_figures((args.run / "flow" / "tt" / "command.log").read_text().splitlines(),
                                    ["logic_power_uw", "clock_tree_power_uw"])
        bridge_error(args.dac_figures, model / "tt" / "model" / "dies" / "model_dies.txt",
                     args.out / "bridge_error.png")
        transfer(args.run / "adc" / "tt" / "run.log", args.out / "transfer.png")
        dnl(model / "tt" / "model" / "ramp" / "model_ramp.txt",
            {corner: model / corner / "model" / "linearity" / "model_linearity.txt" for corner in CORNERS},
            args.out / "dnl.png")
        spectrum({corner: model / corner / "model" / "sine" / "model_sine.txt" for corner in CORNERS},
                 model_bench.SINE_CYCLES, args.out / "spectrum.png")
        power(args.run / "power" / "tt" / "run.log", flow["logic_power_uw"], flow["clock_tree_power_uw"],
              args.out / "power.png")
        modes = measure.read_figures((args.run / "power" / "tt" / "post.log").read_text().splitlines(),
                                     ["analog_energy_pj", "analog_idle_uw"])
        logic = measure.read_figures((args.run / "flow" / "tt" / "command.log").read_text().splitlines(),
                                     ["logic_energy_pj", "logic_idle_uw", "logic_idle_stopped_uw"])
        power_rate(modes["analog_energy_pj"], logic["logic_energy_pj"],
                   modes["analog_idle_uw"] + logic["logic_idle_uw"],
                   modes["analog_idle_uw"] + logic["logic_idle_stopped_uw"], args.out / "power_rate.png")
    except (OSError, KeyError, measure.MeasurementError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
