#!/usr/bin/env python3
"""Static DAC bench"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# Keep numpy on one thread, since sign-off runs several testbenches side by side.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

from model import draws, extract  # noqa: E402

BITS = 10
WORDS = 32
MID_WORD = 16
CODES = (0, 31, 992)
LSB_CODE = 512
MSB_CODES = (32, 64, 128, 256, 512)
SEARCH_WORDS = (0, 1, 2, 4, 8, 16, 31)
SEARCH_VDD = 1.2
SEARCH_TEMP = 27.0

# Each slot follows the converter: one track cycle with the top plates at VCM, one with them
# floating, then the code for one cycle. Keep the first cycle whole. At slow_cold the top-plate
# switches leave X 5 mV above VCM 0.4 us after code 512, and under 0.01 mV after 1 us.
CYCLE = 1e-6
SLOT = 3 * CYCLE
TRIM_MOVE = 0.1e-6
RESET_OFF = CYCLE
CODE_ON = 2 * CYCLE
READ_BEFORE_END = 10e-9
EDGE = 5e-9

# A draw's second session must read the first search slots as its first session did. ngspice prints X
# to 0.1 uV, and two draws at slow_cold read them about 200 uV apart.
SAME_DRAW_VOLTS = 1e-6


# checks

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


def lsb_of(v0, v512):
    """Input-referred LSB at X: code 512 lies exactly 512 LSB above code 0."""
    lsb = (_number(v512) - _number(v0)) / 512
    if lsb <= 0:
        raise ValueError(f"code 512 does not lie above code 0 ({v0!r}, {v512!r})")
    return lsb


def boundary_steps(v0, v31, msb, lsb):
    """Error of each of the 31 single boundary steps (32k - 1 to 32k), from V(0), V(31) and V(32 * 2^b)."""
    if len(msb) != 5:
        raise ValueError("need the five MSB bit codes 32, 64, 128, 256 and 512")
    v0, v31, lsb = map(_number, (v0, v31, lsb))
    if lsb <= 0:
        raise ValueError("lsb must be positive")
    weights = [_number(v) - v0 for v in msb]
    lsb_array = v31 - v0

    def level(k):
        return sum(weight for bit, weight in enumerate(weights) if k >> bit & 1)

    return [(level(k) - level(k - 1) - lsb_array) / lsb - 1 for k in range(1, 32)]


def worst(values):
    """The value of largest magnitude, the first one on a tie."""
    values = [_number(v) for v in values]
    if not values:
        raise ValueError("nothing to pick from")
    return max(values, key=abs)


def bit_model(errors):
    """Boundary error of all 32 words from word 0, the five one-bit words and word 31.

    Each set bit adds its own step, and each pair of set bits adds the product of their steps times
    one factor, fitted to word 31. The pair term stands for the set bits' own load on L, which makes
    every step slightly smaller as more bits are set.
    """
    missing = [word for word in SEARCH_WORDS if word not in errors]
    if missing:
        raise ValueError(f"need words {missing}")
    base = _number(errors[0])
    steps = [_number(errors[1 << bit]) - base for bit in range(5)]

    def pairs(word):
        chosen = [step for bit, step in enumerate(steps) if word >> bit & 1]
        return sum(a * b for i, a in enumerate(chosen) for b in chosen[i + 1:])

    def linear(word):
        return base + sum(step for bit, step in enumerate(steps) if word >> bit & 1)

    top = WORDS - 1
    factor = (_number(errors[top]) - linear(top)) / pairs(top) if pairs(top) else 0.0
    return [linear(word) + factor * pairs(word) for word in range(WORDS)]


def trim_range(errors):
    """Error that the bank can cancel in either direction: the smaller of |e(0)| and |e(31)|.

    Zero when both ends have the same sign, since the bank then cannot reach zero error.
    """
    if len(errors) != WORDS:
        raise ValueError(f"need all {WORDS} words")
    low, high = _number(errors[0]), _number(errors[WORDS - 1])
    if low * high >= 0:
        return 0.0
    return min(abs(low), abs(high))


def trim_step(errors):
    """Largest change of boundary error between adjacent words."""
    if len(errors) != WORDS:
        raise ValueError(f"need all {WORDS} words")
    return max(abs(_number(b) - _number(a)) for a, b in zip(errors, errors[1:]))


def best_word(errors):
    """Word of smallest |error|, the lower word on a tie."""
    if len(errors) != WORDS:
        raise ValueError(f"need all {WORDS} words")
    return min(range(WORDS), key=lambda word: (abs(_number(errors[word])), word))


def parse_values(text, names):
    """The 'name = number' values that ngspice printed, for exactly these names."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_][\w.\[\]@]*)\s*=\s*(\S+)(?:\s+at\s*=\s*\S+)?\s*$", text):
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
        if isinstance(value, str):
            raise ValueError(f"ngspice printed {value!r} for {name}")
        values[name] = _number(value)
    return values


