import re
import subprocess
import sys
from pathlib import Path

import pytest

from tests.cases import rule_layouts

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?[0-9]+(?:\.[0-9]+)?)$")

# the printed figures carry a tenth of a database unit, the measurement is good to one
DBU = 0.001

MEASURED = [name for name, case in rule_layouts.CASES.items() if case()[1] is not None]
REFUSED = [name for name, case in rule_layouts.CASES.items() if case()[1] is None]


def run(path, top=rule_layouts.TOP):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path), top],
                          capture_output=True, text=True, cwd=ROOT, timeout=300)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        assert match[1] not in found, f"{match[1]} printed twice"
        found[match[1]] = float(match[2])
    return found


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    return rule_layouts.write(tmp_path_factory.mktemp("rule_layouts"))


@pytest.mark.parametrize("name", MEASURED)
def test_drawn_figures(layouts, name):
    path, expected = layouts[name]
    result = run(path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert sorted(found) == sorted(expected)
    assert found["spacing_violations"] == expected["spacing_violations"]
    for figure, value in expected.items():
        assert found[figure] == pytest.approx(value, abs=DBU), figure


def test_cases_cover_every_rule(layouts):
    broken = {figure for name in MEASURED if layouts[name][1]["spacing_violations"] == 1
              for figure in layouts[name][1] if figure.endswith("_space_um")}
    for metal in ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"):
        assert f"{metal}_wide_space_um" in broken
    assert any(figure.endswith("_very_wide_space_um") for figure in broken)
    assert layouts["lu_b_beyond"][1]["lu_b_max_um"] > 20.0
    assert layouts["inside_rules"][1]["lu_b_max_um"] <= 20.0


@pytest.mark.parametrize("name", REFUSED)
def test_no_activ_refused(layouts, name):
    result = run(layouts[name][0])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no Activ" in result.stderr


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "does not exist" in result.stderr


@pytest.mark.parametrize("content", [b"", b"not a layout\n", bytes(range(256)) * 8])
def test_unreadable_file(tmp_path, content):
    path = tmp_path / "bad.gds"
    path.write_bytes(content)
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "could not be read" in result.stderr


def test_truncated_file(layouts, tmp_path):
    path = tmp_path / "cut.gds"
    path.write_bytes(Path(layouts["inside_rules"][0]).read_bytes()[:300])
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_top_cell(layouts):
    result = run(layouts["inside_rules"][0], "hemcurve_core")
    assert result.returncode != 0
    assert "no cell hemcurve_core" in result.stderr
