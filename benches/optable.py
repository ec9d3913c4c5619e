import argparse

from filterbench import RAMP_RUN, RANGES, BenchError, Filterbench, log, main, open_session, write_deck
from measure.netlist import devices, read_lines, read_own_lines, subcircuits
from measure.optable import MOS_PARAMETERS, NPN_PARAMETERS, least, margins, markdown, parse_show

# the middle of the trim range, as the headroom budget was set
CODE = 32
KINDS = {"npn13g2": ("q", "qnpn13g2", NPN_PARAMETERS),
         "sg13_hv_nmos": ("n", "nsg13_hv_nmos", MOS_PARAMETERS),
         "sg13_hv_pmos": ("n", "nsg13_hv_pmos", MOS_PARAMETERS)}


def core_devices(run):
    definitions = subcircuits(read_lines(run.netlist) + read_own_lines(run.top))
    ports = ["vcc", "0", "inp", "inn", "outp", "outn", "range"] + [f"qtrim{bit}" for bit in range(6)]
    names = []
    for kind, (letter, inner, parameters) in KINDS.items():
        for path, _ in devices(definitions, "klobiquad", ports, "xdut.", kind):
            if path.startswith("xdut.xcore."):
                names.append((f"{letter}.{path}.{inner}", parameters))
    if not names:
        raise BenchError("no device found under xdut.xcore")
    return names


def measure(run):
    names = core_devices(run)
    step, stop, start = RAMP_RUN
    figures, sections = {}, []
    for range_name in sorted(RANGES, key=lambda name: RANGES[name][1]):
        deck = write_deck(run, "none", range_name)
        with open_session(run, deck) as session:
            Filterbench(session, run, range_name)
            bits = [f"alterparam b{bit}={(CODE >> bit) & 1}" for bit in range(6)]
            session.run("alterparam ramp0=0", f"alterparam vdd={run.vdd:.9g}", *bits, "reset",
                        f"option temp={run.temp:.9g}", f"tran {step} {stop} {start} uic")
            lines = session.run(*(f"show {name} : {' '.join(parameters)}" for name, parameters in names))
        table = parse_show(lines)
        missing = sorted({name for name, _ in names} - table.keys())
        if missing:
            raise BenchError(f"show gave nothing for {', '.join(missing)}")
        rows = margins(table)
        title = f"{range_name} range, {run.temp:g} C, {run.vdd:g} V, code {CODE}, end of a {stop} run with a supply ramp"
        sections.append(markdown(rows, title))
        for kind, label in (("q", "npn"), ("n", "mos")):
            margin, budget, device, _ = least(rows, kind)
            log(f"{range_name}: least {label} margin {margin:.3f} V against {budget} V in {device}")
            figures[f"{label}_margin_{range_name}_v"] = margin
    (run.folder / "optable.md").write_text("\n".join(sections))
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser(
        description="every core device's margin to saturation at the end of a supply ramp, both ranges")
    parser.parse_args()
    main(measure)
