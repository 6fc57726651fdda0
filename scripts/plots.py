#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import dataclasses
import gzip
import json
import os
import re
import subprocess
import sys
from pathlib import Path

# Keep numpy on one thread, as the model testbench does, so that the draws repeat exactly.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import draws  # noqa: E402
from model.array import CODES, PERIOD, Leak  # noqa: E402

OUT = ROOT / "doc" / "plots"
CORNERS = ("typ", "slow_cold", "fast_hot")
WORDS = 32
TRIM_LIMIT = 0.25
BIT_CYCLES = 10
CONVERSION_CYCLES = 12
SCRIPT = "scripts/plots.py"
# Sources whose change since a run makes its figures stale
SOURCES = ("cells", "benches", "model", "layout", "rtl", "signoff")
WAVE_NAMES = ("time", "clk", "trk_top", "xp", "xn", "lp", "ln")


# inputs

def bench_folder(run, bench, corner):
    return Path(run) / "spec" / bench / corner


def inputs(run, model_corner, wave_corner, trim_corners=CORNERS):
    """Every file that the plots read, by the plot that needs it."""
    model = bench_folder(run, "model", model_corner)
    needed = {"model": [model / "command.log", model / "model_parameters.json"],
              "trim": [bench_folder(run, "dacstatic", corner) / "command.log" for corner in trim_corners],
              "conversion": [bench_folder(run, "convert", wave_corner) / "convert_waves.txt.gz"]}
    return needed


def check_inputs(needed):
    """Fail before any plot is made when a file is missing, and name every missing file."""
    missing = [f"  {path} (for the {plot} plot)" for plot, paths in needed.items() for path in paths if not path.is_file()]
    if missing:
        raise FileNotFoundError("missing inputs, so no plot was made:\n" + "\n".join(missing)
                                + "\nRun the sign-off, or point RUN at a run folder that holds them.")


def read_source(run):
    """Commit of a sign-off run, from the source.txt that scripts/signoff_all.sh writes beside its report."""
    text = read_text(Path(run) / "source.txt")
    found = dict(line.split(" ", 1) for line in text.splitlines() if " " in line)
    commit, sources = found.get("commit", "").strip(), found.get("sources", "").strip()
    if not re.fullmatch(r"[0-9a-f]{40}", commit) or sources not in ("clean", "modified"):
        raise ValueError(f"{Path(run) / 'source.txt'} names no commit and source state")
    if sources != "clean":
        raise ValueError(f"the run of commit {commit[:10]} had modified sources, so its figures belong to no commit")
    return commit


def check_current(commit, git=subprocess.run):
    """Refuse a run whose commit is not an ancestor of HEAD or whose sources changed since."""
    def call(*words):
        return git(["git", "-C", str(ROOT), *words], capture_output=True, text=True)

    if call("merge-base", "--is-ancestor", commit, "HEAD").returncode != 0:
        raise ValueError(f"the run's commit {commit[:10]} is not an ancestor of HEAD")
    changed = call("diff", "--name-only", commit, "HEAD", "--", *SOURCES)
    if changed.returncode != 0:
        raise ValueError(f"git diff against {commit[:10]} failed: {changed.stderr.strip()}")
    if changed.stdout.strip():
        files = ", ".join(changed.stdout.split()[:5])
        raise ValueError(f"the sources changed since the run of {commit[:10]} ({files}), so the run is stale")
    dirty = call("status", "--porcelain", "--", *SOURCES)
    if dirty.returncode != 0 or dirty.stdout.strip():
        raise ValueError("the working tree's sources differ from HEAD, so no run can be current")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    return path.read_text()


