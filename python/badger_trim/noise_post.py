#!/usr/bin/env python3
"""Comparator input-referred noise from the noise bench's two spectra, each weighted by its integration window."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from badger_trim import measure  # noqa: E402
from badger_trim.measure import MeasurementError  # noqa: E402

PREAMP_RAW = "preamp_spectrum.raw"
LATCH_RAW = "latch_spectrum.raw"
SPECTRUM = "onoise_spectrum"
FREQUENCY = "frequency"

ISO_GATE = ("xswp.xmin", "xswp.xmip", "xswn.xmin", "xswn.xmip")
PAIR = ("xa_p", "xa_n")
LATCH_PAIR = ("xelip", "xelin")

# The switches leak into the held top plate, so its bias sits a little off vcm. Far more than the
# leakage can explain means the operating point failed and the plate floated away.
TOP_OFFSET_LIMIT_MV = 50.0
SUM_TOLERANCE = 0.01
LISTED = 8

# the latch fires in the half clock that latch is high
HALF_CLOCK_NS = 312.5

# Above this many window lengths the sinc^2 weight is replaced by its mean over a period,
# 1/(2 (pi f T)^2). The exact weight below it is sampled at a sixteenth of 1/T.
EXACT_WINDOWS = 64
SAMPLES_PER_WINDOW = 16

LOG_FIGURES = ["integration_time_ns", "latch_window_ns", "decision_level_v", "preamp_gain", "preamp_gm_us",
               "latch_gm_us", "top_offset_mv", "pair_vsd_v", "pair_vdsat_v", "latch_pair_vsd_v", "latch_pair_vdsat_v"]


def raw_table(text, what):
    """Names and columns of an ASCII raw file, v() removed and duplicates kept; complex values keep their real part."""
    lines = text.splitlines()
    header = {}
    for line in lines:
        if line == "Variables:":
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (KeyError, ValueError):
        raise MeasurementError(f"{what}: not an ASCII raw file") from None
    if count < 1 or points < 1:
        raise MeasurementError(f"{what}: {count} vectors of {points} points")

    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) != 4:
            raise MeasurementError(f"{what}: unreadable variable line {line!r}")
        name = fields[2]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)

    values = []
    for line in lines[values_at:]:
        if not line.strip():
            continue
        fields = line.split()
        first = len(values) % count == 0
        if (first and len(fields) != 2) or (not first and len(fields) != 1):
            raise MeasurementError(f"{what}: unreadable value line {line!r}")
        number = fields[-1].split(",")[0]
        values.append(measure.finite(number, f"{what} value {len(values)}"))
    if len(names) != count or len(values) != count * points:
        raise MeasurementError(f"{what}: {count} vectors of {points} points declared, "
                               f"{len(names)} named, {len(values)} values")
    columns = [values[index::count] for index in range(count)]
    return names, columns


def read_spectrum(text, what):
    """Frequencies and each vector's density, from the spectral plot of a .noise run."""
    names, columns = raw_table(text, what)
    if names[0] != FREQUENCY:
        raise MeasurementError(f"{what}: first vector is {names[0]!r}, not {FREQUENCY}")
    frequencies = columns[0]
    if len(frequencies) < 2:
        raise MeasurementError(f"{what}: a spectrum needs two frequencies")
    if frequencies[0] <= 0 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasurementError(f"{what}: frequencies are not positive and rising")
    return frequencies, list(zip(names[1:], columns[1:]))


def window_weight(frequency, window):
    x = math.pi * frequency * window
    return 1.0 if x == 0 else (math.sin(x) / x) ** 2


