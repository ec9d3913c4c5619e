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


def test_split_into_listed_fingers():
    device = Device("xmt", "sg13_hv_nmos", ["t", "ib2", "gnd", "gnd"], {"w": "60u", "l": "4u", "ng": "5"})
    parts = kq_core.split([device], {"xmt": [2, 2, 1]})
    assert [(part.name, part.params["w"], part.params["ng"]) for part in parts] == \
        [("xmt/1", "24u", "2"), ("xmt/2", "24u", "2"), ("xmt/3", "12u", "1")]
    with pytest.raises(LayoutError, match="5 fingers do not split into parts of 2 2"):
        kq_core.split([device], {"xmt": [2, 2]})


def test_layout_stops_on_a_subcircuit_defined_twice(tmp_path):
    text = CORE.read_text()
    repeated = text + "\n.subckt pair VCC GND A B OUT TAIL\nxqz OUT A TAIL GND npn13G2 Nx=10 selft=0\n.ends pair\n"
    path = tmp_path / "core.spice"
    path.write_text(repeated)
    with pytest.raises(LayoutError, match="defined twice"):
        kq_core.read_netlist(path)


def test_placement_table_matches_the_core():
    devices = kq_core.split(kq_core.read_netlist(kq_core.ROOT / "cells" / "kq_core.spice"))
    kq_core.check_table(devices)


def test_doublet_halves_share_a_middle_in_every_row():
    rows = kq_core.doublet_rows()
    assert len(rows) == 5
    for row in rows:
        axis = row.index("|")
        for stage in "13":
            for one, four, half in (("a", "b", row[1:axis]), ("d", "c", row[axis + 1:-1])):
                units = [name for name in half if name.startswith(f"xbiquad.xq{stage}")]
                marks = ["1" if name.startswith(f"xbiquad.xq{stage}{one}") else
                         "4" if name.startswith(f"xbiquad.xq{stage}{four}") else "?" for name in units]
                assert marks.count("1") == 2 and marks.count("4") == 4
                assert marks == marks[::-1]
    names = [name for row in rows for name in row if name != "|"]
    assert len(set(names)) == len(names) == 5 * 26
    for prefix, count in (("xbiquad.xq1a", 10), ("xbiquad.xq1b", 20), ("xbiquad.xq3c", 20), ("xbiquad.xq3d", 10)):
        assert len([name for name in names if name.startswith(prefix)]) == count


def test_centred_row_lines_up_the_middles():
    tall = Part("tall", [], (0.0, 0.0, 2.0, 4.0))
    short = Part("short", [], (0.0, 0.0, 2.0, 1.0))
    parts = {"tall": tall, "short": short}
    standing = dict((name, y) for name, x, y, mirrored in kq_core.place_row(parts, ["tall", "short"], 10.0)[0])
    centred = dict((name, y) for name, x, y, mirrored in kq_core.place_row(parts, ["tall", "short"], 10.0, True)[0])
    assert standing == {"tall": 10.0, "short": 10.0}
    assert centred == {"tall": 10.0, "short": 11.5}


def test_middle_device_sits_on_its_centroid_and_pairs_stay_symmetric():
    middle = Part("middle", [], (-3.0, 0.0, 1.0, 1.0), centre=(0.0, 0.5))
    unit = Part("unit", [], (0.0, 0.0, 2.0, 1.0), centre=(1.0, 0.5))
    parts = {"m": middle, "a": unit, "b": unit}
    placed = {name: Placed(parts[name], x, y, mirrored, [], name)
              for name, x, y, mirrored in kq_core.place_row(parts, ["a", "m", "b"], 0.0)[0]}
    assert placed["m"].point(*middle.centre)[0] == pytest.approx(0.0)
    assert placed["a"].point(*unit.centre)[0] == pytest.approx(-placed["b"].point(*unit.centre)[0])
    assert placed["b"].outline()[0] == pytest.approx(3.0 + kq_core.DEVICE_GAP)


def test_centroids_are_weighted_and_offset_from_the_reference():
    unit = Part("unit", [], (0.0, 0.0, 2.0, 2.0), centre=(1.0, 1.0), weight=1.0)
    double = Part("double", [], (0.0, 0.0, 2.0, 2.0), centre=(1.0, 1.0), weight=2.0)
    items = [Placed(unit, 0.0, 0.0, False, [], "ref/1"), Placed(unit, 4.0, 0.0, False, [], "ref/2"),
             Placed(double, 0.0, 6.0, False, [], "other/1"), Placed(unit, 6.0, 6.0, True, [], "other/2")]
    rows = kq_core.centroids(items, [("sinks", [("ref", ["ref/*"]), ("other", ["other/*"])])])
    assert rows[0][1:] == ("ref", 2, pytest.approx(3.0), pytest.approx(1.0), 0.0, 0.0)
    # the mirrored unit's middle lies at 6 - 1 = 5, so (2 x 1 + 5) / 3
    assert rows[1][3:] == pytest.approx((7.0 / 3, 7.0, 7.0 / 3 - 3.0, 6.0))
    turned = kq_core.centroids(items, [("sinks", [("other", ["other/*"]), ("ref", ["ref/*"])])])
    assert turned[1][5:] == pytest.approx((3.0 - 7.0 / 3, -6.0))
    with pytest.raises(LayoutError, match="sinks, absent: no device matches none/"):
        kq_core.centroids(items, [("sinks", [("ref", ["ref/*"]), ("absent", ["none/*"])])])


@pytest.mark.parametrize("order", ["channel first", "tap first"])
def test_tail_rows_get_one_pitch(order):
    nets = {0: {"a", "b", "c", "d"}, 1: {"a"}}
    channel = kq_core.tracks_for(nets[0], 0.0)[1]
    tap_gap = 2 * kq_core.TAP_GAP + 0.5
    if order == "channel first":
        sequence = [("row", 0, 0), ("channel", 0), ("row", 1, 0), ("tap", 1), ("row", 2, 1)]
        padded = 2
    else:
        sequence = [("row", 0, 0), ("tap", 1), ("row", 1, 0), ("channel", 0), ("row", 2, 1)]
        padded = 0
    result = kq_core.even_tails(sequence, 0, nets, 0.5)
    spaces = [entry[1] for entry in result if entry[0] == "space"]
    assert sum(spaces) == pytest.approx(channel - tap_gap, abs=kq_core.GRID)
    assert len(spaces) == 2
    rows = [index for index, entry in enumerate(result) if entry[0] == "row"]
    tap = [index for index, entry in enumerate(result) if entry[0] == "tap"][0]
    assert rows[padded // 2] < tap - 1 and result[tap - 1][0] == result[tap + 1][0] == "space"


def test_tail_rows_without_a_tap_are_spaced_apart():
    nets = {0: {"a", "b", "c", "d"}}
    sequence = [("row", 0, 0), ("channel", 0), ("row", 1, 0), ("row", 2, 0)]
    result = kq_core.even_tails(sequence, 0, nets, 0.5)
    assert result[3] == ("space", pytest.approx(kq_core.tracks_for(nets[0], 0.0)[1]))
