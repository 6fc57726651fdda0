#!/usr/bin/env python3
"""Static DAC bench and trim search"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

BITS = 10
WORDS = 32
MID_WORD = 16
CODES = (0, 31, 992, 512)
MSB_CODES = (32, 64, 128, 256)
CYCLE = 1e-6
EDGE = 5e-9
SEARCH_VDD = 1.2
SEARCH_TEMP = 27


# charge model

def attenuation(c_sample, c_x, c_bridge, c_l):
    """Gain from a plate swing of the sampling set to X, with L loaded by c_l and X by c_x."""
    for value in (c_sample, c_x, c_bridge, c_l):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"capacitance {value!r} is not a positive number")
    return c_sample * (c_l + c_bridge) / (c_l * c_x + c_l * c_bridge + c_bridge * c_x)


def input_referred(xp, xn, gain):
    """Differential DAC output at X referred to the input: code d sits at (d - 512) LSB."""
    if not gain > 0:
        raise ValueError(f"gain {gain!r} must be positive")
    return (_number(xp) - _number(xn)) / gain


def _number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{value!r} is not a finite number")
    return float(value)


# boundary figures

def boundary_error(v0, v31, v992, lsb):
    """Mean sub-array boundary step less one LSB, in LSB."""
    v0, v31, v992, lsb = map(_number, (v0, v31, v992, lsb))
    if lsb <= 0:
        raise ValueError("lsb must be positive")
    return ((v992 - v0) - 31 * (v31 - v0)) / (31 * lsb) - 1


def boundary_steps(v0, v31, msb, lsb):
    """Error of each of the 31 single boundary steps (32k - 1 to 32k), from V(0), V(31) and V(32 * 2^b)."""
    if len(msb) != 5:
        raise ValueError("need the five MSB bit codes 32, 64, 128, 256 and 512")
    v0, v31, lsb = map(_number, (v0, v31, lsb))
    weights = [_number(v) - v0 for v in msb]
    lsb_array = v31 - v0

    def level(k):
        return sum(weight for bit, weight in enumerate(weights) if k >> bit & 1)

    return [(level(k) - level(k - 1) - lsb_array) / lsb - 1 for k in range(1, 32)]


def worst(values):
    """The value of largest magnitude."""
    values = [_number(v) for v in values]
    if not values:
        raise ValueError("nothing to pick from")
    return max(values, key=abs)


def trim_range(errors):
    """Boundary error that word 0 and word 31 can cancel, the smaller of the two directions."""
    down, up = errors[0] - errors[MID_WORD], errors[WORDS - 1] - errors[MID_WORD]
    if down * up >= 0:
        return 0.0
    return min(abs(down), abs(up))


def predict_errors(zero, bits):
    """Boundary error of every word from word 0 and the five single-bit words, by superposition."""
    if len(bits) != 5:
        raise ValueError("need the five single-bit words")
    zero = _number(zero)
    shifts = [_number(e) - zero for e in bits]
    return [zero + sum(shift for bit, shift in enumerate(shifts) if word >> bit & 1) for word in range(WORDS)]


def trim_step(errors):
    """Largest change of boundary error between adjacent words."""
    if len(errors) != WORDS:
        raise ValueError(f"need all {WORDS} words")
    return max(abs(_number(b) - _number(a)) for a, b in zip(errors, errors[1:]))


def estimate_word(errors):
    """Word where the error, interpolated between the measured words, crosses zero."""
    points = sorted((word, _number(e)) for word, e in errors.items())
    if len(points) < 2:
        raise ValueError("need two measured words")
    for (w0, e0), (w1, e1) in zip(points, points[1:]):
        if e0 == 0:
            return w0
        if e0 * e1 < 0:
            return round(w0 + (w1 - w0) * e0 / (e0 - e1))
    return min(points, key=lambda point: abs(point[1]))[0]


def best_word(errors):
    """Measured word of smallest |error|, the lower word on a tie."""
    if not errors:
        raise ValueError("no word measured")
    return min(sorted(errors), key=lambda word: abs(_number(errors[word])))


def parse_values(text, names):
    """The 'name = number' values that ngspice printed, for exactly these names."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_][\w.\[\]@]*)\s*=\s*(\S+)", text):
        name = match[1].lower()
        try:
            found[name] = float(match[2])
        except ValueError:
            found[name] = match[2]
    values = {}
    for name in names:
        value = found.get(name.lower())
        if value is None:
            raise ValueError(f"ngspice printed no value for {name}")
        values[name] = _number(value)
    return values


# stimulus

def plate_bits(code):
    """Bits 0..9 of a trial code."""
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"code {code} out of range")
    return [code >> bit & 1 for bit in range(BITS)]


