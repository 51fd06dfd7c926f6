"""Tests of the figures printed by the reference bench."""

import pytest

from test_benches import BenchError, check, run_cell_bench

FIGURES = (
    "vref_mv", "ref_supply_na", "ref_low_mv",
    "ref_over_10us_mv", "ref_over_100us_mv", "ref_over_1ms_mv",
)


def reference(folder, case):
    return run_cell_bench(folder, "reference.sp", "tahboost_ref", case, FIGURES)


@pytest.fixture(scope="module")
def dips(tmp_path_factory):
    return reference(tmp_path_factory.mktemp("dips"), "reference_dips.spice")


def test_reference_final(dips):
    # 1.2 nA steady; the 50 nA drawn from 1 ms to 8.9 ms must not count
    check(dips, vref_mv=300, ref_supply_na=1.2)


def test_reference_settling(dips):
    # 390, 330 and 302 mV at 10 us, 100 us and 1 ms after the ramp ends at 40 us
    check(dips, ref_over_10us_mv=90, ref_over_100us_mv=30, ref_over_1ms_mv=2)


def test_reference_lowest(dips):
    # The deeper dip comes second. VREF starts from zero with the ramp, which
    # must not count.
    check(dips, ref_low_mv=-5)


def test_reference_lowest_first(tmp_path):
    check(reference(tmp_path, "reference_dips_swapped.spice"), ref_low_mv=-5)


def test_reference_still_moving(tmp_path):
    with pytest.raises(BenchError, match="still moves"):
        reference(tmp_path, "reference_drifting.spice")


def test_reference_missing_output(tmp_path):
    with pytest.raises(BenchError, match="missing figure: vref_mv"):
        reference(tmp_path, "reference_no_vref.spice")
