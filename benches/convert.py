#!/usr/bin/env python3
"""Eight DC conversions of the whole converter."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import array, draws, extract  # noqa: E402

PERIOD = 1e-6
CYCLES = 12
# Hold the clock after its first pulse while VCM settles. The operating point is solved before the
# controller has set its outputs, so the first pulse moves every bottom plate at once and moved VCM
# by as much as 0.24 V (fast_hot), which its divider alone takes back with a time constant of about
# 30 us in track at typ. A bench pull of VCM to half of VREF through PULL_RESISTANCE takes the kick
# back within a few microseconds instead, and fades out between PULL_FADE_START and PULL_FADE_END, so
# it carries no current while the converter converts. The power-up testbench shows the divider's own
# settling.
SETTLE = 20e-6
FIRST_TRACK = 3.5e-6 + SETTLE
PULL_RESISTANCE = 10e3
PULL_FADE_START = 4e-6
PULL_FADE_END = 6e-6
TEST_CODES = [20, 150, 333, 511, 512, 700, 888, 1003]
TEMPERATURE_CODES = {333, 700}
# Split the inputs into runs of two conversions that go in parallel, one ngspice thread each.
# The second of each pair follows a large step of the DAC, or a change of channel.
GROUPS = [[1003, 20], [150, 888], [333, 512], [700, 511]]
VREF = 0.9
VCM = VREF / 2
READ_DELAY = 0.1e-6
# Hold both channels at zero input and SEL low through the operating point, and apply the first
# input during reset. From some full-scale inputs the operating point does not converge.
FIRST_INPUT = 1e-6
# Release RST_N after the first rising clock edge, which the controller needs to leave its
# unknown state, so that the first track cycle starts at FIRST_TRACK.
RESET_RELEASE = 0.6e-6
# The print step is also the largest time step. It only bounds the quiet hold phases, since the steps
# around every clock edge are far shorter. A larger step in the hold of SETTLE, with a 1 us bound over
# the whole run, or with 50 ns breakpoints once the clock runs, stopped on "Timestep too small" at a
# rising clock edge at slow_cold (codes 700 and 511).
STEP = 50e-9
# Hold the step to FINE_STEP for FINE_WINDOW after each falling clock edge at which the comparator
# decides, while it integrates and regenerates. With 50 ns steps there, the comparator alone decided
# inputs of a few mV wrongly, and the DAC voltage at the decision instants does not show such an error.
# A 200 ps step resolved 0.25 mV at every corner, 1 ns did not. CMP_EN holds the comparator in reset
# at the other falling edges (the pulse before the hold, the two edges of the reset release and the
# two track cycles of each conversion), so they take no decision and are not guarded. At slow_cold,
# where the comparator is slowest, its latch nodes were VDD / 2 apart at most 26.4 ns after the clock
# edge started, and OUT settled by 26.8 ns, in all 80 decisions of the eight inputs. A 30 ns window
# converted every input at typ and fast_hot but stopped on "Timestep too small" at a rising clock edge
# at slow_cold (codes 1003 and 20), which depends on the sequence of steps, so the window stays at 35 ns.
FINE_STEP = 200e-12
FINE_WINDOW = 35e-9
TRACK_CYCLES = 2
BITS = CYCLES - TRACK_CYCLES
# Save these only in the first run, for the waveform plot.
WAVES = ["v(clk)", "v(xdut.trk_top)", "v(xdut.xp)", "v(xdut.xn)", "v(xdut.lp)", "v(xdut.ln)"]


def differential(code):
    return (code - 511.5) * array.LSB


def schedule(codes):
    """(time, sense Vd, temperature Vd, SEL) steps: each input is set six cycles before its track cycle."""
    steps = []
    for index, code in enumerate(codes):
        start = FIRST_INPUT if index == 0 else FIRST_TRACK + CYCLES * PERIOD * index - 6 * PERIOD
        wanted, other = differential(code), -differential(code)
        if code in TEMPERATURE_CODES:
            steps.append((start, other, wanted, 1))
        else:
            steps.append((start, wanted, other, 0))
    return steps


def pwl(points, edge=5e-9):
    """PWL text from (time, value) steps with edges of the given length."""
    text, last = [], None
    for time, value in points:
        if last is not None and value != last:
            text.append(f"{time:.9g} {last:.6g}")
            text.append(f"{time + edge:.9g} {value:.6g}")
        elif last is None:
            text.append(f"0 {value:.6g}")
        last = value
    return "pwl(" + " ".join(text) + ")"


def stop_time(count):
    return FIRST_TRACK + CYCLES * PERIOD * count + READ_DELAY + 0.05e-6


def rising_edges(stop):
    """Times at which CLK starts to rise, up to stop: one pulse, then the running clock after SETTLE."""
    first = PERIOD / 2 - 2.5e-9
    running = (first + SETTLE + PERIOD * index for index in range(1, int((stop - SETTLE) / PERIOD) + 1))
    return [first] + [time for time in running if time < stop]


def falling_edges(stop):
    """Times at which CLK starts to fall, up to stop."""
    return [time + PERIOD / 2 for time in rising_edges(stop) if time + PERIOD / 2 < stop]


def clock(stop, edge=5e-9):
    """PWL text for CLK with edges of the given length."""
    points = ["0 0"]
    for time in rising_edges(stop):
        fall = time + PERIOD / 2
        points += [f"{time:.9g} 0", f"{time + edge:.9g} {{vdd}}", f"{fall:.9g} {{vdd}}", f"{fall + edge:.9g} 0"]
    return "pwl(" + " ".join(points) + ")"


def decision_edges(count):
    """Times at which CLK starts to fall in the trial cycles of count conversions, where the comparator decides."""
    first_rise = FIRST_TRACK - 2.5e-9
    return [first_rise + PERIOD * (CYCLES * conversion + TRACK_CYCLES + trial) + PERIOD / 2
            for conversion in range(count) for trial in range(BITS)]


def fine_steps(edges):
    """PWL text for a bench source whose corners force time points every FINE_STEP in the window after each edge.

    Each corner is a breakpoint of ngspice, which lands a time point on it.
    """
    points = [(0.0, 0.0)]
    per_window = int(round(FINE_WINDOW / FINE_STEP))
    for edge in sorted(edges):
        points += [(edge + FINE_STEP * index, 1e-3 * (index % 2)) for index in range(per_window + 1)]
    return "pwl(" + " ".join(f"{time:.12g} {value:g}" for time, value in points) + ")"


def prepare(folder):
    """Copy the analog top and the compiled controller into the run folder, where the deck loads them."""
    folder = Path(folder)
    (folder / "sar10_top.spice").write_text((ROOT / "cells" / "sar10.spice").read_text())
    controller = ROOT / "build" / "sar_ctrl.vvp"
    if not controller.is_file():
        raise FileNotFoundError(f"{controller} is missing; run make vvp")
    shutil.copyfile(controller, folder / "sar_ctrl.vvp")


def supply_lines(vdd_source="{vdd}", vref_source=f"{VREF}"):
    """VDD through 1 Ohm and VREF through 50 Ohm, from the given source values."""
    return ["* supplies", f"Vdd vdd_src 0 {vdd_source}", "Rdd vdd_src vdd 1",
            f"Vref vref_src 0 {vref_source}", "Rref vref_src vref 50"]


def pin_points(steps):
    """(time, value) steps of INP, INN, TP and TN from (time, sense Vd, temperature Vd, SEL) steps, each pin
    at VCM plus or minus half its channel's Vd."""
    sense = [(time, vd) for time, vd, _, _ in steps]
    temperature = [(time, vd) for time, _, vd, _ in steps]
    pins = {}
    for pin, points, sign in (("inp", sense, 1), ("inn", sense, -1), ("tp", temperature, 1), ("tn", temperature, -1)):
        pins[pin] = [(time, VCM + sign * vd / 2) for time, vd in points]
    return pins


