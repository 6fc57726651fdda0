#!/usr/bin/env python3
"""Supply and reference power over four conversions, plus the controller."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import convert  # noqa: E402

CODES = [20, 511, 888, 333]
MID_WORD = 16


def controller_uw():
    done = subprocess.run(["bash", "benches/ctrl_power.sh"], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="", flush=True)
    found = re.findall(r"(?m)^ctrl_power_uw\s*=\s*(\S+)", done.stdout)
    if done.returncode or not found:
        raise RuntimeError(f"the controller power run failed:\n{done.stderr[-1500:]}")
    return float(found[-1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    start = convert.FIRST_TRACK + convert.CYCLES * convert.PERIOD
    stop = start + convert.CYCLES * convert.PERIOD * len(CODES)
    window = f"from={start:.9g} to={stop:.9g}"
    measures = [f"meas tran vdd_current avg i(vdd) {window}", f"meas tran vref_current avg i(vref) {window}"]
    text = convert.deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], MID_WORD, vdd, CODES, measures)
    found = convert.simulate(folder, text, ["vdd_current", "vref_current"], stem="power")
    supply_uw = -found["vdd_current"] * vdd * 1e6
    reference_uw = -found["vref_current"] * convert.VREF * 1e6
    if supply_uw <= 0 or reference_uw <= 0:
        raise RuntimeError("a supply delivered no power, so the sources are wired wrong")
    logic_uw = controller_uw()
    print(f"supply_uw = {supply_uw:.3f}")
    print(f"reference_uw = {reference_uw:.3f}")
    print(f"total_uw = {supply_uw + reference_uw + logic_uw:.3f}")


if __name__ == "__main__":
    main()
