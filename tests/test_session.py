import re
import shutil
from pathlib import Path

import pytest

from measure.session import Session, SessionError

CASES = Path(__file__).parent / "cases"


def divider_voltage(output):
    for line in output:
        match = re.match(r"\s*v\(out\)\s*=\s*(\S+)", line)
        if match:
            return float(match.group(1))
    raise AssertionError(f"no v(out) in {output}")


@pytest.fixture
def deck(tmp_path):
    return Path(shutil.copy(CASES / "divider.cir", tmp_path))


def test_alterparam_and_reset_in_one_process(deck):
    with Session(deck, deck.parent) as session:
        first = divider_voltage(session.run("op", "print v(out)"))
        session.run("alterparam rtop=3k", "reset")
        second = divider_voltage(session.run("op", "print v(out)"))
    assert first == pytest.approx(0.5, rel=1e-6)
    assert second == pytest.approx(0.25, rel=1e-6)


def test_wrdata_writes_a_file(deck):
    with Session(deck, deck.parent) as session:
        session.run("op", f"wrdata {deck.parent / 'op.txt'} v(out)")
    assert (deck.parent / "op.txt").read_text().split()[-1].startswith("5.0")


def test_unknown_command_raises(deck):
    with Session(deck, deck.parent) as session:
        with pytest.raises(SessionError, match="no such command"):
            session.run("frobnicate")
        assert divider_voltage(session.run("op", "print v(out)")) == pytest.approx(0.5)


def test_missing_vector_raises(deck):
    with Session(deck, deck.parent) as session:
        with pytest.raises(SessionError, match="ngspice error"):
            session.run("op", "print v(nowhere)")


def test_deck_that_does_not_parse_raises(tmp_path):
    deck = Path(shutil.copy(CASES / "broken.cir", tmp_path))
    with pytest.raises(SessionError):
        with Session(deck, tmp_path):
            pass


def test_missing_deck_raises(tmp_path):
    with pytest.raises(SessionError, match="no such deck"):
        Session(tmp_path / "absent.cir", tmp_path).start()


def test_slow_command_hits_the_poll_limit(deck):
    session = Session(deck, deck.parent, poll_seconds=0.05)
    with session:
        with pytest.raises(SessionError, match="no answer"):
            session.run("shell sleep 2", polls=4)


def test_ngspice_ending_raises(deck):
    with Session(deck, deck.parent) as session:
        with pytest.raises(SessionError, match="ended"):
            session.run("quit")
