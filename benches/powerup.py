#!/usr/bin/env python3
"""First conversion after a power-up: VDD and VREF ramp from 0 V, RST_N is released after the datasheet's wait."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import convert  # noqa: E402

# VDD, VREF, the inputs and every logic level rise from 0 V to their final values over RAMP.
RAMP = 10e-6
# How long RST_N stays low after VDD and VREF have reached their values: the datasheet's wait. The
# shortest wait that gave the right first code at every corner was between 20 and 30 us (fast_hot).
WAIT = 30e-6
# Release RST_N this long after the end of the wait, in the clock's low phase and away from its edges.
RELEASE_OFFSET = 0.1e-6
# A negative full-scale input. After sampling, the input's 0.88 V on the N bottom plates drops to the
# trial word, which takes XN about 0.42 V below VCM, and the trials of a code near 0 are rejected one
# after another, so XN stays there for most of the conversion, as in the hold testbench's worst case.
# With VCM still low after power-up, XN, LN and the comparator's common mode sit lower still, where
# the switches and junctions on X and L leak most, at fast_hot most of all. A positive full-scale input
# at code 1003 showed VCM at typ only for no wait at all, and at fast_hot its last decision lies
# 0.34 mV from the comparator's threshold, where it came out 1002 for every wait up to 150 us.
CODE = 20


def ramp_scale(points, ramp=RAMP):
    """Scale the values of (time, value) PWL points by min(time / ramp, 1), adding a corner at the end of the ramp."""
    points = [(float(time), float(value)) for time, value in points]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise ValueError("PWL times must rise")
    corners = list(points)
    for (start, first), (end, last) in zip(points, points[1:]):
        if start < ramp < end:
            corners.append((ramp, first + (last - first) * (ramp - start) / (end - start)))
    if points[-1][0] < ramp:
        corners.append((ramp, points[-1][1]))
    return [(time, value * min(time / ramp, 1.0)) for time, value in sorted(corners)]


def release_time(wait):
    return RAMP + wait + RELEASE_OFFSET


def rising_edges(stop):
    """Times at which CLK starts to rise: the clock runs from the start."""
    first = convert.PERIOD / 2 - 2.5e-9
    return [first + convert.PERIOD * index for index in range(int((stop - first) / convert.PERIOD) + 1)
            if first + convert.PERIOD * index < stop]


def first_track(wait):
    """Start of the first track cycle: the third rising edge after RST_N rises, as in the datasheet."""
    release = release_time(wait)
    later = [time for time in rising_edges(release + 4 * convert.PERIOD) if time > release + 5e-9]
    return later[2] + 2.5e-9


def decision_edges(wait):
    """Falling edges of the ten trial cycles of the first conversion."""
    rise = first_track(wait) - 2.5e-9
    return [rise + convert.PERIOD * (convert.TRACK_CYCLES + trial) + convert.PERIOD / 2 for trial in range(convert.BITS)]


def stop_time(wait):
    return first_track(wait) + convert.CYCLES * convert.PERIOD + convert.READ_DELAY + 0.05e-6


def clock(stop, vdd, edge=5e-9):
    """PWL points of CLK with edges of the given length, its high level rising with VDD over the ramp."""
    points = [(0.0, 0.0)]
    for time in rising_edges(stop):
        fall = time + convert.PERIOD / 2
        points += [(time, 0.0), (time + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return ramp_scale(points)


def pwl_text(points):
    return "pwl(" + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + ")"


def deck(header, netlist, word, vdd, wait, measures, stem="powerup", guard_every_edge=False, code=CODE):
    """Deck text of a power-up and the first conversion of code, from the convert deck's parts.

    The time-step guard covers the first conversion's decisions, or every falling edge if guard_every_edge.
    """
    stop = stop_time(wait)
    release = release_time(wait)
    steps = [(0.0, convert.differential(code), -convert.differential(code), 0)]
    convert.prepare(os.environ.get("SIGNOFF_DIR", "."))
    trims = [pwl_text(ramp_scale([(0.0, vdd * ((word >> bit) & 1)), (stop, vdd * ((word >> bit) & 1))]))
             for bit in range(5)]
    if guard_every_edge:
        edges = [time + convert.PERIOD / 2 for time in rising_edges(stop) if time + convert.PERIOD / 2 < stop]
    else:
        edges = decision_edges(wait)
    sections = [
        convert.supply_lines(pwl_text(ramp_scale([(0.0, vdd), (stop, vdd)])),
                             pwl_text(ramp_scale([(0.0, convert.VREF), (stop, convert.VREF)]))),
        convert.input_lines({pin: pwl_text(ramp_scale(points + [(stop, points[-1][1])]))
                             for pin, points in convert.pin_points(steps).items()}),
        convert.logic_lines(pwl_text(clock(stop, vdd)),
                            f"pwl(0 0 {release:.9g} 0 {release + 5e-9:.9g} {{vdd}})", "0", trims),
        convert.guard_lines(edges),
        convert.converter_lines(),
    ]
    saves = f"{convert.code_saves()} v(xdut.lp) v(xdut.ln) v(xdut.xp) v(xdut.xn) v(xdut.vcm)"
    after = [f"wrdata {stem}_codes.txt {convert.code_saves()}", *measures]
    # Every node starts at 0 V with the supplies, so the operating point needs no initial condition.
    return convert.assemble(header, netlist, "* first conversion after power-up", sections, [], saves,
                            f"tran {convert.STEP:.3g} {stop:.9g}", after)


def measures(wait):
    track = first_track(wait)
    window = f"from={track + 2 * convert.PERIOD:.9g} to={stop_time(wait):.9g}"
    return [f"meas tran vcm_release find v(xdut.vcm) at={release_time(wait):.9g}",
            f"meas tran vcm_track find v(xdut.vcm) at={track:.9g}"] + [
        f"meas tran {node}_{kind} {kind} v(xdut.{node}) {window}" for node in ("lp", "ln") for kind in ("min", "max")] + [
        f"meas tran {node}_min min v(xdut.{node}) {window}" for node in ("xp", "xn")]


def run(wait, code, guard_every_edge=False):
    """Power up, release RST_N after wait seconds, convert code and print the figures."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    from benches import trimsearch
    word = trimsearch.word_at_trim_conditions(folder)
    print(f"trim word {word}", flush=True)

    names = ["vcm_release", "vcm_track", "lp_min", "lp_max", "ln_min", "ln_max", "xp_min", "xn_min"]
    stem = "powerup"
    text = deck(header, netlist, word, vdd, wait, measures(wait), stem, guard_every_edge, code)
    found = convert.simulate(folder, text, names, stem)
    got = convert.read_codes(folder / f"{stem}_codes.txt", vdd, 1, after=release_time(wait))[0]
    print(f"ramp {RAMP * 1e6:g} us, RST_N released {wait * 1e6:g} us after it, "
          f"first track cycle at {first_track(wait) * 1e6:g} us", flush=True)
    print(f"VCM at the release {found['vcm_release']:.4f} V, at the first track cycle {found['vcm_track']:.4f} V",
          flush=True)
    print(f"input at code {code}: first conversion {got}", flush=True)
    print(f"code_error_lsb = {convert.worst_error([got], [code])}")
    print(f"wait_us = {wait * 1e6:g}")
    for name in names:
        print(f"{name} = {found[name]:.4f}")


def main():
    run(WAIT, CODE)


if __name__ == "__main__":
    main()