# stimulus

def plate_bits(code):
    """Bits 0..9 of a trial code."""
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"code {code} out of range")
    return [code >> bit & 1 for bit in range(BITS)]


def plates(code, track):
    """Plate levels (1 = VREF) of indices 0..11 on each side for a trial code, or for the track pattern.

    In track both LSB words are 16 and bit 9 stands in for a mid-scale input on the MSB sub-array.
    After track the N side takes the complement code and its termination goes to VREF.
    """
    if track:
        pattern = plate_bits(512 + 16) + [0, 0]
        return {"p": pattern, "n": list(pattern)}
    return {"p": plate_bits(code) + [0, 0], "n": plate_bits(2 ** BITS - 1 - code) + [0, 1]}


def schedule(blocks):
    """Logic events of every input and the read times, for blocks of (word, codes)."""
    names = ["trk_top"] + [f"trim{k}" for k in range(5)] + [f"d{side}{i}" for side in "pn" for i in range(12)]
    events = {name: [] for name in names}
    events["trk_top"].append((0.0, 1))
    reads = []
    slot = 0
    for word, codes in blocks:
        if not 0 <= word < WORDS or not codes:
            raise ValueError(f"bad block {word} {codes}")
        for index, code in enumerate(codes):
            start = slot * SLOT
            reset, hold = plates(code, True), plates(code, False)
            for side in "pn":
                for i in range(12):
                    # Drivers invert, so D is low where the plate sits at VREF.
                    events[f"d{side}{i}"] += [(start, 1 - reset[side][i]), (start + CODE_ON, 1 - hold[side][i])]
            events["trk_top"] += [(start, 1), (start + RESET_OFF, 0)]
            if index == 0:
                for k in range(5):
                    events[f"trim{k}"].append((start + TRIM_MOVE, word >> k & 1))
            reads.append((word, code, (slot + 1) * SLOT - READ_BEFORE_END))
            slot += 1
    return events, reads, slot * SLOT


def pwl(events, high):
    """A PWL source string with 5 ns edges from (time, level) events."""
    if not events:
        raise ValueError("no events")
    level = events[0][1]
    points = [(0.0, level)]
    for when, new in events[1:]:
        if new != level:
            points += [(when, level), (when + EDGE, new)]
            level = new
    return "pwl(" + " ".join(f"{t:.9g} {{{high}*{s}}}" for t, s in points) + ")"


# sweeps

def blocks():
    """Three codes for every word, the search words first, then code 512 and the MSB bit codes at mid-code.

    The search sweep is the first part of the schedule, up to code 512.
    """
    order = [word for word in SEARCH_WORDS if word != MID_WORD] + [MID_WORD]
    order += [word for word in range(WORDS) if word not in SEARCH_WORDS]
    result = [(word, CODES + (LSB_CODE,) if word == MID_WORD else CODES) for word in order]
    result.append((MID_WORD, MSB_CODES[:-1]))
    return result


def slots(schedule_blocks):
    return sum(len(codes) for _, codes in schedule_blocks)


def search_blocks():
    """Blocks of the search sweep: the start of the full schedule, up to the mid-code word."""
    order = blocks()
    return order[:[word for word, _ in order].index(MID_WORD) + 1]


