"""Charge model, linearity and trim."""

from dataclasses import replace

import numpy as np
import pytest

from model import array, draws, linearity, trim

UNIT = 74.6e-15
EXTRA = 5 * UNIT


def ideal_side():
    return array.nominal_side(UNIT, UNIT + EXTRA / 31, 0.25e-12, EXTRA - UNIT)


def test_ideal_array_gives_ideal_codes():
    print("converting 2000 random inputs on an ideal array")
    rng = np.random.default_rng(3)
    vd = rng.uniform(-0.9, 0.9, 2000)
    side = ideal_side()
    codes = array.convert(side, side, 0.45 + vd / 2, 0.45 - vd / 2)
    assert np.array_equal(codes, array.ideal_code(vd))


def test_thresholds_sit_at_whole_lsb():
    side = ideal_side()
    levels = linearity.transitions(side, side, np.array([1, 512, 1023]))
    assert levels / array.LSB == pytest.approx([-511, 0, 511], abs=1e-3)


def test_code_clamps_at_both_ends():
    side = ideal_side()
    codes = array.convert(side, side, np.array([0.9, 0.0]), np.array([0.0, 0.9]))
    assert codes.tolist() == [1023, 0]


def test_large_bridge_shrinks_boundary_steps():
    print("bridge 0.02 unit too large")
    side = array.nominal_side(UNIT, UNIT + EXTRA / 31 + 0.02 * UNIT, 0.25e-12, EXTRA - UNIT)
    levels = trim.levels_of(lambda codes: linearity.transitions(side, side, codes), trim.codes_read())
    error = trim.boundary_error(levels)
    # One unit moves the boundary error by 25 to 27 LSB, so 0.02 unit is about -0.5 LSB.
    assert -0.6 < error < -0.45


def test_boundary_error_reads_a_known_transfer():
    levels = {code: float(code) for code in range(1, 1024)}
    for boundary in trim.BOUNDARIES:
        for code in range(boundary, 1024):
            levels[code] += 0.5
    assert trim.boundary_error(levels) == pytest.approx(0.5)


def test_one_wide_msb_step_barely_moves_the_estimate():
    print("511 to 512 step 0.36 LSB too wide, every other boundary exact")
    levels = {code: float(code) for code in range(1, 1024)}
    for code in range(512, 1024):
        levels[code] += 0.36
    error = trim.boundary_error(levels)
    # Averaged over 31 boundaries the step weighs 0.36 / 31, far below one trim step of about 0.27 LSB.
    assert error == pytest.approx(0.36 / 31, abs=1e-9)


def test_boundary_error_refuses_missing_codes():
    levels = {code: 0.0 for code in range(1, 1024)}
    with pytest.raises(ValueError):
        trim.boundary_error(levels)


def test_boundary_error_refuses_garbled_levels():
    with pytest.raises(KeyError):
        trim.boundary_error({1: 0.0, 2: 1.0})


@pytest.mark.parametrize("target", [3.4, 11.0, 27.6])
def test_search_finds_the_zero_of_a_linear_error(target):
    reads = []

    def error_at(word):
        reads.append(word)
        return -0.25 * (word - target)

    word, tried = trim.search(error_at)
    assert word == round(target)
    assert len(reads) <= 8


def test_search_steps_over_missing_codes():
    def error_at(word):
        return max(-1.0, -0.27 * (word - 5.2))

    word, _ = trim.search(error_at)
    assert word == 5


def test_search_refuses_a_rising_error():
    with pytest.raises(ValueError):
        trim.search(lambda word: 0.25 * (word - 16) + 0.1)


def test_dnl_inl_of_a_known_transfer():
    levels = np.arange(1, 1024, dtype=float)
    levels[500:] += 0.5
    dnl, inl = linearity.dnl_inl(levels)
    step = (levels[-1] - levels[0]) / 1022
    assert dnl[499] == pytest.approx(1.5 / step - 1)
    assert np.abs(inl).max() == pytest.approx(0.25, abs=0.01)


