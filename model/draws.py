"""Mismatch draws of the trimmed converter."""

from dataclasses import dataclass

import numpy as np

from . import linearity, trim
from .array import CODES, LSB, MSB_WEIGHTS, LSB_WEIGHTS, Side, convert, with_trim

VCM = linearity.VCM


@dataclass(frozen=True)
class Parameters:
    """Nominal array of one side, from block simulations at a corner.

    unit: one array unit (F); bridge: the bridge unit and its fixed parasitic;
    bank: the five trim capacitors; x_other, l_other: all other capacitance from X
    and L to fixed nodes; unit_sigma, bank_sigma: relative mismatch of one unit and
    of each bank capacitor; noise: input-referred noise (V rms, differential);
    leak: leakage of the floating top nodes (array.Leak), or None; bank_load: for each of
    the 32 words, the capacitance that the set bank bits add to L beyond the bridge, or None;
    at_trim: the same array at the corner's process with 1.2 V and 27 C, where the trim word
    is chosen, or None where the corner itself lies there.
    """

    unit: float
    bridge: float
    bank: tuple
    x_other: float
    l_other: float
    unit_sigma: float
    bank_sigma: tuple
    noise: float = 0.0
    leak: object = None
    bank_load: tuple = None
    at_trim: object = None

    @property
    def for_trim(self):
        return self if self.at_trim is None else self.at_trim


@dataclass(frozen=True)
class Sides:
    """Parameters of the P and N sides, each read from its own top nodes.

    noise is the positive side's, since both sides carry the same input-referred figure.
    A single Parameters in place of Sides stands for both sides alike.
    """

    positive: Parameters
    negative: Parameters

    @property
    def for_trim(self):
        return Sides(self.positive.for_trim, self.negative.for_trim)

    @property
    def noise(self):
        return self.positive.noise

    @property
    def leak(self):
        if self.positive.leak is None and self.negative.leak is None:
            return None
        return self.positive.leak, self.negative.leak


def sides_of(parameters):
    """The P and N parameters of Sides, or the same parameters twice."""
    if isinstance(parameters, Sides):
        return parameters.positive, parameters.negative
    return parameters, parameters


@dataclass(frozen=True)
class Deviation:
    """Deviations of one side's capacitors in one draw, each the sum of the standard normal draws of its units."""

    msb: tuple
    lsb: tuple
    bank: tuple
    sample: float
    term: float
    bridge: float


NOMINAL = Deviation((0.0,) * 5, (0.0,) * 5, (0.0,) * 5, 0.0, 0.0, 0.0)


def deviation(rng):
    """Deviations of one side, drawn in the model's earlier order so that a seed keeps its draws."""
    def units(count):
        return float(np.sum(rng.standard_normal(count)))

    msb = tuple(units(weight) for weight in MSB_WEIGHTS)
    lsb = tuple(units(weight) for weight in LSB_WEIGHTS)
    bank = tuple(float(value) for value in rng.standard_normal(5))
    return Deviation(msb, lsb, bank, units(1), units(1), units(1))


def side(parameters, drawn=NOMINAL):
    """One side of the array with the deviations of a draw, nominal by default."""
    def units(count, normal):
        return parameters.unit * (count + parameters.unit_sigma * normal)

    msb = np.array([units(weight, normal) for weight, normal in zip(MSB_WEIGHTS, drawn.msb)])
    lsb = np.array([units(weight, normal) for weight, normal in zip(LSB_WEIGHTS, drawn.lsb)])
    bank = np.array(parameters.bank) * (1 + np.array(parameters.bank_sigma) * np.array(drawn.bank))
    extra_bridge = parameters.bridge - parameters.unit
    base = Side(msb, units(1, drawn.sample), lsb, units(1, drawn.term), units(1, drawn.bridge) + extra_bridge,
                parameters.x_other, parameters.l_other)
    return base, bank


