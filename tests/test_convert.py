"""Reading the conversion testbench."""

import numpy as np
import pytest

from benches import convert


def write_run(path, codes, vdd=1.2):
    time = np.arange(0, 40e-6, 50e-9)
    columns = [np.zeros_like(time) for _ in range(11)]
    for index, code in enumerate(codes):
        start = 10e-6 * (index + 1)
        pulse = (time >= start) & (time < start + 1e-6)
        columns[0][pulse] = vdd
        for bit in range(10):
            columns[1 + bit][time >= start] = vdd * ((code >> bit) & 1)
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, data)


def test_codes_are_read_at_each_eoc(tmp_path):
    write_run(tmp_path / "codes.txt", [20, 1003, 512])
    assert convert.read_codes(tmp_path / "codes.txt", 1.2, 3) == [20, 1003, 512]


def test_codes_before_a_given_time_are_skipped(tmp_path):
    write_run(tmp_path / "codes.txt", [20, 1003, 512])
    assert convert.read_codes(tmp_path / "codes.txt", 1.2, 1, after=15e-6) == [1003]
    with pytest.raises(ValueError):
        convert.read_codes(tmp_path / "codes.txt", 1.2, 1, after=35e-6)


def test_too_few_conversions_fail(tmp_path):
    write_run(tmp_path / "codes.txt", [20])
    with pytest.raises(ValueError):
        convert.read_codes(tmp_path / "codes.txt", 1.2, 2)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "codes.txt").write_text("0 1 2\n1 2 3\n")
    with pytest.raises(ValueError):
        convert.read_codes(tmp_path / "codes.txt", 1.2, 1)


def test_worst_error_in_both_orders():
    assert convert.worst_error([20, 153], [20, 150]) == 3
    assert convert.worst_error([17, 150], [20, 150]) == 3
    assert convert.worst_error([21, 150], [20, 152]) == 2
    with pytest.raises(ValueError):
        convert.worst_error([], [])


def test_inputs_sit_at_code_centres():
    assert convert.differential(512) == pytest.approx(0.5 * 1.8 / 1024)
    assert convert.differential(20) == pytest.approx(-491.5 * 1.8 / 1024)


def test_temperature_channel_takes_its_codes():
    steps = convert.schedule(convert.TEST_CODES)
    selected = [code for code, step in zip(convert.TEST_CODES, steps) if step[3]]
    assert selected == [333, 700]
    for code, (_, sense, temperature, select) in zip(convert.TEST_CODES, steps):
        wanted = temperature if select else sense
        other = sense if select else temperature
        assert wanted == pytest.approx(convert.differential(code))
        assert other == pytest.approx(-convert.differential(code))


def test_inputs_change_six_cycles_before_their_track_cycle():
    steps = convert.schedule([20, 1003])
    assert steps[0][0] == pytest.approx(convert.FIRST_INPUT)
    assert convert.FIRST_INPUT < convert.FIRST_TRACK
    assert steps[1][0] == pytest.approx(convert.FIRST_TRACK + 12e-6 - 6e-6)


def test_runs_cover_every_input_once():
    flat = [code for group in convert.GROUPS for code in group]
    assert sorted(flat) == sorted(convert.TEST_CODES)


def test_decisions_are_the_ten_trial_cycles_of_each_conversion():
    edges = convert.decision_edges(2)
    assert len(edges) == 20
    # The first trial cycle follows the two track cycles, and each decision is half a period into its cycle.
    assert edges[0] == pytest.approx(convert.FIRST_TRACK - 2.5e-9 + 2.5e-6)
    assert edges[9] == pytest.approx(convert.FIRST_TRACK - 2.5e-9 + 11.5e-6)
    assert edges[10] == pytest.approx(edges[0] + convert.CYCLES * convert.PERIOD)
    falls = convert.falling_edges(convert.stop_time(2))
    for edge in edges:
        assert min(abs(fall - edge) for fall in falls) < 1e-15
    # The pulse, the reset release and the track cycles fall without a decision.
    assert len(falls) - len(edges) == 7


def guard_times(text):
    return np.array([float(value) for value in text[4:-1].split()[0::2]])


