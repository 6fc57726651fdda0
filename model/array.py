"""Charge model of the split capacitor array."""

from dataclasses import dataclass, replace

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

    @property
    def x_total(self):
        return self.msb.sum() + self.sample + self.bridge + self.x_other

    @property
    def l_total(self):
        return self.lsb.sum() + self.term + self.bridge + self.l_other

    @property
    def det(self):
        return self.x_total * self.l_total - self.bridge ** 2

    def response(self):
        """dV(X)/dV for each plate: MSB bits, sampling unit, LSB bits, termination."""
        on_x = np.append(self.msb, self.sample) * self.l_total / self.det
        on_l = np.append(self.lsb, self.term) * self.bridge / self.det
        return on_x, on_l

    def response_l(self):
        """dV(L)/dV for the same plates."""
        on_x = np.append(self.msb, self.sample) * self.bridge / self.det
        on_l = np.append(self.lsb, self.term) * self.x_total / self.det
        return on_x, on_l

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

    def currents(self, vx, vl):
        return np.interp(vx, self.volts, self.x_amps), np.interp(vl, self.volts, self.l_amps)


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


def top_voltage(side, vin, codes, term_after):
    """V(X) - VCM after sampling vin and applying codes (offset binary, plate at VREF for a 1)."""
    steps_x, steps_l = plate_steps(vin, codes, term_after)
    on_x, on_l = side.response()
    return steps_x @ on_x + steps_l @ on_l


def node_voltages(side, vin, codes, term_after, lost_x=0.0, lost_l=0.0, responses=None):
    """V(X) - VCM and V(L) - VCM, with charge lost_x and lost_l gone from X and L."""
    steps_x, steps_l = plate_steps(vin, codes, term_after)
    (x_from_x, x_from_l), (l_from_x, l_from_l) = responses or (side.response(), side.response_l())
    shift_x, shift_l = side.charge_shift(lost_x, lost_l)
    return (steps_x @ x_from_x + steps_l @ x_from_l + shift_x,
            steps_x @ l_from_x + steps_l @ l_from_l + shift_l)


def convert(positive, negative, vin_p, vin_n, noise=0.0, offset=0.0, rng=None, leak=None):
    """SAR conversion of arrays of inputs. noise and offset are in volts at the comparator.

    With leak (one Leak for both sides, or a pair for P and N), X and L lose charge through their
    off switches from the first trial on. Each trial holds for one clock period and is decided half
    a period after it is applied.
    """
    leaks = {"p": leak, "n": leak} if leak is None or isinstance(leak, Leak) else dict(zip("pn", leak))
    vin_p, vin_n = np.broadcast_arrays(np.asarray(vin_p, float), np.asarray(vin_n, float))
    sides = {"p": positive, "n": negative}
    responses = {name: (side.response(), side.response_l()) for name, side in sides.items()}
    code = np.zeros(vin_p.shape, dtype=int)
    lost = {name: (0.0, 0.0) for name in sides}
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        arms = {"p": (vin_p, trial, 0.0), "n": (vin_n, (CODES - 1) ^ trial, VREF)}
        top, drain = {}, {}
        for name, (vin, codes, term_after) in arms.items():
            side = sides[name]
            if leaks[name] is None:
                top[name] = top_voltage(side, vin, codes, term_after)
                continue
            vx, vl = node_voltages(side, vin, codes, term_after, *lost[name], responses=responses[name])
            drain[name] = leaks[name].currents(VCM + vx, VCM + vl)
            top[name] = vx + side.charge_shift(*(current * PERIOD / 2 for current in drain[name]))[0]
        difference = top["p"] - top["n"] + offset
        if noise and rng is not None:
            difference = difference + rng.normal(0.0, noise, vin_p.shape)
        code = np.where(difference > 0, code, trial)
        for name, currents in drain.items():
            lost[name] = tuple(charge + current * PERIOD for charge, current in zip(lost[name], currents))
    return code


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
