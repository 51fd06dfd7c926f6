"""Tests of the figures printed by the clock-gate bench."""

import pytest

from test_benches import BenchError, check, run_cell_bench

LOAD = ".include ../build/tahboost_nog.spice"
FIGURES = (
    "clkg_low_min_pct", "pattern_errors", "clkc_errors", "clkg_edge_ns",
    "hold_swing_pct", "supply_nw", "supply_low_nw", "powerup_skips",
)

# Every stand-in runs on a 1 MHz clock and brings a 30 fF phase-generator load
# of its own. The ideal one draws 30 nA from VIN at 0.55 V with REG high and
# 10 nA with REG low.
IDEAL = dict(
    clkg_low_min_pct=100, pattern_errors=0, clkc_errors=0, clkg_edge_ns=16,
    hold_swing_pct=0, supply_nw=0.55 * 30, supply_low_nw=0.55 * 10, powerup_skips=0,
)


def run_gate(folder, case):
    # Each stand-in brings its own phase-generator load, on a 1 MHz clock.
    return run_cell_bench(folder, "gate.sp", "tahboost_gate", case, FIGURES, extra=[".param fclk=1Meg"], drop=[LOAD])


@pytest.fixture
def gate(tmp_path):
    return lambda case: run_gate(tmp_path, case)


# whole pulses

def test_gate_ideal(gate):
    # CLKG follows the 20 ns CLK ramps, so each low pulse lasts exactly half a
    # period at VIN/2 and each edge takes 16 ns from 10 to 90 %.
    figures = gate("gate_ideal.spice")
    check(figures, **IDEAL)


def test_gate_shortest_pulse_first(gate):
    # phase 2 of cycle 1 keeps 60 % of half a period, that of cycle 3 80 %
    figures = gate("gate_short_first.spice")
    check(figures, clkg_low_min_pct=60, pattern_errors=0, clkg_edge_ns=16)


def test_gate_shortest_pulse_second(gate):
    # the same two pulses in the other order
    figures = gate("gate_short_second.spice")
    check(figures, clkg_low_min_pct=60, pattern_errors=0)


# pattern and state

def test_gate_pattern_errors(gate):
    # a phase 2 in cycle 5, where the skip decision of that cycle was due, and
    # none in cycle 7, which decided to pump
    figures = gate("gate_wrong_pattern.spice")
    check(figures, pattern_errors=2, clkg_low_min_pct=100)


def test_gate_hold_moving(gate):
    # HOLD steps from 0 to VIN and back in the middle of a phase 2
    figures = gate("gate_late_hold.spice")
    check(figures, hold_swing_pct=100, pattern_errors=0)


def test_gate_free_clkc(gate):
    # CLKC that ignores REG is high in every one of the 20 cycles that have REG
    # low 0.35 of a period in: 36, 40 and 44 (REG falls at 0, 1/8 and 2/8), 37,
    # 41 ... 65 and 66 to 69 (REG low all cycle), 50, 54, 58, 62 and 70 (REG
    # rises at 3/8 and later).
    figures = gate("gate_free_clkc.spice")
    check(figures, clkc_errors=20, pattern_errors=0)


def test_gate_powerup_in_skip(gate):
    # Both ramped gates come up skipping, and each is read over four cycles.
    figures = gate("gate_powerup_skip.spice")
    check(figures, powerup_skips=8)


# missing clock

def test_gate_undriven_clkg(gate):
    with pytest.raises(BenchError, match="pulse_fall"):
        gate("gate_no_clkg.spice")


def test_gate_no_phase2(gate):
    with pytest.raises(BenchError, match="no low pulse"):
        gate("gate_stuck_high.spice")
