import math

from measure.ac import MeasureError
from measure.noise import own_rms
from measure.spectrum import worst
from model.blocks import ModelError
from model.large import LargeLoop
from model.loop import emitter_shares

BAND = (0.1, 10.0)
THD_TARGET = 0.01
HD3_OUTPUT = 20e-3


def noise(blocks, f0):
    """The IP's own output noise rms over 0.1 to 10 f0, and the source resistors' share beside it."""
    # rounded as the bench writes the sweep, so that the band and the sweep agree
    low, high = (float(f"{factor * f0:.6g}") for factor in BAND)
    try:
        return own_rms(blocks.frequency, blocks.noise_density, blocks.response, blocks.source_ohms,
                       blocks.temp_c + 273.15, low, high)
    except MeasureError as error:
        raise ModelError(f"{blocks.path}: noise: {error}") from None


def dynamic_range_db(level_peak, noise_rms):
    if not (level_peak > 0 and noise_rms > 0):
        raise ModelError(f"dynamic range needs a positive level and noise, not {level_peak} and {noise_rms}")
    return 20 * math.log10(level_peak / math.sqrt(2) / noise_rms)


def q_error_pct(model_q, transistor_q):
    if not transistor_q > 0:
        raise ModelError(f"transistor Q of {transistor_q} is not positive")
    return 100 * abs(model_q - transistor_q) / transistor_q


def worse(errors):
    """Name and value of the larger error of a {range: error} mapping."""
    try:
        return worst(errors, higher_is_better=False)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def evaluate(blocks):
    loop = LargeLoop(blocks)
    terms, small = loop.terms, loop.small
    level, level_input, points = loop.level_at_thd(THD_TARGET)
    hd3 = loop.output_for(HD3_OUTPUT).hd3_dbc
    # the whole-filter .noise was swept about the transistor f0
    own, source = noise(blocks, blocks.transistor_f0_hz)

    figures = {
        "f0_model_hz": small.f0, "q_model": small.q, "q_closed": terms.q_closed, "q0": terms.q0,
        "a1": terms.a1, "a_d": terms.a_d, "a_g": terms.a_g, "loop_gain": terms.loop_gain,
        "omega0": terms.omega0, "g_d": terms.g_d, "g_o": terms.g_o, "s_g1": terms.s_g1, "s_g2": terms.s_g2,
        "s_g3": terms.s_g3, "c1_f": terms.c1, "c2_f": terms.c2,
        "f0_transistor_hz": blocks.transistor_f0_hz, "q_transistor": blocks.transistor_q,
        "q_error_pct": q_error_pct(small.q, blocks.transistor_q),
        "thd1_vout_peak_v": level, "thd1_vin_peak_v": level_input,
        "noise_rms_v": own, "source_noise_rms_v": source, "dr_db": dynamic_range_db(level, own),
        "hd3_20mv_dbc": hd3,
        **{f"re_share_{name}": share for name, share in emitter_shares(blocks).items()},
    }
    figures = {name: float(value) for name, value in figures.items()}
    figures["trim_code_model"] = terms.trim_code().code
    figures["thd_points"] = [[float(output), float(distortion)] for output, distortion in points]
    figures["q_against_code"] = [[code, float(q)] for code, q in terms.q_against_code()]
    return figures
