import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import filterbench as fb  # noqa: E402
from measure.ac import read_wrdata  # noqa: E402
from measure.netlist import devices, read_lines, read_own_lines, subcircuits  # noqa: E402

# both ends of the input common-mode window, below VCC
INPUT_DROPS = (0.70, 1.25)
CODES = (0, 32)
INPUT_PEAK = 1.5e-3
PERIODS = 3


def npn_nodes(run):
    definitions = subcircuits(read_lines(run.netlist) + read_own_lines(run.top))
    ports = ["vcc", "0", "inp", "inn", "outp", "outn", "range"] + [f"qtrim{bit}" for bit in range(6)]
    found = devices(definitions, "klobiquad", ports, "xdut.", "npn13g2")
    if not found:
        raise fb.BenchError("no npn13G2 found under klobiquad")
    # dummies drawn with every terminal on ground have no collector-emitter voltage to watch
    return [(path, nodes[0], nodes[2]) for path, nodes in found if not {nodes[0], nodes[2]} <= {"0", "gnd"}]


def worst(table):
    """(volts, device, condition) of the largest collector-emitter voltage."""
    if not table:
        raise fb.BenchError("no collector-emitter voltage was measured")
    return max(table, key=lambda row: row[0])


def measure(run):
    transistors = npn_nodes(run)
    nets = sorted({net for _, collector, emitter in transistors for net in (collector, emitter) if net != "0"})
    deck = fb.write_deck(run, "tone", "20m", saves=[f"v({net})" for net in nets], input_drop="drop")
    table = []
    with fb.open_session(run, deck) as session:
        bench = fb.Filterbench(session, run, "20m")
        for range_name in fb.RANGES:
            bench.select_range(range_name)
            for drop in INPUT_DROPS:
                for code in CODES:
                    frequency = bench.nominal
                    stop = PERIODS / frequency
                    vectors = [f"v({c})-v({e})" if e != "0" else f"v({c})" for _, c, e in transistors]
                    path = bench.data_file("vce")
                    step = 1 / (fb.TRAN_POINTS_PER_PERIOD * frequency)
                    bench.solve(code, run.vdd, run.temp,
                                ["destroy all", f"tran {step:.6g} {stop:.9g} 0 {step:.6g}",
                                 f"wrdata {path} " + " ".join(vectors)],
                                ain=INPUT_PEAK, fsig=frequency, drop=drop)
                    data = read_wrdata(path, 2 * len(vectors))
                    where = f"range {range_name}, input at VCC - {drop} V, code {code}"
                    for index, (name, _, _) in enumerate(transistors):
                        table.append((float(data[:, 2 * index + 1].max()), name, where))
    volts, name, where = worst(table)
    fb.log(f"largest VCE {volts:.4f} V in {name} ({where}), {len(transistors)} npn13G2 checked")
    return {"vce_max_v": volts, "npn_count": len(transistors)}


if __name__ == "__main__":
    fb.main(measure)