def test_dnl_inl_refuses_short_or_garbled_levels():
    with pytest.raises(ValueError):
        linearity.dnl_inl(np.arange(100.0))
    levels = np.arange(1, 1024, dtype=float)
    levels[10] = np.nan
    with pytest.raises(ValueError):
        linearity.dnl_inl(levels)


def test_sndr_of_an_ideal_quantiser():
    samples, cycles = 4096, 67
    vd = 0.9 * 10 ** (-0.5 / 20) * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)
    sndr = linearity.sndr_db(array.ideal_code(vd), cycles, samples)
    assert 60.5 < sndr < 62.5


def test_draws_meet_dnl_on_a_few_draws():
    print("five trimmed draws of the plan's array")
    worst, words, errors = draws.run(draws.default_parameters(), 5, 7)
    assert worst["dnl"] < 0.75
    assert max(abs(error) for error in errors) < 0.25
    assert all(0 <= word < 32 for word in words)


def constant_leak(x_amps, l_amps=0.0):
    volts = (0.0, 0.9)
    return array.Leak(volts, (x_amps, x_amps), (l_amps, l_amps))


def leak_for_lsb(side, lsb_count):
    """Current out of X that moves X by lsb_count input LSB over 9.5 periods, up to the last decision."""
    gain = side.response()[0][:6].sum()
    volts_per_coulomb = side.l_total / side.det
    return lsb_count * array.LSB * gain / (9.5 * array.PERIOD * volts_per_coulomb)


def test_no_leak_changes_no_code():
    side = ideal_side()
    vd = (np.array([20, 333, 511, 700, 1003]) - 511.5) * array.LSB
    plain = array.convert(side, side, 0.45 + vd / 2, 0.45 - vd / 2)
    leaky = array.convert(side, side, 0.45 + vd / 2, 0.45 - vd / 2, leak=constant_leak(0.0))
    assert np.array_equal(plain, leaky)


def test_leak_from_each_side_moves_the_code_its_own_way():
    print("constant leak worth 3 LSB at the last decision, from X of each side")
    side = ideal_side()
    # Take codes whose low bits are clear, so that a late shift has room in the last bits.
    expected = np.array([288, 704])
    vd = (expected - 511.5) * array.LSB
    current = leak_for_lsb(side, 3.0)

    def moved(leak):
        return array.convert(side, side, 0.45 + vd / 2, 0.45 - vd / 2, leak=leak) - expected

    # Charge leaving XP lowers it, which reads as a higher input; leaving XN, a lower one.
    up = moved((constant_leak(current), None))
    down = moved((None, constant_leak(current)))
    assert np.all((up >= 2) & (up <= 4))
    assert np.all((down <= -2) & (down >= -4))
    assert np.all(abs(moved((constant_leak(2 * current), None)) - 6) <= 1)
    assert np.all(moved(constant_leak(current)) == 0)


def test_leak_from_l_moves_x_through_the_bridge():
    side = ideal_side()
    vd = np.array([(288 - 511.5) * array.LSB])
    _, shift_l = side.charge_shift(0.0, 1e-15)
    shift_x, _ = side.charge_shift(0.0, 1e-15)
    assert shift_x == pytest.approx(-1e-15 * side.bridge / side.det)
    assert abs(shift_x) < abs(shift_l)
    # L couples to X through about 1/31 of its own swing, so L needs far more current to move a code.
    moved = array.convert(side, side, 0.45 + vd / 2, 0.45 - vd / 2, leak=(constant_leak(0.0, 50e-9), None))
    assert moved[0] > 288


@pytest.mark.parametrize("volts, amps", [((0.0,), (1e-9,)), ((0.5, 0.1), (0.0, 0.0)), ((0.0, 0.9), (0.0, float("nan"))),
                                         ((0.0, 0.9), (0.0,))])
def test_leak_refuses_a_garbled_table(volts, amps):
    with pytest.raises(ValueError):
        array.Leak(volts, amps, amps)



