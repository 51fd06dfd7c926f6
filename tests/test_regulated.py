"""Tests of the regulated-mode benches: regulated, reg_mode, controller and the regulated start-up."""

import math

import pytest

from test_benches import COUT, FIGURES, WIRE, BenchError, check, run_bench

# stand-in clock of 1 MHz, window from 4 us to 10 us
REGULATED = {"fclk": "1Meg", "settle": 4, "window": 6}
REGULATED_FIGURES = ("vout", "ripple_mv", "efficiency_pct", "pin_uw", "node_max", "cycles_between", "vref")

# the stand-in draws 6 uA through the 10 Ohm source
VIN = 0.55 - 10 * 6e-6


@pytest.fixture
def regulated(monkeypatch, tmp_path):
    monkeypatch.setitem(FIGURES, "regulated.sp", REGULATED_FIGURES)
    return lambda case, **params: run_bench(tmp_path, "regulated.sp", case, **{**REGULATED, **params})


# regulated output

def test_regulated_transfers(regulated):
    # Transfers at 4.505 and 7.505 us in the window, so energy is taken over
    # 4.005 to 7.005 us, one whole period of the 30 mV saw, with nothing stored.
    figures = regulated("regulated_transfers.spice")
    check(figures, vout=1.245, ripple_mv=30, cycles_between=3, vref=0.3)
    check(figures, efficiency_pct=100 * 2e-6 * 1.245 / (VIN * 6e-6), pin_uw=1e6 * VIN * 6e-6)


def test_regulated_light_load(regulated):
    # a tenth of the load, the input unchanged
    figures = regulated("regulated_transfers.spice", iload="0.2u")
    check(figures, efficiency_pct=100 * 0.2e-6 * 1.245 / (VIN * 6e-6), pin_uw=1e6 * VIN * 6e-6)


def test_regulated_one_transfer(regulated):
    # A single transfer in the window tells nothing of a whole regulation
    # cycle, so both figures are set to fail their limits.
    figures = regulated("regulated_one_transfer.spice")
    check(figures, vout=1.245, ripple_mv=30, cycles_between=0, efficiency_pct=0, pin_uw=1e6)


def test_regulated_no_load(regulated):
    # One transfer, at 5.505 us. Over 5.005 to 7.005 us the input takes 2 uA us
    # idle and 8 uA us more, and COUT and the wire take 340 pF times 28.6 mV.
    # Over the two idle cycles after it VOUT falls 1 mV a microsecond, 0.34 uA,
    # so the idle time of a regulation cycle is 28.6 us at 1 uA of input.
    figures = regulated("regulated_noload.spice", iload=0)
    idle_power = (0.55 - 10 * 1e-6) * 1e-6
    transfer_energy = idle_power * 2e-6 + ((0.55 - 10 * 11e-6) * 11e-6 - idle_power) * 0.8e-6
    idle_time = (COUT + WIRE) * (0.03 - 1.4e-3) / ((COUT + WIRE) * 1e3)
    pin_uw = 1e6 * (transfer_energy + idle_power * idle_time) / (2e-6 + idle_time)
    check(figures, cycles_between=0, efficiency_pct=0, pin_uw=pin_uw)


def test_regulated_highest_node(regulated):
    # C1T (1.5 V) over the SWvdd1 gate (1.4 V), the SWvout gate (1.3 V) and
    # VOUT (1.26 V). The 2.5 V spikes come before the first phase 2.
    check(regulated("regulated_transfers.spice"), node_max=1.5)


def test_regulated_highest_node_last(regulated):
    # the SWvout gate (1.62 V) over the SWvdd1 gate (1.5 V) and C1T (1.45 V)
    check(regulated("regulated_gate_peak.spice"), node_max=1.62)


def test_regulated_missing_controller(regulated):
    with pytest.raises(BenchError, match=r"xreg\.vref"):
        regulated("regulated_no_controller.spice")


# regulated start-up

def test_startup_regulated_floor(tmp_path):
    # The stand-in settles at 1.2 V, under 2.3 * 0.55 V but over the 1.15 V
    # that a regulated output must reach.
    figures = run_bench(tmp_path, "startup.sp", "startup_exponential.spice", fclk="1Meg", vdd=0.55, reg=1)
    check(figures, cycles_to_90=8 * math.log(10), vout_final=1.2, started=1)


def test_startup_regulated_shorted(tmp_path):
    figures = run_bench(tmp_path, "startup.sp", "startup_shorted.spice", fclk="1Meg", vdd=0.5, reg=1)
    check(figures, cycles_to_90=1e4, started=0)


# controller supply

CONTROLLER = {"fclk": "1Meg", "settle": 4, "window": 8, "vout": 1.1}
CONTROLLER_FIGURES = ("supply_nw", "vin_nw", "divider_nw", "clkg_low_pct")


@pytest.fixture
def controller(monkeypatch, tmp_path):
    monkeypatch.setitem(FIGURES, "controller.sp", CONTROLLER_FIGURES)
    return lambda case: run_bench(tmp_path, "controller.sp", case, **CONTROLLER)


def test_controller_supply(controller):
    # 10 nA at 0.55 V less 10 Ohm, and 1 nA at 1.1 V less 10 Ohm
    figures = controller("controller_parts.spice")
    vin_nw = 1e9 * (0.55 - 10 * 10e-9) * 10e-9
    divider_nw = 1e9 * 1.1 * (1.1 / (1.1e9 + 10))
    check(figures, vin_nw=vin_nw, divider_nw=divider_nw, supply_nw=vin_nw + divider_nw)


def test_controller_clock_low_time(controller):
    # CLKG is low for 300 ns of every 1 us
    check(controller("controller_parts.spice"), clkg_low_pct=30)


def test_controller_missing(controller):
    with pytest.raises(BenchError, match=r"tahboost_reg"):
        controller("controller_no_reg.spice")


# mode changes

MODE = {"fclk": "1Meg", "settle": 4, "spacing": 3}
MODE_FIGURES = ("clkg_low_min_pct", "pulses", "vout_lowest")


@pytest.fixture
def mode(monkeypatch, tmp_path):
    monkeypatch.setitem(FIGURES, "reg_mode.sp", MODE_FIGURES)
    return lambda case, **params: run_bench(tmp_path, "reg_mode.sp", case, **{**MODE, **params})


def test_mode_shortest_pulse(mode):
    # Pulses of 500 ns from 4.505 us to 53.505 us, the last cut by the end of
    # the run at 54 us, less the three of cycles 10 to 12. The pulse of cycle 20
    # ends at 20.7 us (195 ns), and that of cycle 40 at 40.8 us (295 ns).
    # The 1.0 V dip lies before the settling.
    figures = mode("reg_mode_pulses.spice")
    check(figures, clkg_low_min_pct=100 * 195e-9 / 500e-9, pulses=50 - 3, vout_lowest=1.2)


def test_mode_shortest_pulse_last(mode):
    # the shorter pulse in cycle 40 (195 ns), the other in cycle 20 (295 ns)
    figures = mode("reg_mode_swapped.spice")
    check(figures, clkg_low_min_pct=100 * 195e-9 / 500e-9, pulses=50 - 3)


def test_mode_no_pulse(mode):
    # A clock that never falls shows nothing of the gate, and fails the row.
    figures = mode("reg_mode_no_pulses.spice")
    check(figures, clkg_low_min_pct=0, pulses=0)
