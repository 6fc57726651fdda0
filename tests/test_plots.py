"""Reading and computing for the datasheet plots."""

import gzip
import json
import subprocess

import numpy as np
import pytest

from benches import convert
from model import bench, draws
from model.array import Leak
from scripts import plots

SWEEP = [3.9 - 0.25 * word for word in range(32)]


def leaky_parameters():
    volts = tuple(np.linspace(0, 0.9, 37))
    return draws.Parameters(**{**draws.default_parameters().__dict__,
                               "leak": Leak(volts, tuple(np.linspace(-1e-11, 4e-11, 37)), tuple(np.zeros(37)))})


def trimmed_parameters():
    """Leaky parameters with a load table and a set of their own for the trim conditions."""
    corner = draws.Parameters(**{**leaky_parameters().__dict__, "bank_load": tuple(1e-16 * word for word in range(32))})
    at_trim = draws.Parameters(**{**corner.__dict__, "bridge": corner.bridge * 1.01, "noise": 0.0})
    return draws.Parameters(**{**corner.__dict__, "at_trim": at_trim})


def dacstatic_log(path, corner_line, word=16, search=True):
    lines = ["corner slow_cold: search at 1.2 V and 27 C, figures at 1.08 V and -40 C", "running dacstatic.sp"]
    if search:
        lines.append("search: boundary error by word, bit model " + " ".join(f"{value + 0.5:+.3f}" for value in SWEEP))
    lines += [corner_line, f"held word {word}: search error -0.032 LSB, corner error -0.033 LSB",
              "boundary_trimmed_lsb = 0.0333", f"trim_word = {word}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep_line(values):
    return "corner: boundary error by word " + " ".join(f"{value:+.3f}" for value in values)


# bench figures

def test_figures_are_read_as_printed(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("draw 200/200: worst DNL 0.453 LSB\ndnl_lsb = 0.4000\ndnl_lsb = 0.4528\nsndr_db = 59.55\n")
    assert plots.read_figures(log, ["dnl_lsb", "sndr_db"]) == {"dnl_lsb": "0.4528", "sndr_db": "59.55"}


def test_missing_figure_or_log_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("dnl_lsb = 0.4528\ninl_lsb = none\n")
    with pytest.raises(ValueError, match="inl_lsb"):
        plots.read_figures(log, ["dnl_lsb", "inl_lsb"])
    with pytest.raises(FileNotFoundError):
        plots.read_figures(tmp_path / "absent.log", ["dnl_lsb"])


# model parameters

@pytest.mark.parametrize("parameters", [draws.default_parameters(), leaky_parameters(), trimmed_parameters()])
def test_parameters_round_trip_exactly(tmp_path, parameters):
    bench.write_parameters(parameters, tmp_path / "model_parameters.json")
    loaded, count, seed, _ = plots.load_parameters(tmp_path / "model_parameters.json")
    assert loaded == parameters
    assert (count, seed) == (bench.DRAWS, bench.SEED)


def test_sides_round_trip_exactly(tmp_path):
    print("P side trimmed, N side leaky, saved and read back")
    sides = draws.Sides(trimmed_parameters(), leaky_parameters())
    bench.write_parameters(sides, tmp_path / "model_parameters.json")
    loaded, _, _, _ = plots.load_parameters(tmp_path / "model_parameters.json")
    assert loaded == sides


@pytest.mark.parametrize("change", [
    lambda record: record["parameters"]["negative"].pop("noise"),
    lambda record: record["parameters"].pop("negative"),
    lambda record: record["parameters"]["positive"].update(unit=-1e-13),
])
def test_garbled_sides_fail(tmp_path, change):
    path = tmp_path / "model_parameters.json"
    bench.write_parameters(draws.Sides(trimmed_parameters(), trimmed_parameters()), path)
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        plots.load_parameters(path)


@pytest.mark.parametrize("change", [
    lambda record: record["parameters"].pop("noise"),
    lambda record: record["parameters"].update(bank=[1e-15] * 4),
    lambda record: record["parameters"].update(unit=-1e-13),
    lambda record: record["parameters"].update(leak={"volts": [0.0, 0.9], "x_amps": [1e-12]}),
    lambda record: record.pop("seed"),
    lambda record: record["parameters"].update(bank_load=[0.0] * 31),
    lambda record: record["parameters"]["at_trim"].pop("bank_load"),
    lambda record: record["parameters"]["at_trim"].update(bridge="none"),
])
def test_garbled_parameters_fail(tmp_path, change):
    path = tmp_path / "model_parameters.json"
    bench.write_parameters(trimmed_parameters(), path)
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        plots.load_parameters(path)


def test_unreadable_parameter_file_fails(tmp_path):
    (tmp_path / "model_parameters.json").write_text('{"parameters": ')
    with pytest.raises(ValueError):
        plots.load_parameters(tmp_path / "model_parameters.json")
    with pytest.raises(FileNotFoundError):
        plots.load_parameters(tmp_path / "absent.json")


def test_rebuilt_draws_match_the_model_run():
    parameters = draws.default_parameters()
    expected, _, _ = draws.run(parameters, 3, 7)
    worst = plots.rebuild_draws(parameters, 3, 7, progress=None)
    printed = {"dnl_lsb": f"{expected['dnl']:.4f}", "inl_lsb": f"{expected['inl']:.4f}", "sndr_db": f"{expected['sndr']:.2f}"}
    assert plots.check_against_bench(worst, printed) == printed
    with pytest.raises(ValueError, match="dnl_lsb"):
        plots.check_against_bench(worst, {**printed, "dnl_lsb": f"{expected['dnl'] + 0.001:.4f}"})


def test_worst_draw_kept_in_either_order():
    first = {"index": 0, "dnl": np.array([0.3, -0.1]), "inl": np.array([-0.5]), "sndr": 60.0}
    second = {"index": 1, "dnl": np.array([-0.4]), "inl": np.array([0.2]), "sndr": 58.0}
    for order in ((first, second), (second, first)):
        worst = {}
        for draw in order:
            worst = plots.keep_worst(worst, draw)
        assert (worst["dnl"]["index"], worst["inl"]["index"], worst["sndr"]["index"]) == (1, 0, 1)
    tie = {**first, "index": 2}
    assert plots.keep_worst(plots.keep_worst({}, first), tie)["dnl"]["index"] == 0


# trim sweeps

def test_sweep_at_the_corner_is_read(tmp_path):
    log = dacstatic_log(tmp_path / "command.log", sweep_line(SWEEP), word=15)
    errors, held = plots.trim_sweep(log)
    assert errors == pytest.approx(SWEEP)
    assert held == 15


@pytest.mark.parametrize("corner_line", [sweep_line(SWEEP[:31]), sweep_line(SWEEP).replace("+0.150", "+0.1x0"),
                                         "corner: boundary error by word, bit model " + sweep_line(SWEEP)[len("corner: boundary error by word "):]])
def test_short_garbled_or_modelled_sweep_fails(tmp_path, corner_line):
    log = dacstatic_log(tmp_path / "command.log", corner_line)
    with pytest.raises(ValueError):
        plots.trim_sweep(log)


def test_sweep_without_word_fails(tmp_path):
    log = dacstatic_log(tmp_path / "command.log", sweep_line(SWEEP), word=32)
    with pytest.raises(ValueError):
        plots.trim_sweep(log)
    log.write_text(sweep_line(SWEEP) + "\n")
    with pytest.raises(ValueError):
        plots.trim_sweep(log)


# waveforms

def conversion(vdd=1.08):
    """Waveform dump of the convert testbench: TRK_TOP falls 2 ns after the rising edge at 4.5 us."""
    time = np.arange(0, 20e-6, 1e-9)
    clk = np.where((time % 1e-6) >= 0.5e-6, vdd, 0.0)
    trk_top = np.where(time < 4.502e-6, vdd, 0.0)
    xp = 0.45 - 0.1 * (time > 5.5e-6)
    return time, [clk, trk_top, xp, 0.9 - xp, xp, 0.9 - xp]


def write_raw(path, columns_of_time):
    time, columns = columns_of_time
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))


