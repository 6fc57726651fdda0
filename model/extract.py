"""Array parameters from an AC simulation of the drawn or schematic cdac at a corner."""

import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np

from .array import Leak, VCM, VREF
from .draws import Parameters, Sides

FREQUENCY = 1e6
READ_WORDS = tuple(range(32))
# sampling unit on X and termination on L, the only plates that reach one top node alone
PLATES = {"p": ("bp10", "bp11"), "n": ("bn10", "bn11")}
HOLD_HENRY = 1e9
RECIPROCITY = 0.001
ADDITIVE = 0.01
TRIM_VDD = 1.2
TRIM_TEMP = 27.0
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


def unit_side_um(netlist, side="p"):
    """Side of the MSB unit capacitor between X and bit 9 of one side, which every unit of that side shares."""
    sides = set()
    for line in Path(netlist).read_text().lower().splitlines():
        fields = line.split()
        if "cap_cmim" in fields and fields[1:3] == [f"x{side}", f"b{side}9"]:
            sizes = dict(re.findall(r"\b([wl])\s*=\s*(\S+)", line))
            if set(sizes) != {"w", "l"}:
                raise ValueError(f"a unit capacitor has no w or l: {line}")
            width, length = _length_um(sizes["w"]), _length_um(sizes["l"])
            if abs(width - length) > 1e-6:
                raise ValueError(f"a unit capacitor is not square: {line}")
            sides.add(round(width, 4))
    if len(sides) != 1:
        raise ValueError(f"{netlist} holds {len(sides)} sizes of MSB unit between X{side.upper()} and "
                         f"B{side.upper()}9, one expected")
    return sides.pop()


def deck(header, netlist, vdd):
    """AC responses of X and L of each side to its own sampling unit and termination at each word read."""
    trim = " ".join(f"trim{bit}" for bit in range(5))
    trimb = " ".join(f"trimb{bit}" for bit in range(5))
    plates_p = " ".join(f"bp{index}" for index in range(12))
    plates_n = " ".join(f"bn{index}" for index in range(12))
    lines = ["* array responses", f".include {header}", f".include {netlist}", "Vdd vdd 0 {vdd}", f"Vcm vcm 0 {VCM}"]
    lines += [f"Vt{bit} trim{bit} 0 dc 0" for bit in range(5)]
    lines += [f"V{name} {name} 0 dc 0 ac 0" for name in plates_p.split() + plates_n.split()]
    lines += [f"Xdac xp xn lp ln {plates_p} {plates_n} {trim} {trimb} vcm 0 cdac",
              "Xwires xp xn lp ln 0 cdac_wires",
              f"Xtrim {trim} {trimb} vdd 0 trimbuf",
              "Xtop xp xn lp ln vcm 0 vdd 0 topsw",
              "Xcomp xp xn vdd 0 cmp vdd 0 comp"]
    lines += ["* Hold the top nodes at VCM for the operating point alone. Left floating, the operating point",
              "* failed and left them near 0 V instead of at VCM, where a conversion decides."]
    lines += [f"L{node} {node} vcm {HOLD_HENRY:g}" for node in ("xp", "xn", "lp", "ln")]
    lines += [".control"]
    driven = [(side, plate) for side, plates in PLATES.items() for plate in plates]
    for word in READ_WORDS:
        lines += [f"alter vt{bit} dc = {vdd * ((word >> bit) & 1):g}" for bit in range(5)]
        for side, plate in driven:
            lines += [f"alter v{name} acmag = {int(name == plate)}" for _, name in driven]
            lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      f"let x_{word}_{plate} = vr(x{side})", f"let l_{word}_{plate} = vr(l{side})",
                      f"print x_{word}_{plate} l_{word}_{plate}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def respond(folder, header, netlist, vdd, tag=""):
    """{word: {plate: (response of X, response of L on the plate's side)}} from one ngspice run."""
    path = Path(folder) / f"array{tag}.sp"
    path.write_text(deck(header, netlist, vdd))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=600)
    found = {(node, int(word), plate): float(value) for node, word, plate, value
             in re.findall(r"(?m)^([xl])_(\d+)_(b[pn]\d+)\s*=\s*(\S+)\s*$", done.stdout)}
    plates = [plate for pair in PLATES.values() for plate in pair]
    wanted = [(node, word, plate) for node in "xl" for word in READ_WORDS for plate in plates]
    failed = re.search(r"(?m)^(Error|ERROR)|stepping failed", done.stdout)
    if done.returncode or failed or sorted(found) != sorted(wanted) or not np.all(np.isfinite(list(found.values()))):
        raise RuntimeError(f"array AC run failed: {path}\n{done.stdout[-1500:]}")
    return {word: {plate: (found["x", word, plate], found["l", word, plate]) for plate in plates} for word in READ_WORDS}


