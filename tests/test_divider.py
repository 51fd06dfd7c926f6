"""Tests of the figures printed by the divider bench."""

import pytest

from test_benches import BenchError, check, run_cell_bench

FIGURES = ("div_error_mv", "div_step_pct", "div_settle_us", "div_current_na")

# A 50 mV step of VOUT at 20 us moves the tap by 12.5 mV. The stand-ins' lag
# runs linearly from 1 mV at 20.02 us to zero at 120 us, so it is
# 1 - 0.98/99.98 mV at 1 us after the step.
SHARE = 12.5
LAG = 1 - 0.98 / 99.98


def divider(folder, case):
    return run_cell_bench(folder, "divider.sp", "tahboost_div", case, FIGURES)


@pytest.fixture(scope="module")
def overshoot(tmp_path_factory):
    return divider(tmp_path_factory.mktemp("overshoot"), "divider_late_overshoot.spice")


def test_divider_error_and_current(overshoot):
    # 2 nA before the step; the 5 nA drawn after it must not count
    check(overshoot, div_error_mv=1, div_current_na=2)


def test_divider_step(overshoot):
    check(overshoot, div_step_pct=100 * (SHARE - LAG) / SHARE)


def test_divider_settling(overshoot):
    # The overshoot falls from 0.5 mV at 300 us to zero at 500 us and leaves
    # the 0.125 mV band at 450 us, 430 us after the step.
    check(overshoot, div_settle_us=430)


def test_divider_undershoot(tmp_path):
    # signs swapped: the tap ahead of VOUT at the step, and a late undershoot
    figures = divider(tmp_path, "divider_late_undershoot.spice")
    check(figures, div_step_pct=100 * (SHARE + LAG) / SHARE, div_settle_us=430)


def test_divider_unsettled(tmp_path):
    with pytest.raises(BenchError, match="not settled"):
        divider(tmp_path, "divider_unsettled.spice")


def test_divider_missing_output(tmp_path):
    with pytest.raises(BenchError, match="missing figure: div_step_pct"):
        divider(tmp_path, "divider_no_vdiv.spice")
