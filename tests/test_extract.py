"""Array parameters from AC responses."""

import subprocess

import numpy as np
import pytest

from model import array, extract


def known_side():
    unit = extract.unit_capacitance("typ", 9.0)
    side = array.Side(unit * array.MSB_WEIGHTS.astype(float), unit, unit * array.LSB_WEIGHTS.astype(float), unit,
                      1.17 * unit, 0.3e-12, 4.2 * unit)
    return unit, side


def unit_plate_responses(unit, side):
    """Responses of X and L to a unit plate on X alone and to one on L alone."""
    det = side.x_total * side.l_total - side.bridge ** 2
    on_x = (unit * side.l_total / det, unit * side.bridge / det)
    on_l = (unit * side.bridge / det, unit * side.x_total / det)
    return on_x, on_l


def test_solve_recovers_a_known_array():
    unit, side = known_side()
    x_total, l_total, bridge = extract.solve(unit, *unit_plate_responses(unit, side))
    assert x_total == pytest.approx(side.x_total, rel=1e-9)
    assert l_total == pytest.approx(side.l_total, rel=1e-9)
    assert bridge == pytest.approx(side.bridge, rel=1e-9)


def test_solve_refuses_a_dead_node():
    with pytest.raises(ValueError):
        extract.solve(75e-15, (0.4, 0.0), (0.01, 0.4))


def test_solve_refuses_swapped_responses():
    unit, side = known_side()
    on_x, on_l = unit_plate_responses(unit, side)
    with pytest.raises(ValueError):
        extract.solve(unit, on_x[::-1], on_l)


def fake_array(unit, bank, load, l_other=4.2, x_other=2.4, negative=None):
    """Responses at every word of an array whose L load at each word is given.

    negative, where given, holds the N side's own bank, load, l_other and x_other; else N equals P.
    """
    own = {"p": (bank, load, l_other, x_other)}
    own["n"] = own["p"] if negative is None else (negative["bank"], negative["load"], negative["l_other"],
                                                  negative["x_other"])
    responses = {word: {} for word in extract.READ_WORDS}
    for side, (bank, load, l_other, x_other) in own.items():
        base = array.nominal_side(unit, 1.002 * unit, x_other * unit, l_other * unit)
        on_x_plate, on_l_plate = extract.PLATES[side]
        for word in extract.READ_WORDS:
            trimmed = array.with_trim(base, np.array(bank), word, load)
            responses[word][on_x_plate], responses[word][on_l_plate] = unit_plate_responses(unit, trimmed)
    return responses


def run_parameters(monkeypatch, tmp_path, responses, cells="XC1 XP BP9 cap_cmim w=9u l=9u\nXC2 XN BN9 cap_cmim w=9u l=9u\n"):
    monkeypatch.setattr(extract, "respond", lambda *arguments, **keywords: responses)
    monkeypatch.setattr(extract, "leakage", lambda folder, header, netlist, side, **keywords: side)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    return extract.parameters(tmp_path, header, netlist, "typ")


def test_each_bank_bit_and_the_load_on_l_are_read_at_their_own_words(monkeypatch, tmp_path):
    print("bank of weights 0.26, 0.51, 1, 1.95 and 3.85 with a load on L that does not add up")
    unit = extract.unit_capacitance("typ", 9.0)
    bank = tuple(4.76e-15 * weight for weight in (0.256, 0.508, 1.0, 1.952, 3.847))
    load = tuple(2.2e-15 * bin(word).count("1") - 0.3e-15 * max(bin(word).count("1") - 1, 0) for word in range(32))
    both = run_parameters(monkeypatch, tmp_path, fake_array(unit, bank, load))
    for parameters in (both.positive, both.negative):
        assert parameters.bank == pytest.approx(bank, rel=1e-6)
        assert parameters.bank_load == pytest.approx(load, abs=1e-21)
        assert parameters.bridge == pytest.approx(1.002 * unit, rel=1e-9)
        assert parameters.l_other == pytest.approx(4.2 * unit, rel=1e-9)
        assert parameters.x_other == pytest.approx(2.4 * unit, rel=1e-9)


