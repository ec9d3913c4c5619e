import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import filterbench as fb  # noqa: E402
from benches.model import range_model  # noqa: E402
from measure.noise import level_at, thd  # noqa: E402

THD_TARGET = 0.01
FIRST_OUTPUT = 10e-3
AMPLITUDE_STEP = 1.4
MAX_TRANSIENTS = 10
WINDOW_PERIODS = 8


def thd_sweep(run, range_name, code):
    """(output peak, THD) of tones at f0 rising by AMPLITUDE_STEP until THD passes the target,
    and the held resonance, with the code held at the run's corner."""
    deck = fb.write_deck(run, "tone", range_name)
    with fb.open_session(run, deck) as session:
        bench = fb.Filterbench(session, run, range_name)
        held = bench.ac(code, run.vdd, run.temp)
        f0 = held.f0
        settle = fb.whole_periods(fb.settle_time(f0), f0)
        stop, start = settle + WINDOW_PERIODS / f0, settle - 2 / f0
        points, vin = [], FIRST_OUTPUT / held.gain
        for attempt in range(MAX_TRANSIENTS):
            time, value = bench.tran(code, run.vdd, run.temp, stop, start, 5 * f0, ain=vin, fsig=f0)
            distortion, vout = thd(time, value, f0, WINDOW_PERIODS)
            fb.log(f"THD sweep {attempt + 1}: input {vin * 1e3:.4g} mV, output {vout * 1e3:.4g} mV, "
                   f"THD {distortion * 100:.3g} %")
            points.append((vout, distortion))
            if distortion > THD_TARGET:
                break
            vin *= AMPLITUDE_STEP
        else:
            raise fb.BenchError(f"THD stays under {THD_TARGET:.0%} after {MAX_TRANSIENTS} levels")
        # noise last, since the deck saves only the outputs and noise needs save all
        noise = bench.noise(code, run.vdd, run.temp, f0)
    return held, points, noise


def ratio_db(model, transistor):
    if not (model > 0 and transistor > 0):
        raise fb.BenchError(f"a ratio in dB needs two positive figures, not {model} and {transistor}")
    return 20 * math.log10(model / transistor)


def measure(run, range_name):
    data, model = range_model(run, range_name)

    held, points, noise = thd_sweep(run, range_name, data["code"])
    level = level_at(points, THD_TARGET)
    own, source = noise.split(run.temp + 273.15)
    (run.folder / f"thd_sweep_{range_name}.json").write_text(json.dumps(
        {"range": range_name, "corner": data["corner"], "code": data["code"], "f0_hz": held.f0,
         "points": [[float(output), float(distortion)] for output, distortion in points]}, indent=1) + "\n")

    return {"thd_level_error_db": ratio_db(model["thd1_vout_peak_v"], level),
            "noise_error_db": ratio_db(model["noise_rms_v"], own),
            "dr_db": 20 * math.log10(level / math.sqrt(2) / own), "dr_model_db": model["dr_db"],
            "vout_thd1_mv": level * 1e3, "vout_thd1_model_mv": model["thd1_vout_peak_v"] * 1e3,
            "noise_uv": own * 1e6, "noise_model_uv": model["noise_rms_v"] * 1e6,
            "source_noise_uv": source * 1e6, "hd3_20mv_model_dbc": model["hd3_20mv_dbc"],
            "f0_mhz": held.f0 / 1e6, "q": held.q, "q_model": model["q_model"], "trim_code": data["code"]}


if __name__ == "__main__":
    fb.main_for_range("the model against the transistors on one range: the output level of 1 % THD at f0 "
                      "from transient runs and the output noise over 0.1 to 10 f0 from a .noise run",
                      measure)
