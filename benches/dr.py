import math

from filterbench import (BenchError, Filterbench, log, main_for_range, open_session, settle_time,
                         whole_periods, write_deck)
from measure.ac import read_ac, read_wrdata
from measure.noise import integrated_rms, level_at, source_rms, thd

BAND = (0.1, 10.0)
NOISE_POINTS_PER_DECADE = 50
SOURCE_OHMS = 2e3
THD_TARGET = 0.01
FIRST_OUTPUT = 10e-3
AMPLITUDE_STEP = 1.4
MAX_TRANSIENTS = 10
WINDOW_PERIODS = 8


def measure(run, range_name):
    deck = write_deck(run, "tone", range_name)
    with open_session(run, deck) as session:
        bench = Filterbench(session, run, range_name)
        trim, small = bench.trim_and_hold(log)
        f0 = small.f0
        # rounded as the command is written, so the integration band and the sweep agree
        low, high = (float(f"{factor * f0:.6g}") for factor in BAND)

        # THD sweep at f0
        settle = whole_periods(settle_time(f0), f0)
        stop, start = settle + WINDOW_PERIODS / f0, settle - 2 / f0
        points, vin = [], FIRST_OUTPUT / small.gain
        for attempt in range(MAX_TRANSIENTS):
            time, value = bench.tran(trim.code, run.vdd, run.temp, stop, start, 5 * f0, ain=vin, fsig=f0)
            distortion, vout = thd(time, value, f0, WINDOW_PERIODS)
            log(f"THD sweep {attempt + 1}: input {vin * 1e3:.4g} mV, output {vout * 1e3:.4g} mV, "
                f"THD {distortion * 100:.3g} %")
            points.append((vout, distortion))
            if distortion > THD_TARGET:
                break
            vin *= AMPLITUDE_STEP
        level = level_at(points, THD_TARGET)

        # noise last, since the deck saves only the outputs and noise needs save all
        noise_path, gain_path = bench.data_file("noise"), bench.data_file("gain")
        bench.solve(trim.code, run.vdd, run.temp,
                    ["destroy all", "save all",
                     f"noise v(outp,outn) vinp0 dec {NOISE_POINTS_PER_DECADE} {low:.6g} {high:.6g}",
                     "setplot noise1", f"wrdata {noise_path} onoise_spectrum"])
        bench.solve(trim.code, run.vdd, run.temp,
                    ["destroy all", f"ac dec {NOISE_POINTS_PER_DECADE} {low:.6g} {high:.6g}",
                     f"wrdata {gain_path} v(outp)-v(outn)"])
        spectrum = read_wrdata(noise_path, 2)
        frequency, gain = read_ac(gain_path)
        total = integrated_rms(spectrum[:, 0], spectrum[:, 1], low, high)
        source = source_rms(frequency, gain, SOURCE_OHMS, run.temp + 273.15, low, high)
        if source >= total:
            raise BenchError(f"source noise {source:.4g} V is not below the total {total:.4g} V")
        own = math.sqrt(total ** 2 - source ** 2)

    return {"dr_db": 20 * math.log10(level / math.sqrt(2) / own), "noise_uv": own * 1e6,
            "source_noise_uv": source * 1e6, "vout_thd1_mv": level * 1e3, "f0_mhz": f0 / 1e6,
            "q": small.q, "trim_code": trim.code}


if __name__ == "__main__":
    main_for_range("dynamic range from the transistors: output noise over 0.1 to 10 f0 against "
                    "the output level of 1 % THD at f0",
                   measure)
