#!/usr/bin/env python3
"""Comparator trip point"""

import ctypes
import ctypes.util
import math
import os
import re
import sys
import time
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import convert  # noqa: E402

PERIOD = convert.PERIOD
STEP = convert.STEP
FINE_STEP = convert.FINE_STEP
FINE_WINDOW = convert.FINE_WINDOW
REFERENCE_STEP = FINE_STEP / 10
# Hold the finer guard of the reference from the deciding edge until this long after the latch nodes were
# VDD / 2 apart in the trials at the convert step, which can be shorter or longer than FINE_WINDOW. The
# decision is made by then, and the whole window at the finer step would cost about 13 s of CPU a
# decision at fast_hot.
REFERENCE_MARGIN = 2e-9
# The array passes about 0.94 of a bottom-plate step to X. The searches run on the bottom plates, and
# every figure is read from X itself.
GAIN = 0.94
# X sits at VCM in track and 12.5 to 13.6 mV lower during the trials of code 1003 at fast_hot (convert,
# first group), so the conversion's trials drop the bottom plates' common mode by that much.
CM_DROP = 13e-3
STRONG = 20e-3
# Search brackets at X: the first one's half width, the width that every search ends with, and the reach.
WIDE = 0.32e-3
WIDTH = 0.02e-3
REACH = 50e-3
# Controls move this long after a rising clock edge starts, as the controller's outputs do through the
# input bridge, the cosimulation, the output bridges and their buffers.
CONTROL_DELAY = 2.6e-9
CONTROL_EDGE = 0.1e-9
PLATE_EDGE = 1e-9
READ_BEFORE = 1e-9
# Read OUT 10 ns before the next rising edge, where the controller takes the decision. Near the threshold
# at slow_cold OUT was still at 0.87 V 45 ns after the falling edge.
READ_AFTER = PERIOD / 2 - 10e-9
ERROR = re.compile(r"(?i)^\s*(error|fatal)\b|no such command|timestep too small|simulation\(s\) aborted|"
                   r"is not a valid|unable to find|cannot open")

Trial = namedtuple("Trial", "name value vd common high regeneration")


def rising(index):
    """Time at which CLK starts its rise number index, one period apart as in convert."""
    return PERIOD / 2 - 2.5e-9 + PERIOD * index


def falling(index):
    return rising(index) + PERIOD / 2


def stop_time(decision):
    return falling(decision) + READ_AFTER + 5e-9


def control(times, low, high, edge):
    """PWL text of a level that toggles at the given times, starting at low."""
    points, level = [f"0 {low}"], False
    for moment in times:
        points += [f"{moment:.12g} {high if level else low}", f"{moment + edge:.12g} {low if level else high}"]
        level = not level
    return "pwl(" + " ".join(points) + ")"


def clock(stop):
    """PWL text of CLK with 5 ns edges, low from the start."""
    times = [moment for index in range(int(stop / PERIOD) + 1) for moment in (rising(index), falling(index))]
    return control([moment for moment in times if moment < stop], 0, "{vdd}", 5e-9)


def reference_steps(edge, window):
    """PWL text of the finer guard: a corner every REFERENCE_STEP for window after edge."""
    points = [(0.0, 0.0)] + [(edge + REFERENCE_STEP * index, 1e-3 * (index % 2))
                             for index in range(int(round(window / REFERENCE_STEP)) + 1)]
    return "pwl(" + " ".join(f"{moment:.12g} {value:g}" for moment, value in points) + ")"