def test_dump_keeps_the_first_conversion(tmp_path):
    # Move the dump so that its track cycle at 3.5 us falls on the testbench's first one.
    shift = convert.FIRST_TRACK - 3.5e-6
    time, columns = conversion()
    write_raw(tmp_path / "raw.txt", (time + shift, columns))
    rows = convert.keep_first_conversion(tmp_path / "raw.txt", tmp_path / "waves.txt.gz", 1003, 1.08)
    waves, code, vdd = plots.read_waves(tmp_path / "waves.txt.gz")
    assert (code, vdd) == (1003, 1.08)
    assert rows == waves["time"].size
    assert waves["time"][0] == pytest.approx(shift + 3e-6) and waves["time"][-1] == pytest.approx(shift + 15.6e-6)
    assert not (tmp_path / "raw.txt").exists()


def test_dump_refuses_a_wrong_column_count(tmp_path):
    time, columns = conversion()
    write_raw(tmp_path / "raw.txt", (time, columns[:5]))
    with pytest.raises(ValueError):
        convert.keep_first_conversion(tmp_path / "raw.txt", tmp_path / "waves.txt.gz", 1003, 1.08)


def test_garbled_or_missing_dump_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.read_waves(tmp_path / "absent.txt.gz")
    with gzip.open(tmp_path / "waves.txt.gz", "wt") as file:
        file.write("# first conversion\n# time clk xp\n0 1 2\n1 2 3\n")
    with pytest.raises(ValueError):
        plots.read_waves(tmp_path / "waves.txt.gz")


