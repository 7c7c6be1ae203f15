import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASE = Path(__file__).parent / "cases" / "fingers.spice"


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)


def instances(path):
    found = {}
    for line in path.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "XC":
            found[tokens[0]] = tokens
    return found


def parameters(tokens):
    return {key: float(value) for key, value in (t.split("=") for t in tokens if "=" in t)}


@pytest.fixture
def merged(tmp_path):
    target = tmp_path / "merged.spice"
    result = run(CASE, target)
    assert result.returncode == 0, result.stderr
    return target


def test_header_names_the_script(merged):
    first = merged.read_text().splitlines()[0]
    assert first.startswith("*") and "layout/merge_fingers.py" in first


def test_fingers_become_one_instance(merged):
    found = instances(merged)
    assert not {"X1", "X2", "X6"} & set(found)
    pmos = parameters(found["X0"])
    assert pmos["m"] == 3
    # y side: 0.58 + 0.58 + 1.16, vdd side: 1.16 + 0.58 + 0.58
    assert pmos["ad"] * 3 == pytest.approx(2.32)
    assert pmos["as"] * 3 == pytest.approx(2.32)
    assert pmos["pd"] * 3 == pytest.approx(17.16)
    assert pmos["ps"] * 3 == pytest.approx(17.16)
    nmos = parameters(found["X3"])
    assert nmos["m"] == 2
    assert nmos["ad"] * 2 == pytest.approx(0.435)
    assert nmos["pd"] * 2 == pytest.approx(3.87)
    assert nmos["as"] * 2 == pytest.approx(0.58)


def test_other_devices_untouched(merged):
    found = instances(merged)
    source = instances(CASE)
    for name in ("X4", "X5", "X7", "X8"):
        assert found[name] == source[name]


def test_capacitors_summed(merged):
    found = instances(merged)
    assert set(name for name in found if name.startswith("C")) == {"Cw0", "Cw2", "Cw3"}
    assert float(found["Cw0"][3]) == pytest.approx(6.5e-16)
    assert float(found["Cw3"][3]) == pytest.approx(4e-16)
    assert found["Cw2"] == instances(CASE)["Cw2"]


def test_unknown_line_refused(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(CASE.read_text().replace(".ends inv", "L1 a y 1n\n.ends inv"))
    result = run(broken, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "line" in result.stderr and "L1" in result.stderr
    assert not (tmp_path / "out.spice").exists()