def input_lines(sources):
    """Each analog input from its source value through 1 kOhm, with 1 pF at the pin."""
    lines = ["* analog inputs, 1 kOhm source with 1 pF at the pin"]
    for pin, text in sources.items():
        lines += [f"V{pin} {pin}_src 0 {text}", f"R{pin} {pin}_src {pin} 1k", f"C{pin} {pin} 0 1p"]
    return lines


def logic_lines(clock_text, reset_text, select_text, trim_texts):
    """CLK, RST_N, SEL and the five TRIM pins from the given source values."""
    lines = ["* logic inputs", f"Vclk clk 0 {clock_text}", f"Vrst rst_n 0 {reset_text}", f"Vsel sel 0 {select_text}"]
    return lines + [f"Vtrim{bit} trim{bit} 0 {text}" for bit, text in enumerate(trim_texts)]


def guard_lines(edges):
    """The bench source of the time-step guard after the given falling edges, alone on its node."""
    return ["* time-step guard, on its own node", f"Vfine fine 0 {fine_steps(edges)}", "Rfine fine 0 1meg"]


def pull_lines():
    """The bench pull of VCM, on its own envelope node, which fades to zero before the running clock."""
    envelope = f"pwl(0 1 {PULL_FADE_START:.9g} 1 {PULL_FADE_END:.9g} 0)"
    return ["* VCM pull while the clock is held", f"Vpull pull 0 {envelope}", "Rpull pull 0 1meg",
            f"Bpull xdut.vcm 0 i=v(pull)*(v(xdut.vcm)-0.5*v(vref))/{PULL_RESISTANCE:g}"]


