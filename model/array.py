"""Charge model of the split capacitor array."""

from dataclasses import dataclass, replace
from functools import cached_property

import numpy as np

VREF = 0.9
BITS = 10
CODES = 1 << BITS
LSB = 2 * VREF / CODES
MSB_WEIGHTS = np.array([1, 2, 4, 8, 16])
LSB_WEIGHTS = np.array([1, 2, 4, 8, 16])
TRACK_LSB_WORD = 16
VCM = VREF / 2
PERIOD = 1e-6


@dataclass(frozen=True)
class Side:
    """Capacitances of one side in farads.

    msb and lsb are the five sub-array bit capacitors each, sample the added unit on X,
    term the termination on L. x_other and l_other are everything else tied from X or L
    to a fixed node (shunt, parasitics, cleared bank capacitors). bridge is the unit plus
    the set bank capacitors.
    """

    msb: np.ndarray
    sample: float
    lsb: np.ndarray
    term: float
    bridge: float
    x_other: float
    l_other: float

    # Cache the sums and responses, since the conversions of one draw read them thousands of times.
    @cached_property
    def x_total(self):
        return float(self.msb.sum() + self.sample + self.bridge + self.x_other)

    @cached_property
    def l_total(self):
        return float(self.lsb.sum() + self.term + self.bridge + self.l_other)

    @cached_property
    def det(self):
        return self.x_total * self.l_total - self.bridge ** 2

    @cached_property
    def _responses(self):
        plates_x, plates_l = np.append(self.msb, self.sample), np.append(self.lsb, self.term)
        return ((plates_x * self.l_total / self.det, plates_l * self.bridge / self.det),
                (plates_x * self.bridge / self.det, plates_l * self.x_total / self.det))

    def response(self):
        """dV(X)/dV for each plate: MSB bits, sampling unit, LSB bits, termination."""
        return tuple(values.copy() for values in self._responses[0])

    def response_l(self):
        """dV(L)/dV for the same plates."""
        return tuple(values.copy() for values in self._responses[1])

    def bit_response(self):
        """dV(X)/dV and dV(L)/dV for the plates of bits 0 to 9."""
        (x_from_x, x_from_l), (l_from_x, l_from_l) = self._responses
        return np.concatenate([x_from_l[:5], x_from_x[:5]]), np.concatenate([l_from_l[:5], l_from_x[:5]])

    def charge_shift(self, lost_x, lost_l):
        """Change of V(X) and V(L) when charge lost_x and lost_l has left X and L."""
        return (-(lost_x * self.l_total + lost_l * self.bridge) / self.det,
                -(lost_x * self.bridge + lost_l * self.x_total) / self.det)


@dataclass(frozen=True)
class Leak:
    """Current (A) that leaves a floating top node held at each voltage (V), from a DC run of its switches."""

    volts: tuple
    x_amps: tuple
    l_amps: tuple

    def __post_init__(self):
        volts = np.asarray(self.volts, float)
        if volts.size < 2 or np.any(np.diff(volts) <= 0):
            raise ValueError("leakage needs at least two rising voltages")
        for amps in (self.x_amps, self.l_amps):
            if np.shape(amps) != volts.shape or not np.all(np.isfinite(amps)):
                raise ValueError("leakage needs one finite current for each voltage")

    @cached_property
    def _tables(self):
        tables = (np.subtract(self.volts, VCM), self.x_amps, self.l_amps)
        return tuple(np.asarray(values, float) for values in tables)

    def currents(self, vx, vl):
        """Currents out of X and L at V(X) - VCM and V(L) - VCM."""
        volts, x_amps, l_amps = self._tables
        return np.interp(vx, volts, x_amps), np.interp(vl, volts, l_amps)


def nominal_side(unit, bridge, x_other, l_other):
    return Side(unit * MSB_WEIGHTS.astype(float), unit, unit * LSB_WEIGHTS.astype(float), unit, bridge, x_other, l_other)


def bits_of(codes):
    codes = np.asarray(codes)
    return (codes[..., None] >> np.arange(BITS)) & 1


def plate_steps(vin, codes, term_after):
    """Plate voltage steps since the sampling instant: MSB bits and sampling unit, LSB bits and termination."""
    bits = bits_of(codes).astype(float)
    track_lsb = bits_of(TRACK_LSB_WORD)[:5].astype(float)
    on_x = np.concatenate([bits[..., 5:] * VREF - vin[..., None], -vin[..., None]], axis=-1)
    on_l = np.concatenate([(bits[..., :5] - track_lsb) * VREF, np.broadcast_to(term_after, vin.shape)[..., None]], axis=-1)
    return on_x, on_l


def node_voltages(side, vin, codes, term_after):
    """V(X) - VCM and V(L) - VCM after sampling vin and applying codes (offset binary, plate at VREF for a 1)."""
    steps_x, steps_l = plate_steps(vin, codes, term_after)
    (x_from_x, x_from_l), (l_from_x, l_from_l) = side.response(), side.response_l()
    return steps_x @ x_from_x + steps_l @ x_from_l, steps_x @ l_from_x + steps_l @ l_from_l