def test_crossings_take_one_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 1.0])
    assert plots.crossings(time, values, 0.25, rising=True) == pytest.approx([0.25, 3.25])
    assert plots.crossings(time, values, 0.25, rising=False) == pytest.approx([2.75])


def test_marks_of_one_conversion():
    time, columns = conversion()
    waves = dict(zip(plots.WAVE_NAMES, [time, *columns]))
    sampled, edges = plots.conversion_marks(waves, 1.08)
    assert sampled == pytest.approx(4.502e-6, abs=1.5e-9)
    assert edges == pytest.approx([5.5e-6 + index * 1e-6 for index in range(11)], abs=1e-9)


def test_marks_need_a_sampling_instant_and_ten_cycles():
    time, columns = conversion()
    waves = dict(zip(plots.WAVE_NAMES, [time, *columns]))
    with pytest.raises(ValueError):
        plots.conversion_marks({**waves, "trk_top": np.full(time.shape, 1.08)}, 1.08)
    short = time < 14e-6
    with pytest.raises(ValueError):
        plots.conversion_marks({name: values[short] for name, values in waves.items()}, 1.08)


# spectrum

def test_spectrum_of_a_full_scale_sine():
    samples, cycles = 4096, 67
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    level = plots.spectrum_dbfs(512 + 512 * np.sin(phase))
    assert level[cycles] == pytest.approx(0, abs=1e-9)
    assert plots.spectrum_dbfs(512 + 256 * np.sin(phase))[cycles] == pytest.approx(-6.02, abs=0.01)
    assert np.delete(level, cycles).max() < -150


def test_spectrum_refuses_short_or_garbled_codes():
    with pytest.raises(ValueError):
        plots.spectrum_dbfs([1, 2, 3])
    with pytest.raises(ValueError):
        plots.spectrum_dbfs(np.full(64, np.nan))


def test_enob_of_an_ideal_quantiser():
    assert plots.enob(61.96) == pytest.approx(10)
    assert plots.enob(59.55) == pytest.approx(9.6, abs=0.01)


# inputs

def test_every_missing_input_is_named(tmp_path):
    needed = plots.inputs(tmp_path, "typ", "slow_cold")
    needed["model"][0].parent.mkdir(parents=True)
    needed["model"][0].write_text("dnl_lsb = 0.4528\n")
    with pytest.raises(FileNotFoundError) as raised:
        plots.check_inputs(needed)
    message = str(raised.value)
    assert "model_parameters.json" in message and "convert_waves.txt.gz" in message
    assert all(corner in message for corner in plots.CORNERS)
    assert "model/typ/command.log" not in message


# run's commit

COMMIT = "0123456789abcdef0123456789abcdef01234567"


def test_run_commit_is_read(tmp_path):
    (tmp_path / "source.txt").write_text(f"commit {COMMIT}\nsources clean\n")
    assert plots.read_source(tmp_path) == COMMIT


@pytest.mark.parametrize("text", [f"commit {COMMIT}\nsources modified\n", f"commit {COMMIT[:12]}\nsources clean\n",
                                  "commit unknown\nsources clean\n", f"commit {COMMIT}\n", ""])
def test_modified_or_garbled_run_commit_fails(tmp_path, text):
    (tmp_path / "source.txt").write_text(text)
    with pytest.raises(ValueError):
        plots.read_source(tmp_path)


def test_missing_run_commit_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.read_source(tmp_path)


class FakeGit:
    """Answers git calls from a table of (first word, return code, output)."""

    def __init__(self, answers):
        self.answers = answers

    def __call__(self, words, **_):
        code, output = self.answers[words[3]]
        return subprocess.CompletedProcess(words, code, stdout=output, stderr="")


def test_current_run_is_accepted():
    plots.check_current(COMMIT, FakeGit({"merge-base": (0, ""), "diff": (0, ""), "status": (0, "")}))


@pytest.mark.parametrize("answers", [
    {"merge-base": (1, ""), "diff": (0, ""), "status": (0, "")},
    {"merge-base": (0, ""), "diff": (0, "cells/comp.spice\n"), "status": (0, "")},
    {"merge-base": (0, ""), "diff": (128, ""), "status": (0, "")},
    {"merge-base": (0, ""), "diff": (0, ""), "status": (0, " M model/array.py\n")},
])
def test_stale_run_is_refused(answers):
    with pytest.raises(ValueError):
        plots.check_current(COMMIT, FakeGit(answers))
