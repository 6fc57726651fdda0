"""Static DAC bench measurements"""

import pytest

from benches import dacstatic as bench

LSB = 1.5e-3


def voltages(lsb_array_gain=1.0, msb_extra=(0, 0, 0, 0, 0)):
    """X readings of an array whose LSB sub-array is scaled and whose MSB bits carry extra LSBs."""
    def v(code):
        msb = sum((32 << bit) + msb_extra[bit] for bit in range(5) if code >> (bit + 5) & 1)
        return (msb + (code & 31) * lsb_array_gain - 512) * LSB
    return v


# boundary error

def test_ideal_array_has_no_boundary_error():
    v = voltages()
    assert bench.boundary_error(v(0), v(31), v(992), LSB) == pytest.approx(0, abs=1e-12)


def test_heavy_lsb_array_gives_negative_error():
    v = voltages(lsb_array_gain=1.01)
    assert bench.boundary_error(v(0), v(31), v(992), LSB) == pytest.approx(-0.31)


def test_light_lsb_array_gives_positive_error():
    v = voltages(lsb_array_gain=0.98)
    assert bench.boundary_error(v(0), v(31), v(992), LSB) == pytest.approx(0.62)


def test_lsb_from_code_512():
    v = voltages()
    assert bench.lsb_of(v(0), v(512)) == pytest.approx(LSB)
    with pytest.raises(ValueError):
        bench.lsb_of(v(512), v(0))


# single steps

def test_single_steps_find_a_heavy_msb():
    v = voltages(msb_extra=(0, 0, 0, 0, 0.4))
    steps = bench.boundary_steps(v(0), v(31), [v(code) for code in bench.MSB_CODES], LSB)
    assert len(steps) == 31
    assert steps[15] == pytest.approx(0.4)
    assert max(abs(s) for i, s in enumerate(steps) if i != 15) < 1e-9


def test_single_steps_need_five_bits():
    v = voltages()
    with pytest.raises(ValueError):
        bench.boundary_steps(v(0), v(31), [v(32), v(64)], LSB)


def test_worst_takes_magnitude_in_either_order():
    assert bench.worst([0.1, -0.3, 0.2]) == -0.3
    assert bench.worst([0.3, -0.1]) == 0.3
    assert bench.worst([-0.1, 0.3]) == 0.3
    with pytest.raises(ValueError):
        bench.worst([])


# trim figures

def line(first, last):
    return [first + (last - first) * word / 31 for word in range(32)]


def test_trim_range_is_the_smaller_end():
    assert bench.trim_range(line(4.0, -3.5)) == pytest.approx(3.5)
    assert bench.trim_range(line(-3.5, 4.0)) == pytest.approx(3.5)
    assert bench.trim_range(line(3.0, -4.5)) == pytest.approx(3.0)


def test_trim_range_is_zero_without_a_sign_change():
    assert bench.trim_range(line(4.0, 0.5)) == 0.0
    with pytest.raises(ValueError):
        bench.trim_range(line(4.0, -3.5)[:31])


def test_trim_step_finds_the_largest_change():
    errors = line(4.0, -3.5)
    errors[16:] = [e - 0.1 for e in errors[16:]]
    step = 7.5 / 31 + 0.1
    assert bench.trim_step(errors) == pytest.approx(step)
    assert bench.trim_step(errors[::-1]) == pytest.approx(step)


def test_best_word_in_either_order():
    errors = line(4.0, -3.5)
    assert bench.best_word(errors) == 17
    assert bench.best_word(errors[::-1]) == 14
    tie = [1.0] * 32
    tie[5], tie[9] = 0.2, -0.2
    assert bench.best_word(tie) == 5


# ngspice output

def test_parse_values_reads_meas_lines():
    text = "cxp_0_0             =  4.500000e-01\nclp_min             =  -5.4e-02 at=  1.5e-06\n"
    values = bench.parse_values(text, ["cxp_0_0", "clp_min"])
    assert values == {"cxp_0_0": 0.45, "clp_min": -0.054}


def test_parse_values_rejects_missing_and_garbled():
    with pytest.raises(ValueError):
        bench.parse_values("cxp_0_0 = 0.45\n", ["cxn_0_0"])
    with pytest.raises(ValueError):
        bench.parse_values("cxp_0_0 = 4.5e-01x\n", ["cxp_0_0"])
    with pytest.raises(ValueError):
        bench.parse_values("cxp_0_0 = nan\n", ["cxp_0_0"])


# stimulus

