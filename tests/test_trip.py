"""The trip testbench's searches, readings, figures and deck timing."""

import math

import numpy as np
import pytest

from benches import convert, trip


def counted(threshold):
    """A comparator that decides high above threshold and records every value it was asked about."""
    asked = []

    def decide(value):
        asked.append(value)
        return value > threshold
    return decide, asked


def trial(vd, high, name="after_low", value=None, common=0.45, regeneration=10e-9):
    return trip.Trial(name, vd / trip.GAIN if value is None else value, vd, common, high, regeneration)


def pwl_points(text):
    values = [float(value) for value in text[4:-1].split()]
    return list(zip(values[0::2], values[1::2]))


def source(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return line.split(" ", 3)[3]


def crossing(points, level):
    """First time a PWL waveform passes level."""
    for (start, low), (end, high) in zip(points, points[1:]):
        if (low - level) * (high - level) <= 0 and low != high:
            return start + (level - low) / (high - low) * (end - start)
    raise AssertionError("the waveform never passes the level")


# search

def test_search_brackets_the_threshold_within_the_width():
    decide, asked = counted(0.3137e-3)
    low, high = trip.search(decide, -5e-3, 5e-3, 0.02e-3, 50e-3)
    assert low < 0.3137e-3 <= high
    assert high - low <= 0.02e-3
    assert len(asked) == len(set(asked))


def test_search_tries_an_end_only_when_no_middle_replaced_it():
    decide, asked = counted(0.0001e-3)
    trip.search(decide, -5e-3, 5e-3, 0.02e-3, 50e-3)
    assert -5e-3 not in asked and 5e-3 not in asked
    assert len(asked) == math.ceil(math.log2(10e-3 / 0.02e-3))


def test_search_tries_an_end_that_every_middle_avoided():
    decide, asked = counted(-4.999e-3)
    low, high = trip.search(decide, -5e-3, 5e-3, 0.02e-3, 50e-3)
    assert low == -5e-3 and -5e-3 in asked
    assert low < -4.999e-3 <= high


@pytest.mark.parametrize("threshold", [-0.3e-3, 0.3e-3, -7e-3, 12e-3])
def test_search_moves_outwards_to_a_threshold_beyond_its_start(threshold):
    decide, _ = counted(threshold)
    low, high = trip.search(decide, -0.01e-3, 0.01e-3, 0.02e-3, 50e-3)
    assert low < threshold <= high
    assert high - low <= 0.02e-3 * (1 + 1e-9)


def test_search_raises_beyond_its_reach():
    decide, _ = counted(80e-3)
    with pytest.raises(ValueError, match="no threshold"):
        trip.search(decide, -5e-3, 5e-3, 0.02e-3, 50e-3)


def test_search_raises_when_every_input_decides_alike():
    with pytest.raises(ValueError, match="no threshold"):
        trip.search(lambda value: True, -5e-3, 5e-3, 0.02e-3, 50e-3)


# bracket

def test_bracket_takes_the_closest_trials_either_side():
    trials = [trial(-1e-3, False), trial(0.2e-3, True), trial(0.1e-3, False), trial(0.13e-3, True)]
    threshold, width = trip.bracket(trials)
    assert threshold == pytest.approx(0.115e-3)
    assert width == pytest.approx(0.03e-3)


@pytest.mark.parametrize("high", [False, True])
def test_bracket_whose_ends_decide_alike_raises(high):
    with pytest.raises(ValueError, match="alike"):
        trip.bracket([trial(-2e-3, high), trial(2e-3, high)])


def test_bracket_refuses_a_higher_input_decided_low():
    with pytest.raises(ValueError, match="decided high"):
        trip.bracket([trial(0.1e-3, True), trial(0.3e-3, False)])


# widened brackets

def test_widened_bracket_keeps_the_grid_of_the_found_one():
    low, high = trip.widened((1.0, 1.5), 3, 4)
    assert (low, high) == (-0.5, 3.5)
    # Halving it twice lands on the found bracket's ends.
    assert (low + high) / 2 == 1.5 and (low + 1.5) / 2 == 0.5 and (0.5 + 1.5) / 2 == 1.0


def test_search_from_a_widened_bracket_ends_on_the_found_one_when_nothing_moved():
    decide, asked = counted(1.2)
    assert trip.search(decide, *trip.widened((1.0, 1.5), 7, 8), 0.5, 50.0) == (1.0, 1.5)
    assert len(asked) == 4


# resolution

REFERENCE = [trial(-0.01e-3, False, "reference"), trial(0.01e-3, True, "reference")]


def test_resolution_is_the_closest_distance_with_every_farther_trial_right():
    trials = [trial(vd, vd > 0) for vd in (0.08e-3, -0.08e-3, 0.04e-3, -0.04e-3, 0.012e-3)]
    assert trip.resolution(trials, REFERENCE) == pytest.approx(0.012e-3)


def test_resolution_stops_at_the_farthest_wrong_trial():
    trials = [trial(0.08e-3, True), trial(-0.08e-3, False), trial(0.04e-3, False), trial(-0.02e-3, False)]
    assert trip.resolution(trials, REFERENCE) == pytest.approx(0.08e-3)


def test_resolution_leaves_out_trials_inside_the_reference_bracket():
    trials = [trial(0.05e-3, True), trial(0.004e-3, False), trial(-0.009e-3, True)]
    assert trip.resolution(trials, REFERENCE) == pytest.approx(0.05e-3)


def test_resolution_keeps_trials_at_the_reference_ends_read_again():
    # Another run reads X at the same bottom-plate value a little differently.
    trials = [trial(-0.0099e-3, False, value=REFERENCE[0].value), trial(0.0101e-3, True, value=REFERENCE[1].value),
              trial(0.05e-3, True)]
    assert trip.resolution(trials, REFERENCE) == pytest.approx(0.0099e-3)


def test_resolution_measures_from_the_reference_threshold():
    reference = [trial(0.19e-3, False, "reference"), trial(0.21e-3, True, "reference")]
    trials = [trial(0.3e-3, True), trial(0.1e-3, False), trial(0.18e-3, True), trial(0.25e-3, True)]
    assert trip.resolution(trials, reference) == pytest.approx(0.05e-3)


def test_resolution_takes_a_wrong_trial_first_among_equal_distances():
    trials = [trial(0.05e-3, True), trial(0.03e-3, True), trial(-0.03e-3, True)]
    assert trip.resolution(trials, REFERENCE) == pytest.approx(0.05e-3)


def test_resolution_raises_when_the_farthest_trial_is_wrong():
    with pytest.raises(ValueError, match="wrongly"):
        trip.resolution([trial(0.08e-3, False), trial(0.02e-3, True)], REFERENCE)


def test_resolution_raises_with_no_trial_to_judge():
    with pytest.raises(ValueError, match="inside"):
        trip.resolution([trial(0.001e-3, True)], REFERENCE)


# reading

def waves(edge, out_before, out_after, apart_at):
    moments = np.linspace(edge - 100e-9, edge + trip.READ_AFTER + 5e-9, 6001)
    rises = np.clip((moments - edge - apart_at) / 1e-9 + 0.5, 0, 1)
    return moments, {
        "xp": np.full_like(moments, 0.4502), "xn": np.full_like(moments, 0.4498),
        "out": np.where(moments < edge + 20e-9, out_before, out_after),
        "lp": 1.2 * rises, "ln": np.zeros_like(moments),
    }


def test_reading_takes_x_before_the_edge_and_out_after_it():
    edge = trip.falling(2)
    moments, data = waves(edge, 0.0, 1.2, 8e-9)
    vd, common, before, after, regeneration = trip.reading(moments, data, edge, 1.2)
    assert vd == pytest.approx(0.4e-3)
    assert common == pytest.approx(0.45)
    assert (before, after) == (0.0, 1.2)
    assert regeneration == pytest.approx(8e-9, abs=0.2e-9)


def test_reading_gives_no_regeneration_when_the_latch_stays_together():
    edge = trip.falling(1)
    moments, data = waves(edge, 0.0, 0.0, 8e-9)
    data["lp"] = np.zeros_like(moments)
    assert math.isnan(trip.reading(moments, data, edge, 1.2)[4])


def test_reading_refuses_a_run_that_stopped_early():
    edge = trip.falling(1)
    moments, data = waves(edge, 0.0, 1.2, 8e-9)
    keep = moments < edge + trip.READ_AFTER - 1e-9
    with pytest.raises(ValueError, match="stopped"):
        trip.reading(moments[keep], {name: wave[keep] for name, wave in data.items()}, edge, 1.2)


# figures

def groups(offsets):
    result = {}
    for name, offset in offsets.items():
        result[name] = [trial(offset - 0.01e-3, False, name), trial(offset + 0.01e-3, True, name)]
    result["after_low"] += [trial(offsets["after_low"] + 0.06e-3, True), trial(offsets["after_low"] - 0.06e-3, False)]
    return result


def test_figures_are_the_threshold_differences():
    offsets = {"first_vcm": 0.30e-3, "first_conversion": 0.25e-3, "first_power_up": 0.13e-3, "after_low": 0.20e-3,
               "after_high": 0.26e-3, "reference": 0.17e-3}
    result = trip.figures(groups(offsets))
    assert result["cm_shift_mv"] == pytest.approx(0.05)
    # The first decision after a power-up lies farther from the one after a low decision than after a wait.
    assert result["first_shift_mv"] == pytest.approx(0.07)
    assert result["threshold_first_power_up_mv"] == pytest.approx(0.13)
    assert result["hysteresis_mv"] == pytest.approx(0.06)
    assert result["step_shift_mv"] == pytest.approx(0.03)
    assert result["bracket_mv"] == pytest.approx(0.02)
    assert result["threshold_reference_mv"] == pytest.approx(0.17)
    # The after_low trial at 0.19 mV lies above the reference bracket and decided low, so only the
    # trials 0.03 mV and more from the reference threshold were right.
    assert result["resolution_mv"] == pytest.approx(0.03)


def test_figures_need_every_condition():
    offsets = dict.fromkeys(["first_vcm", "first_conversion", "first_power_up", "after_low", "after_high", "reference"], 0.0)
    trials = groups(offsets)
    del trials["after_high"]
    with pytest.raises(KeyError):
        trip.figures(trials)


# deck

def test_time_step_and_guard_come_from_convert():
    assert (trip.STEP, trip.FINE_STEP, trip.FINE_WINDOW) == (convert.STEP, convert.FINE_STEP, convert.FINE_WINDOW)
    assert trip.REFERENCE_STEP == pytest.approx(convert.FINE_STEP / 10)
    text = trip.deck("header.spice", "cells.spice", 1.32)
    assert source(text, "Vfine") == convert.fine_steps([trip.falling(1), trip.falling(2)])
    assert ".option method=gear reltol=1e-4" in text
    assert "Vreference" not in text
    assert "xc.tail" not in text


def test_power_up_deck_starts_the_tail_node_discharged():
    text = trip.deck("header.spice", "cells.spice", 1.32, discharged=True)
    assert ".ic v(out)=0 v(xc.outb)=1.32 v(xc.tail)=0" in text


def test_reference_guard_covers_the_second_decision_only():
    text = trip.deck("header.spice", "cells.spice", 1.32, 20e-9)
    times = [moment for moment, _ in pwl_points(source(text, "Vreference"))[1:]]
    assert times[0] == pytest.approx(trip.falling(2))
    assert times[-1] == pytest.approx(trip.falling(2) + 20e-9)
    assert np.diff(times) == pytest.approx(np.full(len(times) - 1, trip.REFERENCE_STEP))


def test_first_decision_follows_a_wait_and_one_open_cycle():
    text = trip.deck("header.spice", "cells.spice", 1.2).replace("{vdd}", "1.2")
    # The operating point holds CMP_EN low, and it is registered at the second rising edge.
    request = crossing(pwl_points(source(text, "Ven_request")), 0.6)
    assert trip.falling(0) < request < trip.rising(1)
    assert "Aen_register en_request_d clk_d" in text
    # The top plates open at the first rising edge.
    opened = crossing(pwl_points(source(text, "Vtrk")), 0.6)
    assert trip.rising(0) < opened < trip.falling(0)
    # The plates move for each decision in the half period before it.
    first, second = pwl_points(source(text, "Vfirst")), pwl_points(source(text, "Vsecond"))
    assert trip.rising(1) < crossing(first, 0.5) < trip.falling(1) - 100e-9
    assert trip.rising(2) < crossing(second, 0.5) < trip.falling(2) - 100e-9
    assert ".ic v(out)=0" in text


def test_runs_stop_after_their_reading_and_before_the_next_cycle():
    for decision in (1, 2):
        assert trip.falling(decision) + trip.READ_AFTER < trip.stop_time(decision) < trip.rising(decision + 1)
    assert trip.READ_AFTER > trip.FINE_WINDOW


def test_clock_is_low_at_the_start_and_runs_at_the_converter_period():
    points = pwl_points(trip.clock(trip.stop_time(2)).replace("{vdd}", "1.2"))
    assert points[0] == (0.0, 0.0)
    assert crossing(points, 0.6) == pytest.approx(trip.rising(0) + 2.5e-9)
    assert trip.falling(1) - trip.rising(0) == pytest.approx(1.5 * convert.PERIOD)


def test_errors_of_ngspice_are_recognised():
    for line in ("Error: no such vector xp", "doAnalyses: TRAN:  Timestep too small", "tran simulation(s) aborted",
                 "foo: no such command available in ngspice"):
        assert trip.ERROR.search(line)
    for line in ("Warning: vector xp is not available", "Note: Starting dynamic gmin stepping"):
        assert not trip.ERROR.search(line)