def shown(path):
    """Path for a footer: relative to the project where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_figures(log, names):
    """Figures that a bench printed as 'name = number', the last of each, as the strings printed."""
    found = dict(re.findall(r"(?m)^(\w+) = ([-+]?[0-9][0-9.eE+-]*)\s*$", read_text(log)))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{log} holds no figure {', '.join(missing)}")
    return {name: found[name] for name in names}


def parameters_from(values):
    """Model parameters from their JSON record, with the trim conditions' set nested under at_trim.

    A record of both sides holds one such record under positive and one under negative.
    """
    values = dict(values)
    if set(values) == {"positive", "negative"}:
        return draws.Sides(parameters_from(values["positive"]), parameters_from(values["negative"]))
    names = {field.name for field in dataclasses.fields(draws.Parameters)}
    if set(values) != names:
        raise ValueError(f"keys {sorted(set(values) ^ names)} do not match the model's parameters")
    leak = values.pop("leak")
    if leak is not None:
        leak = Leak(*(tuple(float(value) for value in leak[name]) for name in ("volts", "x_amps", "l_amps")))
    at_trim = values.pop("at_trim")
    if at_trim is not None:
        at_trim = parameters_from(at_trim)
    lists = {"bank": 5, "bank_sigma": 5, "bank_load": WORDS}
    for name, length in lists.items():
        if values[name] is None and name == "bank_load":
            continue
        values[name] = tuple(float(value) for value in values[name])
        if len(values[name]) != length:
            raise ValueError(f"{name} holds {len(values[name])} values, not {length}")
    scalars = {name: float(value) for name, value in values.items() if name not in lists}
    numbers = [*scalars.values(), *values["bank"], *values["bank_sigma"], *(values["bank_load"] or ())]
    if not all(np.isfinite(numbers)) or min(scalars["unit"], scalars["bridge"], *values["bank"]) <= 0:
        raise ValueError("capacitances must be finite and positive")
    return draws.Parameters(**{**values, **scalars, "leak": leak, "at_trim": at_trim})


def load_parameters(path):
    """Parameters, draw count, seed and corner that the model testbench saved."""
    try:
        record = json.loads(read_text(path))
        parameters = parameters_from(record["parameters"])
        count, seed = int(record["draws"]), int(record["seed"])
        corner = str(record["corner"])
    except (KeyError, TypeError, AttributeError) as error:
        raise ValueError(f"{path} does not hold the model's parameters: {error!r}") from error
    except ValueError as error:
        raise ValueError(f"{path} does not hold the model's parameters: {error}") from error
    if count < 1:
        raise ValueError(f"{path} asks for {count} draws")
    return parameters, count, seed, corner


def trim_sweep(log):
    """Boundary error of each trim word at the corner, and the word held, from a dacstatic command log."""
    found = re.findall(r"(?m)^corner: boundary error by word (.*)$", read_text(log))
    if len(found) != 1:
        raise ValueError(f"{log} holds {len(found)} boundary error sweeps at the corner, one expected")
    try:
        errors = np.array([float(value) for value in found[0].split()])
    except ValueError:
        raise ValueError(f"{log} holds a garbled boundary error sweep") from None
    if not np.all(np.isfinite(errors)):
        raise ValueError(f"{log} holds a boundary error that is not finite")
    if errors.size != WORDS:
        raise ValueError(f"{log} holds {errors.size} words, not {WORDS}")
    held = read_figures(log, ["trim_word"])["trim_word"]
    if not re.fullmatch(r"\d+", held) or int(held) >= WORDS:
        raise ValueError(f"{log} holds the trim word {held}, not one of 0 to {WORDS - 1}")
    return errors, int(held)


def read_waves(path):
    """Columns of the convert testbench's waveform dump by name, with the input code and the supply."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    with gzip.open(path, "rt") as file:
        title, names = file.readline(), file.readline()
    wanted = re.search(r"input at code (\d+), vdd ([0-9.]+) V", title)
    if not wanted or names.split() != ["#", *WAVE_NAMES]:
        raise ValueError(f"{path} does not start with the waveform dump's two header lines")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(WAVE_NAMES) or data.shape[0] < 2 or np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path} does not hold {len(WAVE_NAMES)} columns on a rising time scale")
    return dict(zip(WAVE_NAMES, data.T)), int(wanted[1]), float(wanted[2])