def trimmed_pair(parameters, rng=None, word=None):
    """Both sides at the corner, trimmed by the production procedure unless a word is given.

    parameters is a Parameters for both sides alike or Sides. The procedure runs on the same draw at the trim conditions (parameters.for_trim), and
    the error_at returned gives the boundary error at the corner.
    """
    drawn = (deviation(rng), deviation(rng)) if rng is not None else (NOMINAL, NOMINAL)

    def pair(chosen, at):
        return tuple(with_trim(*side(own, one), chosen, own.bank_load) for own, one in zip(sides_of(at), drawn))

    def errors(chosen, at):
        """Boundary error of each word chosen, or the error that stops its reading, from one batch of reads."""
        arrays = [pair(one, at) for one in chosen]
        codes = trim.codes_read()
        levels = linearity.transitions([positive for positive, _ in arrays], [negative for _, negative in arrays],
                                       np.tile(codes, (len(chosen), 1)), leak=at.leak)
        found = {}
        for one, row in zip(chosen, levels):
            try:
                found[one] = trim.boundary_error(dict(zip(codes.tolist(), row)))
            except ValueError as error:
                found[one] = error
        return found

    def reader(at):
        found = {}

        def error_at(chosen):
            # Read the untried neighbours along, since the search mostly asks for them next
            if chosen not in found:
                found.update(errors([one for one in (chosen, chosen - 1, chosen + 1)
                                     if one == chosen or (0 <= one < trim.WORDS and one not in found)], at))
            if isinstance(found[chosen], ValueError):
                raise found[chosen]
            return found[chosen]
        return error_at

    if word is None:
        word, _ = trim.search(reader(parameters.for_trim))
    return pair(word, parameters), word, reader(parameters)


def gain(array):
    on_x, _ = array.response()
    return on_x.sum()


def sine_codes(positive, negative, noise, rng, cycles=67, samples=4096, amplitude_db=-0.5, leak=None):
    amplitude = 0.9 * 10 ** (amplitude_db / 20)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    vd = amplitude * np.sin(phase)
    at_comparator = noise * (gain(positive) + gain(negative)) / 2
    return convert(positive, negative, VCM + vd / 2, VCM - vd / 2, noise=at_comparator, rng=rng, leak=leak), cycles, samples


def each_draw(parameters, draws, seed):
    """Trimmed arrays one draw at a time, with the word chosen, the DNL and INL and the sine codes."""
    rng = np.random.default_rng(seed)
    for index in range(draws):
        (positive, negative), word, _ = trimmed_pair(parameters, rng)
        levels = linearity.transitions(positive, negative, np.arange(1, CODES), leak=parameters.leak)
        dnl, inl = linearity.dnl_inl(levels)
        codes, cycles, samples = sine_codes(positive, negative, parameters.noise, rng, leak=parameters.leak)

        # Read the boundary error from the levels at hand, as error_at(word) would find them again
        error = trim.boundary_error(dict(zip(range(1, CODES), levels)))
        yield {"index": index, "word": word, "error": error, "dnl": dnl, "inl": inl, "codes": codes,
               "cycles": cycles, "samples": samples, "sndr": linearity.sndr_db(codes, cycles, samples)}


def run(parameters, draws, seed, progress=None):
    """Worst DNL, INL and SNDR of draws trimmed arrays, with the words chosen."""
    worst = {"dnl": 0.0, "inl": 0.0, "sndr": np.inf}
    words, errors = [], []
    for draw in each_draw(parameters, draws, seed):
        worst["dnl"] = max(worst["dnl"], float(np.abs(draw["dnl"]).max()))
        worst["inl"] = max(worst["inl"], float(np.abs(draw["inl"]).max()))
        worst["sndr"] = min(worst["sndr"], draw["sndr"])
        words.append(draw["word"])
        errors.append(draw["error"])
        if progress and (draw["index"] + 1) % progress == 0:
            print(f"draw {draw['index'] + 1}/{draws}: worst DNL {worst['dnl']:.3f} LSB, INL {worst['inl']:.3f} LSB, "
                  f"SNDR {worst['sndr']:.1f} dB", flush=True)
    return worst, words, errors


def default_parameters():
    """Design values at typical, for tests: 9 x 9 um unit of 122.9 fF, C_extra of 4.5 units, bank step C_extra / 496."""
    unit = 122.9e-15
    step = 4.5 * unit / 496
    bank = tuple(step * 2 ** bit for bit in range(5))
    bridge = unit + 4.5 * unit / 31 - 16 * step
    return Parameters(unit, bridge, bank, 0.25e-12, 3.5 * unit, 0.01 / 9, tuple(0.01 / np.sqrt(0.7 * 2 ** bit) for bit in range(5)), 0.3e-3)