def test_plates_follow_the_conversion():
    track = bench.plates(700, True)
    assert track["p"] == track["n"] == [0, 0, 0, 0, 1, 0, 0, 0, 0, 1, 0, 0]
    code = bench.plates(700, False)
    assert sum(bit << i for i, bit in enumerate(code["p"][:10])) == 700
    assert sum(bit << i for i, bit in enumerate(code["n"][:10])) == 323
    assert code["p"][10:] == [0, 0] and code["n"][10:] == [0, 1]


def test_reads_fall_late_in_each_hold():
    events, reads, stop = bench.schedule(bench.blocks())
    assert len(reads) == 32 * 3 + 1 + 4
    for slot, (_, _, when) in enumerate(reads):
        start = slot * bench.SLOT
        assert start + bench.CODE_ON + 0.9e-6 < when < start + bench.SLOT
    assert stop == pytest.approx(len(reads) * bench.SLOT)
    assert events["trk_top"][0] == (0.0, 1)


def test_slots_follow_the_conversion_cycles():
    assert bench.RESET_OFF == pytest.approx(bench.CYCLE)
    assert bench.CODE_ON == pytest.approx(2 * bench.CYCLE)
    assert bench.SLOT == pytest.approx(3 * bench.CYCLE)
    assert 0 < bench.TRIM_MOVE < bench.RESET_OFF - 0.5 * bench.CYCLE
    events, reads, _ = bench.schedule(bench.blocks())
    releases = [when for when, level in events["trk_top"] if level == 0]
    assert releases == pytest.approx([slot * bench.SLOT + bench.RESET_OFF for slot in range(len(reads))])


def test_trim_word_moves_only_while_the_top_plates_are_reset():
    events, _, _ = bench.schedule(bench.blocks())
    for k in range(5):
        for when, _ in events[f"trim{k}"]:
            assert when % bench.SLOT == pytest.approx(bench.TRIM_MOVE)


# sweeps

def test_full_sweep_covers_every_word():
    sweep = bench.blocks()
    words = [word for word, codes in sweep if codes[:3] == bench.CODES]
    assert sorted(words) == list(range(32))
    mid = [codes for word, codes in sweep if word == bench.MID_WORD]
    assert bench.LSB_CODE in mid[0]
    assert sorted(mid[1] + (bench.LSB_CODE,)) == sorted(bench.MSB_CODES)


def test_search_sweep_is_the_start_of_the_full_one():
    slots = bench.search_slots()
    assert slots == 7 * 3 + 1
    _, reads, _ = bench.schedule(bench.blocks())
    first = reads[:slots]
    assert sorted({word for word, _, _ in first}) == list(bench.SEARCH_WORDS)
    assert first[-1][:2] == (bench.MID_WORD, bench.LSB_CODE)
    search_reads, stop = bench.phase_reads(("search", 1.2, 27.0))
    assert search_reads == first
    assert stop == pytest.approx(slots * bench.SLOT)
    assert bench.phase_reads(("corner", 1.08, -40.0))[0] == reads


def test_bit_model_rebuilds_an_additive_bank():
    steps = [-0.26, -0.51, -1.02, -2.05, -4.1]
    errors = [4.15 + sum(step for bit, step in enumerate(steps) if word >> bit & 1) for word in range(32)]
    model = bench.bit_model({word: errors[word] for word in bench.SEARCH_WORDS})
    assert model == pytest.approx(errors)
    assert bench.best_word(model) == bench.best_word(errors)


def test_bit_model_rebuilds_a_bank_whose_steps_shrink():
    steps = [-0.26, -0.51, -1.02, -2.05, -4.1]
    factor = 0.0023

    def error(word):
        chosen = [step for bit, step in enumerate(steps) if word >> bit & 1]
        pairs = sum(a * b for i, a in enumerate(chosen) for b in chosen[i + 1:])
        return 4.15 + sum(chosen) + factor * pairs

    errors = [error(word) for word in range(32)]
    model = bench.bit_model({word: errors[word] for word in bench.SEARCH_WORDS})
    assert model == pytest.approx(errors)
    assert errors[31] - (4.15 + sum(steps)) == pytest.approx(0.0468, abs=1e-4)


def test_bit_model_needs_every_search_word():
    with pytest.raises(ValueError):
        bench.bit_model({0: 4.0, 1: 3.7, 2: 3.5, 4: 3.0, 8: 2.0, 16: -0.1})


def test_single_steps_at_the_held_word():
    v = voltages(lsb_array_gain=1.01, msb_extra=(0, 0, 0, 0.3, 0))
    readings = {(word, code): v(code) for word in (16, 20) for code in (0, 31, 32, 64, 128, 256, 512)}
    steps = bench.single_steps(lambda word, code: readings[word, code], 20, LSB)
    assert len(steps) == 31
    assert steps[7] == pytest.approx(0.3 - 0.31)
    assert steps[0] == pytest.approx(-0.31)
