import math
from dataclasses import dataclass, replace

import numpy as np

from measure.ac import MeasureError, resonance as peak_of
from measure.noise import BOLTZMANN
from measure.ranges import EXPECTED_PEAK_PHASE_DEG, NOMINAL_HZ, SWEEP_POINTS_PER_DECADE, SWEEP_SPAN
from measure.trim import TrimError, search
from model.blocks import ModelError

ELECTRON = 1.602176634e-19

# emitter area ratio of each pair's halves: g1 and g3 are 1:4 doublets, g2 a plain pair
AREA_RATIOS = {"g1": 4.0, "g3": 4.0, "g2": 1.0}
# the curve's slope at both ends of the sweep, over that at 0, below which its limit is read
FLAT_ENDS = 0.05

# state order of the linearised loop
V1, V2, I1, I3, I2, VC = range(6)


@dataclass
class Terms:
    range: str
    s_g1: float
    s_g3: float
    s_g2: float
    s_gain: float
    s_adder: float
    g_d: float
    g_o: float
    c1: float
    c2: float
    a_in: float
    a_out: float
    lag_s: dict
    gain_codes: np.ndarray
    gain_slopes: np.ndarray

    @classmethod
    def from_blocks(cls, blocks):
        slope = {name: curve.slope() for name, curve in blocks.curves.items()}
        return cls(range=blocks.range, s_g1=slope["g1"], s_g3=slope["g3"], s_g2=slope["g2"],
                   s_gain=slope["gain"], s_adder=slope["adder"], g_d=-slope["load1"], g_o=-slope["load2"],
                   c1=blocks.c1_f, c2=blocks.c2_f, a_in=blocks.a_in, a_out=blocks.a_out,
                   lag_s=dict(blocks.lag_s), gain_codes=blocks.gain_codes, gain_slopes=blocks.gain_slopes)

    @property
    def omega0(self):
        square = (self.g_d * self.g_o - self.s_g2 * self.s_g3) / (self.c1 * self.c2)
        if square <= 0:
            raise ModelError(f"range {self.range}: g_d g_o - s_g2 s_g3 = {square * self.c1 * self.c2:.4g} S², "
                             "the biquad does not resonate")
        return math.sqrt(square)

    @property
    def q0(self):
        return self.omega0 / (self.g_d / self.c1 + self.g_o / self.c2)

    @property
    def a1(self):
        return self.s_g1 / self.g_d

    @property
    def a_d(self):
        return self.s_adder

    @property
    def a_g(self):
        return self.s_gain

    @property
    def loop_gain(self):
        return self.a_d * self.a1 * self.a_g

    @property
    def q_closed(self):
        return self.q0 / (1 - self.loop_gain)

    def response(self, frequency):
        """vout/vin of the linearised loop, each lag a state of its own."""
        lag = self.lag_s
        mass = np.diag([self.c1, self.c2, lag["g1"], lag["g3"], lag["g2"], lag["gain"]])
        system = np.zeros((6, 6))
        system[V1, [V1, I1, I3]] = -self.g_d, 1, 1
        system[V2, [V2, I2]] = -self.g_o, 1
        system[I1, [I1, VC]] = -1, self.s_g1 * self.a_d
        system[I3, [I3, V2]] = -1, self.s_g3
        system[I2, [I2, V1]] = -1, self.s_g2
        system[VC, [VC, V1]] = -1, self.a_g
        drive = np.zeros(6)
        drive[I1] = self.s_g1 * self.a_in

        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        states = np.linalg.solve(s[:, None, None] * mass - system, np.broadcast_to(drive[:, None], (s.size, 6, 1)))
        return self.a_out * states[:, VC, 0]

    def sweep(self):
        low, high = (factor * NOMINAL_HZ[self.range] for factor in SWEEP_SPAN)
        count = round(SWEEP_POINTS_PER_DECADE * math.log10(high / low)) + 1
        return np.geomspace(low, high, count)

    def resonance(self):
        frequency = self.sweep()
        try:
            return peak_of(frequency, self.response(frequency), EXPECTED_PEAK_PHASE_DEG)
        except MeasureError as error:
            raise ModelError(f"range {self.range}: model response: {error}") from None

    def with_code(self, code):
        if not self.gain_codes[0] <= code <= self.gain_codes[-1]:
            raise ModelError(f"code {code} is outside the codes of gain_codes "
                             f"({self.gain_codes[0]:.0f} to {self.gain_codes[-1]:.0f})")
        return replace(self, s_gain=float(np.interp(code, self.gain_codes, self.gain_slopes)))

    def q_against_code(self):
        # inverted codes are left out, their Q has no meaning
        pairs = []
        for code in range(int(self.gain_codes[0]), int(self.gain_codes[-1]) + 1):
            peak = self.with_code(code).resonance()
            if not peak.inverted:
                pairs.append((code, peak.q))
        return pairs

    def trim_code(self):
        def evaluate(code):
            peak = self.with_code(code).resonance()
            return peak.q, peak.inverted

        try:
            result = search(evaluate, lowest=int(self.gain_codes[0]), highest=int(self.gain_codes[-1]))
        except TrimError as error:
            raise ModelError(f"range {self.range}: model trim: {error}") from None
        if result.inverted:
            raise ModelError(f"range {self.range}: every code from {result.code} is inverted in the model "
                             "(loop gain above 1), no trim code exists")
        return result


def pair_shape(x, thermal, ratio):
    """Output of an ideal pair over its current limit: a plain pair, or a doublet of two halves
    with area ratio `ratio` and offsets of +-thermal ln(ratio)."""
    offset = thermal * math.log(ratio)
    return (np.tanh((x - offset) / (2 * thermal)) + np.tanh((x + offset) / (2 * thermal))) / 2


def emitter_shares(blocks):
    """RE/re of each pair: the slope of an ideal pair with the curve's own current limit over
    the measured slope, less one. The shortfall holds the emitter and the base resistance."""
    thermal = BOLTZMANN * (blocks.temp_c + 273.15) / ELECTRON
    shares = {}
    for name, ratio in AREA_RATIOS.items():
        curve = blocks.curves[name]
        slope = abs(curve.slope())
        ends = np.abs(np.gradient(curve.y, curve.x)[[0, -1]])
        if np.max(ends) > FLAT_ENDS * slope:
            raise ModelError(f"{name}: the sweep ends at {np.max(ends) / slope:.1%} of the slope at 0, "
                             f"not flat enough to read the current limit")
        # each end read back to the limit through the ideal shape
        ends = np.array([curve.low, curve.high])
        limit = float(np.mean(np.abs(curve.value(ends) / pair_shape(ends, thermal, ratio))))
        ideal = limit * 4 * ratio / (1 + ratio) ** 2 / (2 * thermal)
        shares[name] = ideal / slope - 1
    return shares