# computations

def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, by linear interpolation."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    above = values > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    edges = edges[above[edges + 1] == rising]
    share = (level - values[edges]) / (values[edges + 1] - values[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])


def conversion_marks(waves, vdd):
    """Sampling instant and the edges of the ten bit cycles that follow it.

    TRK_TOP falls at the sampling instant. The bottom plates leave the input one clock later,
    at the start of the first bit cycle, and each bit cycle ends at the next rising edge.
    """
    falls = crossings(waves["time"], waves["trk_top"], vdd / 2, rising=False)
    if falls.size == 0:
        raise ValueError("TRK_TOP never falls, so there is no sampling instant")
    sampled = falls[0]
    rises = crossings(waves["time"], waves["clk"], vdd / 2, rising=True)
    after = rises[rises > sampled]
    if after.size < BIT_CYCLES + 1:
        raise ValueError(f"only {after.size} rising clock edges follow the sampling instant, {BIT_CYCLES + 1} needed")
    return sampled, after[:BIT_CYCLES + 1]


def keep_worst(worst, draw):
    """Keep the draw under each figure where it is worse than the one kept, the earlier draw on a tie."""
    scores = {"dnl": lambda kept: np.abs(kept["dnl"]).max(), "inl": lambda kept: np.abs(kept["inl"]).max(),
              "sndr": lambda kept: -kept["sndr"]}
    return {name: draw if name not in worst or score(draw) > score(worst[name]) else worst[name]
            for name, score in scores.items()}


def rebuild_draws(parameters, count, seed, progress=50):
    """Repeat the model testbench's draws, and keep the draws of worst DNL, worst INL and worst SNDR."""
    worst = {}
    for draw in draws.each_draw(parameters, count, seed):
        worst = keep_worst(worst, draw)
        if progress and (draw["index"] + 1) % progress == 0:
            print(f"draw {draw['index'] + 1}/{count}", flush=True)
    return worst


def check_against_bench(worst, printed):
    """Compare the rebuilt worst figures with those that the model testbench printed, to its digits."""
    rebuilt = {"dnl_lsb": f"{np.abs(worst['dnl']['dnl']).max():.4f}",
               "inl_lsb": f"{np.abs(worst['inl']['inl']).max():.4f}",
               "sndr_db": f"{worst['sndr']['sndr']:.2f}"}
    wrong = [f"{name} {rebuilt[name]} against {printed[name]}" for name in rebuilt
             if float(rebuilt[name]) != float(printed[name])]
    if wrong:
        raise ValueError("the rebuilt draws differ from the model testbench: " + ", ".join(wrong))
    return rebuilt


def spectrum_dbfs(codes):
    """Amplitude spectrum of output codes in dB below a full-scale sine, DC removed, no window."""
    codes = np.asarray(codes, float)
    if codes.ndim != 1 or codes.size < 16 or not np.all(np.isfinite(codes)):
        raise ValueError("a spectrum needs at least 16 finite codes")
    amplitude = np.abs(np.fft.rfft(codes - codes.mean())) * 2 / codes.size
    return 20 * np.log10(np.maximum(amplitude, 1e-9) / (CODES / 2))


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


# figures

RUN_NAME = "a sign-off run"


def footer(figure, source, folder):
    figure.text(0.01, 0.005, f"Generated by {SCRIPT} from {RUN_NAME}, {Path(folder).parent.name}/{Path(folder).name}\n"
                f"Data: {source}",
                fontsize=6, color="grey", ha="left", va="bottom", linespacing=1.3)


def save(figure, name):
    path = OUT / name
    figure.savefig(path, metadata={"Software": SCRIPT})
    plt.close(figure)
    print(f"wrote {shown(path)} ({path.stat().st_size // 1024} kB)", flush=True)


