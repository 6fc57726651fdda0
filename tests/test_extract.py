"""Array parameters from AC responses."""

import numpy as np
import pytest

from model import array, extract


def test_solve_recovers_a_known_array():
    unit = extract.unit_capacitance("typ", 9.0)
    side = array.Side(unit * array.MSB_WEIGHTS.astype(float), unit, unit * array.LSB_WEIGHTS.astype(float), unit,
                      1.17 * unit, 0.3e-12, 4.2 * unit)
    on_x, on_l = side.response()
    det = side.x_total * side.l_total - side.bridge ** 2
    msb = (on_x[4], 16 * unit * side.bridge / det)
    lsb = (on_l[4], 16 * unit * side.x_total / det)
    x_total, l_total, bridge = extract.solve(unit, msb, lsb)
    assert x_total == pytest.approx(side.x_total, rel=1e-9)
    assert l_total == pytest.approx(side.l_total, rel=1e-9)
    assert bridge == pytest.approx(side.bridge, rel=1e-9)


def test_solve_refuses_a_dead_node():
    with pytest.raises(ValueError):
        extract.solve(75e-15, (0.4, 0.0), (0.01, 0.4))


def test_unit_follows_the_cap_corner():
    assert extract.unit_capacitance("typ", 9.0) == pytest.approx(122.94e-15, rel=1e-3)
    assert extract.unit_capacitance("typ", 7.0) == pytest.approx(74.62e-15, rel=1e-3)
    assert extract.unit_capacitance("wcs", 9.0) > extract.unit_capacitance("typ", 9.0) > extract.unit_capacitance("bcs", 9.0)


def test_unit_side_is_read_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cdac XP XN BP9\nXC1 XP BP9 cap_cmim w=9u l=9u\nXC2 XP BP9 cap_cmim w=9e-06 l=9e-06\n.ends\n")
    assert extract.unit_side_um(netlist) == pytest.approx(9.0)


@pytest.mark.parametrize("body", ["XC1 XP BP9 cap_cmim w=9u l=9u\nXC2 XP BP9 cap_cmim w=8u l=8u\n",
                                  "XC1 XP BP9 cap_cmim w=9u l=8u\n", "XC1 XP BP8 cap_cmim w=9u l=9u\n",
                                  "XC1 XP BP9 cap_cmim w=nine l=9u\n"])
def test_unit_side_refuses_an_unclear_netlist(tmp_path, body):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(body)
    with pytest.raises(ValueError):
        extract.unit_side_um(netlist)
