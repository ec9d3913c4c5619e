import json
import math

import numpy as np
import pytest

from measure.noise import BOLTZMANN
from model.blocks import Curve, ModelError, load
from model.figures import evaluate, noise, q_error_pct, worse
from model.large import LargeLoop, Tone, measure_tone, thd_level
from model.loop import Terms, emitter_shares
from tests.cases import model_blocks_ideal as ideal

VT = BOLTZMANN * 300.15 / 1.602176634e-19
TAIL = 200e-6
F0 = 2e6


def write(tmp_path, data, name="blocks_2m.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


def plain_pair_loop(q=10.0):
    """Plain pairs of tail TAIL in g1, g2, g3 and the gain stage, diodes of the same current on
    node 1 and a linear adder: Q0 = 0.707, a1 = 0.5 and A_G set for the given Q."""
    gm = TAIL / (4 * VT)
    c2 = gm / (math.sqrt(2) * 2 * math.pi * F0)
    a_g = (1 - 1 / math.sqrt(2) / q) / 0.5

    def pair(sign):
        return lambda v: sign * TAIL / 2 * math.tanh(v / (2 * VT))

    functions = {"g1": pair(1), "g3": pair(-1), "g2": pair(1), "load1": lambda v: -TAIL * math.tanh(v / (2 * VT)),
                 "load2": lambda v: 0.0, "gain": lambda v: a_g * 2 * VT * math.tanh(v / (2 * VT)),
                 "adder": lambda v: v}
    return ideal.blocks(functions, 2 * c2, c2, F0, q), a_g, c2


def rk4_reference(a_g, c2, inputs, steps_per_period=200, settle_periods=40, window_periods=8):
    """Output peak, THD (2 to 5) and HD3 of the plain-pair loop at each input peak, by
    fixed-step RK4 of the loop equations and a plain DFT of the last whole periods."""
    c1 = 2 * c2
    step = 1 / (F0 * steps_per_period)

    def pair(v):
        return TAIL / 2 * np.tanh(v / (2 * VT))

    def derivative(time, v1, v2):
        vc = a_g * 2 * VT * np.tanh(v1 / (2 * VT))
        ve = inputs * math.sin(2 * math.pi * F0 * time) + vc
        return (pair(ve) - pair(v2) - 2 * pair(v1)) / c1, pair(v1) / c2

    v1, v2 = np.zeros_like(inputs), np.zeros_like(inputs)
    total = (settle_periods + window_periods) * steps_per_period
    record = []
    for index in range(total):
        time = index * step
        k1 = derivative(time, v1, v2)
        k2 = derivative(time + step / 2, v1 + step / 2 * k1[0], v2 + step / 2 * k1[1])
        k3 = derivative(time + step / 2, v1 + step / 2 * k2[0], v2 + step / 2 * k2[1])
        k4 = derivative(time + step, v1 + step * k3[0], v2 + step * k3[1])
        v1 = v1 + step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        v2 = v2 + step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        if index + 1 > total - window_periods * steps_per_period:
            record.append(a_g * 2 * VT * np.tanh(v1 / (2 * VT)))

    spectrum = np.abs(np.fft.rfft(np.array(record), axis=0)) * 2 / len(record)
    harmonics = spectrum[window_periods * np.arange(1, 6)]
    fundamental = harmonics[0]
    distortion = np.sqrt(np.sum(harmonics[1:] ** 2, axis=0)) / fundamental
    return fundamental, distortion, 20 * np.log10(harmonics[2] / fundamental)


def crossing(x, y, target):
    """x where y first reaches target, on log scales."""
    index = int(np.argmax(y >= target))
    assert index > 0
    share = math.log(target / y[index - 1]) / math.log(y[index] / y[index - 1])
    return x[index - 1] * (x[index] / x[index - 1]) ** share


@pytest.fixture(scope="module")
def plain_pair(tmp_path_factory):
    data, a_g, c2 = plain_pair_loop()
    blocks = load(write(tmp_path_factory.mktemp("plain"), data))
    return blocks, evaluate(blocks), a_g, c2


# small signal

@pytest.mark.parametrize("loop_gain, q", [(0.9, 7.07), (0.95, 14.14)])
def test_q_from_q0_and_loop_gain(tmp_path, loop_gain, q):
    terms = Terms.from_blocks(load(write(tmp_path, ideal.linear(q0=0.707, loop_gain=loop_gain))))
    assert terms.q0 == pytest.approx(0.707, rel=1e-6)
    assert terms.loop_gain == pytest.approx(loop_gain, rel=1e-6)
    assert terms.q_closed == pytest.approx(q, rel=1e-3)

    peak = terms.resonance()
    assert peak.q == pytest.approx(q, rel=0.01)
    assert not peak.inverted
    f0 = math.sqrt(-terms.s_g2 * terms.s_g3 / (terms.c1 * terms.c2)) / (2 * math.pi)
    assert f0 == pytest.approx(F0, rel=1e-6)
    assert peak.f0 == pytest.approx(f0, rel=0.005)


def test_lags_match_the_transfer_function(tmp_path):
    lags = {"g1": 1e-9, "g3": 2e-9, "g2": 3e-9, "gain": 4e-9}
    terms = Terms.from_blocks(load(write(tmp_path, ideal.linear(lag_s=lags))))
    frequency = np.array([0.5e6, 1.9e6, 2.1e6, 8e6])
    s = 2j * np.pi * frequency
    lag = {name: 1 / (1 + s * time) for name, time in lags.items()}
    node2 = terms.s_g2 * lag["g2"] / (terms.c2 * s + terms.g_o)
    biquad = terms.s_g1 * lag["g1"] / (terms.c1 * s + terms.g_d - terms.s_g3 * lag["g3"] * node2)
    forward = terms.a_g * lag["gain"] * biquad
    expected = terms.a_out * forward * terms.a_in / (1 - terms.a_d * forward)
    assert np.allclose(terms.response(frequency), expected, rtol=1e-9, atol=0)


def test_trim_code_is_nearest_target(tmp_path):
    # A_G rises by 1/252 a code from L = 0.9 at code 32: Q = 9.43 at 39 and 9.90 at 40
    terms = Terms.from_blocks(load(write(tmp_path, ideal.linear())))
    assert terms.with_code(39).q_closed == pytest.approx(9.427, rel=1e-3)
    assert terms.trim_code().code == 39
    with pytest.raises(ModelError):
        terms.with_code(64)


# large signal

def test_static_pair_thd_level():
    # tanh(X sin) reaches 1 % THD at X = 0.35170 (Fourier integration below), an input peak of
    # 0.7034 VT or 18.19 mV at 27 C. HD3 of X^2/12 alone would give 0.6928 VT.
    frequency, periods, samples = 1e6, 9, 320
    time = np.arange(periods * samples + 1) / (samples * frequency)

    def run(amplitude):
        output = TAIL * np.tanh(amplitude * np.sin(2 * np.pi * frequency * time) / (2 * VT))
        return measure_tone(time, output, frequency, amplitude)

    _, model_input, points = thd_level(run, 2e-3, 0.01)
    _, from_above, _ = thd_level(run, 60e-3, 0.01)

    angle = 2 * np.pi * np.arange(4096) / 4096

    def distortion(x):
        bins = np.abs(np.tanh(x * np.sin(angle)) @ np.exp(-1j * np.outer(angle, np.arange(1, 6))))
        return math.sqrt(np.sum(bins[1:] ** 2)) / bins[0]

    low, high = 0.1, 1.0
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if distortion(middle) < 0.01 else (low, middle)
    assert low == pytest.approx(0.35170, abs=1e-5)
    assert model_input == pytest.approx(2 * VT * low, rel=2e-3)
    assert model_input / VT == pytest.approx(0.7034, rel=2e-3)
    assert from_above == pytest.approx(model_input, rel=2e-3)
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))