def reciprocity(on_x, on_l):
    """Response of X to the plate on L over that of L to the plate on X, 1 for a passive array."""
    return on_l[0] / on_x[1]


def solve(unit, on_x, on_l):
    """Total X and L capacitance and the bridge from the responses to a unit plate on X alone and one on L alone.

    The responses per unit plate form the inverse of the two-node capacitance matrix.
    """
    responses = np.array([[on_x[0], on_l[0]], [on_x[1], on_l[1]]], float) / unit
    if not np.all(np.isfinite(responses)) or np.any(responses <= 0):
        raise ValueError("every response of the array must be positive")
    ratio = reciprocity(on_x, on_l)
    if abs(ratio - 1) > RECIPROCITY:
        raise ValueError(f"the array reading is not reciprocal: the response of X to the termination over that of "
                         f"L to the sampling unit is {ratio:.6f}, more than {RECIPROCITY * 100:g} % from 1")
    capacitance = np.linalg.inv(responses)
    x_total, l_total = capacitance[0, 0], capacitance[1, 1]
    bridge = -(capacitance[0, 1] + capacitance[1, 0]) / 2
    if min(x_total, l_total, bridge) <= 0 or bridge >= min(x_total, l_total):
        raise ValueError("the responses give no physical array")
    return x_total, l_total, bridge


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


def leak_currents(folder, header, netlist, word, swept, tag=""):
    """Current out of one top node at each voltage from 0 to VREF."""
    path = Path(folder) / f"leak_{swept}{tag}.sp"
    path.write_text(leak_deck(header, netlist, word, swept))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=600)
    rows = re.findall(r"(?m)^\s*(\d+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", done.stdout)
    volts = np.array([float(row[1]) for row in rows])
    expected = np.arange(0, VREF + LEAK_STEP / 2, LEAK_STEP)
    if done.returncode or re.search(r"(?m)^(Error|ERROR)", done.stdout) or volts.shape != expected.shape \
            or not np.allclose(volts, expected, atol=1e-6):
        raise RuntimeError(f"leakage run failed: {path}\n{done.stdout[-1500:]}")
    return volts, np.array([float(row[2]) for row in rows])


def leakage(folder, header, netlist, side="p", word=16, tag=""):
    """Leakage of X and L of one side through their off switches at the corner, at the mid trim word."""
    volts, x_amps = leak_currents(folder, header, netlist, word, f"x{side}", tag)
    _, l_amps = leak_currents(folder, header, netlist, word, f"l{side}", tag)
    return Leak(tuple(volts), tuple(x_amps), tuple(l_amps))