def test_fine_steps_cover_each_decision_window():
    edges = convert.decision_edges(2)
    times = guard_times(convert.fine_steps(edges))
    assert np.all(np.diff(times) > 0)
    for edge in edges:
        inside = times[(times >= edge - 1e-15) & (times <= edge + convert.FINE_WINDOW + 1e-15)]
        assert inside[0] == pytest.approx(edge)
        assert inside[-1] == pytest.approx(edge + convert.FINE_WINDOW)
        assert np.diff(inside).max() <= convert.FINE_STEP * 1.001
    # No corner lies outside the windows, so the rest of the run keeps its own steps.
    outside = [time for time in times[1:] if not any(edge - 1e-15 <= time <= edge + convert.FINE_WINDOW + 1e-15
                                                     for edge in edges)]
    assert outside == []


def test_deck_guards_only_the_decisions(monkeypatch):
    monkeypatch.setattr(convert, "prepare", lambda folder: None)
    text = convert.deck("header.spice", "cells.spice", 16, 1.2, [1003, 20], [], "convert_0")
    line = next(line for line in text.splitlines() if line.startswith("Vfine"))
    times = guard_times(line.split(" ", 3)[3])
    assert len(times) == 1 + 20 * (int(round(convert.FINE_WINDOW / convert.FINE_STEP)) + 1)
    assert times[1] == pytest.approx(convert.decision_edges(2)[0])


def test_guard_outlasts_the_slowest_decision():
    # The comparator's latch nodes were VDD / 2 apart by 26.4 ns, and OUT settled by 26.8 ns, at slow_cold.
    assert convert.FINE_WINDOW >= 26.8e-9 + 3e-9


def test_clock_waits_for_vcm_then_starts_the_first_track_cycle():
    rises = convert.rising_edges(convert.stop_time(2))
    assert rises[0] < convert.RESET_RELEASE < convert.SETTLE < rises[1]
    # The release takes two rising edges, and the third starts the first track cycle.
    assert rises[3] + 2.5e-9 == pytest.approx(convert.FIRST_TRACK)
    assert np.diff(rises[1:]) == pytest.approx(np.full(len(rises) - 2, convert.PERIOD))
    text = convert.clock(convert.stop_time(2))
    times = [float(value) for value in text[4:-1].split()[0::2]]
    assert times == sorted(times) and len(times) == 1 + 4 * len(rises)


def test_pull_fades_out_well_before_the_running_clock():
    rises = convert.rising_edges(convert.stop_time(2))
    # The kick of the first pulse decays over 3 us in the pull, then the pull fades over 2 us.
    assert rises[0] + convert.PERIOD / 2 + 3e-6 <= convert.PULL_FADE_START < convert.PULL_FADE_END
    assert convert.PULL_FADE_END + 5e-6 <= rises[1]
    assert convert.FIRST_TRACK - convert.PULL_FADE_END >= 7e-6


def test_deck_pulls_vcm_to_half_of_vref_only_while_the_clock_is_held(monkeypatch):
    monkeypatch.setattr(convert, "prepare", lambda folder: None)
    text = convert.deck("header.spice", "cells.spice", 16, 1.2, [1003, 20], [], "convert_0")
    lines = text.splitlines()
    envelope = next(line for line in lines if line.startswith("Vpull pull 0 "))
    points = [float(value) for value in envelope.split(" ", 3)[3][4:-1].split()]
    times, values = points[0::2], points[1::2]
    assert values[0] == 1 and values[-1] == 0 and times[-1] == pytest.approx(convert.PULL_FADE_END)
    pull = next(line for line in lines if line.startswith("Bpull "))
    assert pull.split()[1:3] == ["xdut.vcm", "0"]
    assert "v(pull)*(v(xdut.vcm)-0.5*v(vref))" in pull


def test_powerup_deck_has_no_pull(monkeypatch):
    from benches import powerup
    monkeypatch.setattr(convert, "prepare", lambda folder: None)
    text = powerup.deck("header.spice", "cells.spice", 16, 1.2, 30e-6, [])
    assert not any(line.startswith(("Vpull", "Bpull")) for line in text.splitlines())