def lopsided(unit):
    """P and N arrays that differ in bank, load on L and parasitics, LN carrying a wire of 10 pF."""
    bank = tuple(4.76e-15 * weight for weight in (0.256, 0.508, 1.0, 1.952, 3.847))
    load = tuple(2.2e-15 * bin(word).count("1") for word in range(32))
    negative = {"bank": tuple(value * 1.1 for value in bank), "load": tuple(value / 2 for value in load),
                "l_other": 4.2 + 10e-12 / unit, "x_other": 2.6}
    return bank, load, negative


@pytest.mark.parametrize("swapped", [False, True])
def test_each_side_keeps_its_own_reading(monkeypatch, tmp_path, swapped):
    print(f"N side with a 10 pF wire on L, a bank 10 % larger and half the load{', read as P' if swapped else ''}")
    unit = extract.unit_capacitance("typ", 9.0)
    bank, load, negative = lopsided(unit)
    expected = {"bank": bank, "load": load, "l_other": 4.2, "x_other": 2.4}
    if swapped:
        expected, negative = negative, expected
    responses = fake_array(unit, expected["bank"], expected["load"], expected["l_other"], expected["x_other"], negative)
    both = run_parameters(monkeypatch, tmp_path, responses)
    for parameters, own, side in ((both.positive, expected, "p"), (both.negative, negative, "n")):
        assert parameters.bank == pytest.approx(own["bank"], rel=1e-6)
        assert parameters.bank_load == pytest.approx(own["load"], abs=1e-20)
        assert parameters.l_other == pytest.approx(own["l_other"] * unit, rel=1e-9)
        assert parameters.x_other == pytest.approx(own["x_other"] * unit, rel=1e-9)
        assert parameters.leak == side


@pytest.mark.parametrize("side", ["p", "n"])
def test_a_bridge_that_does_not_add_up_fails(monkeypatch, tmp_path, side):
    unit = extract.unit_capacitance("typ", 9.0)
    bank = tuple(1.16e-15 * 2 ** bit for bit in range(5))
    responses = fake_array(unit, bank, None)
    broken = fake_array(unit, tuple(value * 1.05 for value in bank), None)
    for plate in extract.PLATES[side]:
        responses[31][plate] = broken[31][plate]
    with pytest.raises(ValueError, match=f"word 31 on the {side.upper()} side"):
        run_parameters(monkeypatch, tmp_path, responses)


def skewed(responses, side, factor, word=7):
    """Responses of one side and word whose reciprocity ratio is factor, with the bridge kept.

    The coupling responses move by the square root of factor in opposite directions, which leaves
    the determinant and, to second order, the bridge as they were.
    """
    on_x_plate, on_l_plate = extract.PLATES[side]
    x_from_x, l_from_x = responses[word][on_x_plate]
    x_from_l, l_from_l = responses[word][on_l_plate]
    responses[word][on_x_plate] = (x_from_x, l_from_x / factor ** 0.5)
    responses[word][on_l_plate] = (x_from_l * factor ** 0.5, l_from_l)
    return responses


@pytest.mark.parametrize("side", ["p", "n"])
def test_reciprocity_holds_to_a_tenth_of_a_percent(monkeypatch, tmp_path, capsys, side):
    print(f"{side.upper()} side at word 7 0.05 % and 0.2 % from reciprocal")
    unit = extract.unit_capacitance("typ", 9.0)
    bank = tuple(1.16e-15 * 2 ** bit for bit in range(5))
    run_parameters(monkeypatch, tmp_path, skewed(fake_array(unit, bank, None), side, 1.0005))
    printed = capsys.readouterr().out
    assert f"{side.upper()} side:" in printed and "reciprocity ratio 1.00000000 to 1.00050000" in printed
    with pytest.raises(ValueError, match=f"{side.upper()} side, word 7: .*not reciprocal.*1.002000, more than 0.1 %"):
        run_parameters(monkeypatch, tmp_path, skewed(fake_array(unit, bank, None), side, 1.002))


def test_deck_drives_only_the_single_node_plates():
    text = extract.deck("header.spice", "cells.spice", 1.2)
    driven = {line.split()[1] for line in text.splitlines() if line.startswith("alter v") and line.endswith("= 1")}
    assert driven == {"vbp10", "vbp11", "vbn10", "vbn11"}
    assert text.count("\nac lin") == 4 * len(extract.READ_WORDS)
    assert "let x_31_bn11 = vr(xn)" in text and "let l_31_bn10 = vr(ln)" in text
    assert "let x_31_bp11 = vr(xp)" in text and "let l_31_bp10 = vr(lp)" in text
    assert sum(line.startswith("L") and line.endswith(" vcm 1e+09") for line in text.splitlines()) == 4
    assert "alter vt4 dc = 1.2" in text and "alter vt4 dc = 0" in text