def schedule(words):
    """Logic levels (0/1) of every input at each cycle, and the measure times.

    Each word takes six cycles: two of track (top switches open after the first), then four codes.
    """
    levels = {name: [] for name in ["trk_top", "trk"] + [f"trim{k}" for k in range(5)]
              + [f"dp{i}" for i in range(12)] + [f"dn{i}" for i in range(12)]}
    probes = []
    for index, (word, codes) in enumerate(words):
        if not 0 <= word < WORDS or len(codes) != 4:
            raise ValueError(f"bad word {word} {codes}")
        for cycle in range(6):
            track = cycle < 2
            levels["trk_top"].append(int(cycle == 0))
            levels["trk"].append(int(track))
            for k in range(5):
                levels[f"trim{k}"].append(word >> k & 1)
            if track:
                code_p = code_n = 16
            else:
                code = codes[cycle - 2]
                code_p, code_n = code, 2 ** BITS - 1 - code
                probes.append((index, cycle - 2, code, (index * 6 + cycle + 0.5) * CYCLE))
            # Drivers invert, so D is low where the plate sits at VREF.
            for side, code_side in (("p", code_p), ("n", code_n)):
                bits = plate_bits(code_side) if not track else [0, 0, 0, 0, 1, 0, 0, 0, 0, 0]
                for i, bit in enumerate(bits):
                    levels[f"d{side}{i}"].append(1 - bit)
                levels[f"d{side}10"].append(1)
                levels[f"d{side}11"].append(int(track or side == "p"))
    # TRK-TOP is asserted only in the first track cycle.
    return levels, probes


def pwl(states, high, delay=0.0):
    """A PWL source string with 5 ns edges at each cycle boundary."""
    points = [(0.0, states[0])]
    for cycle in range(1, len(states)):
        if states[cycle] != states[cycle - 1]:
            start = cycle * CYCLE + delay
            points += [(start, states[cycle - 1]), (start + EDGE, states[cycle])]
    return "pwl(" + " ".join(f"{t:.9g} {{{high}*{s}}}" for t, s in points) + ")"


# deck

def deck(words, search, header, netlist):
    levels, probes = schedule(words)
    stop = len(words) * 6 * CYCLE
    lines = ["* dacstatic", f".include {header}", f".include {netlist}"]
    if search:
        lines += [f".temp {SEARCH_TEMP}", f".param vsup={SEARCH_VDD}"]
    else:
        lines += [".param vsup={vdd}"]
    lines += [".option method=gear reltol=1e-4", ""]

    lines += ["* supplies",
              "Vsup vsup_s 0 {vsup}", "Rsup vsup_s vdd 1",
              "Vref vref_s 0 {vref}", "Rref vref_s vref 50",
              "Vcm vcm_s 0 {vref/2}", "Rcm vcm_s vcm 1k", "Ccm vcm 0 1p",
              "Vbp vbp_s 0 {vref/2}", "Rbp vbp_s vbp 1k", "Cbp vbp 0 1p",
              "Vbn vbn_s 0 {vref/2}", "Rbn vbn_s vbn 1k", "Cbn vbn 0 1p", ""]

    lines += ["* logic inputs"]
    # Trim moves halfway through the first track cycle, while the top switches hold X and L.
    for name, states in levels.items():
        shift = 0.5 * CYCLE if name.startswith("trim") else 0.0
        lines.append(f"V{name} {name} 0 {pwl(states, 'vsup', shift)}")
    lines.append("Vtrk_topb trk_topb 0 " + pwl([1 - s for s in levels["trk_top"]], "vsup"))
    lines.append("")

    lines += ["* drivers"]
    for side in "pn":
        for i in range(12):
            if 5 <= i <= 10:
                lines.append(f"Xd{side}{i} d{side}{i} trk vb{side} b{side}{i} vref vdd 0 drvs")
            else:
                lines.append(f"Xd{side}{i} d{side}{i} b{side}{i} vref vdd 0 drv")
    lines += ["Xtrim trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vdd 0 trimbuf", ""]

    lines += ["* array and wire loads",
              "Xdac xp xn lp ln " + " ".join(f"bp{i}" for i in range(12)) + " " + " ".join(f"bn{i}" for i in range(12))
              + " trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vcm 0 cdac",
              "Xwires xp xn lp ln 0 cdac_wires", ""]

    lines += ["* top switches and comparator inputs"]
    for node in ("xp", "xn", "lp", "ln"):
        lines.append(f"XMt{node}n {node} trk_top vcm 0 sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u")
        lines.append(f"XMt{node}p {node} trk_topb vcm vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u")
    for node in ("xp", "xn"):
        lines.append(f"XMc{node} vdd {node} vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u")
    lines.append("")

    lines += ["* measures"]
    for index, slot, code, when in probes:
        for node in ("xp", "xn"):
            lines.append(f".meas tran {node}_{index}_{slot} find v({node}) at={when:.9g}")
    for node in ("lp", "ln"):
        lines.append(f".meas tran {node}_min min v({node}) from={2 * CYCLE:.9g} to={stop:.9g}")
        lines.append(f".meas tran {node}_max max v({node}) from={2 * CYCLE:.9g} to={stop:.9g}")
    lines += ["", ".control", f"tran 10n {stop:.9g} 0 50n",
              "print @c.xdac.xcp9_0.c1[capacitance] @c.xdac.xcn5_0.c1[capacitance] @c.xdac.xcbp.c1[capacitance]",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", probes
