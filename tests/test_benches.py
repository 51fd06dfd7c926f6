"""Tests of the figures printed by the converter, startup and noload benches."""

import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
BENCHES = TESTS.parent / "benches"
CASES = TESTS / "cases"
CIRCUIT = ".include ../spice/tahboost.spice"
LIBRARY = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice "
TIMEOUT = 120
REL = 0.005

FIGURES = {
    "converter.sp": (
        "vout", "efficiency_pct", "ripple_mv", "qrev_pc", "gate_settle_ns",
        "swing_vdd1", "swing_vdd2", "swing_vout",
        "dead_p1d_p2b_ns", "dead_p2b_p1_ns", "p1d_delay_ns", "off_gnd1_ns", "off_gnd2_ns",
        "off_vdd1_ns", "off_vdd2_ns", "off_i1_ns", "off_i2_ns", "off_vout_ns",
        "off_phase1_ns", "off_phase2_ns", "dead_margin_ns",
    ),
    "startup.sp": ("cycles_to_90", "vout_final", "started", "drift"),
    "noload.sp": ("pin_uw", "vout_noload", "node_max"),
}

# Measures that a bench expects to find nothing in some runs, as sign-off is told.
# A probe that does not exist is still a failure.
CONFIG = tomllib.loads((TESTS.parent / "signoff" / "tahboost.toml").read_text())
MAY_FAIL = {f"{bench['name']}.sp": tuple(bench.get("may_fail", ())) for bench in CONFIG["bench"]}

# stand-in clock of 1 MHz, window from 4 us to 8 us
SHORT = {"fclk": "1Meg", "settle": 4, "window": 4}

# The benches take COUT as 300 pF at the kit's nominal 2 fF/um^2, scaled with
# the MIM corner. Every stand-in adds 40 pF of wire load on VOUT.
COUT = 300e-12
WIRE = 40e-12

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PROBLEM_LINE = re.compile(
    r"^\s*error\b|failed!|checkvalid|aborted|timestep too small", re.IGNORECASE
)


class BenchError(Exception):
    """ngspice reported an error, or a figure is missing or garbled."""


def run_deck(deck, names, may_fail=()):
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=deck.parent,
            capture_output=True, text=True, timeout=TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"{deck}: no result after {TIMEOUT} s")
    if result.returncode < 0:
        pytest.fail(f"{deck}: ngspice crashed (signal {-result.returncode})")

    allowed = re.compile(r"\bmeas\w*\s+(?:tran\s+)?(%s)\b" % "|".join(map(re.escape, may_fail))) if may_fail else None
    problems = [
        line.strip()
        for line in (result.stdout + result.stderr).splitlines()
        if PROBLEM_LINE.search(line)
        and not (allowed and allowed.search(line) and "no such vector" not in line)
    ]
    if result.returncode:
        problems.append(f"ngspice exit status {result.returncode}")

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                problems.append(f"garbled figure: {line.strip()}")
    for name in names:
        if name not in figures:
            problems.append(f"missing figure: {name}")
        elif not math.isfinite(figures[name]):
            problems.append(f"garbled figure: {name} = {figures[name]}")

    if problems:
        raise BenchError(f"{deck}:\n" + "\n".join(problems))
    return figures


def run_bench(folder, bench, case, corner=None, **params):
    lines = (BENCHES / bench).read_text().splitlines()
    assert lines.count(CIRCUIT) == 1, f"{bench} has no single line {CIRCUIT!r}"

    # A .param after the kit's .lib does not override the kit's own parameters,
    # so another corner is chosen in the .lib line itself.
    if corner:
        library = [index for index, line in enumerate(lines) if line.startswith(LIBRARY)]
        assert len(library) == 1, f"{bench} has no single line {LIBRARY!r}"
        lines[library[0]] = LIBRARY + corner

    # The last .param wins, so the overrides follow the bench's own.
    index = lines.index(CIRCUIT)
    lines[index:index + 1] = [f".include {CASES / case}"] + [
        f".param {name}={value}" for name, value in params.items()
    ]

    deck = folder / bench
    deck.write_text("\n".join(lines) + "\n")
    return run_deck(deck, FIGURES[bench], MAY_FAIL.get(bench, ()))


