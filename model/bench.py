"""Model run at one corner: array from block simulations, then trimmed mismatch draws."""

import json
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

# Keep numpy on one thread, since sign-off runs several testbenches side by side.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

from . import draws, extract  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DRAWS = 200
SEED = 20261223


def comparator_noise(folder):
    """Input-referred noise (V rms) from the noise testbench at this corner."""
    body = [line for line in (ROOT / "benches" / "noise.sp").read_text().split("\n")[1:]
            if not re.match(r"(?i)\s*\.(include|end)\b", line)]
    path = Path(folder) / "noise.sp"
    path.write_text("* noise for the model\n"
                    f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
                    + "\n".join(body) + f"\n.param vdd={os.environ['SIGNOFF_VDD']} vref={os.environ.get('SIGNOFF_VREF', '0.9')}\n.end\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1200)
    found = re.findall(r"(?m)^input_noise_mv\s*=\s*(\S+)", done.stdout)
    if done.returncode or not found:
        raise RuntimeError(f"the noise run failed; see {path}\n{done.stdout[-1500:]}")
    return float(found[-1]) * 1e-3


def record_of(parameters):
    """Parameters as JSON values, with the set for the trim conditions nested under at_trim.

    Sides give one such record under positive and one under negative.
    """
    if isinstance(parameters, draws.Sides):
        return {"positive": record_of(parameters.positive), "negative": record_of(parameters.negative)}
    record = {}
    for name, value in parameters.__dict__.items():
        if name == "leak" and value is not None:
            value = {key: [float(item) for item in getattr(value, key)] for key in ("volts", "x_amps", "l_amps")}
        elif name == "at_trim" and value is not None:
            value = record_of(value)
        elif isinstance(value, tuple):
            value = [float(item) for item in value]
        record[name] = value
    return record


def write_parameters(parameters, path):
    """Save the parameters, draw count and seed of the run as JSON, so that the draws can be rebuilt."""
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "draws": DRAWS, "seed": SEED, "parameters": record_of(parameters)}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def describe(parameters, label):
    print(f"{label}: unit {parameters.unit * 1e15:.2f} fF, bridge {parameters.bridge * 1e15:.2f} fF, "
          f"bank {' '.join(f'{value * 1e15:.3f}' for value in parameters.bank)} fF, "
          f"L other {parameters.l_other * 1e15:.1f} fF", flush=True)
    volts, leak_x = parameters.leak.volts, parameters.leak.x_amps
    print(f"{label}: leakage of X at {volts[0]:.2f} V and {volts[-1]:.2f} V: {leak_x[0] * 1e9:.3f} and "
          f"{leak_x[-1] * 1e9:.3f} nA", flush=True)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    parameters = extract.from_environment(folder)
    noise = comparator_noise(folder)
    parameters = draws.Sides(*(replace(one, noise=noise) for one in draws.sides_of(parameters)))
    for name, one in zip("PN", draws.sides_of(parameters)):
        describe(one, f"{name} side at the corner")
        if one.at_trim is not None:
            describe(one.at_trim, f"{name} side at the trim conditions")
    print(f"comparator noise {noise * 1e3:.3f} mV; trim words are chosen at {extract.TRIM_VDD:g} V and "
          f"{extract.TRIM_TEMP:g} C, figures are taken at the corner", flush=True)
    write_parameters(parameters, folder / "model_parameters.json")
    worst, words, _ = draws.run(parameters, DRAWS, SEED, progress=20)
    print(f"model, {DRAWS} trimmed mismatch draws, seed {SEED}: trim words from {min(words)} to {max(words)}, "
          "figures below from the model")
    print(f"dnl_lsb = {worst['dnl']:.4f}")
    print(f"inl_lsb = {worst['inl']:.4f}")
    print(f"sndr_db = {worst['sndr']:.2f}")


if __name__ == "__main__":
    sys.exit(main())