class Converter:
    """SAR conversions on fixed array pairs, with the quantities of each pair worked out once.

    positive and negative are the sides of one array pair, or lists of pairs, one pair for each
    row along the first axis of the inputs. With leak (one Leak for both sides, or a pair for P
    and N), X and L lose charge through their off switches from the first trial on. Each trial
    holds for one clock period and is decided half a period after it is applied.
    """

    def __init__(self, positive, negative, leak=None):
        grouped = isinstance(positive, (list, tuple))
        if grouped and (len(positive) != len(negative) or not positive):
            raise ValueError("the P and N lists need one side for each array pair")
        self.pairs = list(zip(positive, negative)) if grouped else [(positive, negative)]
        self.leaks = (leak, leak) if leak is None or isinstance(leak, Leak) else tuple(leak)
        by_side = list(zip(*self.pairs))

        # Take every start of a conversion from the node voltages at 0 and 1 V, since they are affine in the input
        starts = [[node_voltages(side, np.array([0.0, 1.0]), np.full(2, code), term_after) for side in sides]
                  for sides, code, term_after in zip(by_side, (0, CODES - 1), (0.0, VREF))]
        self.base = np.array([[[node[0] for node in start] for start in row] for row in starts])
        self.gain = np.array([[[node[1] - node[0] for node in start] for start in row] for row in starts])

        # Find the swings of X and L as the P plate of a bit rises by VREF and its N plate falls by VREF
        self.swings = np.array([[[sign * VREF * values for values in side.bit_response()] for side in sides]
                                for sides, sign in zip(by_side, (1, -1))])

        # Find the shifts of X and L by one period of a unit current out of X or out of L
        self.shifts = np.array([[[side.charge_shift(PERIOD, 0.0), side.charge_shift(0.0, PERIOD)] for side in sides]
                                for sides in by_side])

    def __call__(self, vin_p, vin_n, noise=0.0, offset=0.0, rng=None):
        """Codes of the inputs (offset binary). noise and offset are in volts at the comparator."""
        vin_p, vin_n = np.broadcast_arrays(np.asarray(vin_p, float), np.asarray(vin_n, float))
        shape = vin_p.shape
        if len(self.pairs) > 1 and (not shape or shape[0] != len(self.pairs)):
            raise ValueError(f"{len(self.pairs)} array pairs need as many rows of inputs, not {shape}")
        count = vin_p.size // len(self.pairs)

        def spread(values):
            """Values of each side and pair (sides, pairs, ...) repeated over the inputs of each pair."""
            return np.repeat(np.moveaxis(values, 1, -1), count, axis=-1)

        # Advance every input bit by bit together, with the P side in row 0 and the N side in row 1
        vin = np.stack([vin_p.ravel(), vin_n.ravel()])
        base, gain = spread(self.base), spread(self.gain)
        vx, vl = base[:, 0] + gain[:, 0] * vin, base[:, 1] + gain[:, 1] * vin
        swings = np.moveaxis(spread(self.swings), 1, 0)
        swing_x, swing_l = (np.ascontiguousarray(np.moveaxis(values, 0, 1)) for values in swings)
        (x_by_x, l_by_x), (x_by_l, l_by_l) = np.moveaxis(spread(self.shifts), 0, 2)

        leaks = self.leaks
        leaky = any(one is not None for one in leaks)
        amps_x, amps_l = np.zeros(vx.shape), np.zeros(vx.shape)
        code = np.zeros(vin_p.size, dtype=int)
        for bit in range(BITS - 1, -1, -1):
            trial = code | (1 << bit)
            trial_x, trial_l = vx + swing_x[bit], vl + swing_l[bit]
            top = trial_x

            # Drain X and L at their present voltages, and decide half a period later
            if leaky:
                if leaks[0] is leaks[1]:
                    amps_x, amps_l = leaks[0].currents(trial_x, trial_l)
                else:
                    for row, one in enumerate(leaks):
                        if one is not None:
                            amps_x[row], amps_l[row] = one.currents(trial_x[row], trial_l[row])
                period_x = x_by_x * amps_x + x_by_l * amps_l
                period_l = l_by_x * amps_x + l_by_l * amps_l
                top = trial_x + period_x / 2

            difference = top[0] - top[1]
            if offset:
                difference += offset
            if noise and rng is not None:
                difference += rng.normal(0.0, noise, shape).ravel()
            kept = ~(difference > 0)
            np.copyto(code, trial, where=kept)
            np.copyto(vx, trial_x, where=kept)
            np.copyto(vl, trial_l, where=kept)
            if leaky:
                vx += period_x
                vl += period_l
        return code.reshape(shape)


def convert(positive, negative, vin_p, vin_n, noise=0.0, offset=0.0, rng=None, leak=None):
    """SAR conversion of arrays of inputs on one array pair, or on a list of pairs (see Converter)."""
    return Converter(positive, negative, leak)(vin_p, vin_n, noise, offset, rng)


def ideal_code(vd):
    return np.clip(np.floor(np.asarray(vd) / LSB) + CODES // 2, 0, CODES - 1).astype(int)


def with_trim(side, bank, word, load=None):
    """The side with bank capacitors (bits 0 to 4) set by word: set ones join the bridge.

    load, where given, holds for each of the 32 words the capacitance that the set bits' switches
    and wiring add to L beyond the bridge.
    """
    chosen = bits_of(word).astype(float)[:5]
    moved = float(np.dot(bank, chosen))
    cleared = float(np.sum(bank)) - moved
    extra = 0.0 if load is None else float(load[word])
    return replace(side, bridge=side.bridge + moved, x_other=side.x_other + cleared, l_other=side.l_other + extra)
