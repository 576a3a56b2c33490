#!/usr/bin/env python3
"""Logic bench: the sequencer's self-checking testbench around the model, and its reset test, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["model/sar_adc_model.sv", "rtl/sar_sequencer.sv", "rtl/clock_gate.sv"]
BENCHES = {"sar_sequencer_tb": "failures", "sar_sequencer_reset_tb": "reset_unknowns"}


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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    try:
        for bench, name in BENCHES.items():
            log = run_bench(bench, folder)
            for line in log.splitlines():
                if line.startswith("FAIL") or line.startswith("E added"):
                    print(line)
            print(f"{name} = {figure(log, name)}")
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
