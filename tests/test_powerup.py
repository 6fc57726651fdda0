"""The power-up testbench's ramps, timing and reading of the first code."""

import importlib.util

import numpy as np
import pytest

from pathlib import Path

from benches import convert, powerup

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("powerup_search", ROOT / "scripts" / "powerup_search.py")
powerup_search = importlib.util.module_from_spec(spec)
spec.loader.exec_module(powerup_search)


def flat(points):
    return [value for point in points for value in point]


def pwl_points(text):
    values = [float(value) for value in text[4:-1].split()]
    return list(zip(values[0::2], values[1::2]))


def source(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return line.split(" ", 3)[3]


def test_ramp_scales_a_constant_from_zero():
    points = powerup.ramp_scale([(0.0, 0.9), (50e-6, 0.9)])
    assert flat(points) == pytest.approx(flat([(0.0, 0.0), (10e-6, 0.9), (50e-6, 0.9)]))


def test_ramp_adds_its_end_inside_a_segment():
    points = powerup.ramp_scale([(0.0, 1.0), (5e-6, 1.0), (20e-6, 0.0)])
    times = [time for time, _ in points]
    assert times == pytest.approx([0.0, 5e-6, 10e-6, 20e-6])
    # At the end of the ramp the waveform has its own value, two thirds of the way down from 1.
    assert points[2][1] == pytest.approx(1.0 - 5 / 15)
    assert points[1][1] == pytest.approx(0.5)


def test_ramp_holds_a_waveform_that_ends_early():
    assert flat(powerup.ramp_scale([(0.0, 1.2)])) == pytest.approx(flat([(0.0, 0.0), (10e-6, 1.2)]))


def test_ramp_refuses_unordered_times():
    with pytest.raises(ValueError):
        powerup.ramp_scale([(0.0, 1.0), (2e-6, 1.0), (1e-6, 0.0)])


def test_clock_runs_from_the_start_and_rises_with_vdd():
    stop = 30e-6
    points = powerup.clock(stop, 1.2)
    times = [time for time, _ in points]
    assert times == sorted(times)
    rises = powerup.rising_edges(stop)
    assert rises[0] == pytest.approx(0.4975e-6)
    assert np.diff(rises) == pytest.approx(np.full(len(rises) - 1, 1e-6))
    # A high level follows VDD's ramp, then stays at VDD.
    lookup = dict(points)
    high = [value for time, value in points if value > 0]
    assert max(high) == pytest.approx(1.2)
    assert lookup[rises[2] + 5e-9] == pytest.approx(1.2 * (rises[2] + 5e-9) / 10e-6)
    assert lookup[rises[20] + 5e-9] == pytest.approx(1.2)
    assert min(value for _, value in points) == 0


def test_first_track_cycle_is_the_third_rising_edge_after_release():
    wait = 20e-6
    release = powerup.release_time(wait)
    assert release == pytest.approx(powerup.RAMP + wait + powerup.RELEASE_OFFSET)
    rises = [time for time in powerup.rising_edges(release + 5e-6) if time > release]
    assert powerup.first_track(wait) == pytest.approx(rises[2] + 2.5e-9)
    # The release lies in the clock's low phase, away from its edges.
    phase = (release - rises[0] + 1e-6) % 1e-6
    assert 0.55e-6 < phase < 0.95e-6


def test_decisions_fall_in_the_ten_trial_cycles():
    wait = 50e-6
    edges = powerup.decision_edges(wait)
    track = powerup.first_track(wait)
    assert len(edges) == 10
    assert edges[0] == pytest.approx(track - 2.5e-9 + 2.5e-6)
    assert edges[-1] == pytest.approx(track - 2.5e-9 + 11.5e-6)
    assert powerup.stop_time(wait) > track + 12e-6 + convert.READ_DELAY


def test_deck_ramps_supplies_inputs_and_trim(monkeypatch):
    monkeypatch.setattr(convert, "prepare", lambda folder: None)
    wait = 20e-6
    text = powerup.deck("header.spice", "cells.spice", 16, 1.32, wait, powerup.measures(wait), code=1003)
    assert flat(pwl_points(source(text, "Vdd"))) == pytest.approx(flat([(0, 0), (10e-6, 1.32), (powerup.stop_time(wait), 1.32)]))
    assert pwl_points(source(text, "Vref"))[1] == pytest.approx((10e-6, convert.VREF))
    inp = pwl_points(source(text, "Vinp"))
    inn = pwl_points(source(text, "Vinn"))
    assert inp[0] == (0, 0) and inn[0] == (0, 0)
    assert inp[1][1] - inn[1][1] == pytest.approx(convert.differential(1003), abs=2e-6)
    assert pwl_points(source(text, "Vtrim4"))[1] == pytest.approx((10e-6, 1.32))
    assert pwl_points(source(text, "Vtrim0"))[1] == pytest.approx((10e-6, 0))
    reset = pwl_points(source(text, "Vrst").replace("{vdd}", "1.32"))
    assert reset[1] == pytest.approx((powerup.release_time(wait), 0))
    assert source(text, "Vsel") == "0"
    # The guard covers the first conversion's decisions only, and no initial condition is given.
    guard = pwl_points(source(text, "Vfine"))
    assert guard[1][0] == pytest.approx(powerup.decision_edges(wait)[0])
    assert len(guard) == 1 + 10 * (int(round(convert.FINE_WINDOW / convert.FINE_STEP)) + 1)
    assert ".ic" not in text


def test_deck_can_guard_every_falling_edge(monkeypatch):
    monkeypatch.setattr(convert, "prepare", lambda folder: None)
    wait = 5e-6
    text = powerup.deck("header.spice", "cells.spice", 16, 1.2, wait, [], guard_every_edge=True)
    guard = pwl_points(source(text, "Vfine"))
    windows = len(guard[1:]) // (int(round(convert.FINE_WINDOW / convert.FINE_STEP)) + 1)
    stop = powerup.stop_time(wait)
    assert windows == len([time for time in powerup.rising_edges(stop) if time + 0.5e-6 < stop])


def write_codes(path, events, vdd=1.2):
    """A codes file with EOC pulses at the given (time, code) events, as wrdata writes it."""
    time = np.arange(0, 60e-6, 20e-9)
    columns = [np.zeros_like(time) for _ in range(11)]
    for start, code in events:
        columns[0][(time >= start) & (time < start + 1e-6)] = vdd
        for bit in range(10):
            columns[1 + bit][time >= start] = vdd * ((code >> bit) & 1)
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))


