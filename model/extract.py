"""Array parameters from an AC simulation of the drawn or schematic cdac at a corner."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .array import Leak, VCM, VREF
from .draws import Parameters

FREQUENCY = 1e6
CAP_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
BANK_SIDE_UM = 1.67
BANK_SIGMA = 0.01 / BANK_SIDE_UM
LEAK_STEP = 0.025
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def unit_capacitance(cap_corner, side_um):
    """One square cap_cmim unit: area and perimeter terms of the kit's model."""
    return CAP_SCALE[cap_corner] * 1.5e-15 * side_um ** 2 + 40e-18 * 4 * side_um


def _length_um(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the length {text!r}")
    return float(match[1]) * SCALE[match[2]] * 1e6


def unit_side_um(netlist):
    """Side of the MSB unit capacitor on XP and BP9 in a netlist, which every unit of the array shares."""
    sides = set()
    for line in Path(netlist).read_text().lower().splitlines():
        fields = line.split()
        if "cap_cmim" in fields and fields[1:3] == ["xp", "bp9"]:
            sizes = dict(re.findall(r"\b([wl])\s*=\s*(\S+)", line))
            if set(sizes) != {"w", "l"}:
                raise ValueError(f"a unit capacitor has no w or l: {line}")
            width, length = _length_um(sizes["w"]), _length_um(sizes["l"])
            if abs(width - length) > 1e-6:
                raise ValueError(f"a unit capacitor is not square: {line}")
            sides.add(round(width, 4))
    if len(sides) != 1:
        raise ValueError(f"{netlist} holds {len(sides)} sizes of MSB unit between XP and BP9, one expected")
    return sides.pop()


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


def leak_deck(header, netlist, word, swept):
    """DC sweep of one top node with the switches off and every other top node at VCM."""
    trim = " ".join(f"trim{bit}" for bit in range(5))
    trimb = " ".join(f"trimb{bit}" for bit in range(5))
    plates = " ".join(f"b{side}{index}" for side in "pn" for index in range(12))
    lines = [f"* top-node leakage, word {word}, {swept} swept", f".include {header}", f".include {netlist}",
             "Vdd vdd 0 {vdd}", f"Vcm vcm 0 {VCM}"]
    lines += [f"Vt{bit} trim{bit} 0 {{vdd*{(word >> bit) & 1}}}" for bit in range(5)]
    lines += [f"V{node} {node} 0 {VCM}" for node in ("xp", "xn", "lp", "ln")]
    lines += [f"Vb{plate} {plate} 0 {VREF / 2}" for plate in plates.split()]
    lines += [f"Xdac xp xn lp ln {plates} {trim} {trimb} vcm 0 cdac",
              "Xwires xp xn lp ln 0 cdac_wires",
              f"Xtrim {trim} {trimb} vdd 0 trimbuf",
              "Xtop xp xn lp ln vcm 0 vdd 0 topsw",
              "Xcomp xp xn vdd 0 cmp vdd 0 comp",
              f".dc V{swept} 0 {VREF} {LEAK_STEP}",
              ".control", "run", f"print -i(V{swept})", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leak_currents(folder, header, netlist, word, swept):
    """Current out of one top node at each voltage from 0 to VREF."""
    path = Path(folder) / f"leak_{swept}.sp"
    path.write_text(leak_deck(header, netlist, word, swept))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=600)
    rows = re.findall(r"(?m)^\s*(\d+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", done.stdout)
    volts = np.array([float(row[1]) for row in rows])
    expected = np.arange(0, VREF + LEAK_STEP / 2, LEAK_STEP)
    if done.returncode or re.search(r"(?m)^(Error|ERROR)", done.stdout) or volts.shape != expected.shape \
            or not np.allclose(volts, expected, atol=1e-6):
        raise RuntimeError(f"leakage run failed: {path}\n{done.stdout[-1500:]}")
    return volts, np.array([float(row[2]) for row in rows])


def leakage(folder, header, netlist, word=16):
    """Leakage of X and L through their off switches at the corner, at the mid trim word."""
    volts, x_amps = leak_currents(folder, header, netlist, word, "xp")
    _, l_amps = leak_currents(folder, header, netlist, word, "lp")
    return Leak(tuple(volts), tuple(x_amps), tuple(l_amps))


def parameters(folder, header, netlist, cap_corner, noise=0.0):
    side_um = unit_side_um(netlist)
    unit = unit_capacitance(cap_corner, side_um)
    totals = {}
    for word in (0, 31):
        totals[word] = solve(unit, respond(folder, header, netlist, word, "bp9"), respond(folder, header, netlist, word, "bp4"))
    (x_low, l_low, bridge_low), (_, _, bridge_high) = totals[0], totals[31]
    bank = tuple((bridge_high - bridge_low) * 2 ** bit / 31 for bit in range(5))
    x_other = x_low - 32 * unit - bridge_low - sum(bank)
    l_other = l_low - 32 * unit - bridge_low
    return Parameters(unit, bridge_low, bank, x_other, l_other, 0.01 / side_um, (BANK_SIGMA,) * 5, noise,
                      leakage(folder, header, netlist))


def from_environment(folder):
    return parameters(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ.get("SIGNOFF_CAP", "typ"))
