"""Production trim of the bridge from output codes."""

import numpy as np

from .array import CODES

BOUNDARIES = np.arange(1, 32) * 32
WORDS = 32
MID_WORD = 16


def codes_read(boundaries=BOUNDARIES):
    """Codes whose transitions the tester finds around each sub-array boundary."""
    return np.unique(np.concatenate([boundaries + offset for offset in (-2, -1, 0, 1, 2)]))


def boundary_error(levels, boundaries=BOUNDARIES):
    """Mean boundary step error in LSB from transition levels.

    levels maps a code to the input at which it is first reached. The width of
    code 32k-1 is the step across boundary k; the widths of codes 32k-2, 32k and
    32k+1 give the local LSB, so gain and reference errors drop out. Averaging over
    all 31 boundaries leaves the bridge error and cancels most MSB-array mismatch,
    which a single boundary carries and no trim removes.
    """
    def width(code):
        return levels[code + 1] - levels[code]

    errors = []
    for boundary in boundaries:
        local = np.mean([width(boundary - 2), width(boundary), width(boundary + 1)])
        if not local > 0:
            raise ValueError(f"codes near {boundary} are missing, so no LSB can be read there")
        errors.append(width(boundary - 1) / local - 1)
    return float(np.mean(errors))


def search(error_at, words=WORDS, slope=-0.25, reads=8):
    """Trim word whose boundary error is smallest, from a few reads.

    error_at(word) returns the boundary error in LSB. The search starts at mid-code
    and steps by secant. A read of -1 or below means a missing code, where the error
    no longer moves with the word, so such reads only set the direction.
    """
    tried = {MID_WORD: error_at(MID_WORD)}
    word = MID_WORD
    while len(tried) < reads:
        valid = sorted(chosen for chosen in tried if tried[chosen] > -0.95)
        if len(valid) >= 2:
            first, last = valid[0], valid[-1]
            slope = (tried[last] - tried[first]) / (last - first) if tried[last] != tried[first] else slope
        if slope >= 0:
            raise ValueError("the boundary error does not fall as the trim word rises")
        anchor = min(valid, key=lambda chosen: abs(tried[chosen])) if valid else min(tried)
        step = -tried[anchor] / slope if valid else -(anchor - 0) / 2
        word = int(np.clip(round(anchor + step), 0, words - 1))
        todo = [chosen for chosen in (word, word - 1, word + 1) if 0 <= chosen < words and chosen not in tried]
        if not todo:
            break
        tried[todo[0]] = error_at(todo[0])
    best = min(tried, key=lambda chosen: (abs(tried[chosen]), chosen))
    return best, tried


def levels_of(transition_function, codes):
    """{code: level} for the codes asked, from a function of an array of codes."""
    codes = np.asarray(codes)
    if codes.min() < 1 or codes.max() > CODES - 1:
        raise ValueError("codes lie between 1 and 1023")
    return dict(zip(codes.tolist(), transition_function(codes)))
