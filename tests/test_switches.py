"""Tests of the SWvdd gate figure of the switches bench."""

import pytest

from test_benches import FIGURES, BenchError, check, run_bench

SWITCH_FIGURES = (
    "ground1_on_kohm", "ground2_on_kohm", "vdd1_on_kohm", "vdd2_on_kohm",
    "i1_off_na", "i2_off_na", "vout_off_na", "i2_on_kohm", "i1_on_kohm", "vout_on_kohm",
    "ground1_off_na", "ground2_off_na", "vdd1_off_na", "vdd2_off_na", "vdd_gate_lag_mv",
)


@pytest.fixture
def switches(monkeypatch, tmp_path):
    monkeypatch.setitem(FIGURES, "switches.sp", SWITCH_FIGURES)
    return lambda case: run_bench(tmp_path, "switches.sp", case)


# The stand-in gates sit 0.2 V lower in the phase-2 on state and far above
# their nodes in phase 1, so only the phase-2 off state gives these figures.

def test_gate_lag_vdd1_worse(switches):
    check(switches("switches_vdd1_worse.spice"), vdd_gate_lag_mv=70)


def test_gate_lag_vdd2_worse(switches):
    check(switches("switches_vdd2_worse.spice"), vdd_gate_lag_mv=45)


def test_gate_lag_above_node(switches):
    # gates 20 mV and 60 mV over their nodes keep their sign
    check(switches("switches_above_node.spice"), vdd_gate_lag_mv=-20)


def test_gate_lag_missing_gate(switches):
    with pytest.raises(BenchError, match=r"xcore\.gate_vdd2"):
        switches("switches_no_gate_vdd2.spice")