def test_first_code_after_release_is_read(tmp_path):
    # An EOC glitch while the supplies ramp is not a conversion.
    write_codes(tmp_path / "powerup_codes.txt", [(2e-6, 5), (45e-6, 1003)])
    assert convert.read_codes(tmp_path / "powerup_codes.txt", 1.2, 1, after=30e-6) == [1003]


def test_signed_off_bench_reads_no_switch():
    text = (ROOT / "benches" / "powerup.py").read_text()
    assert "POWERUP_" not in text and "environ.get" not in text.replace('environ.get("SIGNOFF_DIR"', "")


def test_search_settings_default_to_the_datasheet():
    assert powerup_search.settings({}) == (pytest.approx(powerup.WAIT), powerup.CODE, False)


def test_search_settings_from_at():
    wait, code, guard = powerup_search.settings({"SIGNOFF_WAIT_US": "20.0", "SIGNOFF_CODE": "1003.0",
                                                 "SIGNOFF_GUARD_EVERY": "1"})
    assert (wait, code, guard) == (pytest.approx(20e-6), 1003, True)


@pytest.mark.parametrize("name, value", [("SIGNOFF_WAIT_US", "-1"), ("SIGNOFF_CODE", "1023"),
                                         ("SIGNOFF_CODE", "20.5"), ("SIGNOFF_GUARD_EVERY", "2"),
                                         ("SIGNOFF_WAIT_US", "ten")])
def test_search_settings_refuse_bad_values(name, value):
    with pytest.raises(ValueError):
        powerup_search.settings({name: value})