def side_parameters(side, side_um, unit, responses, noise, leak):
    """Array of one side from its own AC responses, with each bank bit read at its own word."""
    on_x, on_l = PLATES[side]
    totals = {}
    for word in READ_WORDS:
        try:
            totals[word] = solve(unit, responses[word][on_x], responses[word][on_l])
        except ValueError as error:
            raise ValueError(f"{side.upper()} side, word {word}: {error}") from None
    ratios = [reciprocity(responses[word][on_x], responses[word][on_l]) for word in READ_WORDS]
    x_low, l_low, bridge_low = totals[0]
    bank = tuple(totals[1 << bit][2] - bridge_low for bit in range(5))
    if min(bank) <= 0:
        raise ValueError(f"a bank bit of the {side.upper()} side adds no bridge: {bank}")

    # The bank bits add to the bridge one by one, but not to L, since their wires couple to each other.
    for word, (_, _, bridge) in totals.items():
        summed = bridge_low + sum(value for bit, value in enumerate(bank) if word >> bit & 1)
        if abs(bridge - summed) > ADDITIVE * bank[0]:
            raise ValueError(f"the bank bits of word {word} on the {side.upper()} side do not add up: "
                             f"{bridge:.5g} F against {summed:.5g} F")
    load = tuple(float(totals[word][1] - l_low - (totals[word][2] - bridge_low)) for word in READ_WORDS)
    print(f"{side.upper()} side: bank bits {' '.join(f'{value * 1e15:.3f}' for value in bank)} fF, load on L at "
          f"words 15 and 16 {load[15] * 1e15:.2f} and {load[16] * 1e15:.2f} fF, reciprocity ratio "
          f"{min(ratios):.8f} to {max(ratios):.8f}", flush=True)
    x_other = x_low - 32 * unit - bridge_low - sum(bank)
    l_other = l_low - 32 * unit - bridge_low
    return Parameters(unit, bridge_low, bank, x_other, l_other, 0.01 / side_um, (BANK_SIGMA,) * 5, noise, leak, load)


def parameters(folder, header, netlist, cap_corner, noise=0.0, tag=""):
    """Both sides of the array from one AC run, each from its own plates, and the leakage of each."""
    responses = respond(folder, header, netlist, header_values(header)["vdd"], tag)
    found = []
    for side in PLATES:
        side_um = unit_side_um(netlist, side)
        unit = unit_capacitance(cap_corner, side_um)
        leak = leakage(folder, header, netlist, side, tag=tag)
        found.append(side_parameters(side, side_um, unit, responses, noise, leak))
    return Sides(*found)


def header_values(header):
    """Supply and temperature that a corner header sets, each exactly once."""
    text = Path(header).read_text()
    values = {}
    for name, pattern in (("vdd", r"(?mi)^\.param\s+vdd\s*=\s*(\S+)\s*$"), ("temp", r"(?mi)^\.temp\s+(\S+)\s*$")):
        found = re.findall(pattern, text)
        if len(found) != 1:
            raise ValueError(f"{header} sets {name} {len(found)} times, once expected")
        values[name] = float(found[0])
    return values


def trim_header(header, folder):
    """The corner's header moved to the trim conditions, or None where it already sets them."""
    values = header_values(header)
    if abs(values["vdd"] - TRIM_VDD) < 1e-9 and abs(values["temp"] - TRIM_TEMP) < 1e-9:
        return None
    text = Path(header).read_text()
    text = re.sub(r"(?mi)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={TRIM_VDD:g}", text)
    text = re.sub(r"(?mi)^\.temp\s+\S+\s*$", f".temp {TRIM_TEMP:g}", text)
    path = Path(folder) / "header_trim.spice"
    path.write_text(text)
    return path


def from_environment(folder):
    """Parameters at the corner, with those at the corner's process, 1.2 V and 27 C for the trim."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    cap_corner = os.environ.get("SIGNOFF_CAP", "typ")
    print("reading the array at the corner", flush=True)
    corner = parameters(folder, header, netlist, cap_corner)
    moved = trim_header(header, folder)
    if moved is None:
        return corner
    print(f"reading the array at {TRIM_VDD:g} V and {TRIM_TEMP:g} C for the trim", flush=True)
    at_trim = parameters(folder, moved, netlist, cap_corner, tag="_trim")
    return Sides(replace(corner.positive, at_trim=at_trim.positive), replace(corner.negative, at_trim=at_trim.negative))