@pytest.mark.parametrize("lsb_count", [0.0, 3.0])
def test_convert_model_codes_keep_the_leakage(monkeypatch, lsb_count):
    from benches import convert

    print(f"model codes of the convert testbench with a leak from XP worth {lsb_count:g} LSB")
    parameters = draws.default_parameters()
    current = leak_for_lsb(array.with_trim(*draws.side(parameters), 16), lsb_count)
    parameters = replace(parameters, leak=(constant_leak(current), None))
    monkeypatch.setattr(convert.extract, "from_environment", lambda folder: parameters)
    codes, word = convert.model_codes(".", 16)
    moved = np.array(codes) - convert.TEST_CODES
    # Code 511 cannot move up, since its first decision comes before the leak has acted.
    assert np.all((moved >= 0) & (moved <= lsb_count + 1))
    assert np.median(moved) == pytest.approx(lsb_count, abs=1)
    if not lsb_count:
        assert word == 16


def test_deviations_keep_the_order_of_the_seed():
    normals = np.random.default_rng(7).standard_normal(31 + 31 + 5 + 3)
    drawn = draws.deviation(np.random.default_rng(7))
    assert drawn.msb == pytest.approx([normals[0], normals[1:3].sum(), normals[3:7].sum(), normals[7:15].sum(),
                                       normals[15:31].sum()])
    assert drawn.lsb[4] == pytest.approx(normals[46:62].sum())
    assert drawn.bank == pytest.approx(normals[62:67])
    assert (drawn.sample, drawn.term, drawn.bridge) == pytest.approx(normals[67:70])


def test_load_on_l_follows_the_word():
    side = ideal_side()
    load = tuple(1e-15 * word for word in range(32))
    bank = np.full(5, 1e-15)
    assert array.with_trim(side, bank, 21, load).l_other == pytest.approx(side.l_other + 21e-15)
    assert array.with_trim(side, bank, 21).l_other == side.l_other


def test_word_is_chosen_at_the_trim_conditions():
    print("trim conditions with a bridge two bank steps larger than the corner's")
    corner = draws.default_parameters()
    at_trim = replace(corner, bridge=corner.bridge + 2 * corner.bank[0])
    (positive, _), word, error_at = draws.trimmed_pair(replace(corner, at_trim=at_trim))
    assert word == 14
    # The arrays and the error are the corner's: two steps short of its own word 16, about +0.5 LSB.
    assert positive.bridge == pytest.approx(corner.bridge + sum(corner.bank[1:4]))
    assert 0.4 < error_at(word) < 0.6
    _, swapped_word, swapped_error = draws.trimmed_pair(replace(at_trim, at_trim=corner))
    assert swapped_word == 16
    assert -0.6 < swapped_error(16) < -0.4


def test_trim_conditions_equal_to_the_corner_change_no_draw():
    print("three draws with and without a copy of the corner as the trim conditions")
    corner = draws.default_parameters()
    alone = draws.run(corner, 3, 7)
    copied = draws.run(replace(corner, at_trim=corner), 3, 7)
    assert copied == alone


def test_each_draw_shares_its_deviations_between_corner_and_trim():
    print("one draw whose trim conditions differ from the corner by the leakage alone")
    corner = draws.default_parameters()
    rng_alone, rng_shared = np.random.default_rng(11), np.random.default_rng(11)
    (positive, negative), _, _ = draws.trimmed_pair(corner, rng_alone, word=16)
    at_trim = replace(corner, leak=constant_leak(0.0))
    (shared_p, shared_n), _, _ = draws.trimmed_pair(replace(corner, at_trim=at_trim), rng_shared, word=16)
    for shared, alone in ((shared_p, positive), (shared_n, negative)):
        assert np.array_equal(np.concatenate(shared.response()), np.concatenate(alone.response()))
    assert rng_alone.standard_normal() == rng_shared.standard_normal()


def reference_code(positive, negative, vd, leak=None):
    """One conversion, trial by trial, from the node voltages of each code tried."""
    code, lost = 0, {"p": (0.0, 0.0), "n": (0.0, 0.0)}
    for bit in range(array.BITS - 1, -1, -1):
        trial = code | 1 << bit
        top = {}
        for name, side, vin, codes, term_after in (("p", positive, 0.45 + vd / 2, trial, 0.0),
                                                   ("n", negative, 0.45 - vd / 2, 1023 ^ trial, array.VREF)):
            vx, vl = array.node_voltages(side, np.array([vin]), np.array([codes]), term_after)
            shift_x, shift_l = side.charge_shift(*lost[name])
            amps = leak.currents(vx[0] + shift_x, vl[0] + shift_l) if leak else (0.0, 0.0)
            top[name] = vx[0] + shift_x + side.charge_shift(*(current * array.PERIOD / 2 for current in amps))[0]
            lost[name] = tuple(charge + current * array.PERIOD for charge, current in zip(lost[name], amps))
        if top["p"] - top["n"] <= 0:
            code = trial
    return code


