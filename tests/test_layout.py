"""Capacitor core plan, comparator devices and array bench"""

import importlib.util
import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from benches import array as bench

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def cdac():
    pytest.importorskip("gdstk")
    spec = importlib.util.spec_from_file_location("cdac_layout", ROOT / "layout" / "cdac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic_units(side):
    """Unit capacitors of each bottom net on one side of cells/cdac.spice."""
    text = (ROOT / "cells" / "cdac.spice").read_text()
    nets = re.findall(rf"(?m)^XC{side}\d+_\d+ \S+ (\S+) cap_cmim w=9u l=9u", text)
    return Counter(nets)


# plan

def test_plan_holds_the_schematic_units(cdac):
    plan = cdac.array_plan()
    drawn = Counter()
    for kind in plan.values():
        if kind[0] in "XL":
            drawn[f"BP{kind[1]}"] += 1
    assert drawn == schematic_units("P")
    assert sum(kind[0] == "B" for kind in plan.values()) == 1
    assert sorted(kind[1] for kind in plan.values() if kind[0] == "S") == sorted(cdac.SHUNTS)


def test_msb_bits_share_one_centroid(cdac):
    plan = cdac.array_plan()
    for bit in (6, 7, 8, 9):
        places = [slot for slot, kind in plan.items() if kind == ("X", bit)]
        row = sum(slot[0] for slot in places) / len(places)
        column = sum(slot[1] for slot in places) / len(places)
        assert (row, column) == pytest.approx((2.5, 4.5))


def test_unit_vias_follow_the_kit_pcell(cdac):
    starts, plate = cdac.vmim_positions(9.0)
    assert starts[0] == pytest.approx(0.51) and len(starts) == 7
    assert plate == pytest.approx((0.09, 8.91))
    starts, plate = cdac.vmim_positions(1.67)
    assert starts == pytest.approx([0.625]) and plate == pytest.approx((0.205, 1.465))


# comparator devices

def test_comparator_devices_match_the_kit_pcells():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    result = subprocess.run([python, str(ROOT / "scripts" / "pcell_compare.py")], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "devices match the kit's PCells" in result.stdout


# array bench

def ideal(lsb_gain=1.0):
    return {bit: (2 ** bit if bit < 5 else 32 * 2 ** (bit - 5)) * (lsb_gain if bit < 5 else 1.0) for bit in range(10)}


def test_ideal_array_has_no_boundary_error():
    assert bench.boundary_error(ideal()) == pytest.approx(0.0, abs=1e-12)


def test_heavy_lsb_array_gives_a_negative_error():
    # 31 LSB units at 1 % too much: the boundary steps shrink by 0.31 LSB each.
    assert bench.boundary_error(ideal(1.01)) == pytest.approx(-0.31, abs=1e-9)


def test_dead_msb_is_refused():
    response = ideal()
    response[9] = 0.0
    with pytest.raises(ValueError):
        bench.boundary_error(response)


def test_spice_numbers():
    assert bench.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert bench.spice_number("2e-15") == pytest.approx(2e-15)
    with pytest.raises(ValueError):
        bench.spice_number("x1")