def run_cell_bench(folder, bench, cell, case, figures, extra=(), drop=()):
    """Runs a bench with its cell's netlist swapped for a stand-in.

    The lines of extra follow the stand-in, and each line of drop is taken out
    of the bench; every one of them must be there once.
    """
    circuit = f".include ../build/{cell}.spice"
    lines = (BENCHES / bench).read_text().splitlines()
    for line in (circuit, *drop):
        assert lines.count(line) == 1, f"{bench} has no single line {line!r}"
    for line in drop:
        lines.remove(line)
    index = lines.index(circuit)
    lines[index:index + 1] = [f".include {CASES / case}", *extra]
    deck = folder / bench
    deck.write_text("\n".join(lines) + "\n")
    return run_deck(deck, figures)


def check(figures, **expected):
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=REL, abs=1e-6), name


# ngspice behaviour

def test_ngspice_measures(tmp_path):
    deck = tmp_path / "ngspice_measures.sp"
    shutil.copy(CASES / deck.name, deck)
    figures = run_deck(deck, ("first_fall_us", "swing", "mean", "area_us", "last_level"))

    # first fall after 2.2 us, not the first of the run (0.505 us)
    # triangle 0 V, 1 V, 3 V, 0 V at 0, 1, 2, 3 us
    check(figures, first_fall_us=2.505, swing=3 - 0.5, mean=2.5 / 2, area_us=2.5, last_level=2)


def test_ngspice_missing_crossing(tmp_path):
    deck = tmp_path / "ngspice_no_crossing.sp"
    shutil.copy(CASES / deck.name, deck)
    with pytest.raises(BenchError, match="missing figure: crossing_us"):
        run_deck(deck, ("peak", "crossing_us"))


# converter, steady output

@pytest.fixture(scope="module")
def steady(tmp_path_factory):
    folder = tmp_path_factory.mktemp("steady")
    return run_bench(folder, "converter.sp", "converter_steady.spice", **SHORT)


def test_converter_vout(steady):
    # dips of 40, 40, 20 and 20 mV, each 300 ns wide on average in 1 us
    check(steady, vout=1.5 - 0.3 * (0.04 + 0.04 + 0.02 + 0.02) / 4)


def test_converter_ripple(steady):
    # last cycle only; earlier dips are 40 mV and 200 mV
    check(steady, ripple_mv=20)


def test_converter_reverse_charge(steady):
    # While a dip falls (100 ns), COUT and the wire load give back their
    # capacitance times its depth, and the 2 uA load takes 0.2 pC of it.
    charge = [1e12 * (COUT + WIRE) * depth - 0.2 for depth in (0.04, 0.04, 0.02, 0.02)]
    check(steady, qrev_pc=sum(charge) / 4)


def test_converter_efficiency(steady):
    # no stored energy over whole cycles
    power_load = 2e-6 * 1.491
    power_in = (0.55 - 10 * 6e-6) * 6e-6
    check(steady, efficiency_pct=100 * power_load / power_in)


def test_converter_gate_swings(steady):
    check(steady, swing_vdd1=1.2, swing_vdd2=0.9, swing_vout=0.5)


def test_converter_gate_settling(steady):
    # P2B passes vdd/2 at 55 ns. The SWvout gate passes 1.0 + 0.1 * 0.5 V at
    # 80 + 0.9 * 40 ns, and again after its bounce at 146 ns. The slow early
    # cycles would give 115 ns.
    check(steady, gate_settle_ns=80 + 0.9 * 40 - 55)


# converter, output still charging