def sloped_leak(side, lsb_count):
    """Leak from X and L that rises with the node voltage, worth about lsb_count LSB near VCM."""
    current = leak_for_lsb(side, lsb_count)
    volts = tuple(np.linspace(0.0, 0.9, 10))
    x_amps = tuple(current * (0.5 + volt) for volt in volts)
    return array.Leak(volts, x_amps, tuple(20 * current * volt for volt in volts))


def mismatched_pair(seed):
    drawn = np.random.default_rng(seed)
    parameters = draws.default_parameters()
    (positive, bank_p), (negative, bank_n) = (draws.side(parameters, draws.deviation(drawn)) for _ in range(2))
    return array.with_trim(positive, bank_p, 16), array.with_trim(negative, bank_n, 16)


@pytest.mark.parametrize("lsb_count", [0.0, 3.0])
def test_vectorised_conversion_matches_one_input_at_a_time(lsb_count):
    print(f"40 inputs converted together and one at a time, leak worth {lsb_count:g} LSB")
    positive, negative = mismatched_pair(5)
    leak = sloped_leak(positive, lsb_count) if lsb_count else None
    vd = (np.random.default_rng(9).uniform(1, 1022, 40) - 511.5) * array.LSB
    codes = array.convert(positive, negative, 0.45 + vd / 2, 0.45 - vd / 2, leak=leak)
    expected = [reference_code(positive, negative, value, leak) for value in vd]
    assert codes.tolist() == expected
    assert len(set(expected)) > 30
    if lsb_count:
        assert np.any(codes != array.convert(positive, negative, 0.45 + vd / 2, 0.45 - vd / 2))


def test_pairs_converted_together_match_each_pair_alone():
    print("two array pairs in one conversion call, in both orders")
    pairs = [mismatched_pair(5), mismatched_pair(6)]
    leak = sloped_leak(pairs[0][0], 3.0)
    vd = (np.random.default_rng(4).uniform(1, 1022, (2, 30)) - 511.5) * array.LSB
    for order in ([0, 1], [1, 0]):
        together = array.convert([pairs[index][0] for index in order], [pairs[index][1] for index in order],
                                 0.45 + vd / 2, 0.45 - vd / 2, leak=leak)
        for row, index in enumerate(order):
            alone = array.convert(*pairs[index], 0.45 + vd[row] / 2, 0.45 - vd[row] / 2, leak=leak)
            assert np.array_equal(together[row], alone)
    assert not np.array_equal(together[0], together[1])


def test_lookahead_and_grouping_keep_the_bisection():
    print("transitions of a leaky pair one step at a time, three steps ahead and alongside another pair")
    pairs = [mismatched_pair(5), mismatched_pair(6)]
    leak = sloped_leak(pairs[0][0], 3.0)
    codes = trim.codes_read()[:40]
    single = linearity.transitions(*pairs[0], codes, leak=leak, lookahead=1)
    assert np.array_equal(linearity.transitions(*pairs[0], codes, leak=leak, lookahead=3), single)
    grouped = linearity.transitions([pair[0] for pair in pairs], [pair[1] for pair in pairs], np.tile(codes, (2, 1)),
                                    leak=leak)
    assert np.array_equal(grouped[0], single)
    assert np.array_equal(grouped[1], linearity.transitions(*pairs[1], codes, leak=leak, lookahead=1))
    assert np.all(np.diff(single) > 0)