def converter_lines():
    """The converter with 10 fF on each output."""
    trim = " ".join(f"trim{bit}" for bit in range(5))
    dout = " ".join(f"dout{bit}" for bit in range(10))
    lines = ["* converter with its output loads", f"Xdut vdd 0 vref inp inn tp tn clk rst_n sel {trim} {dout} dch eoc sar10"]
    return lines + [f"Cout{bit} dout{bit} 0 10f" for bit in range(10)] + ["Cdch dch 0 10f", "Ceoc eoc 0 10f"]


def code_saves():
    return f"v(eoc) {' '.join(f'v(dout{bit})' for bit in range(10))}"


def assemble(header, netlist, title, sections, ic, saves, tran, after):
    """Deck text: the includes and options, the given sections, the initial conditions, then one transient."""
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".include sar10_top.spice",
        ".option method=gear reltol=1e-4",
    ]
    for section in sections:
        lines += [""] + section
    lines += ["", *ic, "", ".control", "* Restore the default trtol, which ngspice lowers to 1 for XSPICE devices.",
              "set xtrtol=7", f"save {saves}", tran, *after, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck(header, netlist, word, vdd, codes, measures, stem="convert", waves=None):
    steps = [(0.0, 0.0, 0.0, 0)] + schedule(codes)
    stop = stop_time(len(codes))
    select = [(time, vdd * sel) for time, _, _, sel in steps]
    prepare(os.environ.get("SIGNOFF_DIR", "."))
    sections = [
        supply_lines(),
        input_lines({pin: pwl(points) for pin, points in pin_points(steps).items()}),
        logic_lines(clock(stop), f"pwl(0 0 {RESET_RELEASE:.9g} 0 {RESET_RELEASE + 5e-9:.9g} {{vdd}})", pwl(select),
                    [f"{vdd * ((word >> bit) & 1):.4g}" for bit in range(5)]),
        guard_lines(decision_edges(len(codes))),
        pull_lines(),
        converter_lines(),
    ]
    ic = [
        "* Start the comparator's output latch low, where its clear holds it while CMP_EN is low. This",
        "* keeps Newton away from the latch's metastable middle, which sits on the input bridge's threshold.",
        f".ic v(xdut.cmp_out)=0 v(xdut.xcomp.outb)={vdd:.4g}",
    ]
    saves = f"{code_saves()} v(xdut.lp) v(xdut.ln) v(xdut.vcm) i(vdd) i(vref)" + (f" {' '.join(WAVES[:4])}" if waves else "")
    after = [f"wrdata {stem}_codes.txt {code_saves()}", *measures, *([f"wrdata {waves} {' '.join(WAVES)}"] if waves else [])]
    return assemble(header, netlist, "* eight DC conversions", sections, ic, saves,
                    f"tran {STEP:.3g} {stop:.9g}", after)


def keep_first_conversion(raw, path, code, vdd):
    """Cut the waveform dump down to the first conversion, from half a cycle before its track cycle to its end."""
    data = np.loadtxt(raw, ndmin=2)
    if data.shape[1] != 2 * len(WAVES) or not np.all(data[:, 2::2] == data[:, :1]):
        raise ValueError(f"{raw} does not hold {len(WAVES)} waveforms on one time scale")
    start, stop = FIRST_TRACK - PERIOD / 2, FIRST_TRACK + CYCLES * PERIOD + READ_DELAY
    kept = data[(data[:, 0] >= start) & (data[:, 0] <= stop)]
    names = " ".join(name[2:-1].replace("xdut.", "") for name in WAVES)
    header = (f"first conversion, input at code {code}, vdd {vdd:g} V, "
              f"track cycle from {FIRST_TRACK:g} s, period {PERIOD:g} s\ntime {names}")
    np.savetxt(path, np.column_stack([kept[:, 0], kept[:, 1::2]]), fmt=["%.9e"] + ["%.5f"] * len(WAVES), header=header)
    Path(raw).unlink()
    return len(kept)


def read_codes(path, vdd, count, after=0.0):
    """Codes latched at each rising edge of EOC after the given time, read READ_DELAY later."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 22:
        raise ValueError(f"{path} does not hold EOC and ten DOUT columns")
    time, eoc = data[:, 0], data[:, 1]
    high = eoc > vdd / 2
    rises = time[1:][high[1:] & ~high[:-1]]
    rises = rises[rises > after]
    codes = []
    for rise in rises:
        row = int(np.searchsorted(time, rise + READ_DELAY))
        if row >= len(time):
            break
        bits = data[row, 3::2] > vdd / 2
        codes.append(int(np.dot(bits, 1 << np.arange(10))))
    if len(codes) < count:
        raise ValueError(f"only {len(codes)} conversions ended, {count} expected")
    return codes[:count]


def worst_error(codes, expected):
    codes, expected = np.asarray(codes), np.asarray(expected)
    if codes.shape != expected.shape or codes.size == 0:
        raise ValueError("codes and expected codes must be equal, non-empty lists")
    return int(np.abs(codes - expected).max())


def extremes(stop):
    window = f"from={FIRST_TRACK + 2 * PERIOD:.9g} to={stop:.9g}"
    return [f"meas tran {node}_{kind} {kind} v(xdut.{node}) {window}" for node in ("lp", "ln") for kind in ("min", "max")]


def settled():
    return [f"meas tran vcm_track find v(xdut.vcm) at={FIRST_TRACK:.9g}"]


def start(folder, text, stem):
    """Write a deck and start ngspice on it in the background."""
    path = Path(folder) / f"{stem}.sp"
    path.write_text(text)
    print(f"running {path.name}", flush=True)
    log = open(Path(folder) / f"{stem}.log", "w")
    return subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT, text=True)


def finish(folder, process, names, stem):
    """Wait for a run and return the measures asked for; any error or missing measure raises."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    print(f"{stem} used {usage.ru_utime + usage.ru_stime:.1f} s of CPU", flush=True)
    output = (Path(folder) / f"{stem}.log").read_text()
    if process.returncode or re.search(r"(?mi)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", output):
        raise RuntimeError(f"ngspice failed on {stem}.sp; see {stem}.log")
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", output)}
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"the measures {', '.join(missing)} failed; see {stem}.log")
    return {name: found[name] for name in names}


