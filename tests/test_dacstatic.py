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
    assert bench.schedule(bench.search_blocks())[1] == first
    search, corner = bench.phases(1.08, -40.0)
    search_reads, stop = bench.sweep_reads(bench.blocks(), search)
    assert search_reads == first
    assert stop == pytest.approx(slots * bench.SLOT)
    assert bench.sweep_reads(bench.blocks(), corner)[0] == reads
    assert bench.phases(1.2, 27.0) == [("corner", 1.2, 27.0, len(reads))]
    assert bench.phases(1.08, -40.0, search_only=True) == [search]


def test_check_block_repeats_the_start_of_the_search():
    reads = bench.schedule([bench.check_block()])[1]
    assert reads == bench.schedule(bench.search_blocks())[1][:3]
    assert [code for _, code, _ in reads] == [0, 31, 992]


def test_draw_blocks_follow_code_992_as_in_the_full_schedule():
    msb = [(30, (992,)), (16, (32, 64, 128, 256))]
    assert bench.msb_blocks() == msb
    assert bench.blocks()[-2][0] == 30
    assert bench.draw_blocks(16) == [(16, (0, 31, 992, 512))] + msb
    assert bench.draw_blocks(15) == [(15, (0, 31, 992)), (16, (0, 31, 992, 512))] + msb
    for held in (15, 16):
        codes = [code for _, codes in [bench.check_block()] + bench.draw_blocks(held) for code in codes]
        starts = [codes.index(0, 1), codes.index(32)]
        assert all(codes[start - 1] == 992 for start in starts)


def test_sweep_cannot_read_past_its_schedule():
    with pytest.raises(ValueError):
        bench.sweep_reads([bench.check_block()], ("check", 1.2, 27.0, 4))
    with pytest.raises(ValueError):
        bench.sweep_reads([bench.check_block()], ("check", 1.2, 27.0, 0))


def test_deck_runs_each_sweep_to_its_own_stop():
    second = [bench.check_block(), (15, bench.CODES)]
    text = bench.deck("h.spice", "n.spice", second, [("check", 1.2, 27.0, 2), ("corner", 1.08, -40.0, 5)])
    runs = [line for line in text.splitlines() if line.startswith(("alterparam", "option temp", "tran"))]
    assert runs == ["alterparam vsup=1.2", "option temp=27.0", "tran 10n 6e-06 0 50n",
                    "alterparam vsup=1.08", "option temp=-40.0", "tran 10n 1.5e-05 0 50n"]
    assert "meas tran check_xp_1 find v(xp) at=5.99e-06" in text
    assert "meas tran corner_xn_4 find v(xn) at=1.499e-05" in text
    assert "check_xp_2" not in text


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


# readings by slot

def test_table_refuses_a_code_read_twice():
    assert bench.table([(16, 0, -0.8), (16, 31, -0.75)]) == {(16, 0): -0.8, (16, 31): -0.75}
    with pytest.raises(ValueError):
        bench.table([(16, 0, -0.8), (16, 0, -0.8)])
    with pytest.raises(ValueError):
        bench.table([(16, 0, float("nan"))])


def test_boundary_errors_of_the_words_read():
    light, heavy = voltages(lsb_array_gain=0.98), voltages(lsb_array_gain=1.01)
    x = {(16, code): light(code) for code in (0, 31, 992, 512)}
    x.update({(5, code): heavy(code) for code in bench.CODES})
    x[7, 0] = heavy(0)
    errors, lsb = bench.boundary_errors(x)
    assert lsb == pytest.approx(LSB)
    assert errors == pytest.approx({5: -0.31, 16: 0.62})


def test_same_draw_passes_equal_readings_and_fails_others():
    first = [(0, 0, -0.8438520), (0, 31, -0.7989601)]
    close = [(0, 0, -0.8438523), (0, 31, -0.7989601)]
    other = [(0, 0, -0.8436529), (0, 31, -0.7987215)]
    assert bench.same_draw(first, close) == pytest.approx(0.3e-6)
    assert bench.same_draw(close, first) == pytest.approx(0.3e-6)
    with pytest.raises(RuntimeError):
        bench.same_draw(first, other)
    with pytest.raises(RuntimeError):
        bench.same_draw(other, first)
    with pytest.raises(ValueError):
        bench.same_draw(first, first[:1])
    with pytest.raises(ValueError):
        bench.same_draw(first, [(0, 31, -0.7989601), (0, 0, -0.8438520)])
    with pytest.raises(ValueError):
        bench.same_draw([], [])


# runs on a made-up array

def reading(word, code, centre, offset):
    """X of an array whose boundary error falls 0.24 LSB a word and crosses zero at the centre, plus an offset."""
    error = 0.24 * (centre - word) + offset
    return voltages(lsb_array_gain=1 - error / 31)(code)


