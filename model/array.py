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

    def response(self):
        """dV(X)/dV for each plate: MSB bits, sampling unit, LSB bits, termination."""
        det = self.x_total * self.l_total - self.bridge ** 2
        on_x = np.append(self.msb, self.sample) * self.l_total / det
        on_l = np.append(self.lsb, self.term) * self.bridge / det
        return on_x, on_l


def nominal_side(unit, bridge, x_other, l_other):
    return Side(unit * MSB_WEIGHTS.astype(float), unit, unit * LSB_WEIGHTS.astype(float), unit, bridge, x_other, l_other)


def bits_of(codes):
    codes = np.asarray(codes)
    return (codes[..., None] >> np.arange(BITS)) & 1


def top_voltage(side, vin, codes, term_after):
    """V(X) - VCM after sampling vin and applying codes (offset binary, plate at VREF for a 1)."""
    on_x, on_l = side.response()
    bits = bits_of(codes).astype(float)
    track_lsb = bits_of(TRACK_LSB_WORD)[:5].astype(float)
    msb_step = bits[..., 5:] * VREF - vin[..., None]
    lsb_step = (bits[..., :5] - track_lsb) * VREF
    return (msb_step @ on_x[:5] - vin * on_x[5]
            + lsb_step @ on_l[:5] + term_after * on_l[5])


def convert(positive, negative, vin_p, vin_n, noise=0.0, offset=0.0, rng=None):
    """SAR conversion of arrays of inputs. noise and offset are in volts at the comparator."""
    vin_p, vin_n = np.broadcast_arrays(np.asarray(vin_p, float), np.asarray(vin_n, float))
    code = np.zeros(vin_p.shape, dtype=int)
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        difference = (top_voltage(positive, vin_p, trial, 0.0)
                      - top_voltage(negative, vin_n, (CODES - 1) ^ trial, VREF)) + offset
        if noise and rng is not None:
            difference = difference + rng.normal(0.0, noise, vin_p.shape)
        code = np.where(difference > 0, code, trial)
    return code


def ideal_code(vd):
    return np.clip(np.floor(np.asarray(vd) / LSB) + CODES // 2, 0, CODES - 1).astype(int)


def with_trim(side, bank, word):
    """The side with bank capacitors (bits 0 to 4) set by word: set ones join the bridge."""
    chosen = bits_of(word).astype(float)[:5]
    moved = float(np.dot(bank, chosen))
    cleared = float(np.sum(bank)) - moved
    return replace(side, bridge=side.bridge + moved, x_other=side.x_other + cleared)
