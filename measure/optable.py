import math
import re

from measure.ac import MeasureError

# An npn counts as saturating once its base-collector junction is forward-biased by 0.4 V
# (VCE_sat = VBE - 0.4 V), so its margin is 0.4 V less VBC. A diode-connected device or a
# pair whose collector sits at its base level keeps 0.4 V, and the budget of 0.35 V then asks
# VBC of +0.05 V or lower.
SATURATION_VBC = 0.4
NPN_BUDGET = 0.35
MOS_BUDGET = 0.3

NPN_PARAMETERS = ("vbe", "vbc", "ic")
MOS_PARAMETERS = ("vgs", "vds", "vdss", "ids")


def parse_show(lines):
    """{device: {parameter: value}} from an ngspice session's echoed show commands, one device
    each. show cuts long device names, so each block is named by the command that asked for it."""
    found, current = {}, None
    for line in lines:
        words = line.split()
        asked = re.search(r"->\s*show\s+(\S+)", line)
        if asked:
            current = asked[1]
            found[current] = {}
            continue
        if not words or words[0] == "model" or current is None:
            continue
        if words[0] == "device":
            if len(words) != 2 or not current.startswith(words[1]):
                raise MeasureError(f"'{line.strip()}' under the request for {current}")
        elif len(words) == 2 and re.fullmatch(r"[a-z]\w*", words[0]):
            try:
                value = float(words[1])
            except ValueError:
                raise MeasureError(f"{current}: {words[0]} reads '{words[1]}', not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{current}: {words[0]} is {value}")
            found[current][words[0]] = value
    if not found:
        raise MeasureError("no show request in the output")
    for device, values in found.items():
        if not values:
            raise MeasureError(f"{device}: show printed no values")
    return found


def npn_margin(values):
    return SATURATION_VBC - values["vbc"]


def mos_margin(values):
    # pmos reads vds and vdss negative
    return abs(values["vds"]) - abs(values["vdss"])


def margins(table):
    """[(margin, budget, device, values)] for every device, npn by VBC and MOS by VDS - VDSsat."""
    rows = []
    for device, values in table.items():
        if set(NPN_PARAMETERS) <= values.keys():
            rows.append((npn_margin(values), NPN_BUDGET, device, values))
        elif set(MOS_PARAMETERS) <= values.keys():
            rows.append((mos_margin(values), MOS_BUDGET, device, values))
        else:
            raise MeasureError(f"{device}: neither npn nor MOS values ({', '.join(sorted(values))})")
    return rows


def least(rows, kind):
    """The row of least margin over its budget among devices of one kind (q or n prefix)."""
    chosen = [row for row in rows if row[2].startswith(kind + ".")]
    if not chosen:
        raise MeasureError(f"no device of kind {kind}")
    return min(chosen, key=lambda row: row[0] - row[1])


def markdown(rows, title):
    lines = [f"#### {title}", "", "| Device | VBE or VGS (V) | VBC or VDS (V) | VDSsat (V) | current (uA) "
             "| margin (V) | budget (V) |", "|---|---|---|---|---|---|---|"]
    for margin, budget, device, values in sorted(rows, key=lambda row: row[0] - row[1]):
        if "vbc" in values:
            cells = (values["vbe"], values["vbc"], None, values["ic"])
        else:
            cells = (values["vgs"], values["vds"], values["vdss"], values["ids"])
        text = [f"{cells[0]:.3f}", f"{cells[1]:.3f}", "" if cells[2] is None else f"{cells[2]:.3f}",
                f"{abs(cells[3]) * 1e6:.1f}"]
        flag = "" if margin >= budget else " short"
        lines.append(f"| {device} | {' | '.join(text)} | {margin:.3f}{flag} | {budget:.2f} |")
    return "\n".join(lines) + "\n"
