#!/usr/bin/env python3
"""Power-up search"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import powerup  # noqa: E402


def setting(name, default, environment=os.environ):
    """A float from SIGNOFF_<NAME>, which signoff sim's --at sets, else the default."""
    text = environment.get(f"SIGNOFF_{name.upper()}", "").strip()
    return float(text) if text else float(default)


def settings(environment=os.environ):
    """(wait in s, code, guard on every edge) of this run."""
    wait_us = setting("wait_us", powerup.WAIT * 1e6, environment)
    code = setting("code", powerup.CODE, environment)
    guard = setting("guard_every", 0, environment)
    if wait_us < 0:
        raise ValueError("wait_us must not be negative")
    if code != int(code) or not 0 < code < 1023:
        raise ValueError("code must be a whole number between 1 and 1022")
    if guard not in (0, 1):
        raise ValueError("guard_every must be 0 or 1")
    return wait_us * 1e-6, int(code), guard == 1


def main():
    wait, code, guard_every_edge = settings()
    print(f"power-up search: wait {wait * 1e6:g} us, code {code}, "
          f"guard on {'every falling edge' if guard_every_edge else 'the decisions'}", flush=True)
    powerup.run(wait, code, guard_every_edge)


if __name__ == "__main__":
    main()