def search_slots():
    return slots(search_blocks())


def check_block():
    """The first block of the search sweep, which a draw's second session reads again."""
    return search_blocks()[0]


def msb_blocks():
    """The MSB bit codes at mid-code, after code 992 of the word before them in the full schedule.

    At slow_cold the top-plate switches reset X slowly, so a reading keeps a little of the code
    before it. Code 32 read right after code 512 moved by 0.17 mV in one draw.
    """
    before, last = blocks()[-2:]
    return [(before[0], before[1][-1:]), last]


def draw_blocks(held):
    """What a draw reads at its corner after the check block: the held word, then mid-code.

    Both words start after code 992 of another word, as most words do in the full schedule.
    """
    result = [(held, CODES)] if held != MID_WORD else []
    return result + [(MID_WORD, CODES + (LSB_CODE,))] + msb_blocks()


def at_search_conditions(vdd, temp):
    return abs(vdd - SEARCH_VDD) < 1e-9 and abs(temp - SEARCH_TEMP) < 1e-9


def phases(corner_vdd, corner_temp, search_only=False):
    """Sweeps of the full schedule: the search at 1.2 V and 27 C, then the corner, merged when they agree.

    Each sweep is (name, supply, temperature, slots) and reads the first slots of the schedule.
    """
    search = ("search", SEARCH_VDD, SEARCH_TEMP, search_slots())
    corner = ("corner", corner_vdd, corner_temp, slots(blocks()))
    if search_only:
        return [search]
    if at_search_conditions(corner_vdd, corner_temp):
        return [corner]
    return [search, corner]


def sweep_reads(schedule_blocks, sweep):
    """Read times and stop time of one sweep over a schedule."""
    _, reads, stop = schedule(schedule_blocks)
    count = sweep[3]
    if not 0 < count <= len(reads):
        raise ValueError(f"sweep {sweep[0]} wants {count} of {len(reads)} slots")
    return reads[:count], count * SLOT


def measure_name(sweep, node, slot):
    return f"{sweep[0]}_{node}_{slot}"


# deck

