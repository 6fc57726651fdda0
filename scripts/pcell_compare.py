# comparator devices against the kit's PCells

import argparse
import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

# Load the kit's PCell library the way its autorun macro does. It registers itself as SG13_dev.
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402, F401

# The PCells also draw these layers, which the comparator's script leaves out on purpose:
# pin shapes and text for the kit's own LVS, the bulk pin on Substrate and the HeatTrans marker.
MARKERS = {"TEXT.drawing", "HeatTrans.drawing", "Substrate.drawing", "Metal1.pin", "GatPoly.pin"}

# One of every device size in cells/comp.spice. The input pair is drawn as rows of six 1 um fingers,
# so its row is compared with a six-finger PCell.
DEVICES = [
    ("nmos", "sg13_lv_nmos", 0.3, 0.13, 1),
    ("nmos", "sg13_lv_nmos", 0.5, 0.13, 1),
    ("nmos", "sg13_lv_nmos", 0.6, 0.13, 1),
    ("pmos", "sg13_lv_pmos", 0.3, 2.0, 1),
    ("pmos", "sg13_lv_pmos", 0.6, 0.13, 1),
    ("pmos", "sg13_lv_pmos", 1.0, 0.13, 1),
    ("pmos", "sg13_lv_pmos", 1.0, 0.5, 1),
    ("pmos", "sg13_lv_pmos", 1.0, 0.5, 6),
    ("cmim", "cap_cmim", 3.6, 3.6, 1),
]


def load_comp():
    spec = importlib.util.spec_from_file_location("comp_layout", ROOT / "layout" / "comp.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def kit_device(layout, pcell, width, length, fingers):
    """Shapes per (layer, datatype) of one kit PCell, and the kit's layer names."""
    if pcell == "cmim":
        parameters = {"w": f"{width}u", "l": f"{length}u"}
    else:
        parameters = {"w": f"{width * fingers:g}u", "l": f"{length}u", "ng": str(fingers)}
    cell = layout.create_cell(pcell, "SG13_dev", parameters)
    if cell is None:
        raise RuntimeError(f"the kit's {pcell} PCell could not be instantiated")
    regions, names = {}, {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = pya.Region(cell.begin_shapes_rec(index))
        if not region.is_empty():
            regions[(info.layer, info.datatype)] = region.merged()
            names[(info.layer, info.datatype)] = info.name
    if not regions:
        raise RuntimeError(f"the kit's {pcell} PCell drew nothing for {parameters}")
    return regions, names


def script_device(comp, pcell, width, length, fingers):
    """Shapes per (layer, datatype) of the same device drawn with layout/comp.py's own functions."""
    drawing = comp.Drawing()
    frame = comp.Frame(drawing, 0, 0)
    if pcell == "cmim":
        comp.cmim(frame)
    else:
        comp.mos(frame, width, length, fingers=fingers, pmos=pcell == "pmos")
    regions = {}
    for layer, x0, y0, x1, y1 in drawing.shapes:
        box = pya.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
        regions.setdefault(layer, pya.Region()).insert(box)
    return {layer: region.merged() for layer, region in regions.items()}


def main():
    parser = argparse.ArgumentParser(description="compare the comparator's devices with the kit's PCells")
    parser.parse_args()
    comp = load_comp()
    if abs(comp.CAP_SIDE - 3.6) > 1e-9 or abs(comp.PAIR_FINGER - 1.0) > 1e-9 or abs(comp.PAIR_LENGTH - 0.5) > 1e-9:
        raise RuntimeError("layout/comp.py no longer draws the sizes listed here")

    layout = pya.Layout()
    layout.dbu = 0.001
    failures = []
    for pcell, model, width, length, fingers in DEVICES:
        title = f"{model} w={width:g}u l={length:g}u" + (f" ng={fingers}" if fingers > 1 else "")
        print(title)
        kit, names = kit_device(layout, pcell, width, length, fingers)
        drawn = script_device(comp, pcell, width, length, fingers)

        # Compare every layer drawn by both, and name those drawn by one only.
        for layer in sorted(set(kit) | set(drawn)):
            name = names.get(layer, f"{layer[0]}/{layer[1]}")
            if layer not in drawn:
                if name in MARKERS:
                    print(f"  {name:18} kit only, left out on purpose")
                    continue
                failures.append(f"{title}: {name} drawn by the kit only")
                print(f"  {name:18} kit only  FAIL")
                continue
            if layer not in kit:
                failures.append(f"{title}: {name} drawn by the script only")
                print(f"  {name:18} script only  FAIL")
                continue
            area = (kit[layer] ^ drawn[layer]).area() * layout.dbu ** 2
            status = "ok" if area == 0 else "FAIL"
            if area:
                failures.append(f"{title}: {name} differs by {area:.4f} um2")
            print(f"  {name:18} kit {kit[layer].area() * layout.dbu ** 2:8.4f} um2  xor {area:.4f} um2  {status}")

    if failures:
        print(f"{len(failures)} differences:")
        for failure in failures:
            print(f"  {failure}")
        sys.exit(1)
    print(f"all {len(DEVICES)} devices match the kit's PCells")


if __name__ == "__main__":
    main()