class Sessions:
    """Stands in for ngspice: the corner adds its offset to every word, and later sessions add a shift to X."""

    def __init__(self, centre, corner_offset=0.05, later_shift=0.0):
        self.centre, self.corner_offset, self.later_shift = centre, corner_offset, later_shift
        self.calls = []

    def __call__(self, folder, header, netlist, schedule_blocks, sweeps, stem):
        shift = self.later_shift if self.calls else 0.0
        self.calls.append((schedule_blocks, sweeps, stem))
        found = {}
        for sweep in sweeps:
            offset = 0.0 if bench.at_search_conditions(sweep[1], sweep[2]) else self.corner_offset
            reads, _ = bench.sweep_reads(schedule_blocks, sweep)
            found[sweep[0]] = [(word, code, reading(word, code, self.centre, offset) + shift) for word, code, _ in reads]
        return found


def test_draw_at_slow_cold_reads_the_held_word_at_the_corner(monkeypatch):
    sessions = Sessions(centre=14.6)
    monkeypatch.setattr(bench, "session", sessions)
    result = bench.run_draw("run", "h", "n", 1.08, -40.0)
    assert result["word"] == 15
    (first, first_sweeps, _), (second, second_sweeps, _) = sessions.calls
    assert first == bench.search_blocks()
    assert first_sweeps == [("search", 1.2, 27.0, 22)]
    assert second == [bench.check_block()] + bench.draw_blocks(15)
    assert second_sweeps == [("check", 1.2, 27.0, 3), ("corner", 1.08, -40.0, 3 + 3 + 4 + 1 + 4)]
    x, lsb = result["x"], result["lsb"]
    assert lsb == pytest.approx(LSB)
    assert bench.boundary_error(x(15, 0), x(15, 31), x(15, 992), lsb) == pytest.approx(-0.046)
    assert bench.boundary_error(x(16, 0), x(16, 31), x(16, 992), lsb) == pytest.approx(-0.286)
    assert result["errors"][15] == pytest.approx(-0.096)


def test_draw_at_typ_takes_the_search_when_it_holds_the_held_word(monkeypatch):
    sessions = Sessions(centre=16.3)
    monkeypatch.setattr(bench, "session", sessions)
    result = bench.run_draw("run", "h", "n", 1.2, 27.0)
    assert result["word"] == 16
    assert len(sessions.calls) == 1
    assert sessions.calls[0][0] == bench.search_blocks() + [(30, (992,)), (16, (32, 64, 128, 256))]
    x = result["x"]
    assert bench.boundary_error(x(16, 0), x(16, 31), x(16, 992), result["lsb"]) == pytest.approx(0.072)


def test_draw_at_typ_reads_a_held_word_outside_the_search(monkeypatch):
    sessions = Sessions(centre=14.6)
    monkeypatch.setattr(bench, "session", sessions)
    result = bench.run_draw("run", "h", "n", 1.2, 27.0)
    assert result["word"] == 15
    second, sweeps, _ = sessions.calls[1]
    assert second == [bench.check_block(), (15, bench.CODES)]
    assert sweeps == [("corner", 1.2, 27.0, 6)]
    x = result["x"]
    assert bench.boundary_error(x(15, 0), x(15, 31), x(15, 992), result["lsb"]) == pytest.approx(-0.096)


@pytest.mark.parametrize("shift", [5e-6, -5e-6])
def test_draw_fails_when_its_sessions_draw_other_devices(monkeypatch, shift):
    monkeypatch.setattr(bench, "session", Sessions(centre=14.6, later_shift=shift))
    with pytest.raises(RuntimeError, match="same devices"):
        bench.run_draw("run", "h", "n", 1.08, -40.0)


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_draw_prints_the_boundary_figures_alone(monkeypatch, capsys):
    monkeypatch.setattr(bench, "session", Sessions(centre=14.6))
    bench.draw("run", "h", "n", 1.08, -40.0)
    printed = figures(capsys.readouterr().out)
    assert printed["boundary_untrimmed_lsb"] == "0.2860"
    assert printed["boundary_trimmed_lsb"] == "0.0460"
    assert printed["trim_word"] == "15"
    assert printed["worst_single_step_lsb"] == "0.0460"
    assert "trim_range_lsb" not in printed and "trim_step_lsb" not in printed
    assert "model_boundary_delta_lsb" not in printed


def test_nominal_run_prints_every_figure(monkeypatch, capsys):
    sessions = Sessions(centre=14.6)
    monkeypatch.setattr(bench, "session", sessions)
    asked = []

    def model_errors(folder, header, netlist, words):
        asked.append(words)
        return {14: 0.2, 15: -0.06, 16: -0.28}

    monkeypatch.setattr(bench, "model_errors", model_errors)
    bench.nominal("run", "h", "n", 1.08, -40.0)
    printed = figures(capsys.readouterr().out)
    # The corner reads +0.194, -0.046 and -0.286 LSB at words 14 to 16, so word 15 differs most.
    assert printed == {"boundary_untrimmed_lsb": "0.2860", "boundary_trimmed_lsb": "0.0460",
                       "trim_range_lsb": "3.5540", "trim_step_lsb": "0.2400", "trim_word": "15",
                       "worst_single_step_lsb": "0.0460", "model_boundary_delta_lsb": "0.0140"}
    assert asked == [[15, 14, 16]]
    assert [sweeps for _, sweeps, _ in sessions.calls] == [bench.phases(1.08, -40.0)]