def test_plain_pair_loop_level_against_rk4(plain_pair):
    blocks, figures, a_g, c2 = plain_pair
    assert figures["q_model"] == pytest.approx(10.0, rel=0.01)

    inputs = np.geomspace(2e-3, 5e-3, 25)
    output, distortion, hd3 = rk4_reference(a_g, c2, inputs)
    level = crossing(output, distortion, 0.01)
    assert level == pytest.approx(22.26e-3, rel=0.01)
    assert 20 * math.log10(figures["thd1_vout_peak_v"] / level) == pytest.approx(0, abs=0.3)
    assert 20 * math.log10(figures["thd1_vin_peak_v"] / crossing(inputs, distortion, 0.01)) == \
        pytest.approx(0, abs=0.3)
    assert figures["hd3_20mv_dbc"] == pytest.approx(np.interp(20e-3, output, hd3), abs=0.3)


def test_plain_pair_figures(plain_pair):
    blocks, figures, _, _ = plain_pair
    own, source = noise(blocks, F0)
    assert figures["noise_rms_v"] == pytest.approx(own, rel=1e-12)
    assert figures["dr_db"] == pytest.approx(
        20 * math.log10(figures["thd1_vout_peak_v"] / math.sqrt(2) / own), abs=1e-9)
    assert figures["q_error_pct"] == pytest.approx(100 * abs(figures["q_model"] - 10) / 10, rel=1e-9)
    # A_G of 0.8, 1 and 1.2 times its trim value at codes 0, 32 and 63: Q = 9.24 at 31 and 10 at 32
    assert figures["trim_code_model"] == 31
    points = figures["thd_points"]
    assert points[0][1] < 0.01 < points[-1][1]
    codes, q = zip(*figures["q_against_code"])
    assert codes == tuple(range(len(codes))) and np.all(np.diff(q) > 0)