@pytest.fixture(scope="module")
def charging(tmp_path_factory):
    folder = tmp_path_factory.mktemp("charging")
    return run_bench(folder, "converter.sp", "converter_charging.spice", **SHORT)


def charging_efficiency(capacitance):
    # output charging from 1.4 V to 1.5 V over the window
    energy_in = (0.55 - 10 * 60e-6) * 60e-6 * 4e-6
    energy_load = 2e-6 * 1.45 * 4e-6
    energy_stored = 0.5 * capacitance * (1.5**2 - 1.4**2)
    return 100 * energy_load / (energy_in - energy_stored)


def test_converter_charging_efficiency(charging):
    check(charging, efficiency_pct=charging_efficiency(COUT + WIRE))


def test_converter_charging_output(charging):
    # the output current never reverses
    check(charging, vout=1.45, ripple_mv=25, qrev_pc=0)


def test_converter_charging_gates(charging):
    # Slow gates in the last cycle only. The SWvout gate passes
    # 0.8 + 0.1 * 0.7 V at 80 + 0.9 * 100 ns, where the early cycles give 61 ns.
    check(charging, swing_vdd1=1.4, swing_vdd2=1.0, swing_vout=0.7)
    check(charging, gate_settle_ns=80 + 0.9 * 100 - 55)


def test_converter_mim_corner(tmp_path):
    # COUT follows the kit's MIM parameter, 2.23 fF/um^2 at its high corner (hh)
    figures = run_bench(tmp_path, "converter.sp", "converter_charging.spice", corner="hh", **SHORT)
    check(figures, efficiency_pct=charging_efficiency(COUT * 2.23 / 2 + WIRE), qrev_pc=0)


# converter, output discharging

def test_converter_discharging(tmp_path):
    # COUT and the wire load give 340 pF times 25 mV every cycle, 8.5 pC, and
    # the 2 uA load takes 2 pC of it.
    figures = run_bench(tmp_path, "converter.sp", "converter_discharging.spice", **SHORT)
    energy_in = (0.55 - 10 * 20e-6) * 20e-6 * 4e-6
    energy_load = 2e-6 * 1.55 * 4e-6
    energy_stored = 0.5 * (COUT + WIRE) * (1.5**2 - 1.6**2)
    check(
        figures, vout=1.55, ripple_mv=25, qrev_pc=1e12 * (COUT + WIRE) * 0.025 - 2,
        efficiency_pct=100 * energy_load / (energy_in - energy_stored),
    )


@pytest.mark.xfail(strict=True, reason="COUT's current comes from the bench's own copy, which does not see a DUT without COUT")
def test_converter_missing_cout(tmp_path):
    with pytest.raises(BenchError):
        run_bench(tmp_path, "converter.sp", "converter_no_cout.spice", **SHORT)


def test_converter_missing_wire(tmp_path):
    with pytest.raises(BenchError, match=r"xdut\.cwire_vout"):
        run_bench(tmp_path, "converter.sp", "converter_no_wire.spice", **SHORT)


def test_converter_missing_p2b(tmp_path):
    with pytest.raises(BenchError, match=r"xdut\.p2b"):
        run_bench(tmp_path, "converter.sp", "converter_no_p2b.spice", **SHORT)


# start-up, 100 cycles at 1 MHz

def exponential_average(begin, end):
    # 1.2 V with an 8 us time constant, averaged from begin to end in us
    return 1.2 * (1 - 8 / (end - begin) * (math.exp(-begin / 8) - math.exp(-end / 8)))


def exponential_drift():
    final = exponential_average(90, 100)
    return (final - exponential_average(80, 90)) / (final + 1e-3)


def test_startup_exponential(tmp_path):
    # Settles at 1.2 V, above 2.3 * 0.5 V. The dip at 30 us gives a second
    # 90 % crossing near 31.5 us, which must not count.
    figures = run_bench(tmp_path, "startup.sp", "startup_exponential.spice", fclk="1Meg", vdd=0.5)
    check(figures, cycles_to_90=8 * math.log(10), vout_final=1.2, started=1)
    assert figures["drift"] == pytest.approx(exponential_drift(), rel=0.05)


