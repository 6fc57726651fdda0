#!/usr/bin/env python3
"""Boundary error of the cdac array alone"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

# Each plate sees the on-resistance of its driver's PMOS at slow_cold (drv: 0.5 um, 3.8 kOhm um).
DRIVER_OHMS = 7.7e3

# At 100 kHz the driver pole of the largest bit (about 2 pF) costs 1e-4 of its response. The
# 1 GOhm bias only sets the top nodes' operating point near VCM, and being in quadrature with
# their capacitance it moves the in-phase response by under 1e-7.
FREQUENCY = 100e3
BIAS_OHMS = 1e9

BITS = 10
WORDS = (0, 16, 31)
MID_WORD = 16
PLATES = 12
TOP_NODES = ("xp", "xn", "lp", "ln")


def deck(header, netlist, vdd, vref):
    plates_p = " ".join(f"bp{index}" for index in range(PLATES))
    plates_n = " ".join(f"bn{index}" for index in range(PLATES))
    trim = " ".join(f"trim{bit}" for bit in range(5))
    trimb = " ".join(f"trimb{bit}" for bit in range(5))
    lines = ["* cdac array response to each bit", f".include {header}", f".include {netlist}",
             f".param vdd={vdd} vref={vref}", "Vcm vcm 0 {vref/2}"]
    lines += [f".param set{bit}=0" for bit in range(5)]
    lines += [f"Vt{bit} trim{bit} 0 {{vdd*set{bit}}}" for bit in range(5)]
    lines += [f"Vtb{bit} trimb{bit} 0 {{vdd*(1-set{bit})}}" for bit in range(5)]
    for side in "pn":
        for index in range(PLATES):
            lines += [f"Vd{side}{index} d{side}{index} 0 0 ac 0", f"Rd{side}{index} d{side}{index} b{side}{index} {DRIVER_OHMS}"]
    lines += [f"Rbias{node} {node} vcm {BIAS_OHMS}" for node in TOP_NODES]
    lines += [f"Xdac xp xn lp ln {plates_p} {plates_n} {trim} {trimb} vcm 0 cdac", ".control", "set num_threads=1"]

    # one AC point for each word and bit, P plate up and N plate down
    # Set the word by alterparam and reset, which keep the sample's mismatch and give each word a
    # fresh operating point. After an altered source the old solution made gmin stepping fail.
    for word in WORDS:
        lines += [f"alterparam set{bit} = {word >> bit & 1}" for bit in range(5)] + ["reset"]
        for bit in range(BITS):
            lines += [f"alter @vdp{bit}[acmag] = 1", f"alter @vdn{bit}[acmag] = -1",
                      f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                      "let real_part = real(v(xp) - v(xn))", "let imaginary_part = imag(v(xp) - v(xn))",
                      f"echo response w{word} b{bit} $&real_part $&imaginary_part",
                      f"alter @vdp{bit}[acmag] = 0", f"alter @vdn{bit}[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def responses(text):
    found = {}
    for word, bit, real, imaginary in re.findall(r"(?m)^response w(\d+) b(\d+) (\S+) (\S+)\s*$", text):
        found[int(word), int(bit)] = complex(float(real), float(imaginary))
    missing = [(word, bit) for word in WORDS for bit in range(BITS) if (word, bit) not in found]
    if missing:
        raise RuntimeError(f"ngspice gave no response for {missing[:4]}")
    return found


def boundary_error(response):
    """([V(992) - V(0)] - 31 [V(31) - V(0)]) / (31 LSB) - 1 by superposition of the bit responses."""
    msb = sum(response[bit] for bit in range(5, BITS))
    lsb_array = sum(response[bit] for bit in range(5))
    lsb = response[BITS - 1] / 512
    if not lsb > 0:
        raise ValueError(f"bit 9 gives no positive response ({response[BITS - 1]!r})")
    return (msb - 31 * lsb_array) / (31 * lsb) - 1


def wiring_to_ground(netlist):
    """Sum of the extracted capacitors from each top node to VSS in the cdac subcircuit, in fF."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+cdac\b(.*?)^\.ends", text)
    if not body:
        raise RuntimeError(f"no cdac subcircuit in {netlist}")
    totals = {node: 0.0 for node in TOP_NODES}
    count = 0
    for name, first, second, value in re.findall(r"(?m)^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)", body[1]):
        pair = {first.lower(), second.lower()}
        for node in TOP_NODES:
            if pair == {node, "vss"}:
                totals[node] += spice_number(value) * 1e15
                count += 1
    return totals, count


def spice_number(value):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", value)
    if not match:
        raise ValueError(f"cannot read {value!r}")
    return float(match[1]) * scale.get(match[2][:1].lower(), 1.0)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "0.9"))
    path = folder / "array.sp"
    path.write_text(deck(header, netlist, vdd, vref))
    print(f"running {path.name}: {len(WORDS) * BITS} AC points at {FREQUENCY:g} Hz", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1200)
    (folder / "array.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?mi)^\s*error", done.stdout):
        print(done.stdout[-2000:], file=sys.stderr)
        raise RuntimeError(f"ngspice failed on {path}")
    found = responses(done.stdout)

    errors = {}
    for word in WORDS:
        response = {bit: found[word, bit].real for bit in range(BITS)}
        phase = max(abs(math.degrees(math.atan2(found[word, bit].imag, found[word, bit].real))) for bit in range(BITS))
        errors[word] = boundary_error(response)
        print(f"word {word}: boundary error {errors[word]:+.4f} LSB, LSB at X {response[BITS - 1] / 512 * 1e3:.4f} "
              f"mV per V of plate swing, largest phase {phase:.3f} degrees", flush=True)

    print(f"boundary_untrimmed_lsb = {abs(errors[MID_WORD]):.4f}")
    print(f"boundary_word0_lsb = {errors[0]:.4f}")
    print(f"boundary_word31_lsb = {errors[31]:.4f}")

    totals, count = wiring_to_ground(netlist)
    if count:
        for node in TOP_NODES:
            print(f"{node}_wiring_to_vss_ff = {totals[node]:.2f}")
    else:
        print("the cdac netlist holds no wiring capacitors (schematic), so no wiring figures")


if __name__ == "__main__":
    main()
