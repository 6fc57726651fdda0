"""Array parameters from an AC simulation of the drawn or schematic cdac at a corner."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .draws import Parameters

FREQUENCY = 1e6
UNIT_AREA_UM2 = 49.0
UNIT_PERIMETER_UM = 28.0
CAP_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
BANK_SIGMA = 0.01 / np.sqrt(1.3)


def unit_capacitance(cap_corner):
    """One 7 x 7 um cap_cmim: area and perimeter terms of the kit's model."""
    return CAP_SCALE[cap_corner] * 1.5e-15 * UNIT_AREA_UM2 + 40e-18 * UNIT_PERIMETER_UM


def deck(header, netlist, word, driven):
    trim = " ".join(f"trim{bit}" for bit in range(5))
    trimb = " ".join(f"trimb{bit}" for bit in range(5))
    plates_p = " ".join(f"bp{index}" for index in range(12))
    plates_n = " ".join(f"bn{index}" for index in range(12))
    lines = [f"* array response, word {word}, {driven} driven", f".include {header}", f".include {netlist}",
             "Vdd vdd 0 {vdd}", "Vcm vcm 0 0.45"]
    lines += [f"Vt{bit} trim{bit} 0 {{vdd*{(word >> bit) & 1}}}" for bit in range(5)]
    lines += [f"V{name} {name} 0 0" + (" ac 1" if name == driven else "") for name in plates_p.split() + plates_n.split()]
    lines += [f"Xdac xp xn lp ln {plates_p} {plates_n} {trim} {trimb} vcm 0 cdac",
              "Xwires xp xn lp ln 0 cdac_wires",
              f"Xtrim {trim} {trimb} vdd 0 trimbuf",
              "Xtop xp xn lp ln vcm 0 vdd 0 topsw",
              "Xcomp xp xn vdd 0 cmp vdd 0 comp",
              f".ac lin 1 {FREQUENCY} {FREQUENCY}",
              ".control", "run", "print vr(xp) vr(lp)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def respond(folder, header, netlist, word, driven):
    path = Path(folder) / f"array_w{word}_{driven}.sp"
    path.write_text(deck(header, netlist, word, driven))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=600)
    found = dict(re.findall(r"(?m)^vr\((xp|lp)\)\s*=\s*(\S+)", done.stdout))
    if done.returncode or len(found) != 2 or re.search(r"(?m)^(Error|ERROR)", done.stdout):
        raise RuntimeError(f"array AC run failed: {path}\n{done.stdout[-1500:]}")
    return float(found["xp"]), float(found["lp"])


def solve(unit, msb_response, lsb_response, weight=16):
    """Total X and L capacitance and the bridge from the responses to one MSB and one LSB plate."""
    x_from_msb, l_from_msb = msb_response
    x_from_lsb, l_from_lsb = lsb_response
    if min(x_from_msb, l_from_msb, x_from_lsb, l_from_lsb) <= 0:
        raise ValueError("every response of the array must be positive")
    bridge_over_l = l_from_msb / x_from_msb
    bridge_over_x = x_from_lsb / l_from_lsb
    x_total = weight * unit / (x_from_msb * (1 - bridge_over_l * bridge_over_x))
    bridge = bridge_over_x * x_total
    return x_total, bridge / bridge_over_l, bridge


def parameters(folder, header, netlist, cap_corner, noise=0.0):
    unit = unit_capacitance(cap_corner)
    totals = {}
    for word in (0, 31):
        totals[word] = solve(unit, respond(folder, header, netlist, word, "bp9"), respond(folder, header, netlist, word, "bp4"))
    (x_low, l_low, bridge_low), (_, _, bridge_high) = totals[0], totals[31]
    bank = tuple((bridge_high - bridge_low) * 2 ** bit / 31 for bit in range(5))
    x_other = x_low - 32 * unit - bridge_low - sum(bank)
    l_other = l_low - 32 * unit - bridge_low
    return Parameters(unit, bridge_low, bank, x_other, l_other, 0.01 / np.sqrt(UNIT_AREA_UM2), (BANK_SIGMA,) * 5, noise)


def from_environment(folder):
    return parameters(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ.get("SIGNOFF_CAP", "typ"))