def test_corner_header_moves_to_the_trim_conditions(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow_cold\n.lib models mos_ss\n.temp -40\n.param vdd=1.08\n.param vref=0.9\n")
    moved = extract.trim_header(header, tmp_path)
    assert extract.header_values(moved) == {"vdd": 1.2, "temp": 27.0}
    assert ".lib models mos_ss" in moved.read_text() and ".param vref=0.9" in moved.read_text()
    header.write_text("* typ\n.temp 27\n.param vdd=1.2\n")
    assert extract.trim_header(header, tmp_path) is None


@pytest.mark.parametrize("text", ["* no temperature\n.param vdd=1.2\n", ".temp 27\n.temp 85\n.param vdd=1.2\n",
                                  ".temp hot\n.param vdd=1.2\n"])
def test_unclear_header_fails(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(ValueError):
        extract.trim_header(header, tmp_path)


def test_unit_follows_the_cap_corner():
    assert extract.unit_capacitance("typ", 9.0) == pytest.approx(122.94e-15, rel=1e-3)
    assert extract.unit_capacitance("typ", 7.0) == pytest.approx(74.62e-15, rel=1e-3)
    assert extract.unit_capacitance("wcs", 9.0) > extract.unit_capacitance("typ", 9.0) > extract.unit_capacitance("bcs", 9.0)


def test_unit_side_is_read_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cdac XP XN BP9 BN9\nXC1 XP BP9 cap_cmim w=9u l=9u\nXC2 XP BP9 cap_cmim w=9e-06 l=9e-06\n"
                       "XC3 XN BN9 cap_cmim w=8u l=8u\n.ends\n")
    assert extract.unit_side_um(netlist) == pytest.approx(9.0)
    assert extract.unit_side_um(netlist, "n") == pytest.approx(8.0)


@pytest.mark.parametrize("body", ["XC1 XP BP9 cap_cmim w=9u l=9u\nXC2 XP BP9 cap_cmim w=8u l=8u\n",
                                  "XC1 XP BP9 cap_cmim w=9u l=8u\n", "XC1 XP BP8 cap_cmim w=9u l=9u\n",
                                  "XC1 XP BP9 cap_cmim w=nine l=9u\n"])
def test_unit_side_refuses_an_unclear_netlist(tmp_path, body):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(body)
    with pytest.raises(ValueError):
        extract.unit_side_um(netlist)


def printed_responses(extra=""):
    values = {("x", "bp10"): 0.03, ("l", "bp10"): 0.001, ("x", "bp11"): 0.001, ("l", "bp11"): 0.028,
              ("x", "bn10"): 0.031, ("l", "bn10"): 0.002, ("x", "bn11"): 0.002, ("l", "bn11"): 0.027}
    lines = [extra] + [f"{node}_{word}_{plate} = {value}" for word in extract.READ_WORDS
                       for (node, plate), value in values.items()]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("stdout, fails", [(printed_responses(), False),
                                           (printed_responses("Warning: source stepping failed"), True),
                                           (printed_responses().replace("l_31_bp11 = 0.028\n", ""), True),
                                           (printed_responses().replace("l_31_bn11 = 0.027\n", ""), True),
                                           (printed_responses().replace("x_5_bn10 = 0.031", "x_5_bn10 = nan"), True)])
def test_response_run_fails_on_a_failed_operating_point_or_a_missing_value(monkeypatch, tmp_path, stdout, fails):
    done = subprocess.CompletedProcess([], 0, stdout=stdout, stderr="")
    monkeypatch.setattr(extract.subprocess, "run", lambda *arguments, **keywords: done)
    if fails:
        with pytest.raises(RuntimeError):
            extract.respond(tmp_path, "header.spice", "cells.spice", 1.2)
    else:
        responses = extract.respond(tmp_path, "header.spice", "cells.spice", 1.2)
        assert responses[31]["bp11"] == (0.001, 0.028)
        assert responses[31]["bn10"] == (0.031, 0.002)