def windowed_power(frequencies, densities, window):
    """Integral of density^2 times sinc^2(pi f T) over the spectrum's band.

    The density is taken as a power law between points. This is the variance of the charge that a
    window of length T integrates, over T^2, so white noise S gives S/2T when the band covers it."""
    if not window > 0:
        raise MeasurementError(f"window {window} s is not positive")
    if len(frequencies) != len(densities):
        raise MeasurementError("frequencies and densities differ in length")
    exact_limit = EXACT_WINDOWS / window
    total = 0.0
    for (f_low, d_low), (f_high, d_high) in zip(zip(frequencies, densities), zip(frequencies[1:], densities[1:])):
        if d_low < 0 or d_high < 0:
            raise MeasurementError(f"negative noise density near {f_low:.4g} Hz")
        p_low, p_high = d_low * d_low, d_high * d_high
        if p_low > 0 and p_high > 0:
            slope = math.log(p_high / p_low) / math.log(f_high / f_low)

            def power(f, p_low=p_low, f_low=f_low, slope=slope):
                return p_low * (f / f_low) ** slope
        else:
            def power(f, p_low=p_low, p_high=p_high, f_low=f_low, f_high=f_high):
                return p_low + (p_high - p_low) * (f - f_low) / (f_high - f_low)

        pieces = []
        if f_low < exact_limit:
            pieces.append((f_low, min(f_high, exact_limit), True))
        if f_high > exact_limit:
            pieces.append((max(f_low, exact_limit), f_high, False))
        for start, stop, exact in pieces:
            if exact:
                steps = max(4, math.ceil((stop - start) * window * SAMPLES_PER_WINDOW))
                grid = [start + (stop - start) * k / steps for k in range(steps + 1)]

                def weight(f):
                    return window_weight(f, window)
            else:
                steps = 8
                grid = [start * (stop / start) ** (k / steps) for k in range(steps + 1)]

                def weight(f):
                    return 1.0 / (2 * (math.pi * f * window) ** 2)
            values = [power(f) * weight(f) for f in grid]
            total += sum((b - a) * (va + vb) / 2 for a, b, va, vb in zip(grid, grid[1:], values, values[1:]))
    return total


def device_label(name):
    """x1.xmp for n.x1.xmp.nsg13_lv_pmos: the kit cell's inner device name is dropped."""
    parts = name.split(".")
    if parts[0] == "n" and len(parts) > 2:
        return ".".join(parts[1:-1])
    return name


def split_sources(names, prefix, total):
    """Map each per-source vector name to its device label, skipping the total and device totals.

    A vector is a device total when another vector's name extends it, so the sources are the names
    that nothing extends."""
    named = [name for name in names if name != total and name.startswith(prefix)]
    name_set = set(named)

    def owner(name):
        cuts = [i for i, char in enumerate(name) if char == "_" and i > len(prefix)]
        for cut in reversed(cuts):
            if name[:cut] in name_set:
                return name[:cut]
        return None

    owners = {name: owner(name) for name in named}
    devices = set(owners.values())
    return {name: device_label((owners[name] or name)[len(prefix):]) for name in named if name not in devices}


def windowed_noise(spectrum, window, what):
    """Windowed output noise power of the spectral plot, in total and per device.

    Per-source spectra are named as in the integrated plot without '_total'."""
    frequencies, vectors = spectrum
    totals = [column for name, column in vectors if name == SPECTRUM]
    if len(totals) != 1:
        raise MeasurementError(f"{what}: {len(totals)} vectors of {SPECTRUM}")
    total = windowed_power(frequencies, totals[0], window)
    if not total > 0:
        raise MeasurementError(f"{what}: windowed output noise {total} is not positive")

    prefix = "onoise_"
    candidates = [name for name, _ in vectors if name.startswith(prefix) and name != SPECTRUM]
    sources = split_sources(candidates, prefix, SPECTRUM)
    power = {}
    for name, column in vectors:
        if name not in sources:
            continue
        power[sources[name]] = power.get(sources[name], 0.0) + windowed_power(frequencies, column, window)
    summed = sum(power.values())
    if abs(math.sqrt(summed) - math.sqrt(total)) > SUM_TOLERANCE * math.sqrt(total):
        raise MeasurementError(f"{what}: sources sum to {math.sqrt(summed):.4g}, the total is {math.sqrt(total):.4g}")
    return total, power


def part_mv(power, devices, gain, what):
    missing = [device for device in devices if device not in power]
    if missing:
        raise MeasurementError(f"{what}: no noise listed for " + ", ".join(missing))
    silent = [device for device in devices if not power[device] > 0]
    if silent:
        raise MeasurementError(f"{what}: silent in .noise: " + ", ".join(silent))
    return 1000 * math.sqrt(sum(power[device] for device in devices)) / gain


