#!/usr/bin/env python3
"""Comparator input-referred noise from the noise bench's two .noise runs, summed in power."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from badger_trim import measure  # noqa: E402
from badger_trim.measure import MeasurementError  # noqa: E402

PREAMP_RAW = "preamp_noise.raw"
LATCH_RAW = "latch_noise.raw"
TOTAL = "onoise_total"

ISO_GATE = ("xswp.xmin", "xswp.xmip", "xswn.xmin", "xswn.xmip")
LOADS = ("x1.xrlp", "x1.xrln")

# The switches leak into the held top plate, so its bias sits a little off vcm. Far more than the
# leakage can explain means the operating point failed and the plate floated away.
TOP_OFFSET_LIMIT_MV = 50.0
SUM_TOLERANCE = 0.01
LISTED = 8

LOG_FIGURES = ["preamp_gain", "latch_gain", "top_offset_mv", "latch_pair_vsd_v", "latch_pair_vdsat_v"]


def read_raw(text, what):
    """(name, value) of every vector in a one-point ASCII raw file, duplicates kept, v() removed."""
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
    if points != 1:
        raise MeasurementError(f"{what}: {points} points, an integrated plot has one")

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
        if (len(values) == 0 and len(fields) != 2) or (len(values) > 0 and len(fields) != 1):
            raise MeasurementError(f"{what}: unreadable value line {line!r}")
        values.append(measure.finite(fields[-1], f"{what} value {len(values)}"))
    if len(names) != count or len(values) != count:
        raise MeasurementError(f"{what}: {count} vectors declared, {len(names)} named, {len(values)} values")
    return list(zip(names, values))


def device_label(name):
    """x1.xmp for n.x1.xmp.nsg13_lv_pmos: the kit cell's inner device name is dropped."""
    parts = name.split(".")
    if parts[0] == "n" and len(parts) > 2:
        return ".".join(parts[1:-1])
    return name


def output_noise(entries, what):
    """Total output noise in V rms and each device's share of the output noise power in V^2.

    ngspice's per-device totals of OSDI devices in the integrated plot are not the power sum of
    their sources, so each device is summed here from its sources, and the sources must add up to
    the total."""
    output = [(name, value) for name, value in entries if name == TOTAL or name.startswith(TOTAL + "_")]
    totals = [value for name, value in output if name == TOTAL]
    if len(totals) != 1:
        raise MeasurementError(f"{what}: {len(totals)} lines of {TOTAL}")
    total = totals[0]
    if total <= 0:
        raise MeasurementError(f"{what}: output noise {total} is not positive")

    names = {name for name, _ in output if name != TOTAL}

    def owner(name):
        cuts = [i for i, char in enumerate(name) if char == "_" and i > len(TOTAL)]
        for cut in reversed(cuts):
            if name[:cut] in names:
                return name[:cut]
        return None

    owners = {name: owner(name) for name in names}
    devices = set(owners.values())
    power = {}
    for name, value in output:
        if name == TOTAL or name in devices:
            continue
        if value < 0:
            raise MeasurementError(f"{what}: negative noise {value} from {name}")
        device = device_label((owners[name] or name)[len(TOTAL) + 1:])
        power[device] = power.get(device, 0.0) + value * value

    summed = math.sqrt(sum(power.values()))
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise MeasurementError(f"{what}: sources sum to {summed:.4g} V, the total is {total:.4g} V")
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
    ranked = sorted(power.items(), key=lambda item: (-item[1], item[0]))[:count]
    return [(device, 1000 * math.sqrt(value) / gain, value / total) for device, value in ranked]


def figures(log_lines, preamp_entries, latch_entries):
    log = measure.read_figures(log_lines, LOG_FIGURES)
    preamp_gain, latch_gain = log["preamp_gain"], log["latch_gain"]
    if not preamp_gain > 1:
        raise MeasurementError(f"preamplifier gain {preamp_gain} is not above 1")
    if not latch_gain > 0:
        raise MeasurementError(f"latch gain {latch_gain} is not positive")
    if abs(log["top_offset_mv"]) > TOP_OFFSET_LIMIT_MV:
        raise MeasurementError(f"top plate {log['top_offset_mv']} mV off vcm, not at the sampled level")
    if not log["latch_pair_vsd_v"] > log["latch_pair_vdsat_v"]:
        raise MeasurementError("latch input pair not in saturation at the start of evaluation")

    preamp_total, preamp_power = output_noise(preamp_entries, "preamplifier run")
    latch_total, latch_power = output_noise(latch_entries, "latch run")

    preamp = 1000 * preamp_total / preamp_gain
    latch_at_input_pair = 1000 * latch_total / latch_gain
    latch = latch_at_input_pair / preamp_gain
    result = {
        "preamp_noise_mv": preamp,
        "iso_gate_noise_mv": part_mv(preamp_power, ISO_GATE, preamp_gain, "iso gate"),
        "load_noise_mv": part_mv(preamp_power, LOADS, preamp_gain, "rhigh loads"),
        "latch_input_noise_mv": latch_at_input_pair,
        "latch_noise_mv": latch,
        "noise_mv": math.hypot(preamp, latch),
    }
    contributors = {
        "preamplifier with iso gate": largest(preamp_power, preamp_gain),
        "latch, through the preamplifier gain": largest(latch_power, latch_gain * preamp_gain),
    }
    return result, contributors


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ["SIGNOFF_DIR"])
    try:
        log_lines = (folder / "run.log").read_text().splitlines()
        preamp = read_raw((folder / PREAMP_RAW).read_text(), PREAMP_RAW)
        latch = read_raw((folder / LATCH_RAW).read_text(), LATCH_RAW)
        result, contributors = figures(log_lines, preamp, latch)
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
