from pathlib import Path

import pytest

from layout import kq_core
from layout.kq_core import Columns, Device, LayoutError, Part, Pin, Placed

CASES = Path(__file__).parent / "cases"
CORE = CASES / "layout_core.spice"


def variant(tmp_path, old, new):
    text = CORE.read_text()
    assert old in text
    path = tmp_path / "core.spice"
    path.write_text(text.replace(old, new))
    return path


def test_flat_devices_with_their_nets_and_sizes():
    devices = {device.name: device for device in kq_core.read_netlist(CORE)}
    assert sorted(devices) == ["xc", "xmt", "xpair.xqa", "xpair.xqb"]
    assert devices["xpair.xqa"].nets == ["outp", "inp", "t", "gnd"]
    assert devices["xpair.xqb"].nets == ["vcc", "inn", "t", "gnd"]
    assert devices["xmt"].params["ng"] == "2"
    assert devices["xc"].nets == ["outp", "outn"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such file"):
        kq_core.read_netlist(tmp_path / "absent.spice")


def test_unknown_model_is_named(tmp_path):
    path = variant(tmp_path, "cap_cmim w=31.6u", "cap_mim w=31.6u")
    with pytest.raises(LayoutError, match="xc: 'cap_mim'"):
        kq_core.read_netlist(path)


def test_wrong_node_count_fails(tmp_path):
    path = variant(tmp_path, "xqa OUT A TAIL GND npn13G2", "xqa OUT A TAIL npn13G2")
    with pytest.raises(LayoutError, match="takes 4 nodes, not 3"):
        kq_core.read_netlist(path)


def test_ideal_element_fails(tmp_path):
    path = variant(tmp_path, "xc OUTP OUTN cap_cmim w=31.6u l=31.6u", "rw OUTP GND 1k")
    with pytest.raises(LayoutError, match="not a subcircuit instance"):
        kq_core.read_netlist(path)


def test_wire_load_is_not_drawn(tmp_path):
    path = variant(tmp_path, "xc OUTP OUTN cap_cmim w=31.6u l=31.6u", "xw OUTP GND cparasitic c=40f")
    with pytest.raises(LayoutError, match="xw: 'cparasitic' is neither a kit device"):
        kq_core.read_netlist(path)


def test_changed_ports_fail(tmp_path):
    path = variant(tmp_path, "IB1 IB2 ITAIL\nxpair", "IB2 IB1 ITAIL\nxpair")
    with pytest.raises(LayoutError, match="the layout labels"):
        kq_core.read_netlist(path)


def test_npn_without_selft_fails(tmp_path):
    path = variant(tmp_path, "Nx=10 selft=0\nxqb", "Nx=10\nxqb")
    with pytest.raises(LayoutError, match="xpair.xqa: npn13G2 without selft=0"):
        kq_core.read_netlist(path)


def test_table_lists_every_missing_and_unknown_name():
    devices = kq_core.read_netlist(CORE)
    rows = [["xpair.xqa", "xmt"], ["xpair.xqz"]]
    with pytest.raises(LayoutError) as error:
        kq_core.check_table(devices, rows, [["xc"]])
    assert "not placed: xpair.xqb" in str(error.value)
    assert "not in the netlist: xpair.xqz" in str(error.value)


def test_table_refuses_a_repeat_and_a_capacitor_in_a_row():
    devices = kq_core.read_netlist(CORE)
    rows = [["xpair.xqa", "xpair.xqb", "xmt", "xc"], ["xpair.xqa"]]
    with pytest.raises(LayoutError) as error:
        kq_core.check_table(devices, rows, [])
    assert "more than once: xpair.xqa" in str(error.value)
    assert "transistor row: xc" in str(error.value)


def test_matching_table_passes():
    devices = kq_core.read_netlist(CORE)
    kq_core.check_table(devices, [["xpair.xqa", "xpair.xqb"], ["xmt"]], [["xc"]])


def test_split_halves_width_and_fingers():
    device = Device("xmt", "sg13_hv_nmos", ["t", "ib2", "gnd", "gnd"], {"w": "24u", "l": "4u", "ng": "2"})
    parts = kq_core.split([device], {"xmt": 2})
    assert [part.name for part in parts] == ["xmt/1", "xmt/2"]
    assert all(part.params["w"] == "12u" and part.params["ng"] == "1" for part in parts)
    assert parts[0].nets == device.nets


def test_split_into_unequal_parts_fails():
    device = Device("xmt", "sg13_hv_nmos", ["t", "ib2", "gnd", "gnd"], {"w": "36u", "l": "4u", "ng": "3"})
    with pytest.raises(LayoutError, match="3 fingers do not split into 2"):
        kq_core.split([device], {"xmt": 2})
    with pytest.raises(LayoutError, match="not in the netlist: xother"):
        kq_core.split([device], {"xother": 2})


def test_right_hand_device_is_mirrored_about_the_axis():
    part = Part("unit", [], (0.0, 0.0, 4.0, 1.0))
    parts = {"left": part, "right": part}
    placed, left, right = kq_core.place_row(parts, ["left", "right"], 0.0)
    items = {name: Placed(part, x, y, mirrored, [], name) for name, x, y, mirrored in placed}
    assert items["left"].outline() == pytest.approx((-4.0 - kq_core.DEVICE_GAP / 2, 0.0, -kq_core.DEVICE_GAP / 2, 1.0))
    assert items["right"].outline() == pytest.approx((kq_core.DEVICE_GAP / 2, 0.0, 4.0 + kq_core.DEVICE_GAP / 2, 1.0))
    assert items["right"].point(1.0, 0.5)[0] == pytest.approx(4.0 + kq_core.DEVICE_GAP / 2 - 1.0)
    assert (left, right) == pytest.approx((-4.0 - 1.5 * kq_core.DEVICE_GAP, 4.0 + 1.5 * kq_core.DEVICE_GAP))


def test_risers_that_overlap_in_height_keep_a_pitch():
    columns = Columns()
    first = Pin("a", "m2", 0.0, 1.2, 5.0, "first")
    second = Pin("b", "m2", 0.0, 1.2, 8.0, "second")
    columns.take(first, 0.0)
    columns.take(second, 0.0)
    assert abs(first.x - second.x) >= kq_core.RISER_PITCH - 1e-9
    third = Pin("c", "m2", 0.2, 1.0, 6.0, "third")
    with pytest.raises(LayoutError, match="no free riser for third"):
        columns.take(third, 0.0)


def test_risers_apart_in_height_share_a_column():
    columns = Columns()
    low = Pin("a", "m2", 0.0, 0.0, 2.0, "low")
    high = Pin("b", "m2", 0.0, 0.0, 20.0, "high")
    columns.take(low, 0.0)
    columns.take(high, 30.0)
    assert low.x == high.x == 0.0


def test_pads_at_one_height_keep_the_pad_pitch():
    columns = Columns()
    columns.take(Pin("a", "m1", 0.0, 0.0, 5.0, "up"), 10.0)
    beside = Pin("b", "m1", 0.7, 0.7, 5.0, "down")
    with pytest.raises(LayoutError, match="no free riser for down"):
        columns.take(beside, 0.0)


def test_bad_netlist_leaves_the_old_layout(tmp_path, capsys):
    gds = tmp_path / "kq_core.gds"
    gds.write_bytes(b"old")
    status = kq_core.main(["--netlist", str(tmp_path / "absent.spice"), "--gds", str(gds),
                           "--png", str(tmp_path / "core.png"), "--scratch", str(tmp_path / "scratch")])
    assert status == 1
    assert "no such file" in capsys.readouterr().err
    assert gds.read_bytes() == b"old"
    assert not (tmp_path / "core.png").exists()


def test_missing_or_garbled_size_fails(tmp_path):
    with pytest.raises(LayoutError, match="xmt: no l given"):
        kq_core.read_netlist(variant(tmp_path, "w=24u l=4u ng=2", "w=24u ng=2"))
    with pytest.raises(LayoutError, match="'2x4u' is not a number"):
        kq_core.read_netlist(variant(tmp_path, "w=24u l=4u ng=2", "w=24u l=2x4u ng=2"))


def test_values_keep_their_scale():
    assert kq_core._value("31.6u") == pytest.approx(31.6e-6)
    assert kq_core._value("2meg") == pytest.approx(2e6)
    assert kq_core._value("40f") == pytest.approx(40e-15)
    assert kq_core._value("3") == 3.0


def test_twins_lie_side_by_side_between_single_nets():
    assert kq_core.twin("n1p") == "n1n" and kq_core.twin("n1n") == "n1p"
    assert kq_core.twin("xgain.xd") == "xgain.xc" and kq_core.twin("c") == "d"
    assert kq_core.twin("xgain.rc2b") == "xgain.rc1b"
    assert kq_core.twin("gnd") is None
    order = kq_core.track_order({"gnd", "vcc", "n1p", "n1n", "n2p", "n2n"})
    assert order == ["gnd", "n1n", "n1p", "vcc", "n2n", "n2p"]