def largest(power, gain, count=LISTED):
    """The largest contributors, referred to the comparator input, as (device, mV rms, share)."""
    total = sum(power.values())
    ranked = sorted(((device, value) for device, value in power.items() if value > 0),
                    key=lambda item: (-item[1], item[0]))[:count]
    return [(device, 1000 * math.sqrt(value) / gain, value / total) for device, value in ranked]


def figures(log_lines, preamp_spectrum, latch_spectrum):
    log = measure.read_figures(log_lines, LOG_FIGURES)
    preamp_gain = log["preamp_gain"]
    preamp_gm, latch_gm = 1e-6 * log["preamp_gm_us"], 1e-6 * log["latch_gm_us"]
    for name in ("integration_time_ns", "latch_window_ns"):
        if not 0 < log[name] < HALF_CLOCK_NS:
            raise MeasurementError(f"{name} = {log[name]} is not within the half clock")
    if not preamp_gain > 1:
        raise MeasurementError(f"integrator gain {preamp_gain} is not above 1")
    for name, gm in (("preamplifier", preamp_gm), ("latch input", latch_gm)):
        if not gm > 0:
            raise MeasurementError(f"{name} gm {gm} S is not positive")
    if abs(log["top_offset_mv"]) > TOP_OFFSET_LIMIT_MV:
        raise MeasurementError(f"top plate {log['top_offset_mv']} mV off vcm, not at the sampled level")
    if not log["pair_vsd_v"] > log["pair_vdsat_v"]:
        raise MeasurementError("input pair not in saturation at the decision")
    if not log["latch_pair_vsd_v"] > log["latch_pair_vdsat_v"]:
        raise MeasurementError("latch input pair not in saturation at the decision")

    preamp_total, preamp_power = windowed_noise(preamp_spectrum, 1e-9 * log["integration_time_ns"],
                                                "preamplifier run")
    latch_total, latch_power = windowed_noise(latch_spectrum, 1e-9 * log["latch_window_ns"], "latch run")

    preamp = 1000 * math.sqrt(preamp_total) / preamp_gm
    latch_at_input_pair = 1000 * math.sqrt(latch_total) / latch_gm
    latch = latch_at_input_pair / preamp_gain
    result = {
        "preamp_noise_mv": preamp,
        "pair_noise_mv": part_mv(preamp_power, PAIR, preamp_gm, "input pair"),
        "iso_gate_noise_mv": part_mv(preamp_power, ISO_GATE, preamp_gm, "iso gate"),
        "latch_input_noise_mv": latch_at_input_pair,
        "latch_noise_mv": latch,
        "latch_pair_noise_mv": part_mv(latch_power, LATCH_PAIR, latch_gm * preamp_gain, "latch input pair"),
        "noise_mv": math.hypot(preamp, latch),
    }
    contributors = {
        "preamplifier with iso gate, over its window": largest(preamp_power, preamp_gm),
        "latch inputs over their window, through the integrator gain": largest(latch_power, latch_gm * preamp_gain),
    }
    return result, contributors


def run_figures(folder, log_lines):
    """Figures of a noise bench run whose raw files are in folder."""
    preamp = read_spectrum((folder / PREAMP_RAW).read_text(), PREAMP_RAW)
    latch = read_spectrum((folder / LATCH_RAW).read_text(), LATCH_RAW)
    return figures(log_lines, preamp, latch)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ["SIGNOFF_DIR"])
    try:
        log_lines = (folder / "run.log").read_text().splitlines()
        result, contributors = run_figures(folder, log_lines)
    except (OSError, KeyError, MeasurementError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    for part, ranked in contributors.items():
        print(f"largest contributors, {part}, input-referred:")
        for device, millivolts, share in ranked:
            print(f"    {device:<24} {millivolts:.4f} mV rms  {100 * share:5.1f} % of the part")
    for figure, value in result.items():
        print(f"{figure} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
