import subprocess
import sys
from pathlib import Path

import pytest

from layout import rules
from tests.cases import rule_layouts

ROOT = Path(__file__).resolve().parents[1]
CASE_FOLDER = ROOT / "build" / "rule_cases"


@pytest.fixture(scope="module")
def cases():
    return rule_layouts.write_all(CASE_FOLDER)


@pytest.mark.parametrize("name", sorted(rule_layouts.CASES))
def test_each_case_fires_exactly_its_rules(cases, name):
    expected = rule_layouts.CASES[name][1]
    found = rules.check(cases[name], rule_layouts.TOP)
    assert sorted({violation.rule for violation in found}) == sorted(expected)


def test_close_wide_lines_report_their_gap_once(cases):
    found = rules.check(cases["metal1_wide_close"], rule_layouts.TOP)
    assert len(found) == 1
    assert "0.180 um" in found[0].text
    assert "over 2.00 um" in found[0].text


def test_plate_rule_needs_the_larger_space(cases):
    found = rules.check(cases["metal2_plate_close"], rule_layouts.TOP)
    assert [violation.text.split(" um")[0] for violation in found] == ["0.500"]
    assert "under 0.6 um" in found[0].text


def test_far_end_of_a_strip_is_the_part_reported(cases):
    found = rules.check(cases["lub_far_end"], rule_layouts.TOP)
    assert len(found) == 1
    box = found[0].box
    # the tie's right edge is at x = 0, so the strip is out of reach from x = 20 um on
    assert box.left == pytest.approx(20.0, abs=0.05)
    assert box.right == pytest.approx(50.0)


def test_command_line_exit_codes(cases, tmp_path):
    script = ROOT / "layout" / "rules.py"

    def run(*arguments):
        return subprocess.run([sys.executable, str(script), *map(str, arguments)], capture_output=True,
                              text=True, cwd=ROOT)

    clean = run(cases["metal1_wide_clear"], rule_layouts.TOP)
    assert clean.returncode == 0 and "clean" in clean.stdout
    dirty = run(cases["lub_far_end"], rule_layouts.TOP)
    assert dirty.returncode == 1 and "LU.b" in dirty.stdout

    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is no layout\n")
    for arguments in ((tmp_path / "missing.gds", rule_layouts.TOP), (garbled, rule_layouts.TOP),
                      (cases["lub_near"], "no_such_cell")):
        failed = run(*arguments)
        assert failed.returncode == 2, arguments
        assert failed.stderr.startswith("error:")


def test_empty_cell_is_an_error(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.create_cell(rule_layouts.TOP)
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(rules.RuleError, match="empty"):
        rules.check(path, rule_layouts.TOP)