def plot_dnl_inl(worst, folder, corner, count):
    dnl_draw, inl_draw = worst["dnl"], worst["inl"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    top.plot(np.arange(1, CODES - 1), dnl_draw["dnl"], linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"Worst DNL and INL of {count} trimmed draws at {corner}", fontsize=10)
    top.text(0.01, 0.95, f"draw {dnl_draw['index'] + 1}, word {dnl_draw['word']}: "
             f"worst DNL {np.abs(dnl_draw['dnl']).max():.3f} LSB", transform=top.transAxes, fontsize=8, va="top")
    bottom.plot(np.arange(1, CODES), inl_draw["inl"], linewidth=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.text(0.01, 0.95, f"draw {inl_draw['index'] + 1}, word {inl_draw['word']}: "
                f"worst INL {np.abs(inl_draw['inl']).max():.3f} LSB", transform=bottom.transAxes, fontsize=8, va="top")
    for axis in (top, bottom):
        axis.grid(linewidth=0.3)
    footer(figure, f"model, parameters from the extracted array at {corner}", folder)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, "dnl_inl.png")


def plot_spectrum(draw, folder, corner):
    level = spectrum_dbfs(draw["codes"])
    rate = 1 / (CONVERSION_CYCLES * PERIOD)
    frequency = np.arange(level.size) * rate / draw["samples"] / 1e3
    sndr = draw["sndr"]
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.plot(frequency[1:], level[1:], linewidth=0.6,
              label=f"SNDR {sndr:.2f} dB, ENOB {enob(sndr):.2f} bits")
    axis.set_xlim(0, rate / 2 / 1e3)
    axis.set_ylim(-130, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("amplitude (dBFS)")
    axis.set_title(f"Spectrum of the worst SNDR draw ({draw['index'] + 1}) at {corner}, "
                   f"{draw['samples']} samples at {rate / 1e3:.1f} kS/s", fontsize=10)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=8, loc="upper right")
    footer(figure, f"model with noise and mismatch, parameters from the extracted array at {corner}", folder)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, "spectrum.png")


def plot_trim(sweeps, folders):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.axhspan(-TRIM_LIMIT, TRIM_LIMIT, color="tab:green", alpha=0.15, label=f"within {TRIM_LIMIT} LSB")
    axis.axhline(0, color="grey", linewidth=0.6)
    for corner, (errors, held) in sweeps.items():
        line, = axis.plot(np.arange(WORDS), errors, "o-", markersize=2.5, linewidth=0.8, label=corner)
        axis.plot(held, errors[held], "s", markersize=7, markerfacecolor="none", color=line.get_color())
        axis.annotate(f"word {held}: {errors[held]:+.3f}", (held, errors[held]), xytext=(8, 4 + 10 * list(sweeps).index(corner)),
                      textcoords="offset points", fontsize=7, color=line.get_color())
    axis.set_xlabel("trim word")
    axis.set_ylabel("mean boundary error (LSB)")
    axis.set_title("Boundary error against trim word, chosen words boxed", fontsize=10)
    axis.set_xlim(-0.5, WORDS - 0.5)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=8, loc="upper right")
    folder = Path(os.path.commonpath([str(Path(path).resolve()) for path in folders]))
    footer(figure, "extracted array, dacstatic testbench, nominal runs", folder)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, "trim.png")


