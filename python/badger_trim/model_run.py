"""Runs of the real-number model with the sequencer (Verilator build of model/model_tb.sv)."""

import math
import subprocess
from pathlib import Path

import numpy as np

from badger_trim import measure

ROOT = Path(__file__).resolve().parents[2]
BINARY = ROOT / "build" / "model" / "model_tb"
MODES = ("dc", "sine", "ramp", "dies", "linearity")
TRIM_WORDS = 32


def read_records(path, mode):
    """Trim line, then codes (dc: input and code; sine, ramp: index and code) or dies, then the end line.

    In linearity mode every die line is followed by its transition levels (the search's conversions,
    its widest bracket in volts and levels 1 up, in volts), and the first dies also by their sine
    codes, each on one line that starts with the die's number."""
    result = {"codes": [], "inputs": [], "dies": [], "levels": [], "level_widths": [], "level_conversions": [],
              "sines": []}
    ended = False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if ended:
                raise ValueError
            if fields[0] in ("levels", "sine"):
                read_die_record(result, fields)
            elif fields[0] == "trim" and len(fields) == 4:
                result["trim"], result["cal_a"], result["cal_b"] = (int(field) for field in fields[1:])
            elif fields[0] == "code" and len(fields) == 3:
                result["inputs"].append(float(fields[1]))
                result["codes"].append(int(fields[2]))
            elif fields[0] == "errors":
                read_die_errors(result, fields)
            elif fields[0] == "die" and len(fields) == 7:
                result["dies"].append({"die": int(fields[1]), "trim": int(fields[2]), "cal_a": int(fields[3]),
                                       "cal_b": int(fields[4]), "residual_lsb": float(fields[5]),
                                       "untrimmed_lsb": float(fields[6])})
            elif fields[0] == "end" and len(fields) == 2:
                ended = True
            else:
                raise ValueError
        except ValueError:
            raise measure.MeasurementError(f"model output: unreadable line {line!r}") from None
    if not ended:
        raise measure.MeasurementError("model output: the run did not finish")
    if mode in ("dies", "linearity") and not result["dies"]:
        raise measure.MeasurementError("model output: no dies")
    with_errors = ["errors_lsb" in die for die in result["dies"]]
    if any(with_errors) and not all(with_errors):
        raise measure.MeasurementError(f"model output: die {with_errors.index(False)} has no bridge errors")
    if mode == "linearity":
        for number, die in enumerate(result["dies"]):
            if die["die"] != number:
                raise measure.MeasurementError(f"model output: die {die['die']} where die {number} was due")
        if len(result["levels"]) != len(result["dies"]):
            raise measure.MeasurementError(f"model output: die {len(result['levels'])} has no levels")
    elif mode != "dies" and ("trim" not in result or not result["codes"]):
        raise measure.MeasurementError("model output: no trim word or no codes")
    return result


def read_die_errors(result, fields):
    """The bridge error at every trim word of the die last read."""
    if not result["dies"] or int(fields[1]) != result["dies"][-1]["die"] or len(fields) != 2 + TRIM_WORDS:
        raise ValueError
    die = result["dies"][-1]
    if "errors_lsb" in die:
        raise ValueError
    errors = [float(field) for field in fields[2:]]
    if not all(math.isfinite(error) for error in errors):
        raise ValueError
    die["errors_lsb"] = errors


def read_die_record(result, fields):
    """A levels or sine line of the die last read, in the order die, levels, sine. Sines are kept by
    the first dies only, so a sine may follow only the levels of the die after the last sine."""
    if len(fields) < (3 if fields[0] == "sine" else 5):
        raise ValueError
    kind = fields[0]
    die = int(fields[1])
    if kind == "sine":
        values = [int(field) for field in fields[2:]]
        if die != len(result["levels"]) - 1 or die != len(result["sines"]) or not values:
            raise ValueError
        result["sines"].append(np.array(values))
        return
    conversions = int(fields[2])
    width = float(fields[3])
    values = [float(field) for field in fields[4:]]
    if die != len(result["dies"]) - 1 or die != len(result["levels"]) or conversions < len(values) or not values:
        raise ValueError
    if not (width > 0 and math.isfinite(width) and all(math.isfinite(value) for value in values)):
        raise ValueError
    result["levels"].append(np.array(values))
    result["level_widths"].append(width)
    result["level_conversions"].append(conversions)


def run(parameter_file, mode, folder, inputs=None, samples=None, cycles=None, amplitude_v=None,
        noise=False, seed=1, count=None, sine_samples=None, sine_amplitude_v=None, sine_dies=None,
        level_width_v=None, errors=False, binary=BINARY):
    if mode not in MODES:
        raise measure.MeasurementError(f"unknown model mode {mode}")
    if not Path(binary).exists():
        raise measure.MeasurementError(f"{binary} is missing: run make model")
    folder = Path(folder)
    out = folder / f"model_{mode}.txt"
    arguments = [str(binary), f"+parameters={parameter_file}", f"+mode={mode}", f"+out={out}",
                 f"+seed={seed}", f"+noise={1 if noise else 0}"]
    if errors:
        arguments.append("+errors=1")
    if mode == "dc":
        listing = folder / "model_inputs.txt"
        listing.write_text("".join(f"{volts:.6f}\n" for volts in inputs))
        arguments.append(f"+inputs={listing}")
    for name, value in (("samples", samples), ("cycles", cycles), ("amplitude", amplitude_v), ("count", count),
                        ("sine_samples", sine_samples), ("sine_amplitude", sine_amplitude_v),
                        ("sine_dies", sine_dies), ("level_width", level_width_v)):
        if value is not None:
            arguments.append(f"+{name}={value}")
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    (folder / f"model_{mode}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasurementError(f"model run {mode} failed: {(result.stdout + result.stderr)[-500:]}")
    return read_records(out, mode)
