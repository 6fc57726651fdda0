"""Transition levels, DNL and INL of the model converter."""

import numpy as np

from .array import CODES, LSB, convert

VCM = 0.45


def transitions(positive, negative, codes, offset=0.0, steps=40, leak=None):
    """Differential input (V) at which the output first reaches each code, by bisection.

    A SAR with a fixed array and a noiseless comparator has a monotonic transfer, so
    bisection on every code at once is exact to 2 V / 2**steps. Leakage keeps it monotonic
    while its charge stays far below one LSB.
    """
    codes = np.asarray(codes)
    low = np.full(codes.shape, -1.2)
    high = np.full(codes.shape, 1.2)
    for _ in range(steps):
        middle = (low + high) / 2
        code = convert(positive, negative, VCM + middle / 2, VCM - middle / 2, offset=offset, leak=leak)
        reached = code >= codes
        high = np.where(reached, middle, high)
        low = np.where(reached, low, middle)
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
