import bisect
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from measure import ranges

RANGES = tuple(ranges.RANGES)
CURVES = ("g1", "g3", "load1", "g2", "load2", "gain", "adder")
LAGGED = ("g1", "g3", "g2", "gain")
MIN_POINTS = 9
SLOPE_POINTS = 7


class ModelError(Exception):
    pass


class Curve:
    def __init__(self, name, x, y):
        self.name = name
        self.x = np.asarray(x, dtype=float)
        self.y = np.asarray(y, dtype=float)
        self.low, self.high = float(self.x[0]), float(self.x[-1])
        self.spline = PchipInterpolator(self.x, self.y, extrapolate=False)
        self.rest = float(self.spline(0.0))
        # the large-signal solve calls value() with one number at a time, where a plain
        # Horner step on the spline's own pieces is ten times faster than calling the spline
        self.breaks = self.x.tolist()
        self.pieces = self.spline.c.T.tolist()

    def value(self, x):
        """y(x) - y(0), only inside the sweep."""
        if isinstance(x, float):
            if not self.low <= x <= self.high:
                raise ModelError(f"{self.name}: {x:.6g} is outside the sweep {self.low:.6g} to {self.high:.6g}")
            index = min(bisect.bisect_right(self.breaks, x), len(self.pieces)) - 1
            step = x - self.breaks[index]
            a, b, c, d = self.pieces[index]
            return ((a * step + b) * step + c) * step + d - self.rest
        if np.min(x) < self.low or np.max(x) > self.high:
            raise ModelError(f"{self.name}: {np.min(x):.6g} to {np.max(x):.6g} is outside the sweep "
                             f"{self.low:.6g} to {self.high:.6g}")
        return self.spline(x) - self.rest

    def slope(self):
        # cubic fit over the points nearest 0
        nearest = np.sort(np.argsort(np.abs(self.x))[:SLOPE_POINTS])
        return float(np.polyfit(self.x[nearest], self.y[nearest], 3)[-2])


@dataclass
class Blocks:
    path: Path
    range: str
    corner: str
    temp_c: float
    vdd: float
    code: int
    curves: dict
    lag_s: dict
    c1_f: float
    c2_f: float
    a_in: float
    a_out: float
    gain_codes: np.ndarray
    gain_slopes: np.ndarray
    transistor_f0_hz: float
    transistor_q: float
    frequency: np.ndarray
    noise_density: np.ndarray
    response: np.ndarray
    source_ohms: float


class _Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, key, problem):
        raise ModelError(f"{self.path}: {key}: {problem}")

    def get(self, table, key, where):
        if not isinstance(table, dict):
            self.fail(where, "is not a table")
        if key not in table:
            self.fail(f"{where}.{key}" if where else key, "missing")
        return table[key]

    def number(self, table, key, where="", positive=False, nonnegative=False, nonzero=False):
        name = f"{where}.{key}" if where else key
        value = self.get(table, key, where)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(name, f"{value!r} is not a number")
        if not math.isfinite(value):
            self.fail(name, f"{value!r} is not finite")
        if positive and value <= 0:
            self.fail(name, f"{value!r} must be positive")
        if nonnegative and value < 0:
            self.fail(name, f"{value!r} must not be negative")
        if nonzero and value == 0:
            self.fail(name, "must not be zero")
        return float(value)

    def text(self, table, key, choices=None):
        value = self.get(table, key, "")
        if not isinstance(value, str) or (choices and value not in choices):
            self.fail(key, f"{value!r} is not one of {', '.join(choices)}" if choices else f"{value!r} is not text")
        return value

    def integer(self, value, name):
        if isinstance(value, bool) or not isinstance(value, int):
            self.fail(name, f"{value!r} is not an integer")
        return value

    def array(self, table, key, where, length=None, least=2):
        name = f"{where}.{key}"
        values = self.get(table, key, where)
        if not isinstance(values, list) or any(isinstance(v, bool) or not isinstance(v, (int, float))
                                               for v in values):
            self.fail(name, "is not a list of numbers")
        if len(values) < least:
            self.fail(name, f"{len(values)} points, at least {least} needed")
        if length is not None and len(values) != length:
            self.fail(name, f"{len(values)} points, {length} expected")
        values = np.array(values, dtype=float)
        if not np.all(np.isfinite(values)):
            self.fail(name, "holds a non-finite value")
        return values

    def rising(self, values, name):
        if not np.all(np.diff(values) > 0):
            self.fail(name, "does not rise strictly")
        return values


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"{path}: cannot be read ({error.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    read = _Reader(path)
    if not isinstance(data, dict):
        read.fail("top level", "is not a table")

    # curves
    curves = {}
    table = read.get(data, "curves", "")
    for name in CURVES:
        where = f"curves.{name}"
        curve = read.get(table, name, "curves")
        x = read.rising(read.array(curve, "x", where, least=MIN_POINTS), f"{where}.x")
        y = read.array(curve, "y", where, length=len(x))
        if not x[0] < 0 < x[-1]:
            read.fail(f"{where}.x", f"{x[0]:.6g} to {x[-1]:.6g} does not span 0")
        curves[name] = Curve(name, x, y)

    lags = read.get(data, "lag_s", "")
    lag_s = {name: read.number(lags, name, "lag_s", nonnegative=True) for name in LAGGED}
    unknown = set(lags) - set(LAGGED)
    if unknown:
        read.fail("lag_s", f"unknown stage {', '.join(sorted(unknown))}")

    # gain against code
    table = read.get(data, "gain_codes", "")
    codes = read.array(table, "code", "gain_codes")
    for index, code in enumerate(read.get(table, "code", "gain_codes")):
        read.integer(code, f"gain_codes.code[{index}]")
    read.rising(codes, "gain_codes.code")
    slopes = read.array(table, "a_g", "gain_codes", length=len(codes))

    # whole filter
    transistor = read.get(data, "transistor", "")
    noise = read.get(data, "noise", "")
    frequency = read.rising(read.array(noise, "frequency", "noise"), "noise.frequency")
    if frequency[0] <= 0:
        read.fail("noise.frequency", "must be positive")
    density = read.array(noise, "density", "noise", length=len(frequency))
    if np.any(density < 0):
        read.fail("noise.density", "must not be negative")
    response = read.get(data, "response", "")
    grid = read.array(response, "frequency", "response", length=len(frequency))
    if not np.allclose(grid, frequency, rtol=1e-9, atol=0):
        read.fail("response.frequency", "differs from noise.frequency")
    real = read.array(response, "re", "response", length=len(frequency))
    imaginary = read.array(response, "im", "response", length=len(frequency))

    return Blocks(
        path=path, range=read.text(data, "range", RANGES), corner=read.text(data, "corner"),
        temp_c=read.number(data, "temp_c"), vdd=read.number(data, "vdd", positive=True),
        code=read.integer(read.get(data, "code", ""), "code"), curves=curves, lag_s=lag_s,
        c1_f=read.number(data, "c1_f", positive=True), c2_f=read.number(data, "c2_f", positive=True),
        a_in=read.number(data, "a_in", nonzero=True), a_out=read.number(data, "a_out", nonzero=True),
        gain_codes=codes, gain_slopes=slopes,
        transistor_f0_hz=read.number(transistor, "f0_hz", "transistor", positive=True),
        transistor_q=read.number(transistor, "q", "transistor", positive=True),
        frequency=frequency, noise_density=density, response=real + 1j * imaginary,
        source_ohms=read.number(data, "source_ohms", nonnegative=True))