def test_input_beyond_a_sweep_fails(plain_pair):
    blocks = plain_pair[0]
    with pytest.raises(ModelError, match="g1: .* outside the sweep"):
        LargeLoop(blocks).run(0.5)


# curves

def test_doublet_gm_ratio():
    x = np.linspace(-0.3, 0.3, 601)
    offset = VT * math.log(4)
    doublet = TAIL / 2 * (np.tanh((x - offset) / (2 * VT)) + np.tanh((x + offset) / (2 * VT)))
    plain = TAIL * np.tanh(x / (2 * VT))
    assert Curve("g1", x, plain).slope() == pytest.approx(TAIL / (2 * VT), rel=1e-3)
    assert Curve("g1", x, doublet).slope() / (TAIL / (2 * VT)) == pytest.approx(0.64, rel=0.01)


def degenerated_pair(limit, emitter_ohms):
    """Plain pair with RE in each emitter: x = 2 VT atanh(y / limit) + 2 RE y, as y(x)."""
    y = limit * np.tanh(np.linspace(-8, 8, 4001))
    x = 2 * VT * np.arctanh(y / limit) + 2 * emitter_ohms * y
    return lambda v: float(np.interp(v, x, y))


def pairs_with(tmp_path, functions):
    base, _, _ = plain_pair_loop()
    return load(write(tmp_path, {**base, "curves": {**base["curves"], **{
        name: ideal.curve(function, ideal.SWEEP[name], 601) for name, function in functions.items()}}}))


def test_emitter_share_of_known_pairs(tmp_path):
    limit = TAIL / 2
    # RE/re = RE limit / VT, 2 % on g2 and 5 % on g1; g3 an ideal doublet
    offset = VT * math.log(4)
    blocks = pairs_with(tmp_path, {
        "g2": degenerated_pair(limit, 0.02 * VT / limit), "g1": degenerated_pair(limit, 0.05 * VT / limit),
        "g3": lambda v: -limit / 2 * (math.tanh((v - offset) / (2 * VT)) + math.tanh((v + offset) / (2 * VT)))})
    shares = emitter_shares(blocks)
    assert shares["g2"] == pytest.approx(0.02, abs=1e-3)
    # g1 is read as a 1:4 doublet, whose ideal slope is 0.64 of this plain pair's
    assert shares["g1"] == pytest.approx(0.64 * 1.05 - 1, abs=1e-3)
    assert shares["g3"] == pytest.approx(0, abs=1e-3)


def test_emitter_share_needs_a_saturated_sweep(tmp_path):
    blocks = pairs_with(tmp_path, {"g2": lambda v: TAIL / 2 * math.tanh(v / (8 * VT))})
    with pytest.raises(ModelError, match="g2: the sweep ends"):
        emitter_shares(blocks)


def test_curve_removes_rest_and_stays_in_sweep():
    x = np.linspace(-0.1, 0.1, 21)
    curve = Curve("gain", x, 2 * x + 0.5)
    assert curve.value(0.05) == pytest.approx(0.1, rel=1e-9)
    assert curve.value(np.array([-0.05, 0.0]))[0] == pytest.approx(-0.1, rel=1e-9)
    with pytest.raises(ModelError, match="gain"):
        curve.value(0.11)
    with pytest.raises(ModelError, match="gain"):
        curve.value(np.array([0.0, -0.2]))


# noise

def noise_blocks(tmp_path, density, frequency, response=None, source_ohms=0.0):
    data = ideal.linear(noise=(frequency, density), response=response, source_ohms=source_ohms)
    return load(write(tmp_path, data))


def test_flat_noise_integral(tmp_path):
    frequency = np.geomspace(0.1 * F0, 10 * F0, 201)
    own, source = noise(noise_blocks(tmp_path, np.full(201, 30e-9), frequency), F0)
    assert own == pytest.approx(30e-9 * math.sqrt(9.9 * F0), rel=1e-9)
    assert source == 0