# model against the transistors

def test_model_delta_of_a_known_pair():
    model = {15: 0.173, 16: 0.006, 17: -0.251}
    measured = {15: 0.162, 16: 0.001, 17: -0.262}
    assert bench.model_delta(model, measured, [16, 15, 17]) == pytest.approx(0.011)


@pytest.mark.parametrize("words", [[16, 15, 17], [17, 16, 15]])
def test_model_delta_takes_the_worst_word_either_way(words):
    model = {15: 0.20, 16: 0.03, 17: -0.25}
    measured = {15: 0.17, 16: -0.09, 17: -0.24}
    assert bench.model_delta(model, measured, words) == pytest.approx(0.12)
    assert bench.model_delta(measured, model, words) == pytest.approx(0.12)
    shifted = {**model, 17: -0.40}
    assert bench.model_delta(shifted, measured, words) == pytest.approx(0.16)
    assert bench.model_delta(measured, shifted, words) == pytest.approx(0.16)


@pytest.mark.parametrize("model, measured, words", [
    ({15: 0.1, 16: 0.0}, {15: 0.1, 16: 0.0, 17: -0.2}, [16, 15, 17]),
    ({15: 0.1, 16: 0.0, 17: -0.2}, {16: 0.0, 17: -0.2}, [16, 15, 17]),
    ({15: 0.1, 16: float("nan"), 17: -0.2}, {15: 0.1, 16: 0.0, 17: -0.2}, [16, 15, 17]),
    ({15: 0.1, 16: "0.0", 17: -0.2}, {15: 0.1, 16: 0.0, 17: -0.2}, [16, 15, 17]),
    ({15: 0.1, 16: 0.0, 17: -0.2}, {15: 0.1, 16: None, 17: -0.2}, [16, 15, 17]),
    ({16: 0.0}, {16: 0.0}, []),
])
def test_model_delta_refuses_missing_or_garbled_errors(model, measured, words):
    with pytest.raises(ValueError):
        bench.model_delta(model, measured, words)


def test_model_words_stop_at_the_ends_of_the_bank():
    assert bench.model_words(16) == [16, 15, 17]
    assert bench.model_words(0) == [0, 1]
    assert bench.model_words(31) == [31, 30]
    with pytest.raises(ValueError):
        bench.model_words(32)


def test_model_errors_read_the_model_at_the_given_words(monkeypatch):
    print("model boundary errors of the plan's array at words 15 to 17")
    monkeypatch.setattr(bench.extract, "parameters", lambda *arguments: bench.draws.default_parameters())
    errors = bench.model_errors("run", "h", "n", [16, 15, 17])
    _, _, error_at = bench.draws.trimmed_pair(bench.draws.default_parameters(), word=16)
    assert errors == {word: error_at(word) for word in (15, 16, 17)}
    # One bank step moves the error by about a quarter LSB, falling as the word rises.
    assert errors[15] > errors[16] > errors[17]


def test_search_alone_gives_the_trim_word(monkeypatch):
    sessions = Sessions(centre=14.6)
    monkeypatch.setattr(bench, "session", sessions)
    results = bench.run("run", "h", "n", 1.2, 27.0, search_only=True, stem="trimsearch")
    assert bench.best_word(results["search"]["errors"]) == 15
    assert results["search"]["errors"][31] == pytest.approx(0.24 * (14.6 - 31))
    assert [(sweeps, stem) for _, sweeps, stem in sessions.calls] == [([("search", 1.2, 27.0, 22)], "trimsearch")]


def test_session_fails_on_a_missing_measure(monkeypatch, tmp_path):
    sweeps = [("check", 1.2, 27.0, 2)]
    lines = [f"check_{node}_{slot} = 0.4" for slot in range(2) for node in ("xp", "xn")]
    lines += [f"check_{node}_{kind} = 0.1" for node in ("lp", "ln") for kind in ("min", "max")]

    def ngspice(stdout):
        return lambda *args, **kwargs: bench.subprocess.CompletedProcess(args, 0, stdout, "")

    monkeypatch.setattr(bench.subprocess, "run", ngspice("\n".join(lines) + "\n"))
    assert bench.session(tmp_path, "h", "n", [bench.check_block()], sweeps, "check")["check"] == [(0, 0, 0.0), (0, 31, 0.0)]
    monkeypatch.setattr(bench.subprocess, "run", ngspice("\n".join(lines[1:]) + "\n"))
    with pytest.raises(ValueError, match="check_xp_0"):
        bench.session(tmp_path, "h", "n", [bench.check_block()], sweeps, "check")


def test_environment_tells_a_draw_from_the_nominal_run(monkeypatch):
    for name, value in {"SIGNOFF_DIR": "run", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert bench.environment()[-1] == ""
    monkeypatch.setenv("SIGNOFF_SEED", "10002")
    assert bench.environment()[-1] == "10002"
    monkeypatch.setenv("SIGNOFF_SEED", "ten")
    with pytest.raises(SystemExit):
        bench.environment()
    monkeypatch.delenv("SIGNOFF_SEED")
    with pytest.raises(SystemExit):
        bench.environment()
