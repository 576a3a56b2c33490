"""Runs of the real-number model with the sequencer (Verilator build of model/model_tb.sv)."""

import subprocess
from pathlib import Path

from badger_trim import measure

ROOT = Path(__file__).resolve().parents[2]
BINARY = ROOT / "build" / "model" / "model_tb"
MODES = ("dc", "sine", "ramp", "dies")


def read_records(path, mode):
    """Trim line, then codes (dc: input and code; sine, ramp: index and code) or dies, then the end line."""
    result = {"codes": [], "inputs": [], "dies": []}
    ended = False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "trim" and len(fields) == 4:
                result["trim"], result["cal_a"], result["cal_b"] = (int(field) for field in fields[1:])
            elif fields[0] == "code" and len(fields) == 3:
                result["inputs"].append(float(fields[1]))
                result["codes"].append(int(fields[2]))
            elif fields[0] == "die" and len(fields) == 7:
                result["dies"].append({"trim": int(fields[2]), "cal_a": int(fields[3]), "cal_b": int(fields[4]),
                                       "residual_lsb": float(fields[5]), "untrimmed_lsb": float(fields[6])})
            elif fields[0] == "end" and len(fields) == 2:
                ended = True
            else:
                raise ValueError
        except ValueError:
            raise measure.MeasurementError(f"model output: unreadable line {line!r}") from None
    if not ended:
        raise measure.MeasurementError("model output: the run did not finish")
    if mode == "dies" and not result["dies"]:
        raise measure.MeasurementError("model output: no dies")
    if mode != "dies" and ("trim" not in result or not result["codes"]):
        raise measure.MeasurementError("model output: no trim word or no codes")
    return result


def run(parameter_file, mode, folder, inputs=None, samples=None, cycles=None, amplitude_v=None,
        noise=False, seed=1, count=None, binary=BINARY):
    if mode not in MODES:
        raise measure.MeasurementError(f"unknown model mode {mode}")
    if not Path(binary).exists():
        raise measure.MeasurementError(f"{binary} is missing: run make model")
    folder = Path(folder)
    out = folder / f"model_{mode}.txt"
    arguments = [str(binary), f"+parameters={parameter_file}", f"+mode={mode}", f"+out={out}",
                 f"+seed={seed}", f"+noise={1 if noise else 0}"]
    if mode == "dc":
        listing = folder / "model_inputs.txt"
        listing.write_text("".join(f"{volts:.6f}\n" for volts in inputs))
        arguments.append(f"+inputs={listing}")
    for name, value in (("samples", samples), ("cycles", cycles), ("amplitude", amplitude_v), ("count", count)):
        if value is not None:
            arguments.append(f"+{name}={value}")
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    (folder / f"model_{mode}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasurementError(f"model run {mode} failed: {(result.stdout + result.stderr)[-500:]}")
    return read_records(out, mode)
