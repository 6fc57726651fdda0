#!/usr/bin/env python3
"""Datasheet plots"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import draws, linearity  # noqa: E402

OUT = ROOT / "doc" / "plots"
SEED = 20261223


def trim_curve(log, corner):
    """Boundary error against trim word from a dacstatic command log."""
    text = Path(log).read_text()
    found = re.search(r"(?m)^corner: boundary error by word (.+)$", text)
    if not found:
        raise SystemExit(f"{log} has no boundary error sweep")
    errors = np.array([float(value) for value in found.group(1).split()])
    if errors.size != 32:
        raise SystemExit(f"{log} holds {errors.size} words, not 32")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(np.arange(32), errors, "o-", markersize=3)
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.axhspan(-0.25, 0.25, color="tab:green", alpha=0.15, label="after trim, at most 0.25 LSB")
    axis.set_xlabel("trim word")
    axis.set_ylabel("mean boundary error (LSB)")
    axis.set_title(f"Trim bank, dacstatic at {corner} (schematic)", fontsize=10)
    axis.legend(fontsize=8)
    figure.tight_layout()
    path = OUT / f"trim_{corner}.png"
    figure.savefig(path)
    print(f"wrote {path}")


def worst_dnl():
    """DNL and INL of the worst of 200 trimmed draws, plan parameters at typ."""
    parameters = draws.default_parameters()
    rng = np.random.default_rng(SEED)
    worst = None
    for index in range(200):
        (positive, negative), _, _ = draws.trimmed_pair(parameters, rng)
        levels = linearity.transitions(positive, negative, np.arange(1, 1024))
        dnl, inl = linearity.dnl_inl(levels)
        if worst is None or np.abs(dnl).max() > np.abs(worst[0]).max():
            worst = (dnl, inl)
        draws.sine_codes(positive, negative, parameters.noise, rng)
        if (index + 1) % 50 == 0:
            print(f"draw {index + 1}/200", flush=True)
    dnl, inl = worst
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    top.plot(np.arange(1, 1023), dnl, linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    top.set_title("Worst of 200 trimmed draws, model with plan parameters", fontsize=10)
    bottom.plot(np.arange(1, 1024), inl, linewidth=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    figure.tight_layout()
    path = OUT / "dnl_inl_model.png"
    figure.savefig(path)
    print(f"wrote {path}")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    if len(sys.argv) == 3:
        trim_curve(sys.argv[1], sys.argv[2])
    worst_dnl()


if __name__ == "__main__":
    main()
