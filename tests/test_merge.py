"""Tests of the script that merges the fingers of an extracted netlist."""

import subprocess
import sys
from pathlib import Path

import pytest

from test_benches import CASES

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "merge_fingers.py"

CASE = CASES / "merge_fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            params = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:5], params)
    return found


def run(tmp_path, source):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                            capture_output=True, text=True)
    return result, target


def test_parallel_fingers_merge(tmp_path):
    result, target = run(tmp_path, CASE)
    assert result.returncode == 0, result.stderr
    merged = devices(target.read_text())
    assert sorted(merged) == ["X0", "X3", "X4"]

    # drain and source swap between fingers; each side keeps its own net's area
    terminals, params = merged["X0"]
    assert terminals == ["OUT", "G", "IN", "VSS"]
    assert params["m"] == "3" and params["mult"] == "3" and params["w"] == "5"
    assert float(params["ad"]) * 3 == pytest.approx(0.725 + 0.725 + 0.725)
    assert float(params["as"]) * 3 == pytest.approx(1.45 + 0.725 + 0.725)
    assert float(params["ps"]) * 3 == pytest.approx(10.58 + 5.29 + 5.29)


def test_other_gate_or_length_stays_apart(tmp_path):
    _, target = run(tmp_path, CASE)
    merged = devices(target.read_text())
    assert "m" not in merged["X3"][1]
    assert merged["X4"][1]["l"] == "1" and "m" not in merged["X4"][1]


def test_wiring_kept(tmp_path):
    _, target = run(tmp_path, CASE)
    text = target.read_text()
    assert "C0 OUT VSS 1.5f" in text
    assert ".subckt pair IN OUT G VSS" in text and ".ends" in text
    assert "5 fingers merged into 3 devices" in text.splitlines()[0]


@pytest.mark.parametrize("old, new", [
    ("w=4 l=0.5", "w=4"),
    ("ps=5.29 w=5 l=1", "ps=5.29 w=5 l=1 m=2"),
    ("as=1.45", "as"),
    ("as=1.45", "as=wide"),
    (".subckt pair IN OUT G VSS", "* no subcircuit"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    source = tmp_path / "garbled.spice"
    text = CASE.read_text()
    assert text.count(old) == 1
    source.write_text(text.replace(old, new))
    result, target = run(tmp_path, source)
    assert result.returncode != 0
    assert not target.exists()


def test_missing_netlist_fails(tmp_path):
    result, target = run(tmp_path, tmp_path / "absent.spice")
    assert result.returncode != 0
    assert not target.exists()


def test_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "caps.spice"
    source.write_text(".subckt caps A B\nC0 A B 1p\n.ends\n")
    result, target = run(tmp_path, source)
    assert result.returncode != 0
    assert not target.exists()