def plot_conversion(waves, code, vdd, folder, corner):
    sampled, edges = conversion_marks(waves, vdd)
    time = waves["time"] * 1e6
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 5), dpi=100, sharex=True,
                                                 gridspec_kw={"height_ratios": [3, 3, 1.2]})
    top.plot(time, waves["xp"], linewidth=0.7, label="XP")
    top.plot(time, waves["xn"], linewidth=0.7, label="XN")
    middle.plot(time, waves["lp"], linewidth=0.7, label="LP")
    middle.plot(time, waves["ln"], linewidth=0.7, label="LN")
    bottom.plot(time, waves["clk"], linewidth=0.6, color="black", label="CLK")
    bottom.plot(time, waves["trk_top"], linewidth=0.8, color="tab:red", label="TRK_TOP")
    for axis in (top, middle, bottom):
        axis.axvspan(time[0], sampled * 1e6, color="tab:blue", alpha=0.08)
        axis.axvline(sampled * 1e6, color="tab:red", linewidth=0.8, linestyle="--")
        for edge in edges:
            axis.axvline(edge * 1e6, color="grey", linewidth=0.3)
        axis.legend(fontsize=7, loc="upper right", ncol=2)
    for bit, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        top.text((start + stop) / 2 * 1e6, 1.02, f"b{BIT_CYCLES - 1 - bit}", transform=top.get_xaxis_transform(),
                 fontsize=7, ha="center")
    top.text((time[0] + sampled * 1e6) / 2, 1.02, "track", transform=top.get_xaxis_transform(), fontsize=7, ha="center")
    top.set_ylabel("top plates (V)")
    middle.set_ylabel("LSB arrays (V)")
    bottom.set_ylabel("(V)")
    bottom.set_xlabel("time (us)")
    figure.suptitle(f"One conversion at {corner}, input at code {code}, sampled at {sampled * 1e6:.3f} us", fontsize=10)
    footer(figure, f"extracted array with transistor blocks, convert testbench at {corner}", folder)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, f"conversion_{corner}.png")


def main():
    parser = argparse.ArgumentParser(description="make the datasheet plots from a sign-off run")
    parser.add_argument("--run", default=str(ROOT / "build/signoff/sar10"), help="run folder that holds spec/BENCH/CORNER")
    parser.add_argument("--model-corner", default="typ", choices=CORNERS)
    parser.add_argument("--wave-corner", default="slow_cold", choices=CORNERS)
    arguments = parser.parse_args()

    try:
        needed = inputs(arguments.run, arguments.model_corner, arguments.wave_corner)
        check_inputs(needed)

        # Name the run's commit, and refuse a run older than the sources
        commit = read_source(arguments.run)
        check_current(commit)
        global RUN_NAME
        RUN_NAME = f"the sign-off run of commit {commit[:10]}"
        print(f"plotting {RUN_NAME}", flush=True)
        OUT.mkdir(parents=True, exist_ok=True)

        # Plot the trim sweeps of every corner
        print("reading the dacstatic sweeps", flush=True)
        sweeps = {corner: trim_sweep(log) for corner, log in zip(CORNERS, needed["trim"])}
        plot_trim(sweeps, [log.parent for log in needed["trim"]])

        # Plot one conversion
        wave_file = needed["conversion"][0]
        print(f"reading {shown(wave_file)}", flush=True)
        waves, code, vdd = read_waves(wave_file)
        plot_conversion(waves, code, vdd, wave_file.parent, arguments.wave_corner)

        # Rebuild the model's draws and check them against its figures
        log, parameter_file = needed["model"]
        printed = read_figures(log, ["dnl_lsb", "inl_lsb", "sndr_db"])
        parameters, count, seed, corner = load_parameters(parameter_file)
        if corner != arguments.model_corner:
            raise ValueError(f"{parameter_file} holds the parameters of {corner}, not {arguments.model_corner}")
        print(f"rebuilding {count} draws of the model at {corner}, seed {seed}", flush=True)
        worst = rebuild_draws(parameters, count, seed)
        rebuilt = check_against_bench(worst, printed)
        print("rebuilt draws match the model testbench: " + ", ".join(f"{name} = {value}" for name, value in rebuilt.items()),
              flush=True)
        plot_dnl_inl(worst, log.parent, corner, count)
        plot_spectrum(worst["sndr"], log.parent, corner)
    except (FileNotFoundError, ValueError) as error:
        raise SystemExit(f"datasheet plots failed: {error}")


if __name__ == "__main__":
    main()