def deck(header, netlist, vdd, reference_window=0.0, discharged=False):
    """Deck of two decisions of the comparator behind the array, at falling(1) and falling(2).

    The operating point holds CMP_EN low, as a long wait does, and the first decision follows one open cycle.
    With discharged, the comparator's tail node starts at 0 V, as after a power-up.
    """
    plates = [rising(index) + CONTROL_DELAY for index in (1, 2)]
    lines = [
        "* comparator trip point",
        f".include {header}",
        f".include {netlist}",
        ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".option method=gear reltol=1e-4",
        "",
        "* supplies",
        "Vdd vdd_src 0 {vdd}",
        "Rdd vdd_src vdd 1",
        "Vcm vcm 0 {vref / 2}",
        "",
        "* clock through the converter's input buffer",
        f"Vclk clk 0 {clock(stop_time(2))}",
        "Xclk_buf clk_buf clk vdd 0 sg13g2_buf_2",
        "",
        "* top plates open at the first edge, as in the converter's open cycle",
        f"Vtrk trk_top_a 0 {control([rising(0) + CONTROL_DELAY], '{vdd}', 0, CONTROL_EDGE)}",
        "Xtrk_buf trk_top trk_top_a vdd 0 sg13g2_buf_1",
        "",
        "* Register CMP_EN on the bridged clock at the second edge, as the controller does. A source",
        "* switched at a fixed time would not follow the clock buffer's delay at each corner.",
        f"Ven_request en_request 0 {control([rising(1) - PERIOD / 4], 0, '{vdd}', CONTROL_EDGE)}",
        "Aen_request [en_request] [en_request_d] logic_in",
        "Aen_register en_request_d clk_d null null cmp_en_d null register",
        ".model register d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p",
        "Aen_out [cmp_en_d] [cmp_en_a] logic_out",
        ".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p",
        "Xen_buf cmp_en cmp_en_a vdd 0 sg13g2_buf_1",
        "",
        "* bottom plates: PRIME for the first decision, TEST for the second, both moved by SHIFT",
        "Vprime prime 0 dc 0",
        "Vtest test 0 dc 0",
        "Vshift shift 0 dc 0",
        f"Vfirst first 0 {control(plates, 0, 1, PLATE_EDGE)}",
        f"Vsecond second 0 {control(plates[1:], 0, 1, PLATE_EDGE)}",
        "Bbp bp 0 v = {vref / 2} + (v(first) + v(second)) * v(shift) + v(first) * v(prime) / 2 + v(second) * v(test) / 2",
        "Bbn bn 0 v = {vref / 2} + (v(first) + v(second)) * v(shift) - v(first) * v(prime) / 2 - v(second) * v(test) / 2",
        "",
        "* array, wires and top-plate switches at trim word 16",
        "Vtrim0 trim0 0 0",
        "Vtrim4 trim4 0 {vdd}",
        "Xtrim trim0 trim0 trim0 trim0 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vdd 0 trimbuf",
        "Xdac xp xn lp ln " + " ".join(["bp"] * 12) + " " + " ".join(["bn"] * 12)
        + " trim0 trim0 trim0 trim0 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vcm 0 cdac",
        "Xwires xp xn lp ln 0 cdac_wires",
        "Xtop xp xn lp ln vcm trk_top vdd 0 topsw",
        "",
        "* comparator, with OUT read by the controller's input bridge",
        "Xc xp xn clk_buf cmp_en out vdd 0 comp",
        "Abridge [clk_buf out] [clk_d out_d] logic_in",
        ".model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p",
        "",
        *convert.guard_lines([falling(1), falling(2)]),
    ]
    if reference_window:
        lines += ["", "* finer guard on the second decision",
                  f"Vreference reference 0 {reference_steps(falling(2), reference_window)}", "Rreference reference 0 1meg"]
    lines += [
        "",
        "* Start OUT low, where the clear holds it while CMP_EN is low, to keep Newton off the latch's middle.",
        f".ic v(out)=0 v(xc.outb)={vdd:.4g}" + (" v(xc.tail)=0" if discharged else ""),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def reading(moments, waves, edge, vdd):
    """X difference and common mode READ_BEFORE ahead of the deciding edge, OUT then and READ_AFTER after
    the edge, and the time from the edge until the latch nodes are VDD / 2 apart.

    waves holds the arrays xp, xn, out, lp and ln on the time points moments.
    """
    if moments[-1] < edge + READ_AFTER:
        raise ValueError(f"the run stopped at {moments[-1]:.4g} s, before the reading at {edge + READ_AFTER:.4g} s")
    before, after = edge - READ_BEFORE, edge + READ_AFTER
    xp, xn = (np.interp(before, moments, waves[name]) for name in ("xp", "xn"))
    apart = np.flatnonzero((moments >= edge) & (np.abs(waves["lp"] - waves["ln"]) > vdd / 2))
    regeneration = moments[apart[0]] - edge if apart.size else math.nan
    return xp - xn, (xp + xn) / 2, np.interp(before, moments, waves["out"]), np.interp(after, moments, waves["out"]), regeneration


def search(decide, low, high, width, reach):
    """Bracket of the threshold of decide, true above it, no wider than width, as (low, high).

    An end is tried only when no middle has replaced it. An end that decides like the other moves the
    bracket outwards by four times its last step, until the bracket leaves reach around its start.
    """
    centre, decided = (low + high) / 2, {}

    def trial(value):
        if value not in decided:
            decided[value] = bool(decide(value))
        return decided[value]

    outward = {"low": high - low, "high": high - low}
    while True:
        while high - low > width * (1 + 1e-9):
            middle = (low + high) / 2
            if trial(middle):
                high = middle
            else:
                low = middle
        if trial(low):
            outward["low"] *= 4
            low, high = low - outward["low"], low
        elif not trial(high):
            outward["high"] *= 4
            low, high = high, high + outward["high"]
        else:
            return low, high
        if max(centre - low, high - centre) > reach:
            raise ValueError(f"no threshold within {reach:g} of {centre:g}")


def bracket(trials):
    """Threshold at X and the bracket's width, from the closest trials that decided low and high."""
    lows = [trial.vd for trial in trials if not trial.high]
    highs = [trial.vd for trial in trials if trial.high]
    if not lows or not highs:
        raise ValueError("every trial decided alike, so no threshold lies between them")
    upper, lower = min(highs), max(lows)
    if upper <= lower:
        raise ValueError(f"X of {upper:.4g} V decided high and {lower:.4g} V decided low")
    return (upper + lower) / 2, upper - lower


def widened(found, below, above):
    """A bracket grown by whole widths of found below and above it, so that its middles fall on found's ends."""
    low, high = found
    return low - below * (high - low), high + above * (high - low)


def resolution(trials, reference):
    """Smallest distance at X from the reference threshold at which a trial and every farther trial decided right.

    A trial is judged by its bottom-plate value against the reference trials: right if it decided high at
    or above the lowest value that the reference decided high, or low at or below the highest that it
    decided low. Trials between those two cannot be judged and are left out.
    """
    centre, _ = bracket(reference)
    upper = min(trial.value for trial in reference if trial.high)
    lower = max(trial.value for trial in reference if not trial.high)
    judged = sorted(((abs(trial.vd - centre), trial.high == (trial.value >= upper)) for trial in trials
                     if trial.value >= upper or trial.value <= lower), key=lambda item: (-item[0], item[1]))
    if not judged:
        raise ValueError("every trial lies inside the reference bracket")
    if not judged[0][1]:
        raise ValueError(f"the farthest trial, {judged[0][0]:.3g} V from the threshold, decided wrongly")
    smallest = judged[0][0]
    for distance, right in judged:
        if not right:
            break
        smallest = distance
    return smallest


def figures(groups):
    """Figures in mV and V from the trials of each condition."""
    thresholds, widths = {}, {}
    for name in ("first_vcm", "first_conversion", "first_power_up", "after_low", "after_high", "reference"):
        thresholds[name], widths[name] = bracket(groups[name])
    result = {f"threshold_{name}_mv": value * 1e3 for name, value in thresholds.items()}
    result["bracket_mv"] = max(widths.values()) * 1e3
    for name, key in (("first_vcm", "cm_vcm_v"), ("first_conversion", "cm_conversion_v")):
        result[key] = float(np.mean([trial.common for trial in groups[name]]))
    result["resolution_mv"] = resolution(groups["after_low"], groups["reference"]) * 1e3
    result["hysteresis_mv"] = abs(thresholds["after_high"] - thresholds["after_low"]) * 1e3
    result["cm_shift_mv"] = abs(thresholds["first_vcm"] - thresholds["first_conversion"]) * 1e3
    result["first_shift_mv"] = max(abs(thresholds[name] - thresholds["after_low"])
                                   for name in ("first_conversion", "first_power_up")) * 1e3
    result["step_shift_mv"] = abs(thresholds["reference"] - thresholds["after_low"]) * 1e3
    result["regeneration_ns"] = max(trial.regeneration for trials in groups.values() for trial in trials) * 1e9
    return result


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


class Spice:
    """ngspice as a shared library, so that a search parses the deck once and decides between runs."""

    OUTPUT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

    def __init__(self, log):
        path = ctypes.util.find_library("ngspice")
        if not path:
            raise FileNotFoundError("libngspice is not installed")
        self.log, self.lines, self.exited = open(log, "w"), [], None
        self.library = ctypes.CDLL(path)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        # Keep the callbacks referenced, since ngspice calls them until the process ends.
        self.output, self.exit = self.OUTPUT(self.take), self.EXIT(self.leave)
        self.library.ngSpice_Init(self.output, self.output, self.exit, None, None, None, None)

        # Replay the start-up file by hand, because the library reads SPICE_USERINIT_DIR only in the
        # ngspice program and would run without the kit's OSDI models.
        if "SPICE_USERINIT_DIR" in os.environ:
            for line in (Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit").read_text().splitlines():
                if line.strip() and not line.lstrip().startswith(("*", "#")):
                    self.command(line)

    def take(self, text, ident, user):
        line = text.decode(errors="replace").split(" ", 1)[-1]
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def leave(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        status = self.library.ngSpice_Command(text.encode())
        failed = [line for line in self.lines[start:] if ERROR.search(line)]
        if status or self.exited is not None or failed:
            self.log.flush()
            raise RuntimeError(f"ngspice failed on '{text[:60]}': {failed[0] if failed else 'it quit'}; see {self.log.name}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 2:
            raise RuntimeError(f"ngspice holds no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()


class Bench:
    """Decisions of the comparator with the bottom plates set for each trial."""

    def __init__(self, spice, vdd):
        self.spice, self.vdd, self.groups = spice, vdd, {}

    def load(self, path):
        if self.groups:
            self.spice.command("remcirc")
        self.spice.command(f"source {path}")
        # Restore the default trtol, which ngspice lowers to 1 for XSPICE devices.
        self.spice.command("set xtrtol=7")

    def decide(self, name, value, shift, prime=None, high_before=False):
        """OUT after the first decision (prime None) or the second at value, with the plates moved by shift."""
        decision, started = 1 if prime is None else 2, time.process_time()

        # Rebuild the circuit before every run. A second run keeps the XSPICE register's state from the
        # first, so CMP_EN never rose and the comparator took no decision.
        for text in ("reset", "option noinit", "save v(xp) v(xn) v(out) v(xc.lp) v(xc.ln)"):
            self.spice.command(text)
        self.spice.command(f"alter vshift dc = {shift:.12g}")
        self.spice.command(f"alter vprime dc = {value if prime is None else prime:.12g}")
        self.spice.command(f"alter vtest dc = {value if prime is not None else 0:.12g}")
        self.spice.command(f"tran {STEP:.3g} {stop_time(decision):.9g} 0 {STEP:.3g}")
        waves = {node.split(".")[-1]: self.spice.vector(node) for node in ("xp", "xn", "out", "xc.lp", "xc.ln")}
        vd, common, before, after, regeneration = reading(self.spice.vector("time"), waves, falling(decision), self.vdd)
        self.spice.command("destroy all")
        for level, moment in ((before, "before"), (after, "after")):
            if 0.1 * self.vdd < level < 0.9 * self.vdd:
                raise RuntimeError(f"{name}: OUT at {level:.3f} V {moment} the decision at {value:g} has not settled")
        if (before > self.vdd / 2) != high_before:
            raise RuntimeError(f"{name}: OUT was {'low' if high_before else 'high'} before the decision at {value:g}")
        if math.isnan(regeneration):
            raise RuntimeError(f"{name}: the latch nodes never came VDD / 2 apart at {value:g}")
        trial = Trial(name, value, vd, common, after > self.vdd / 2, regeneration)
        self.groups.setdefault(name, []).append(trial)
        print(f"{name}: plates {value * 1e3:+.5f} mV, X {vd * 1e3:+.5f} mV at {common:.4f} V, "
              f"OUT {'high' if trial.high else 'low'} after {regeneration * 1e9:.1f} ns, "
              f"{time.process_time() - started:.1f} s of CPU", flush=True)
        return trial.high

    def threshold(self, name, start, width=WIDTH, **condition):
        """Search the threshold of one condition from a bracket of bottom-plate values."""
        return search(lambda value: self.decide(name, value, **condition), *start, width / GAIN, REACH / GAIN)


def main():
    started = time.process_time()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (folder / "trip.sp").write_text(deck(header, netlist, vdd))
    bench = Bench(Spice(folder / "trip.log"), vdd)
    bench.load(folder / "trip.sp")

    # Find the first decisions after a long wait, at VCM and at the conversion's common mode
    conversion = -CM_DROP / GAIN
    found = bench.threshold("first_vcm", (-WIDE / GAIN, WIDE / GAIN), shift=0.0)
    first = bench.threshold("first_conversion", found, shift=conversion)

    # Find the decisions after a strong low and a strong high one. The search after a low decision starts
    # eight bracket widths either side, so that its trials lie 0.01 to 0.08 mV from the threshold and
    # show the resolution, and the one after a high decision looks above it.
    found = bench.threshold("after_low", widened(first, 7, 8), shift=conversion, prime=-STRONG / GAIN)
    bench.threshold("after_high", widened(found, 0, 15), shift=conversion, prime=STRONG / GAIN, high_before=True)

    # Find the first decision after a power-up, with the tail node at 0 V. With CMP_EN low the tail node
    # reaches its operating point only after several times 100 us (fast_hot), and the first threshold
    # moved by 0.03 mV between the two.
    (folder / "trip_power_up.sp").write_text(deck(header, netlist, vdd, discharged=True))
    bench.load(folder / "trip_power_up.sp")
    bench.threshold("first_power_up", widened(first, 3, 4), shift=conversion)

    # Find the threshold after a low decision again with the finer guard
    regeneration = max(trial.regeneration for trial in bench.groups["after_low"])
    window = math.ceil((regeneration + REFERENCE_MARGIN) * 1e9) * 1e-9
    print(f"finer guard for {window * 1e9:.0f} ns after the edge", flush=True)
    (folder / "trip_reference.sp").write_text(deck(header, netlist, vdd, window))
    bench.load(folder / "trip_reference.sp")
    bench.threshold("reference", found, shift=conversion, prime=-STRONG / GAIN)

    bench.spice.log.close()
    count = sum(len(trials) for trials in bench.groups.values())
    print(f"trip used {time.process_time() - started:.1f} s of CPU in {count} decisions", flush=True)
    for name, value in figures(bench.groups).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
