#!/usr/bin/env python3
"""Sizing tables from ngspice."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = {
    "typ": ("tt", 1.2, 27),
    "slow_cold": ("ss", 1.08, -40),
    "fast_hot": ("ff", 1.32, 85),
}
LENGTHS = [0.13, 0.18, 0.26, 0.5, 1.0, 2.0]
VDS = 0.6
INVERTER_WIDTHS = [0.5, 1.0, 2.0]
LOADS_FF = [5, 20, 50, 100, 200]


def environment(work):
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(pdk.glob("*.osdi"))]
    (work / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(work), PDK="ihp-sg13g2")


def header(corner):
    process, vdd, temp = CORNERS[corner]
    return (f".lib {MODELS}/cornerMOSlv.lib mos_{process}\n"
            f".temp {temp}\n.param vdd={vdd}\n.option method=gear reltol=1e-4\n")


def run(work, name, text):
    deck = work / f"{name}.sp"
    deck.write_text(os.path.expandvars(text))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, env=environment(work),
                          capture_output=True, text=True, timeout=600)
    if done.returncode or "Error" in done.stdout:
        sys.exit(f"ngspice failed on {deck}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def read(path):
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1::2]


def device(kind, l_um, drain, gate, source, bulk):
    width = 1.0
    return (f"XM {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width}u l={l_um}u "
            f"ad={width * 0.34:.3f}p as={width * 0.34:.3f}p pd={2 * (width + 0.34):.2f}u ps={2 * (width + 0.34):.2f}u\n")


def gmid_table(work, kind, corner):
    rows = []
    sign = 1 if kind == "nmos" else -1
    for l_um in LENGTHS:
        columns = []
        for vds in (VDS, VDS + 0.05):
            name = f"gmid_{kind}_{corner}_{l_um}_{vds:.2f}"
            bulk = "0" if kind == "nmos" else "vb"
            deck = (f"* gm/ID sweep\n{header(corner)}"
                    f"Vb vb 0 {{vdd}}\n"
                    f"Vd d {'0' if kind == 'nmos' else 'vb'} {sign * vds}\n"
                    f"Vg g {'0' if kind == 'nmos' else 'vb'} 0\n"
                    + device(kind, l_um, "d", "g", "0" if kind == "nmos" else "vb", bulk)
                    + f".control\ndc Vg 0 {sign * 1.2} {sign * 0.01}\n"
                    f"wrdata {name}.txt {-sign}*i(Vd)\n.endc\n.end\n")
            run(work, name, deck)
            vgs, current = read(work / f"{name}.txt")
            columns.append(current[:, 0])
        vgs = np.abs(vgs)
        current, current_up = np.abs(columns[0]), np.abs(columns[1])
        gm = np.gradient(current, vgs)
        gds = (current_up - current) / 0.05
        for index in range(2, len(vgs), 2):
            if current[index] <= 1e-12:
                continue
            rows.append(f"{corner},{l_um},{vgs[index]:.3f},{current[index]:.4e},{gm[index] / current[index]:.2f},"
                        f"{gm[index] / max(gds[index], 1e-15):.1f}")
    return rows


def ron_table(work, kind, corner):
    rows = []
    process, vdd, _ = CORNERS[corner]
    for l_um in LENGTHS[:4]:
        name = f"ron_{kind}_{corner}_{l_um}"
        gate = f"{vdd}" if kind == "nmos" else "0"
        bulk = "0" if kind == "nmos" else "vb"
        deck = (f"* switch resistance sweep\n{header(corner)}"
                f"Vb vb 0 {{vdd}}\nVg g 0 {gate}\nVs s 0 0\nVd d s 0.01\n"
                + device(kind, l_um, "d", "g", "s", bulk)
                + f".control\ndc Vs 0 0.9 0.05\nwrdata {name}.txt i(Vd)\n.endc\n.end\n")
        run(work, name, deck)
        vsource, current = read(work / f"{name}.txt")
        for value, amps in zip(vsource, np.abs(current[:, 0])):
            rows.append(f"{corner},{l_um},{value:.2f},{0.01 / max(amps, 1e-15):.4g}")
    return rows


def inverter_table(work, corner):
    rows = []
    for wn in INVERTER_WIDTHS:
        for load in LOADS_FF:
            name = f"inv_{corner}_{wn}_{load}"
            wp = 2 * wn
            deck = (f"* inverter delay\n{header(corner)}"
                    f"Vdd vdd 0 {{vdd}}\nVin in 0 pulse(0 {{vdd}} 1n 50p 50p 4n 10n)\n"
                    f"XN out in 0 0 sg13_lv_nmos w={wn}u l=0.13u ad={wn * 0.34:.3f}p as={wn * 0.34:.3f}p pd={2 * (wn + 0.34):.2f}u ps={2 * (wn + 0.34):.2f}u\n"
                    f"XP out in vdd vdd sg13_lv_pmos w={wp}u l=0.13u ad={wp * 0.34:.3f}p as={wp * 0.34:.3f}p pd={2 * (wp + 0.34):.2f}u ps={2 * (wp + 0.34):.2f}u\n"
                    f"Cload out 0 {load}f\n.tran 5p 12n\n"
                    f".meas tran tphl trig v(in) val={{vdd/2}} rise=1 targ v(out) val={{vdd/2}} fall=1\n"
                    f".meas tran tplh trig v(in) val={{vdd/2}} fall=1 targ v(out) val={{vdd/2}} rise=1\n"
                    ".end\n")
            log = run(work, name, deck)
            values = dict(re.findall(r"(?m)^(tp[hl]{2})\s*=\s*(\S+)", log))
            tpd = (float(values["tphl"]) + float(values["tplh"])) / 2
            rows.append(f"{corner},{wn},{load},{tpd * 1e12:.1f}")
    return rows


def write(name, columns, rows):
    text = f"# generated by scripts/tables.py (make tables); do not edit\n{columns}\n" + "\n".join(rows) + "\n"
    (ROOT / "tables" / name).write_text(text)
    print(f"wrote tables/{name}: {len(rows)} rows")


def main():
    work = ROOT / "build" / "tables"
    work.mkdir(parents=True, exist_ok=True)
    (ROOT / "tables").mkdir(exist_ok=True)
    for kind in ("nmos", "pmos"):
        print(f"sweeping gm/ID of lv {kind}")
        write(f"gmid_{kind}.csv", "corner,l_um,vgs,id_per_um,gm_id,gm_gds",
              [row for corner in CORNERS for row in gmid_table(work, kind, corner)])
        print(f"sweeping switch resistance of lv {kind}")
        write(f"ron_{kind}.csv", "corner,l_um,vsource,ron_ohm_um",
              [row for corner in CORNERS for row in ron_table(work, kind, corner)])
    print("sweeping inverter delay")
    write("inverter_delay.csv", "corner,wn_um,load_ff,tpd_ps", [row for corner in CORNERS for row in inverter_table(work, corner)])


if __name__ == "__main__":
    main()
