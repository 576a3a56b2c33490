#!/usr/bin/env python3
"""Overstress and junction bias of the sampling switches from the switch_stress bench's device nodes."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from badger_trim import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
WAVE_FILE = "switch_wave.txt"
CELL = "sample_switch"
MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
# the first microsecond charges the boot capacitor from the operating point
SETTLE_S = 0.5e-6
# a pair counts as above supply only past this, the rail undershoot of a kit buffer's output
ABOVE_MARGIN_V = 0.02

# each cell's ports as the deck connects them
INSTANCES = {
    "xsw_p": {"vin": "vinp", "top": "top_p", "cmp": "cmp_p"},
    "xsw_n": {"vin": "vinn", "top": "top_n", "cmp": "cmp_n"},
}
SHARED = {"vcm": "vcm", "sample": "sample", "sample_b": "sample_b", "cm": "cm", "cm_b": "cm_b",
          "iso": "iso", "iso_b": "iso_b", "hold": "hold", "hold_b": "hold_b", "vdd": "vdd", "vss": "0"}


class Device:
    def __init__(self, name, kind, drain, gate, source, body):
        self.name, self.kind = name, kind
        self.drain, self.gate, self.source, self.body = drain, gate, source, body


def read_cell(text, cell=CELL):
    """Ports and MOS devices (drain, gate, source, body) of one subcircuit in a SPICE file."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, [], False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            ports, inside = fields[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x") and len(fields) >= 6 and fields[5] in MOS_MODELS:
            devices.append(Device(fields[0], MOS_MODELS[fields[5]], *fields[1:5]))
    if ports is None:
        raise measure.MeasurementError(f"no subcircuit {cell}")
    if not devices:
        raise measure.MeasurementError(f"subcircuit {cell} has no MOS device")
    return ports, devices


def read_wave(path):
    """Time and named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise measure.MeasurementError(f"{path}: empty")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name).lower() for name in lines[0].split()]
    if len(names) < 2:
        raise measure.MeasurementError(f"{path}: no vectors named in the header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise measure.MeasurementError(f"{path}:{number}: {len(fields)} columns, header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise measure.MeasurementError(f"{path}:{number}: not a number: {line!r}") from None
    data = np.array(rows, dtype=float)
    if len(rows) < 2 or not np.all(np.isfinite(data)):
        raise measure.MeasurementError(f"{path}: too few or non-finite samples")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise measure.MeasurementError(f"{path}: time runs backwards")
    # ngspice repeats a time point at some breakpoints; the last value stands
    data = data[np.append(steps > 0, True)]
    return data[:, 0], {name: data[:, k] for k, name in enumerate(names) if k > 0}


def node_wave(waves, instance, ports, node):
    if node in ports:
        name = {**SHARED, **INSTANCES[instance]}[node]
    else:
        name = f"{instance}.{node}".lower()
    if name == "0":
        return 0.0
    if name not in waves:
        raise measure.MeasurementError(f"node {name} is not in the record")
    return waves[name]


def longest_above(times, values, level):
    """Longest stretch of time in which values stay above level (a number or a wave), with linear crossings."""
    excess = values - level
    above = excess > 0
    longest, start = 0.0, None
    for k in range(len(times)):
        if above[k] and start is None:
            if k == 0:
                start = times[0]
            else:
                share = -excess[k - 1] / (excess[k] - excess[k - 1])
                start = times[k - 1] + share * (times[k] - times[k - 1])
        elif not above[k] and start is not None:
            share = excess[k - 1] / (excess[k - 1] - excess[k])
            longest = max(longest, times[k - 1] + share * (times[k] - times[k - 1]) - start)
            start = None
    if start is not None:
        longest = max(longest, times[-1] - start)
    return longest


def figures(times, waves, ports, devices, supply_v, settle_s=SETTLE_S):
    """Largest junction forward bias, largest terminal-pair voltage, and longest time above supply.

    Junctions: source and drain against the body for both kinds, and a PMOS body (its n-well)
    against the substrate. Pairs: gate-source, gate-drain, drain-source. Gate to body is left out,
    because the inverted channel holds the gate oxide at gate-source. A pair is above supply when
    it exceeds both the corner's vdd and the vdd node at that instant by more than ABOVE_MARGIN_V,
    so that a device across the rails does not count for millivolts of coupling onto a rail."""
    supply = measure.finite(supply_v, "supply")
    keep = times >= settle_s
    if np.count_nonzero(keep) < 2:
        raise measure.MeasurementError("record ends before the settling time")
    times = times[keep]
    worst = {"junction": (-np.inf, ""), "peak": (-np.inf, ""), "above": (0.0, "none")}
    for instance in INSTANCES:
        def wave(node):
            value = node_wave(waves, instance, ports, node)
            return value[keep] if isinstance(value, np.ndarray) else np.full(len(times), value)

        substrate = wave("vss")
        level = np.maximum(supply, wave("vdd")) + ABOVE_MARGIN_V
        for device in devices:
            drain, gate, source, body = (wave(device.drain), wave(device.gate), wave(device.source),
                                         wave(device.body))
            sign = 1 if device.kind == "p" else -1
            junctions = {"drain": sign * (drain - body), "source": sign * (source - body)}
            if device.kind == "p":
                junctions["well"] = substrate - body
            for name, bias in junctions.items():
                if np.max(bias) > worst["junction"][0]:
                    worst["junction"] = (float(np.max(bias)), f"{instance}.{device.name} {name}")
            for name, pair in (("gs", gate - source), ("gd", gate - drain), ("ds", drain - source)):
                magnitude = np.abs(pair)
                if np.max(magnitude) > worst["peak"][0]:
                    worst["peak"] = (float(np.max(magnitude)), f"{instance}.{device.name} {name}")
                stretch = longest_above(times, magnitude, level)
                if stretch > worst["above"][0]:
                    worst["above"] = (stretch, f"{instance}.{device.name} {name}")
    return {"junction_forward_v": worst["junction"][0], "peak_terminal_v": worst["peak"][0],
            "time_above_vdd_ns": 1e9 * worst["above"][0]}, {name: where for name, (_, where) in worst.items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ["SIGNOFF_DIR"])
    try:
        lines = (folder / "run.log").read_text().splitlines()
        supply = measure.read_figures(lines, ["supply_v"])["supply_v"]
        ports, devices = read_cell((ROOT / "spice" / f"{CELL}.spice").read_text())
        times, waves = read_wave(folder / WAVE_FILE)
        result, where = figures(times, waves, ports, devices, supply)
    except (OSError, measure.MeasurementError) as error:
        print(f"switch_stress_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    print(f"worst junction at {where['junction']}, peak pair at {where['peak']}, "
          f"longest above vdd at {where['above']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
