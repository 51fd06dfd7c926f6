"""Tests of the phase-generator bench and of the dead-time figures of the converter bench."""

import pytest

from test_benches import FIGURES, SHORT, BenchError, check, run_bench

NOG_FIGURES = ("dead_p1d_p2b_ns", "dead_p2b_p1_ns", "p1d_delay_ns", "supply_na")

# gates driven to 0.55 V, off within 0.055 V of VIN (0.55 V less 10 Ohm times the stand-in's 6 uA)
VIN = 0.55 - 10 * 6e-6
LEVEL = (VIN - 0.055) / 0.55


@pytest.fixture
def nog(monkeypatch, tmp_path):
    monkeypatch.setitem(FIGURES, "nog.sp", NOG_FIGURES)
    return lambda case: run_bench(tmp_path, "nog.sp", case, **SHORT)


# phase generator, 1 MHz clock

def test_nog_in_order(nog):
    # P1D falls through 0.275 V at 550 ns and P2B at 620 ns. P2B rises at
    # 40 ns, P1 at 80 ns and P1D at 140 ns.
    check(nog("nog_in_order.spice"), dead_p1d_p2b_ns=70, dead_p2b_p1_ns=40, p1d_delay_ns=60)


def test_nog_overlap(nog):
    # P2B falls at 520 ns, before P1D, and P1 rises at 20 ns, before P2B.
    check(nog("nog_overlap.spice"), dead_p1d_p2b_ns=-30, dead_p2b_p1_ns=-20, p1d_delay_ns=120)


def test_nog_supply_current(nog):
    # 30 nA and 100 fC a cycle after 4 us; the 500 nA before it must not count
    check(nog("nog_in_order.spice"), supply_na=130)


def test_nog_undriven_p1d(nog):
    with pytest.raises(BenchError, match="p1d"):
        nog("nog_no_p1d.spice")


# converter dead times and switch turn-off, 1 MHz clock

def test_converter_dead_times(tmp_path):
    # P2B falls through 0.275 V at 55 ns and rises at 505 ns, P1 at 545 ns and
    # 965 ns, P1D at 575 ns and 975 ns.
    figures = run_bench(tmp_path, "converter.sp", "converter_steady.spice", **SHORT)
    check(figures, dead_p1d_p2b_ns=1055 - 975, dead_p2b_p1_ns=545 - 505, p1d_delay_ns=575 - 545)

    # SWgnd1 and SWgnd2 fall from 0.55 V over 40 ns and 20 ns. C1T and C2T
    # fall from 985 ns over 40 ns and 20 ns, the SWvdd2 gate sitting at 0.2 V.
    check(figures, off_gnd1_ns=0.9 * 40, off_gnd2_ns=0.9 * 20)
    check(figures, off_vdd1_ns=985 + 0.9 * 40 - 975, off_vdd2_ns=985 + 20 * (0.55 - 0.255) / 0.55 - 975)
    check(figures, off_i1_ns=40 * LEVEL, off_i2_ns=20 * LEVEL)

    # The SWvout gate rises by 0.5 V from 600 ns over 40 ns, while the output
    # recovers from a 20 mV dip over 400 ns to 700 ns.
    rise = (0.5 - 0.02 + 0.02 * 200 / 300 - 0.055) / (0.5 / 40 - 0.02 / 300)
    check(figures, off_vout_ns=600 + rise - 545)

    # the phase-2 edge is worse: 40 - 2 * 36 against 80 - 2 * 46
    check(figures, off_phase1_ns=46, off_phase2_ns=40 * LEVEL, dead_margin_ns=40 - 2 * 40 * LEVEL)
    check(figures, off_vdd1_ns=46, off_gnd1_ns=36)


def test_converter_reordered(tmp_path):
    # SWgnd1 falls over 200 ns and SWi2 rises over 60 ns, so they are now the
    # slowest of their edges. P1 rises at 485 ns, 20 ns before P2B. The
    # phase-1 edge is now the worse, 80 - 2 * 180 against -20 - 2 * 54.
    figures = run_bench(tmp_path, "converter.sp", "converter_reordered.spice", **SHORT)
    check(figures, dead_p2b_p1_ns=485 - 505, p1d_delay_ns=575 - 485)
    check(figures, off_phase1_ns=0.9 * 200, off_phase2_ns=60 * LEVEL)
    check(figures, dead_margin_ns=80 - 2 * 0.9 * 200)


def test_converter_missing_phases(tmp_path):
    with pytest.raises(BenchError, match=r"xdut\.p1"):
        run_bench(tmp_path, "converter.sp", "converter_no_phases.spice", **SHORT)