def deck(header, netlist, schedule_blocks, sweeps):
    """One ngspice session that runs every sweep of one schedule in turn, so that all share one mismatch draw."""
    events, _, _ = schedule(schedule_blocks)
    lines = ["* static DAC", f".include {header}", f".include {netlist}", f".param vsup={sweeps[0][1]}",
             ".option method=gear reltol=1e-4", ""]

    lines += ["* supplies",
              "Vsup vsup_s 0 {vsup}", "Rsup vsup_s vdd 1",
              "Vref vref_s 0 {vref}", "Rref vref_s vref 50", ""]

    lines += ["* logic inputs"]
    for name, points in events.items():
        lines.append(f"V{name} {name} 0 {pwl(points, 'vsup')}")
    lines.append("")

    lines += ["* drivers and trim buffer"]
    for side in "pn":
        for i in range(12):
            lines.append(f"Xd{side}{i} d{side}{i} b{side}{i} vref vdd 0 drv")
    lines += ["Xtrim trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vdd 0 trimbuf", ""]

    lines += ["* array, wire loads, top-plate switches and VCM",
              "Xdac xp xn lp ln " + " ".join(f"bp{i}" for i in range(12)) + " " + " ".join(f"bn{i}" for i in range(12))
              + " trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vcm 0 cdac",
              "Xwires xp xn lp ln 0 cdac_wires",
              "Xtop xp xn lp ln vcm trk_top vdd 0 topsw",
              "Xvcm vref vcm 0 vcmgen", ""]

    lines += [".control", "set num_threads=1", "save v(xp) v(xn) v(lp) v(ln)"]
    for sweep in sweeps:
        name, vdd, temp, _ = sweep
        reads, stop = sweep_reads(schedule_blocks, sweep)
        lines += [f"* {name} sweep", f"alterparam vsup={vdd}", "reset", f"option temp={temp}",
                  f"tran 10n {stop:.9g} 0 50n"]
        for slot, (_, _, when) in enumerate(reads):
            for node in ("xp", "xn"):
                lines.append(f"meas tran {measure_name(sweep, node, slot)} find v({node}) at={when:.9g}")
        for node in ("lp", "ln"):
            for kind in ("min", "max"):
                lines.append(f"meas tran {name}_{node}_{kind} {kind} v({node}) from={SLOT:.9g} to={stop:.9g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, text, names, stem="dacstatic"):
    """Run a deck and return the values asked for; an ngspice error or a missing value raises."""
    path = Path(folder) / f"{stem}.sp"
    path.write_text(text)
    print(f"running {path.name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (Path(folder) / f"{stem}.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?mi)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                                    r"singular matrix", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed on {path}; see {stem}.log")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"ngspice used {cpu:.1f} s of CPU", flush=True)
    return parse_values(done.stdout, names)


def session(folder, header, netlist, schedule_blocks, sweeps, stem):
    """Simulate the sweeps in one session and return, for each, X by slot as (word, code, volts)."""
    names = []
    for sweep in sweeps:
        reads, _ = sweep_reads(schedule_blocks, sweep)
        names += [measure_name(sweep, node, slot) for slot in range(len(reads)) for node in ("xp", "xn")]
        names += [f"{sweep[0]}_{node}_{kind}" for node in ("lp", "ln") for kind in ("min", "max")]
    values = simulate(folder, deck(header, netlist, schedule_blocks, sweeps), names, stem)

    found = {}
    for sweep in sweeps:
        name = sweep[0]
        reads, _ = sweep_reads(schedule_blocks, sweep)
        found[name] = [(word, code, values[measure_name(sweep, "xp", slot)] - values[measure_name(sweep, "xn", slot)])
                       for slot, (word, code, _) in enumerate(reads)]
        low = min(values[f"{name}_lp_min"], values[f"{name}_ln_min"])
        high = max(values[f"{name}_lp_max"], values[f"{name}_ln_max"])
        print(f"{name}: L from {low:.3f} to {high:.3f} V", flush=True)
    return found


# figures of a sweep

def table(readings):
    """X by (word, code); a code read twice in one sweep is an error."""
    x = {}
    for word, code, value in readings:
        if (word, code) in x:
            raise ValueError(f"word {word} code {code} read twice")
        x[word, code] = _number(value)
    return x


def boundary_errors(x):
    """Boundary error of every word read at codes 0, 31 and 992, and the LSB from mid-code and code 512."""
    lsb = lsb_of(x[MID_WORD, 0], x[MID_WORD, LSB_CODE])
    words = sorted({word for word, _ in x if all((word, code) in x for code in CODES)})
    return {word: boundary_error(x[word, 0], x[word, 31], x[word, 992], lsb) for word in words}, lsb


def all_words(name, measured):
    """Boundary error of all 32 words: as read when the sweep read them all, else from the bit model."""
    if len(measured) == WORDS:
        errors = [measured[word] for word in range(WORDS)]
        model = bit_model(measured)
        print(f"{name}: bit model within {max(abs(a - b) for a, b in zip(model, errors)):.3f} LSB "
              f"of the sweep", flush=True)
        label = "by word"
    else:
        errors = bit_model(measured)
        print(f"{name}: boundary error of words " + " ".join(f"{word}:{measured[word]:+.3f}" for word in sorted(measured)),
              flush=True)
        label = "by word, bit model"
    print(f"{name}: boundary error {label} " + " ".join(f"{e:+.3f}" for e in errors), flush=True)
    return errors


def same_draw(first, second, tolerance=SAME_DRAW_VOLTS):
    """Fail unless two sessions read the same slots alike, which shows that they drew the same devices."""
    if len(first) != len(second) or not first:
        raise ValueError(f"{len(first)} and {len(second)} readings to compare")
    worst_difference = 0.0
    for (word, code, a), (other_word, other_code, b) in zip(first, second):
        if (word, code) != (other_word, other_code):
            raise ValueError(f"word {word} code {code} compared with word {other_word} code {other_code}")
        difference = abs(_number(a) - _number(b))
        if not difference <= tolerance:
            raise RuntimeError(f"word {word} code {code} reads {a:.9g} V and {b:.9g} V in the two sessions, "
                               f"so they did not draw the same devices")
        worst_difference = max(worst_difference, difference)
    return worst_difference


# runs

def run(folder, header, netlist, corner_vdd, corner_temp, search_only=False, stem="dacstatic"):
    """Simulate the sweeps of the full schedule and return, for each, the boundary error of every word and X.

    A sweep that reads only the search words returns the bit model's errors for all 32 words.
    """
    found = session(folder, header, netlist, blocks(), phases(corner_vdd, corner_temp, search_only), stem)
    results = {}
    for name, readings in found.items():
        x = table(readings)
        measured, lsb = boundary_errors(x)
        results[name] = {"errors": all_words(name, measured), "x": lambda word, code, x=x: x[word, code], "lsb": lsb}
    if "search" not in results:
        results["search"] = results["corner"]
    return results


def run_draw(folder, header, netlist, corner_vdd, corner_temp):
    """One mismatch draw: the search words at 1.2 V and 27 C, then only mid-code and the held word at the corner.

    The second session must draw the same devices as the first. It therefore starts with the first
    slots of the search, at the search's conditions, and the draw fails unless they read alike.
    """
    merged = at_search_conditions(corner_vdd, corner_temp)
    first = search_blocks() + (msb_blocks() if merged else [])
    search = session(folder, header, netlist, first, [("search", SEARCH_VDD, SEARCH_TEMP, slots(first))],
                     "dacstatic_search")["search"]
    measured, _ = boundary_errors(table(search[:search_slots()]))
    errors = all_words("search", measured)
    held = best_word(errors)

    # take the search's readings where they are the corner's
    corner = table(search) if merged else {}
    missing = [(word, codes) for word, codes in draw_blocks(held) if any((word, code) not in corner for code in codes)]
    if missing:
        second = [check_block()] + missing
        count = slots([check_block()])
        sweeps = [("corner", corner_vdd, corner_temp, slots(second))]
        if not merged:
            sweeps.insert(0, ("check", SEARCH_VDD, SEARCH_TEMP, count))
        found = session(folder, header, netlist, second, sweeps, "dacstatic_corner")
        difference = same_draw(search[:count], found[sweeps[0][0]][:count])
        print(f"second session reads the first {count} search slots within {difference * 1e6:.3f} uV", flush=True)
        for word, code, value in found["corner"][count:]:
            corner[word, code] = value

    lsb = lsb_of(corner[MID_WORD, 0], corner[MID_WORD, LSB_CODE])
    return {"errors": errors, "word": held, "x": lambda word, code: corner[word, code], "lsb": lsb}


def single_steps(x, held, lsb):
    """Single boundary step errors at the held word, with the MSB weights read at mid-code.

    The MSB weights do not depend on the word, so they are read once, at mid-code.
    """
    msb = [(x(MID_WORD, code) - x(MID_WORD, 0)) / lsb for code in MSB_CODES]
    lsb_array = (x(held, 31) - x(held, 0)) / lsb
    return boundary_steps(0.0, lsb_array, msb, 1.0)


# model against the transistors

def model_words(held):
    """The held word and the words either side of it, as far as the bank reaches."""
    if not 0 <= held < WORDS:
        raise ValueError(f"word {held} out of range")
    return [word for word in (held, held - 1, held + 1) if 0 <= word < WORDS]


def model_delta(model, measured, words):
    """Largest |model - transistors| of the boundary errors at the words, in LSB."""
    if not words:
        raise ValueError("no words to compare")
    missing = [word for word in words if word not in model or word not in measured]
    if missing:
        raise ValueError(f"words {missing} lack a boundary error on the model or on transistors")
    return max(abs(_number(model[word]) - _number(measured[word])) for word in words)


def model_errors(folder, header, netlist, words):
    """Boundary error at the corner of each word on the model, with the array read from the same corner.

    The model reads the array by AC runs of the sampling unit and the termination, as its own
    testbench does, but only at the corner, since the words are given.
    """
    print("reading the model's array at the corner", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    parameters = extract.parameters(folder, header, netlist, os.environ.get("SIGNOFF_CAP", "typ"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice used {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f} s of CPU "
          "for the model's array", flush=True)
    _, _, error_at = draws.trimmed_pair(parameters, word=words[0])
    return {word: error_at(word) for word in words}


def compare_model(folder, header, netlist, held, errors):
    """Print the model's boundary error beside the transistors' at the held word and its neighbours."""
    words = model_words(held)
    model = model_errors(folder, header, netlist, words)
    measured = dict(enumerate(errors))
    for word in sorted(words):
        print(f"word {word}: boundary error {model[word]:+.4f} LSB on the model, {measured[word]:+.4f} LSB on "
              "transistors", flush=True)
    return model_delta(model, measured, words)


def environment():
    """Run folder, header, netlist, supply and temperature, and the draw's seed (empty in the nominal run)."""
    try:
        seed = os.environ["SIGNOFF_SEED"].strip()
        values = (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                  float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set; run this bench through signoff")
    if seed and not seed.isdigit():
        raise SystemExit(f"SIGNOFF_SEED is {seed!r}, not a seed")
    return values + (seed,)


def nominal(folder, header, netlist, vdd, temp):
    """Every word at the corner, for the trim range and step as well as the boundary figures."""
    results = run(folder, header, netlist, vdd, temp)
    word = best_word(results["search"]["errors"])
    errors = results["corner"]["errors"]
    steps = single_steps(results["corner"]["x"], word, results["corner"]["lsb"])
    print(f"held word {word}: search error {results['search']['errors'][word]:+.3f} LSB, "
          f"corner error {errors[word]:+.3f} LSB", flush=True)

    print(f"boundary_untrimmed_lsb = {abs(errors[MID_WORD]):.4f}")
    print(f"boundary_trimmed_lsb = {abs(errors[word]):.4f}")
    print(f"trim_range_lsb = {trim_range(errors):.4f}")
    print(f"trim_step_lsb = {trim_step(errors):.4f}")
    print(f"trim_word = {word}")
    print(f"worst_single_step_lsb = {abs(worst(steps)):.4f}")

    # Compare the model at the same words
    delta = compare_model(folder, header, netlist, word, errors)
    print(f"model_boundary_delta_lsb = {delta:.4f}")


def draw(folder, header, netlist, vdd, temp):
    """The boundary figures alone, with the held word read at the corner."""
    result = run_draw(folder, header, netlist, vdd, temp)
    word, x, lsb = result["word"], result["x"], result["lsb"]
    untrimmed = boundary_error(x(MID_WORD, 0), x(MID_WORD, 31), x(MID_WORD, 992), lsb)
    trimmed = boundary_error(x(word, 0), x(word, 31), x(word, 992), lsb)
    steps = single_steps(x, word, lsb)
    print(f"held word {word}: search error {result['errors'][word]:+.3f} LSB, corner error {trimmed:+.3f} LSB",
          flush=True)
    print(f"corner: boundary error {untrimmed:+.3f} LSB at word {MID_WORD}", flush=True)

    print(f"boundary_untrimmed_lsb = {abs(untrimmed):.4f}")
    print(f"boundary_trimmed_lsb = {abs(trimmed):.4f}")
    print(f"trim_word = {word}")
    print(f"worst_single_step_lsb = {abs(worst(steps)):.4f}")


def main():
    folder, header, netlist, vdd, temp, seed = environment()
    kind = f"mismatch draw with seed {seed}" if seed else "nominal run"
    print(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {kind}: search at {SEARCH_VDD} V and {SEARCH_TEMP:g} C, "
          f"figures at {vdd} V and {temp:g} C", flush=True)
    if seed:
        print("a draw reads only the boundary figures' words at the corner; the trim range and step come from "
              "the nominal run", flush=True)
        draw(folder, header, netlist, vdd, temp)
    else:
        nominal(folder, header, netlist, vdd, temp)


if __name__ == "__main__":
    main()