def test_startup_below_floor(tmp_path):
    # same output, below 2.3 * 0.55 V
    figures = run_bench(tmp_path, "startup.sp", "startup_exponential.spice", fclk="1Meg", vdd=0.55)
    check(figures, cycles_to_90=1e4, vout_final=1.2, started=0)
    assert figures["drift"] == pytest.approx(exponential_drift(), rel=0.05)


def test_startup_still_rising(tmp_path):
    # Averages over 90-100 us and 80-90 us are the ramp at 95 us and
    # 85 us. Without the drift check this would pass at 85.5 cycles.
    figures = run_bench(tmp_path, "startup.sp", "startup_rising.spice", fclk="1Meg", vdd=0.5)
    final = 0.015 * 95
    before = 0.015 * 85
    check(figures, cycles_to_90=1e4, vout_final=final, started=0, drift=(final - before) / final)


def test_startup_sagging(tmp_path):
    # Falling output, so a drift with its sign kept would pass at 7.8 cycles.
    figures = run_bench(tmp_path, "startup.sp", "startup_sagging.spice", fclk="1Meg", vdd=0.5)
    final = 1.6 - 0.0025 * (95 - 10)
    before = 1.6 - 0.0025 * (85 - 10)
    check(figures, cycles_to_90=1e4, vout_final=final, started=0, drift=(before - final) / final)


def test_startup_shorted_output(tmp_path):
    figures = run_bench(tmp_path, "startup.sp", "startup_shorted.spice", fclk="1Meg", vdd=0.5)
    check(figures, cycles_to_90=1e4, vout_final=0, started=0)


# no load

def noload_power_uw(capacitance):
    # output giving up energy from 1.6 V to 1.5 V over the window
    energy_in = (0.55 - 10 * 20e-6) * 20e-6 * 4e-6
    energy_stored = 0.5 * capacitance * (1.5**2 - 1.6**2)
    return 1e6 * (energy_in - energy_stored) / 4e-6


def test_noload_discharging(tmp_path):
    figures = run_bench(tmp_path, "noload.sp", "noload_discharging.spice", **SHORT)
    check(figures, pin_uw=noload_power_uw(COUT + WIRE), vout_noload=1.55)


def test_noload_mim_corner(tmp_path):
    # COUT at the kit's low MIM corner (ll), 1.78 fF/um^2
    figures = run_bench(tmp_path, "noload.sp", "noload_discharging.spice", corner="ll", **SHORT)
    check(figures, pin_uw=noload_power_uw(COUT * 1.78 / 2 + WIRE))


def test_noload_highest_node(tmp_path):
    # C1T peaks at 1.75 V, over the SWvdd1 gate (1.7 V), the SWvout gate
    # (1.62 V) and VOUT (1.6 V at the window's start). The 2.5 V spikes lie
    # before the window.
    figures = run_bench(tmp_path, "noload.sp", "noload_discharging.spice", **SHORT)
    check(figures, node_max=1.75)


def test_noload_highest_node_last(tmp_path):
    # the SWvout gate (1.8 V), measured last, over C1T (1.65 V)
    figures = run_bench(tmp_path, "noload.sp", "noload_gate_peak.spice", **SHORT)
    check(figures, node_max=1.8)


def test_noload_missing_gates(tmp_path):
    with pytest.raises(BenchError, match=r"xcore\.gate_vdd1"):
        run_bench(tmp_path, "noload.sp", "noload_no_gates.spice", **SHORT)


def test_noload_missing_wire(tmp_path):
    with pytest.raises(BenchError, match=r"xdut\.cwire_vout"):
        run_bench(tmp_path, "noload.sp", "noload_no_wire.spice", **SHORT)