def test_resonant_noise_integral(tmp_path):
    frequency = np.geomspace(0.1 * F0, 10 * F0, 1001)
    density = 30e-9 * np.abs(ideal.bandpass(frequency, F0, 10.0))
    own, _ = noise(noise_blocks(tmp_path, density, frequency), F0)
    assert own == pytest.approx(30e-9 * math.sqrt(math.pi * F0 / 20), rel=0.01)


def test_source_share_removed_in_power(tmp_path):
    frequency = np.geomspace(0.1 * F0, 10 * F0, 201)
    source_density = math.sqrt(4 * BOLTZMANN * 300.15 * 2e3)
    total = np.full(201, math.hypot(source_density, 5e-9))
    own, source = noise(noise_blocks(tmp_path, total, frequency, np.ones(201), 2e3), F0)
    assert source == pytest.approx(source_density * math.sqrt(9.9 * F0), rel=1e-9)
    assert own == pytest.approx(5e-9 * math.sqrt(9.9 * F0), rel=1e-6)
    with pytest.raises(ModelError, match="source noise"):
        noise(noise_blocks(tmp_path, np.full(201, 5e-9), frequency, np.ones(201), 2e3), F0)


# picking and errors

def test_worse_picks_the_larger_error():
    assert worse({"2m": 3.0, "20m": 7.0}) == ("20m", 7.0)
    assert worse({"2m": 7.0, "20m": 3.0}) == ("2m", 7.0)
    with pytest.raises(ModelError):
        worse({})


def test_q_error():
    assert q_error_pct(9.0, 10.0) == pytest.approx(10.0)
    assert q_error_pct(11.0, 10.0) == pytest.approx(10.0)


def test_case_file_is_generated():
    case = ideal.CASE
    assert json.loads(case.read_text()) == ideal.linear()
    blocks = load(case)
    assert blocks.range == "2m" and blocks.code == 32
    assert Terms.from_blocks(blocks).q_closed == pytest.approx(7.07, rel=1e-3)


def remove(*keys):
    def change(data):
        table = data
        for key in keys[:-1]:
            table = table[key]
        del table[keys[-1]]
    return change


def put(value, *keys):
    def change(data):
        table = data
        for key in keys[:-1]:
            table = table[key]
        table[keys[-1]] = value(table[keys[-1]])
    return change


GARBLED = {
    "missing curve": (remove("curves", "g2"), "curves.g2"),
    "nan in a curve": (put(lambda y: y[:3] + [float("nan")] + y[4:], "curves", "g1", "y"), "curves.g1.y"),
    "x not rising": (put(lambda x: [x[1], x[0]] + x[2:], "curves", "load1", "x"), "curves.load1.x"),
    "x not spanning 0": (put(lambda x: [value + 1 for value in x], "curves", "gain", "x"), "curves.gain.x"),
    "few points": (put(lambda curve: {"x": curve["x"][:8], "y": curve["y"][:8]}, "curves", "adder"),
                   "curves.adder.x"),
    "missing capacitance": (remove("c1_f"), "c1_f"),
    "zero capacitance": (put(lambda c: 0.0, "c2_f"), "c2_f"),
    "negative lag": (put(lambda lag: -1e-9, "lag_s", "g3"), "lag_s.g3"),
    "codes not rising": (put(lambda codes: [0, 63, 32], "gain_codes", "code"), "gain_codes.code"),
    "text for a number": (put(lambda a: "1.0", "a_in"), "a_in"),
    "grids differ": (put(lambda f: [value * 1.01 for value in f], "response", "frequency"),
                     "response.frequency"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_blocks_fail(tmp_path, case):
    change, key = GARBLED[case]
    data = ideal.linear()
    change(data)
    path = write(tmp_path, data)
    with pytest.raises(ModelError) as error:
        load(path)
    assert str(path) in str(error.value) and key in str(error.value)


@pytest.mark.parametrize("text", ["", "{\"range\": \"2m\",", "range = 2m\n"])
def test_empty_or_not_json_fails(tmp_path, text):
    path = tmp_path / "blocks_2m.json"
    path.write_text(text)
    with pytest.raises(ModelError, match="not JSON"):
        load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot be read"):
        load(tmp_path / "blocks_20m.json")


def test_tone_of_an_unsettled_record_fails():
    time = np.arange(9 * 320 + 1) / (320 * 1e6)
    growing = (1 + 2e5 * time) * np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(ModelError, match="not settled"):
        measure_tone(time, growing, 1e6, 1e-3)
    assert isinstance(measure_tone(time, np.sin(2 * np.pi * 1e6 * time), 1e6, 1e-3), Tone)
