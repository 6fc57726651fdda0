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

GROUPS = [[20, 511], [888, 333]]
MID_WORD = 16


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # Route the controller while the converter runs
    print("starting the controller power run", flush=True)
    controller_log = folder / "controller.log"
    with open(controller_log, "w") as log:
        controller = subprocess.Popen(["bash", "benches/ctrl_power.sh"], cwd=ROOT, stdout=log,
                                      stderr=subprocess.STDOUT, text=True)

    # Average currents over whole conversions, two runs in parallel
    names = ["vdd_current", "vref_current"]
    runs = []
    for index, group in enumerate(GROUPS):
        window = f"from={convert.FIRST_TRACK:.9g} to={convert.FIRST_TRACK + convert.CYCLES * convert.PERIOD * len(group):.9g}"
        measures = [f"meas tran vdd_current avg i(vdd) {window}", f"meas tran vref_current avg i(vref) {window}"]
        stem = f"power_{index}"
        text = convert.deck(header, netlist, MID_WORD, vdd, group, measures, stem)
        runs.append((stem, convert.start(folder, text, stem)))
    found = [convert.finish(folder, process, names, stem) for stem, process in runs]
    supply_uw = -sum(run["vdd_current"] for run in found) / len(found) * vdd * 1e6
    reference_uw = -sum(run["vref_current"] for run in found) / len(found) * convert.VREF * 1e6
    if supply_uw <= 0 or reference_uw <= 0:
        raise RuntimeError("a supply delivered no power, so the sources are wired wrong")

    # Controller from OpenSTA
    controller.wait()
    output = controller_log.read_text()
    print(output, end="", flush=True)
    figures = re.findall(r"(?m)^ctrl_power_uw\s*=\s*(\S+)", output)
    if controller.returncode or not figures:
        raise RuntimeError("the controller power run failed; see controller.log")
    logic_uw = float(figures[-1])

    print(f"supply_uw = {supply_uw:.3f}")
    print(f"reference_uw = {reference_uw:.3f}")
    print(f"controller_uw = {logic_uw:.3f}")
    print(f"total_uw = {supply_uw + reference_uw + logic_uw:.3f}")


if __name__ == "__main__":
    main()
