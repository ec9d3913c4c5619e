import pytest

from measure.ac import MeasureError
from measure.optable import least, margins, markdown, mos_margin, npn_margin, parse_show

SHOW = """\
ngspice 3 -> show q.xdut.xcore.xq1.qnpn13g2 : vbe vbc ic
 VBIC: Vertical Bipolar Inter-Company Model
     device q.xdut.xcore.xq1.q
      model    xq1:npn13g2_nx_vbic
        vbe              0.796172
        vbc              -0.68616
         ic              5.4e-05
ngspice 4 -> show n.xdut.xcore.xmt1.nsg13_hv_nmos : vgs vds vdss ids
 PSP103VA: A simulator independent device loaded with OSDI
     device    n.xdut.xcore.xmt1.nsg13_hv_nmos
      model xmt1:sg13g2_hv_nmos_psp
        vgs                   1.2
        vds                   0.5
       vdss              0.447176
        ids           8.98003e-05
ngspice 5 -> show n.xdut.xcore.xbiquad.xmp1.nsg13_hv_pmos : vgs vds vdss ids
     device    n.xdut.xcore.xbiquad.xmp1.nsg13_hv_pmos
      model xmp1:sg13g2_hv_pmos_psp
        vgs                  -1.0
        vds                  -0.9
       vdss                  -0.3
        ids           -1.1e-04
""".splitlines()


def test_show_output_is_read_per_device():
    table = parse_show(SHOW)
    assert sorted(table) == ["n.xdut.xcore.xbiquad.xmp1.nsg13_hv_pmos", "n.xdut.xcore.xmt1.nsg13_hv_nmos",
                             "q.xdut.xcore.xq1.qnpn13g2"]
    assert table["q.xdut.xcore.xq1.qnpn13g2"]["vbc"] == pytest.approx(-0.68616)


def test_margins_have_the_right_sign():
    # VBC -0.686 V leaves 1.086 V before the base-collector junction reaches +0.4 V
    assert npn_margin({"vbc": -0.68616}) == pytest.approx(1.08616)
    assert npn_margin({"vbc": 0.5}) == pytest.approx(-0.1)
    assert mos_margin({"vds": 0.5, "vdss": 0.447176}) == pytest.approx(0.052824)
    assert mos_margin({"vds": -0.9, "vdss": -0.3}) == pytest.approx(0.6)


def test_least_margin_is_picked_in_either_order():
    table = parse_show(SHOW)
    rows = margins(table)
    for order in (rows, rows[::-1]):
        margin, budget, device, _ = least(order, "n")
        assert device == "n.xdut.xcore.xmt1.nsg13_hv_nmos"
        assert margin == pytest.approx(0.052824)
    assert least(rows, "q")[2] == "q.xdut.xcore.xq1.qnpn13g2"


def test_table_flags_a_short_device():
    text = markdown(margins(parse_show(SHOW)), "tt")
    short = [line for line in text.splitlines() if "short" in line]
    assert len(short) == 1 and "xmt1" in short[0]


@pytest.mark.parametrize("lines, message", [
    ([], "no show request"),
    (["-> show q.a : vbe", "     device    q.a", "        vbe   garbled"], "not a number"),
    (["-> show q.a : vbe", "     device    q.a", "        vbe   nan"], "nan"),
    (["-> show q.a : vbe", "     device    q.a  q.b"], "under the request"),
    (["-> show q.a : vbe", "     device    q.b"], "under the request"),
    (["-> show q.a : vbe", "     device    q.a"], "no values"),
])
def test_bad_show_output_fails(lines, message):
    with pytest.raises(MeasureError, match=message):
        parse_show(lines)


def test_device_with_neither_set_of_values_fails():
    with pytest.raises(MeasureError, match="neither npn nor MOS"):
        margins({"q.a": {"vbe": 0.7}})
    with pytest.raises(MeasureError, match="no device of kind"):
        least([], "q")
