import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from measure.ac import MeasureError
from measure.envelope import envelope_tau
from measure.noise import level_at, thd
from measure.spectrum import hd3_dbc, tone, window
from model.blocks import LAGGED, ModelError
from model.loop import Terms

SETTLE_TAUS = 6
WINDOW_PERIODS = 8
HARMONICS = 5
# 64 points a period of the fifth harmonic, the grid measure.spectrum resamples to
SAMPLES_PER_PERIOD = 64 * HARMONICS
METHOD = "DOP853"
RTOL = 1e-8
ATOL_VOLTS = 1e-10
STEPS_PER_PERIOD = 8
SETTLED = 1e-2
STATIC_LAG_RAD = 0.05

FIRST_OUTPUT = 10e-3
STEP = 1.4
MAX_STEPS = 12
RESOLUTION = 1e-3
MAX_BISECTIONS = 12


@dataclass
class Tone:
    input: float
    output: float
    thd: float
    hd3_dbc: float


def measure_tone(time, vout, frequency, amplitude):
    """Distortion of vout over the last WINDOW_PERIODS periods, which must hold a steady tone."""
    half = WINDOW_PERIODS / 2
    earlier = time <= time[-1] - (half - 1e-6) / frequency
    try:
        distortion, output = thd(time, vout, frequency, WINDOW_PERIODS, HARMONICS)
        hd3, _ = hd3_dbc(time, vout, frequency, WINDOW_PERIODS)
        late = tone(*window(time, vout, frequency, half), frequency)[0]
        early = tone(*window(time[earlier], vout[earlier], frequency, half), frequency)[0]
    except MeasureError as error:
        raise ModelError(f"input {amplitude:.4g} V: {error}") from None
    if abs(late - early) > SETTLED * late:
        raise ModelError(f"input {amplitude:.4g} V: the loop has not settled, the fundamental moves "
                         f"from {early:.4g} to {late:.4g} V across the window")
    return Tone(input=amplitude, output=output, thd=distortion, hd3_dbc=hd3)


def search(run, start, passed):
    """Tones from geometric steps of the input until passed() changes, then bisection on log input."""
    first = run(start)
    tones = [first]
    factor = 1 / STEP if passed(first) else STEP
    while passed(tones[-1]) == passed(first):
        if len(tones) > MAX_STEPS:
            raise ModelError(f"no change after {MAX_STEPS} steps of the input from {start:.4g} V")
        tones.append(run(tones[-1].input * factor))

    low, high = sorted(tones[-2:], key=lambda item: item.input)
    for _ in range(MAX_BISECTIONS):
        if high.input <= low.input * (1 + RESOLUTION):
            return low, high, tones
        middle = run(math.sqrt(low.input * high.input))
        tones.append(middle)
        if passed(middle):
            high = middle
        else:
            low = middle
    raise ModelError(f"input not resolved to {RESOLUTION:.1%} in {MAX_BISECTIONS} bisections")


def thd_level(run, start, target):
    """Output peak and input where THD reaches target, with every (output, THD) point tried."""
    low, high, tones = search(run, start, lambda item: item.thd > target)
    try:
        level = level_at([(low.output, low.thd), (high.output, high.thd)], target)
    except MeasureError as error:
        raise ModelError(f"THD of {target:.3g}: {error}") from None
    return level, math.sqrt(low.input * high.input), sorted((item.output, item.thd) for item in tones)


class LargeLoop:
    def __init__(self, blocks, frequency=None):
        self.blocks = blocks
        self.terms = Terms.from_blocks(blocks)
        self.small = self.terms.resonance()
        if self.small.inverted:
            raise ModelError(f"{blocks.path}: the small-signal peak is inverted (loop gain above 1), "
                             "the loop has no steady tone")
        self.frequency = self.small.f0 if frequency is None else frequency
        tau = envelope_tau(self.small.f0, self.small.q)
        self.settle_periods = math.ceil(SETTLE_TAUS * tau * self.frequency)

        # A lag of a few picoseconds against a period of 50 ns or more makes the solve stiff and
        # slow while moving the tone by a fraction of a degree, so lags under STATIC_LAG_RAD at the
        # drive frequency are taken as static here. The small-signal Q keeps every lag.
        omega = 2 * math.pi * self.frequency
        self.lagged = [name for name in LAGGED if omega * blocks.lag_s[name] >= STATIC_LAG_RAD]
        scale = {"g1": self.terms.g_d, "g3": self.terms.g_d, "g2": self.terms.g_d, "gain": 1.0}
        self.atol = ATOL_VOLTS * np.array([1.0, 1.0] + [scale[name] for name in self.lagged])

    def derivative(self, time, state, amplitude):
        blocks, curves = self.blocks, self.blocks.curves
        v1, v2, *rest = state.tolist()
        lagged = dict(zip(self.lagged, rest))
        vin = amplitude * math.sin(2 * math.pi * self.frequency * time)

        # each stage's output once its lag has settled
        steady = {"gain": curves["gain"].value(v1), "g3": curves["g3"].value(v2), "g2": curves["g2"].value(v1)}
        vc = lagged.get("gain", steady["gain"])
        steady["g1"] = curves["g1"].value(blocks.a_in * vin + curves["adder"].value(vc))
        out = {**steady, **lagged}

        return [(out["g1"] + out["g3"] + curves["load1"].value(v1)) / blocks.c1_f,
                (out["g2"] + curves["load2"].value(v2)) / blocks.c2_f] + \
            [(steady[name] - lagged[name]) / blocks.lag_s[name] for name in self.lagged]

    def run(self, amplitude):
        # one period more than the window, so that rounding never leaves the window short
        period = 1 / self.frequency
        periods = WINDOW_PERIODS + 1
        count = periods * SAMPLES_PER_PERIOD
        time = (self.settle_periods - 1 + periods * np.arange(count + 1) / count) * period
        try:
            solution = solve_ivp(self.derivative, (0.0, time[-1]), np.zeros(len(self.atol)), method=METHOD,
                                 t_eval=time, args=(amplitude,), rtol=RTOL, atol=self.atol,
                                 first_step=period / SAMPLES_PER_PERIOD, max_step=period / STEPS_PER_PERIOD)
        except ModelError as error:
            raise ModelError(f"{self.blocks.path}: input {amplitude:.4g} V: {error}") from None
        if not solution.success:
            raise ModelError(f"{self.blocks.path}: input {amplitude:.4g} V: the solve failed ({solution.message})")
        if "gain" in self.lagged:
            vc = solution.y[2 + self.lagged.index("gain")]
        else:
            vc = self.blocks.curves["gain"].value(solution.y[0])
        return measure_tone(time, self.blocks.a_out * vc, self.frequency, amplitude)

    def level_at_thd(self, target=0.01):
        return thd_level(self.run, FIRST_OUTPUT / self.small.gain, target)

    def output_for(self, vout_target):
        low, high, _ = search(self.run, vout_target / self.small.gain, lambda item: item.output > vout_target)
        return min(low, high, key=lambda item: abs(item.output - vout_target))
