#!/usr/bin/env python3
"""Trim word search"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dacstatic  # noqa: E402


def word_at_trim_conditions(folder):
    """Trim word of smallest boundary error on the static DAC at 1.2 V and 27 C, at the corner's process.

    The search sweep reads seven words, and the bit model gives the error of the others.
    """
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    print(f"searching the trim word at {dacstatic.SEARCH_VDD} V and {dacstatic.SEARCH_TEMP:g} C", flush=True)
    results = dacstatic.run(Path(folder), header, netlist, dacstatic.SEARCH_VDD, dacstatic.SEARCH_TEMP,
                            search_only=True, stem="trimsearch")
    return dacstatic.best_word(results["search"]["errors"])


def main():
    word = word_at_trim_conditions(os.environ.get("SIGNOFF_DIR", "."))
    print(f"trim_word = {word}")


if __name__ == "__main__":
    main()
