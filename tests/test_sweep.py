"""Tests of the script that writes doc/sweep.md from the model bench runs."""

import importlib.util
import sys
from pathlib import Path

import pytest

from test_benches import CASES

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "sweep.py"
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("sweep_script", SCRIPT)
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

LOG = CASES / "sweep_command.log"


def write_log(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    return log


def test_read_run():
    figures, table = sweep.read_run(LOG)
    assert figures["vout_model"] == 1.4558
    assert figures["efficiency_transistors_pct"] == 67.31
    assert table[0.2] == (25, 1.4538, 63.74)
    assert table[3] == (375, 1.4644, 71.23)


def test_missing_figure_fails(tmp_path):
    log = write_log(tmp_path, LOG.read_text().replace("vout_transistors = 1.4585\n", ""))
    with pytest.raises(ValueError, match="vout_transistors"):
        sweep.read_run(log)


def test_garbled_table_fails(tmp_path):
    log = write_log(tmp_path, LOG.read_text().replace("| 1 | 125 | 1.4629 |", "| 1 | 125 | none |"))
    with pytest.raises(ValueError):
        sweep.read_run(log)


def test_missing_load_fails(tmp_path):
    log = write_log(tmp_path, LOG.read_text().replace("| 0.5 | 62.5 |", "| 0.7 | 62.5 |"))
    with pytest.raises(ValueError, match="loads"):
        sweep.read_run(log)


def test_document_lists_failures():
    good = sweep.read_run(LOG)
    text = sweep.document({("tt", 0.55): (good, None), ("ff_hot", 0.6): (None, "no figure")})
    assert "| tt | 0.55 | 0.2 | 25 | 1.454 | 63.7 |" in text
    assert "| ff_hot | 0.6 | 3 | 375 | failed | failed |" in text
    assert "| tt | 0.55 | 1.4558 | 1.4585 | 0.18 | 67.0 | 67.3 |" in text
    assert "- ff_hot at VIN 0.6 V: no figure" in text


def test_one_run_per_corner(tmp_path):
    with pytest.raises(ValueError, match="0 model runs at tt"):
        sweep.find_log(tmp_path, "tt")
