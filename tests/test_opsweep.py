import pytest

from benches import opsweep
from benches.opsweep import OpSweepError, parse_log
from measure.startup import StartupError

EXPECTED = 0.0551

CONVERGED = """
Circuit: * klobiquad filter testbench
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
No. of Data Rows : 1
v(xdut.xbias.sense_q) = 5.510545e-02
v(xdut.xbias.sense_f) = 5.480000e-02
kq-op-done
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""


def log_with(sense_q="5.510545e-02", sense_f="5.480000e-02", extra=""):
    return CONVERGED.replace("5.510545e-02", sense_q).replace("5.480000e-02", sense_f) + extra


def test_converged_log_gives_both_senses_and_the_method():
    method, values = parse_log(CONVERGED, EXPECTED)
    assert method == "dynamic gmin stepping"
    assert values["sense_q"] == pytest.approx(0.05510545, rel=1e-9)
    assert values["sense_f"] == pytest.approx(0.0548, rel=1e-9)


def test_newton_alone_is_named():
    text = CONVERGED.replace("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "")
    assert parse_log(text, EXPECTED)[0] == "Newton"


def test_source_stepping_after_failed_gmin_is_allowed():
    text = log_with(extra="Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
                          "Note: Source stepping completed\n")
    assert parse_log(text, EXPECTED)[0] == "source stepping"


@pytest.mark.parametrize("line", [
    "Note: Transient op started",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node",
    "Error: no such vector xdut.xbias.sense_q",
    "doAnalyses: iteration limit reached",
    "op simulation(s) aborted",
])
def test_a_failed_or_fallback_operating_point_fails(line):
    with pytest.raises(OpSweepError):
        parse_log(log_with(extra=line + "\n"), EXPECTED)


def test_dead_core_fails():
    with pytest.raises(OpSweepError, match="sense_f"):
        parse_log(log_with(sense_f="1.0e-05"), EXPECTED)


def test_core_at_twice_its_value_fails():
    with pytest.raises(OpSweepError, match="sense_q"):
        parse_log(log_with(sense_q=f"{2 * EXPECTED:.6e}"), EXPECTED)


@pytest.mark.parametrize("text", ["", "   \n", CONVERGED.replace("kq-op-done", "")])
def test_empty_or_cut_log_fails(text):
    with pytest.raises(OpSweepError):
        parse_log(text, EXPECTED)


def test_garbled_value_fails():
    with pytest.raises(OpSweepError, match="not a number"):
        parse_log(log_with(sense_q="5.5e-0x"), EXPECTED)


def test_nan_value_fails():
    with pytest.raises(OpSweepError):
        parse_log(log_with(sense_q="nan"), EXPECTED)


def test_missing_value_fails():
    text = "\n".join(line for line in CONVERGED.splitlines() if "sense_f" not in line)
    with pytest.raises(OpSweepError, match="sense_f"):
        parse_log(text, EXPECTED)


def test_repeated_value_fails():
    with pytest.raises(OpSweepError, match="twice"):
        parse_log(log_with(extra="v(xdut.xbias.sense_q) = 5.510545e-02\n"), EXPECTED)


def test_sweep_has_72_points_over_three_corners():
    points = opsweep.points()
    assert len(points) == 24
    assert len(set(points)) == 24
    assert {point[0] for point in points} == {-40, 27, 85}
    assert {point[2] for point in points} == {0, 63}


def test_point_deck_sets_code_range_supply_and_temperature(tmp_path):
    base = tmp_path / "base.cir"
    base.write_text("* bench\nxdut a b klobiquad\n.end\n")
    deck = opsweep.point_deck(base, -40, 3.0, 63, "20m")
    text = deck.read_text()
    assert "alterparam vdd=3\n" in text
    assert "alterparam rng=1\n" in text
    assert all(f"alterparam b{bit}=1\n" in text for bit in range(6))
    assert "option temp=-40\n" in text
    assert text.index("reset") < text.index("option temp") < text.index("\nop\n")
    assert "nodeset" not in text and ".ic" not in text and "tran" not in text


def test_point_deck_of_code_zero_clears_every_bit(tmp_path):
    base = tmp_path / "base.cir"
    base.write_text("* bench\n.end\n")
    text = opsweep.point_deck(base, 85, 3.6, 0, "2m").read_text()
    assert all(f"alterparam b{bit}=0\n" in text for bit in range(6))
    assert "alterparam rng=0\n" in text


def test_deck_without_end_fails(tmp_path):
    base = tmp_path / "base.cir"
    base.write_text("* bench\nxdut a b klobiquad\n")
    with pytest.raises(OpSweepError, match=".end"):
        opsweep.point_deck(base, 27, 3.0, 0, "2m")


def test_expected_sense_follows_temperature_and_passives():
    cold = opsweep.expected_sense("typ", -40, 3.0)
    hot = opsweep.expected_sense("typ", 85, 3.0)
    assert cold == pytest.approx(0.0423, rel=0.03)
    assert hot == pytest.approx(0.0664, rel=0.03)
    assert opsweep.expected_sense("wcs", 27, 3.0) == pytest.approx(opsweep.expected_sense("bcs", 27, 3.0))
    with pytest.raises(StartupError):
        opsweep.expected_sense("worst", 27, 3.0)
