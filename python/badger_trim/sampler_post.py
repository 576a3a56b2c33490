#!/usr/bin/env python3
"""Tracking distortion of the sampler bench from its coherent record of the top-plate difference."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from badger_trim import measure  # noqa: E402

WAVE_FILE = "sampler_wave.txt"
HARMONICS = 20
REPORTED = (2, 3, 4, 5)
MIN_CYCLES = 3
# whole cycles to within 1% of a time step
COHERENCE = 0.01
GRID = 1e-3


def read_wave(path):
    """Time and value columns of a wrdata file with a header line of vector names."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise measure.MeasurementError(f"{path}: empty")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise measure.MeasurementError(f"{path}:{number}: expected time and value: {line!r}")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise measure.MeasurementError(f"{path}:{number}: not a number: {line!r}") from None
    data = np.array(rows, dtype=float)
    if data.size == 0:
        raise measure.MeasurementError(f"{path}: no samples")
    if not np.all(np.isfinite(data)):
        raise measure.MeasurementError(f"{path}: a sample is not finite")
    return data[:, 0], data[:, 1]


def whole_cycles(times, fin):
    """The samples that cover a whole number of cycles exactly, and that number."""
    if len(times) < 16:
        raise measure.MeasurementError("record too short")
    steps = np.diff(times)
    step = float(np.mean(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > GRID * step:
        raise measure.MeasurementError("record is not on a uniform time grid")

    # wrdata after linearize keeps both end points, so the last one repeats the first phase
    for count in (len(times) - 1, len(times)):
        cycles = count * step * fin
        if abs(cycles - round(cycles)) < COHERENCE * step * fin:
            cycles = round(cycles)
            if cycles < MIN_CYCLES:
                raise measure.MeasurementError(f"record holds {cycles} cycles, fewer than {MIN_CYCLES}")
            return count, cycles
    raise measure.MeasurementError(f"record of {len(times) * step * fin:.4f} cycles is not coherent")


def phasors(values, cycles):
    """Complex peak amplitude of the fundamental and of harmonics 2 to HARMONICS, from one coherent record."""
    count = len(values)
    if HARMONICS * cycles >= count / 2:
        raise measure.MeasurementError("time step too coarse for the harmonics")
    spectrum = np.fft.rfft(values - np.mean(values))
    return [2 * spectrum[k * cycles] / count for k in range(1, HARMONICS + 1)]


def harmonics(values, cycles):
    """Peak amplitude of the fundamental and of harmonics 2 to HARMONICS, from one coherent record."""
    return [abs(phasor) for phasor in phasors(values, cycles)]


def relative_phase(harmonic_phasors, order):
    """Phase of a harmonic against the fundamental's, in radians from -pi to pi.

    It is the phase of X_k / X_1^k, which a shift of the record's time origin leaves alone. It
    is zero when the harmonic comes from a positive coefficient of x^k."""
    fundamental = harmonic_phasors[0]
    if abs(fundamental) == 0:
        raise measure.MeasurementError("no fundamental")
    return float(np.angle(harmonic_phasors[order - 1] / fundamental ** order))


def signed_ratio(harmonic_phasors, order):
    """Amplitude of a harmonic over the fundamental's, negative when it is more out of phase than in."""
    ratio = abs(harmonic_phasors[order - 1]) / abs(harmonic_phasors[0])
    return ratio if math.cos(relative_phase(harmonic_phasors, order)) >= 0 else -ratio


def distortion(times, values, fin):
    count, cycles = whole_cycles(times, fin)
    return record_distortion(values[:count], cycles)


def record_distortion(values, cycles):
    """Fundamental, HD2 to HD5 and THD of a record that holds exactly this many cycles."""
    amplitudes = harmonics(values, cycles)
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise measure.MeasurementError("no fundamental")
    result = {"fundamental_v": fundamental}
    for k in REPORTED:
        result[f"hd{k}_dbc"] = 20 * math.log10(max(amplitudes[k - 1], 1e-300) / fundamental)
    harmonic_power = sum(a * a for a in amplitudes[1:])
    result["thd_db"] = 10 * math.log10(max(harmonic_power, 1e-300) / fundamental ** 2)
    return result


def record(lines, wave_path):
    """The deck's printed figures, and its record cut to whole cycles with their number."""
    printed = measure.read_figures(lines, ["fin_hz", "record_cycles", "amplitude_v"])
    times, values = read_wave(wave_path)
    count, cycles = whole_cycles(times, printed["fin_hz"])
    if cycles != round(printed["record_cycles"]):
        raise measure.MeasurementError("the record holds a different number of cycles than the deck ran")
    return printed, values[:count], cycles


def figures(lines, wave_path):
    printed, values, cycles = record(lines, wave_path)
    result = record_distortion(values, cycles)
    if abs(result["fundamental_v"] - printed["amplitude_v"]) > 0.2 * printed["amplitude_v"]:
        raise measure.MeasurementError(
            f"fundamental {result['fundamental_v']:.4g} V is far from the source's {printed['amplitude_v']:.4g} V")
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    log = Path(argv[0]) if argv else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    wave = log.parent / WAVE_FILE
    return measure.post_main("sampler_post", lambda lines: figures(lines, wave), [str(log)])


if __name__ == "__main__":
    sys.exit(main())