def selected_groups():
    """Indices of the groups to run, all of them unless CONVERT_GROUPS lists some (such as 0,2)."""
    text = os.environ.get("CONVERT_GROUPS", "").strip()
    if not text:
        return list(range(len(GROUPS)))
    chosen = [int(item) for item in text.split(",")]
    if not chosen or any(index not in range(len(GROUPS)) for index in chosen):
        raise ValueError(f"CONVERT_GROUPS={text} names no group between 0 and {len(GROUPS) - 1}")
    return chosen


def in_parallel(folder, runs, names):
    """Run (key, stem, deck) entries, at most CONVERT_PARALLEL_RUNS at once, and yield (key, stem, measures) in order."""
    limit = int(os.environ.get("CONVERT_PARALLEL_RUNS", len(runs)))
    if limit < 1:
        raise ValueError("CONVERT_PARALLEL_RUNS must be at least 1")
    waiting, running = list(runs), []
    while waiting or running:
        while waiting and len(running) < limit:
            key, stem, text = waiting.pop(0)
            running.append((key, stem, start(folder, text, stem)))
        key, stem, process = running.pop(0)
        yield key, stem, finish(folder, process, names, stem)


def simulate(folder, text, names, stem="convert"):
    """Run one deck to the end."""
    return finish(folder, start(folder, text, stem), names, stem)


