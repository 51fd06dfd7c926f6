"""Tests of the figures printed by the comparator bench, on behavioural stand-ins."""

import pytest

from test_benches import BenchError, check, run_cell_bench

FIGURES = ("decision_ns", "decision_p_ns", "decision_n_ns", "reset_ns", "quiet_na", "supply_nw")


def run_comparator(folder, case):
    # The stand-ins are timed for a 1 MHz clock, and the last .param wins.
    return run_cell_bench(folder, "comparator.sp", "tahboost_cmp", case, FIGURES, extra=[".param fclk=1Meg"])


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return run_comparator(tmp_path_factory.mktemp("known"), "comparator_known.spice")


def test_comparator_decision_times(known):
    # OUTP falls 150 ns and 250 ns after CLK rises, OUTN 350 ns and 300 ns
    check(known, decision_p_ns=250, decision_n_ns=350, decision_ns=350)


def test_comparator_reset_time(known):
    # outputs back at VIN/2 30, 20, 40 and 60 ns after CLK falls
    check(known, reset_ns=60)


def test_comparator_supply(known):
    # 20 nA at 0.5 V, and 0.1 pC a cycle at 1 MHz that the quiet windows miss
    check(known, quiet_na=20, supply_nw=0.5 * 20e-9 * 1e9 + 0.5 * 0.1e-12 * 1e6 * 1e9)


def test_comparator_slower_first(tmp_path):
    # OUTP at 400 ns and 350 ns, OUTN at 100 ns and 180 ns, resets of 70, 45, 15 and 35 ns
    figures = run_comparator(tmp_path, "comparator_order.spice")
    check(figures, decision_p_ns=400, decision_n_ns=180, decision_ns=400, reset_ns=70)


def test_comparator_swapped_polarity(tmp_path):
    with pytest.raises(BenchError, match=r"fall2 .*failed"):
        run_comparator(tmp_path, "comparator_swapped.spice")


def test_comparator_both_outputs_fall(tmp_path):
    with pytest.raises(BenchError, match=r"fall2 .*failed"):
        run_comparator(tmp_path, "comparator_both.spice")


def test_comparator_missing_output(tmp_path):
    with pytest.raises(BenchError, match=r"fall5 .*failed"):
        run_comparator(tmp_path, "comparator_no_outn.spice")
