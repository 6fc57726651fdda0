"""Transition levels, DNL and INL of the model converter."""

import numpy as np

from .array import CODES, LSB, Converter

VCM = 0.45


def transitions(positive, negative, codes, offset=0.0, steps=40, leak=None, lookahead=None):
    """Differential input (V) at which the output first reaches each code, by bisection.

    A SAR with a fixed array and a noiseless comparator has a monotonic transfer, so
    bisection on every code at once is exact to 2 V / 2**steps. Leakage keeps it monotonic
    while its charge stays far below one LSB. Each conversion call takes the midpoints of
    lookahead bisection steps ahead, all of which the bisection might visit, and the walk
    down them picks the same intervals as one step at a time. positive and negative can be
    lists of array pairs, with one row of codes for each pair.
    """
    codes = np.asarray(codes)
    groups = positive if isinstance(positive, (list, tuple)) else [positive]
    if len(groups) > 1 and (codes.ndim != 2 or codes.shape[0] != len(groups)):
        raise ValueError(f"{len(groups)} array pairs need one row of codes each, not {codes.shape}")
    if lookahead is None:
        # Look two steps ahead on a short list, where each conversion call costs more than its inputs
        lookahead = 2 if codes.size <= 256 * len(groups) else 1
    convert = Converter(positive, negative, leak)
    low = np.full(codes.shape, -1.2)
    high = np.full(codes.shape, 1.2)
    done = 0
    while done < steps:
        depth = min(lookahead, steps - done)

        # Halve every interval depth times, as the bisection would on either side
        edges = np.stack([low, high], axis=-1)
        for _ in range(depth):
            middles = (edges[..., :-1] + edges[..., 1:]) / 2
            edges = np.stack([edges[..., :-1], middles], axis=-1).reshape(*codes.shape, -1)
            edges = np.concatenate([edges, high[..., None]], axis=-1)

        # Convert each inner edge once, since the first steps of every code share their midpoints
        inner = edges[..., 1:-1].reshape(len(groups), -1)
        found = [np.unique(row, return_inverse=True) for row in inner]
        width = max(len(inputs) for inputs, _ in found)
        inputs = np.array([np.pad(inputs, (0, width - len(inputs)), mode="edge") for inputs, _ in found])
        code = convert(VCM + inputs / 2, VCM - inputs / 2, offset=offset)
        code = np.take_along_axis(code, np.array([shared for _, shared in found]), axis=-1)
        reached = code.reshape(edges[..., 1:-1].shape) >= codes[..., None]

        # Walk down from the widest interval
        start = np.zeros(codes.shape, dtype=int)
        for level in range(depth):
            middle = start + (1 << (depth - level - 1))
            start = np.where(np.take_along_axis(reached, middle[..., None] - 1, axis=-1)[..., 0], start, middle)
        low = np.take_along_axis(edges, start[..., None], axis=-1)[..., 0]
        high = np.take_along_axis(edges, start[..., None] + 1, axis=-1)[..., 0]
        done += depth
    return (low + high) / 2


def dnl_inl(levels):
    """DNL and INL in LSB from the levels of codes 1 to 1023, by an end-point fit."""
    levels = np.asarray(levels, float)
    if levels.shape != (CODES - 1,) or not np.all(np.isfinite(levels)):
        raise ValueError("dnl_inl needs the 1023 finite transition levels of codes 1 to 1023")
    step = (levels[-1] - levels[0]) / (CODES - 2)
    if step <= 0:
        raise ValueError("the transfer does not rise")
    dnl = np.diff(levels) / step - 1
    inl = (levels - levels[0]) / step - np.arange(CODES - 1)
    return dnl, inl


def sndr_db(codes, cycles, samples):
    """SNDR of a coherently sampled sine from its output codes, DC excluded."""
    codes = np.asarray(codes, float)
    if codes.shape != (samples,):
        raise ValueError(f"sndr_db needs {samples} codes")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if rest <= 0:
        raise ValueError("no noise or distortion left to measure")
    return 10 * np.log10(signal / rest)


def ideal_lsb():
    return LSB
