import pytest

from layout.selft import SelftError, keep_selft, main

EXTRACTED = """* kq_core, extracted by Magic
.subckt kq_core VCC GND
X0 GND IB2 t2 GND sg13_hv_nmos w=12u l=4u
X240 c b e GND npn13g2 nx=10
X241 GND GND GND GND npn13g2 nx=1
.ends
"""


def test_every_npn_and_nothing_else_gets_selft():
    text, changed = keep_selft(EXTRACTED)
    assert changed == 2
    lines = text.split("\n")
    assert lines[3] == "X240 c b e GND npn13g2 nx=10 selft=0"
    assert lines[2].endswith("w=12u l=4u")


def test_netlist_without_npn_or_with_selft_fails():
    with pytest.raises(SelftError, match="no npn13G2"):
        keep_selft("X0 a b c d sg13_hv_nmos w=1u\n")
    with pytest.raises(SelftError, match="already sets selft"):
        keep_selft("X1 c b e s npn13g2 nx=10 selft=1\n")


def test_missing_file_fails_and_writes_nothing(tmp_path):
    target = tmp_path / "out.spice"
    assert main([str(tmp_path / "missing.spice"), str(target)]) == 2
    assert not target.exists()
