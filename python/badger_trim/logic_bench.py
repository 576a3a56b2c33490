#!/usr/bin/env python3
"""Logic bench: the sequencer's self-checking testbenches around the model, and its reset test, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["model/sar_adc_model.sv", "rtl/sar_sequencer.sv", "rtl/clock_gate.sv"]
BENCHES = {"sar_sequencer_tb": "failures", "sar_sequencer_request_tb": "failures",
           "sar_sequencer_reset_tb": "reset_unknowns"}
REQUEST_TIMING = ["start_to_sample_on_clocks", "start_to_sampling_edge_clocks", "start_to_valid_clocks"]


class BenchError(Exception):
    pass


def run_bench(bench, folder, sources=SOURCES, extra=()):
    """Compile and run one testbench; return its log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-Irtl", "-o", str(image), *sources,
                               f"tests/sequencer/{bench}.sv"], cwd=ROOT, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{bench} does not compile: {compiled.stderr[-1000:]}")
    result = subprocess.run(["vvp", "-n", str(image), *extra], cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{bench}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{bench} stopped: {log[-1000:]}")
    return log


def figure(log, name):
    values = re.findall(rf"^\s*{name}\s*=\s*(\d+)\s*$", log, re.MULTILINE)
    if not values:
        raise BenchError(f"{name} not printed")
    return int(values[-1])


def summary(logs):
    """Each bench's figure added up over the benches, and the request timing, from their logs."""
    figures = {}
    for bench, name in BENCHES.items():
        if bench not in logs:
            raise BenchError(f"no log of {bench}")
        figures[name] = figures.get(name, 0) + figure(logs[bench], name)
    for name in REQUEST_TIMING:
        figures[name] = figure(logs["sar_sequencer_request_tb"], name)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    try:
        logs = {}
        for bench in BENCHES:
            logs[bench] = run_bench(bench, folder)
            for line in logs[bench].splitlines():
                if line.startswith("FAIL") or line.startswith("E added"):
                    print(line)
        for name, value in summary(logs).items():
            print(f"{name} = {value}")
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
