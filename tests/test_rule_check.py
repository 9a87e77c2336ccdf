import json
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import rule_check  # noqa: E402

CASES = json.loads((ROOT / "tests" / "cases" / "rule_cases.json").read_text())


def write_case(shapes, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for name, boxes in shapes.items():
        layer = layout.layer(*rule_check.LAYERS[name])
        for box in boxes:
            cell.shapes(layer).insert(db.DBox(*box))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("name", sorted(CASES))
def test_case_fails_exactly_its_rules(name, tmp_path):
    results = rule_check.check(write_case(CASES[name]["shapes"], tmp_path / f"{name}.gds"))
    assert sorted(rule for rule, places in results.items() if places) == sorted(CASES[name]["fails"])


def test_only_the_far_end_of_a_long_active_is_out_of_reach(tmp_path):
    case = CASES["far_end_of_long_active"]
    places = rule_check.check(write_case(case["shapes"], tmp_path / "long.gds"))["LU.b"]
    assert len(places) == 1
    assert places[0].left == pytest.approx(case["beyond_from_x"], abs=0.05)
    assert places[0].right == pytest.approx(30.0)


def test_command_passes_and_fails_by_exit_code(tmp_path):
    clean = write_case(CASES["metal1_wide_clear"]["shapes"], tmp_path / "clean.gds")
    close = write_case(CASES["metal1_wide_too_close"]["shapes"], tmp_path / "close.gds")
    script = ROOT / "scripts" / "rule_check.py"
    assert subprocess.run([sys.executable, script, clean], capture_output=True).returncode == 0
    failed = subprocess.run([sys.executable, script, close], capture_output=True, text=True)
    assert failed.returncode == 1 and "M1.e    FAIL 1" in failed.stdout


def test_missing_layout_cannot_be_checked(tmp_path):
    with pytest.raises(rule_check.CannotCheck):
        rule_check.check(tmp_path / "absent.gds")
    result = subprocess.run([sys.executable, ROOT / "scripts" / "rule_check.py", tmp_path / "absent.gds"], capture_output=True)
    assert result.returncode == 2


def test_garbled_layout_cannot_be_checked(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(rule_check.CannotCheck):
        rule_check.check(garbled)


def test_empty_layout_cannot_be_checked(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(rule_check.CannotCheck):
        rule_check.check(tmp_path / "empty.gds")