def model_codes(folder, word):
    """Model codes at the corner with the transistors' trim word, and the word that the production trim picks on the model.

    Both words come from 1.2 V and 27 C, and the codes keep the leakage of X and L at the corner.
    """
    parameters = extract.from_environment(folder)
    (positive, negative), _, _ = draws.trimmed_pair(parameters, word=word)
    _, production_word, _ = draws.trimmed_pair(parameters)
    vd = np.array([differential(code) for code in TEST_CODES])
    codes = array.convert(positive, negative, VCM + vd / 2, VCM - vd / 2, leak=parameters.leak)
    return codes.tolist(), production_word


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    from benches import trimsearch
    word = trimsearch.word_at_trim_conditions(folder)
    print(f"trim word {word}", flush=True)

    # Convert the inputs in parallel runs
    names = ["lp_min", "lp_max", "ln_min", "ln_max"]
    measured = names + ["vcm_track"]
    runs = []
    for index in selected_groups():
        group, stem = GROUPS[index], f"convert_{index}"
        waves = f"{stem}_waves_all.txt" if not runs else None
        text = deck(header, netlist, word, vdd, group, extremes(stop_time(len(group))) + settled(), stem, waves)
        runs.append((group, stem, text))
    first_stem = runs[0][1]
    found = {"lp_min": np.inf, "ln_min": np.inf, "lp_max": -np.inf, "ln_max": -np.inf}
    converted = {}
    for group, stem, values in in_parallel(folder, runs, measured):
        print(f"{stem}: VCM at the first track cycle {values.pop('vcm_track'):.4f} V", flush=True)
        for name, value in values.items():
            found[name] = min(found[name], value) if name.endswith("min") else max(found[name], value)
        got = read_codes(folder / f"{stem}_codes.txt", vdd, len(group))
        if stem == first_stem:
            rows = keep_first_conversion(folder / f"{stem}_waves_all.txt", folder / "convert_waves.txt.gz", group[0], vdd)
            print(f"{stem}: kept {rows} time points of the first conversion in convert_waves.txt.gz", flush=True)
        converted.update(zip(group, got))
        print(f"{stem}: inputs {group} converted {got}", flush=True)
    if sorted(converted) != sorted(TEST_CODES):
        raise RuntimeError(f"the runs covered the inputs {sorted(converted)} only, so no figure is given")
    codes = [converted[code] for code in TEST_CODES]
    for code, got in zip(TEST_CODES, codes):
        print(f"input at code {code}: converted {got}", flush=True)
    print(f"code_error_lsb = {worst_error(codes, TEST_CODES)}")

    # Compare with the model
    model, production_word = model_codes(folder, word)
    print("model codes " + " ".join(map(str, model)), flush=True)
    print(f"model_delta_lsb = {worst_error(model, codes)}")
    for name in names:
        print(f"{name} = {found[name]:.4f}")
    print(f"trim_word = {word}")
    print(f"model_trim_word = {production_word}")


if __name__ == "__main__":
    main()