def test_conversion_refuses_unmatched_pairs_or_inputs():
    pairs = [mismatched_pair(5), mismatched_pair(6)]
    with pytest.raises(ValueError):
        array.convert([pairs[0][0], pairs[1][0]], [pairs[0][1]], np.full((2, 3), 0.45), np.full((2, 3), 0.45))
    with pytest.raises(ValueError):
        array.convert([pair[0] for pair in pairs], [pair[1] for pair in pairs], np.full((3, 4), 0.45), 0.45)
    with pytest.raises(ValueError):
        array.convert([pair[0] for pair in pairs], [pair[1] for pair in pairs], 0.45, 0.45)
    with pytest.raises(ValueError):
        array.convert([], [], np.full(3, 0.45), 0.45)
    with pytest.raises(ValueError):
        linearity.transitions([pair[0] for pair in pairs], [pair[1] for pair in pairs], np.arange(1, 41).reshape(4, 10))


def test_trim_reads_along_neighbours_give_each_word_its_own_error():
    print("boundary errors of words 15 to 17 read together and one by one")
    corner = draws.default_parameters()
    _, _, error_at = draws.trimmed_pair(corner, np.random.default_rng(3), word=16)
    together = [error_at(word) for word in (16, 15, 17)]
    for word, error in zip((16, 15, 17), together):
        _, _, alone = draws.trimmed_pair(corner, np.random.default_rng(3), word=16)
        assert alone(word) == error
    # One bank step moves the error by about a quarter LSB, falling as the word rises.
    assert together[1] > together[0] > together[2]
    assert 0.15 < together[1] - together[0] < 0.4


# both sides

def test_sides_alike_give_the_draws_of_one_side():
    print("three draws of the plan's array as one set of parameters and as two equal sides")
    parameters = draws.default_parameters()
    assert draws.run(draws.Sides(parameters, parameters), 3, 7) == draws.run(parameters, 3, 7)


@pytest.mark.parametrize("heavy", ["positive", "negative"])
def test_each_side_keeps_its_own_array(heavy):
    print(f"{heavy} side with 10 pF more on L")
    plain = draws.default_parameters()
    loaded = replace(plain, l_other=plain.l_other + 10e-12)
    sides = draws.Sides(loaded, plain) if heavy == "positive" else draws.Sides(plain, loaded)
    (positive, negative), word, _ = draws.trimmed_pair(sides, word=16)
    arrays = {"positive": positive, "negative": negative}
    assert arrays[heavy].l_other == pytest.approx(loaded.l_other)
    assert arrays["negative" if heavy == "positive" else "positive"].l_other == pytest.approx(plain.l_other)
    levels = linearity.transitions(positive, negative, np.arange(1, array.CODES))
    dnl, _ = linearity.dnl_inl(levels)
    # The loaded LSB sub-array loses about a quarter of its weight on one side, so every boundary misses codes.
    assert np.abs(dnl).max() > 0.75


def test_sides_choose_the_word_on_their_own_trim_arrays():
    print("one side read four bank steps larger at the trim conditions than at the corner")
    corner = draws.default_parameters()
    at_trim = replace(corner, bridge=corner.bridge + 4 * corner.bank[0])
    sides = draws.Sides(corner, replace(corner, at_trim=at_trim))
    assert sides.for_trim == draws.Sides(corner, at_trim)
    # Four steps on one side move the word by two, in either order, and by four on both sides.
    assert draws.trimmed_pair(sides)[1] == 14
    assert draws.trimmed_pair(draws.Sides(replace(corner, at_trim=at_trim), corner))[1] == 14
    assert draws.trimmed_pair(replace(corner, at_trim=at_trim))[1] == 12


def test_sides_give_a_leak_for_each_side():
    parameters = draws.default_parameters()
    leak_p, leak_n = constant_leak(1e-12), constant_leak(2e-12)
    assert draws.Sides(parameters, parameters).leak is None
    assert draws.Sides(replace(parameters, leak=leak_p), replace(parameters, leak=leak_n)).leak == (leak_p, leak_n)
    assert draws.Sides(replace(parameters, leak=leak_p), parameters).leak == (leak_p, None)
    assert draws.Sides(replace(parameters, noise=1e-3), parameters).noise == 1e-3
    assert draws.sides_of(parameters) == (parameters, parameters)
