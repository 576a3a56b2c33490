#!/usr/bin/env python3
"""Trim bench: the start-up trim on the whole ADC, then the bridge error with the trim word forced."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
from badger_trim import measure  # noqa: E402

TCLK = 625e-9
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|measure\s+\S+\s+failed",
                   re.IGNORECASE)

SEARCH_DECK = """badger-trim trim: reset and the two trim passes
.include {header}
.include {netlist}
.include {sar_adc}
{sequencer_io}
.include {root}/benches/adc_fixture.inc
vstart start 0 {{vdd}}
.param tclk = 625n
.param trst = {{2.5*tclk}}
.param tripple = 1
.param ripple = 0
.csparam tclk = {{tclk}}
vinp_src vinp_s 0 {{vcm}}
vinn_src vinn_s 0 {{vcm}}
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k
.control
set num_threads=1
save v(cal_done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(cal_a0) v(cal_a1) v(cal_a2) v(cal_a3) v(cal_a4)
+ v(cal_b0) v(cal_b1) v(cal_b2) v(cal_b3) v(cal_b4) v(clk) v(xadc.cm_d) v(xadc.lsbp_ud) v(xadc.lsbp_dd)
+ v(xadc.lsbn_ud) v(xadc.lsbn_dd) v(xadc.bp5) v(xadc.bp4) v(xadc.bn5) v(xadc.bn4)
tran 5n {tstop}
let trimcode = v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4)
let codea = v(cal_a0) + 2*v(cal_a1) + 4*v(cal_a2) + 8*v(cal_a3) + 16*v(cal_a4)
let codeb = v(cal_b0) + 2*v(cal_b1) + 4*v(cal_b2) + 8*v(cal_b3) + 16*v(cal_b4)
meas tran t_done when v(cal_done)=0.5 rise=1
meas tran trim_word find trimcode at={tend}
meas tran cal_a find codea at={tend}
meas tran cal_b find codeb at={tend}
* clock 2 of each pass: cm and the LSB-node resets open, then b5 and b4 swap
meas tran pass_a_cm_open when v(xadc.cm_d)=0.6 fall=1 td={a1}
meas tran pass_a_reset_open when v(xadc.lsbp_ud)=0.6 rise=1 td={a1}
meas tran pass_a_b5_move when v(xadc.bp5)=0.5 cross=1 td={a2}
meas tran pass_a_b4_move when v(xadc.bp4)=0.5 cross=1 td={a2}
meas tran pass_b_cm_open when v(xadc.cm_d)=0.6 fall=1 td={b1}
meas tran pass_b_reset_open when v(xadc.lsbp_dd)=0.6 fall=1 td={b1}
meas tran pass_b_b5_move when v(xadc.bp5)=0.5 cross=1 td={b2}
meas tran pass_b_b4_move when v(xadc.bp4)=0.5 cross=1 td={b2}
.endc
.end
"""

FORCED_DECK = """badger-trim trim: bridge error with the trim word forced
.include {header}
.include {netlist}
.include {sar_adc}
.include {root}/benches/adc_fixture.inc
.include {root}/benches/trim_forced.inc
.param tclk = 625n
.param trst = 0
.param tripple = 1
.param ripple = 0
.param t0 = 0 t1 = 0 t2 = 0 t3 = 0 t4 = 0
vinp_src vinp_s 0 {{vcm}}
vinn_src vinn_s 0 {{vcm}}
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k
.control
set num_threads=1
save v(xadc.top_p) v(xadc.top_n)
tran 2n 1.6u
let vtop = v(xadc.top_p) - v(xadc.top_n)
meas tran v_before find vtop at=590n
meas tran v_swapped find vtop at=890n
meas tran v_returned find vtop at=1190n
let untrimmed_swap = v_swapped - v_before
let untrimmed_b5 = v_returned - v_swapped
echo "untrimmed_swap_v = $&untrimmed_swap"
echo "untrimmed_b5_v = $&untrimmed_b5"
alterparam t0 = {t0}
alterparam t1 = {t1}
alterparam t2 = {t2}
alterparam t3 = {t3}
alterparam t4 = {t4}
reset
tran 2n 1.6u
let vtop = v(xadc.top_p) - v(xadc.top_n)
meas tran v_before find vtop at=590n
meas tran v_swapped find vtop at=890n
meas tran v_returned find vtop at=1190n
let trimmed_swap = v_swapped - v_before
let trimmed_b5 = v_returned - v_swapped
echo "trimmed_swap_v = $&trimmed_swap"
echo "trimmed_b5_v = $&trimmed_b5"
.endc
.end
"""


def run(deck_text, name, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or bad:
        raise measure.MeasurementError(f"{name}: ngspice failed: " + "; ".join(bad[:5]))
    return log.splitlines()


def moved_wire_level(folder, delta_f):
    """A copy of sar_adc.spice with the LSB-node route estimate of both sides moved by delta_f farads."""
    text = (ROOT / "spice/sar_adc.spice").read_text()
    wires = re.findall(r"^(clsb_[pn] lsb_[pn] vss )(\S+)$", text, re.MULTILINE)
    if len(wires) != 2:
        raise measure.MeasurementError("sar_adc has no LSB-node route estimate to move")
    for prefix, value in wires:
        farads = float(value.replace("f", "e-15"))
        text = text.replace(prefix + value, f"{prefix}{farads + delta_f:.4g}")
    copy = folder / "sar_adc_moved_wire.spice"
    copy.write_text(text)
    return str(copy)


def wider_bridge_netlist(netlist, folder, area_ratio):
    """A copy of the cells with the bridge capacitor's area scaled by area_ratio."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.param cb_side=(\S+)u$", text, re.MULTILINE)
    if not match:
        raise measure.MeasurementError("main_dac has no cb_side parameter to scale")
    side = float(match.group(1)) * area_ratio ** 0.5
    copy = folder / "cells_wider_bridge.spice"
    copy.write_text(text.replace(match.group(0), f".param cb_side={side:.4f}u"))
    return str(copy)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lsb-wire-delta", type=float, default=0.0,
                        help="design run: move the LSB-node route estimate by this many farads")
    parser.add_argument("--bridge-area", type=float, default=1.0,
                        help="design run on the schematic: scale the bridge capacitor's area by this ratio")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    sar_adc = ROOT / "spice/sar_adc.spice"
    if args.lsb_wire_delta:
        sar_adc = moved_wire_level(folder, args.lsb_wire_delta)
    if args.bridge_area != 1.0:
        netlist = wider_bridge_netlist(netlist, folder, args.bridge_area)
    common = {"header": os.environ["SIGNOFF_HEADER"], "netlist": netlist, "root": ROOT, "sar_adc": sar_adc}
    sequencer_io = (ROOT / "benches/sequencer_io.inc").read_text().replace("$ROOT", str(ROOT))
    tstop = 18.5 * TCLK
    # pass A clock 1 starts 3 clocks after time zero, pass B 7 clocks later; plate windows open just before clock 2
    windows = {"a1": f"{3.05 * TCLK:.4g}", "a2": f"{3.8 * TCLK:.4g}", "b1": f"{10.05 * TCLK:.4g}", "b2": f"{10.8 * TCLK:.4g}"}
    try:
        search = measure.read_figures(
            run(SEARCH_DECK.format(sequencer_io=sequencer_io, tstop=f"{tstop:.4g}", tend=f"{tstop - 20e-9:.4g}", **windows, **common), "search", folder),
            ["trim_word", "cal_a", "cal_b", "t_done",
             "pass_a_cm_open", "pass_a_reset_open", "pass_a_b5_move", "pass_a_b4_move",
             "pass_b_cm_open", "pass_b_reset_open", "pass_b_b5_move", "pass_b_b4_move"])
        trim = int(round(search["trim_word"]))
        bits = {f"t{k}": (trim >> k) & 1 for k in range(5)}
        forced = measure.read_figures(
            run(FORCED_DECK.format(**bits, **common), "forced", folder),
            ["untrimmed_swap_v", "untrimmed_b5_v", "trimmed_swap_v", "trimmed_b5_v"])
        # pass B's swap lowers b5 and raises the LSB side, so the top plate moves by +E
        untrimmed = measure.bridge_error_lsb(-forced["untrimmed_swap_v"], forced["untrimmed_b5_v"])
        trimmed = measure.bridge_error_lsb(-forced["trimmed_swap_v"], forced["trimmed_b5_v"])
    except (OSError, KeyError, measure.MeasurementError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1

    print(f"cal_a = {search['cal_a']:.0f}")
    print(f"cal_b = {search['cal_b']:.0f}")
    print(f"trim_word = {trim}")
    print(f"untrimmed_error_lsb = {untrimmed:.4g}")
    print(f"bridge_error_signed_lsb = {trimmed:.4g}")
    print(f"bridge_error_lsb = {abs(trimmed):.4g}")
    for name in ("a", "b"):
        reset_open = max(search[f"pass_{name}_cm_open"], search[f"pass_{name}_reset_open"])
        plate_move = min(search[f"pass_{name}_b5_move"], search[f"pass_{name}_b4_move"])
        print(f"pass {name} clock 2: cm opens at {search[f'pass_{name}_cm_open'] * 1e9:.1f} ns, "
              f"LSB reset at {search[f'pass_{name}_reset_open'] * 1e9:.1f} ns, "
              f"b5 moves at {search[f'pass_{name}_b5_move'] * 1e9:.1f} ns, "
              f"b4 at {search[f'pass_{name}_b4_move'] * 1e9:.1f} ns")
        print(f"pass_{name}_switch_lead_ns = {(plate_move - reset_open) * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
