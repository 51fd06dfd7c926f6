"""Tests of the real-number model, of the model bench's block decks, and of the bench script."""

import importlib.util
import subprocess
from pathlib import Path

import pytest

from test_benches import BENCHES, CASES, FIGURES, BenchError, check, run_bench

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "model_bench.py"
spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

FIGURES["model_flying.sp"] = (
    "c1_pf", "c2_pf", "cp_c1t_pf", "cp_c1b_pf", "cp_c2t_pf", "cp_c2b_pf", "vout_gate_pc")
FIGURES["model_leakage.sp"] = ("vout_off_full_na", "vout_off_half_na")
FIGURES["model_drive.sp"] = ("phase1_ns", "phase2_ns", "gate_charge_pc", "nog_charge_pc")

VIN = 0.55
C = 100e-12
SWITCHES = ("gnd1", "gnd2", "vdd1", "vdd2", "i1", "i2", "vout")


def lossless(**changes):
    """Parameters of a converter with no loss but its switches' resistance."""
    parameters = {"c_fly1": C, "c_fly2": C}
    parameters.update({name: 0.0 for name in ("c_top1", "c_bottom1", "c_top2", "c_bottom2")})
    parameters.update({f"r_{switch}": 1e3 for switch in SWITCHES})
    parameters.update({f"i_off_{switch}": 0.0 for switch in SWITCHES}, i_off_vout_half=0.0)
    parameters.update(gate_charge=0.0, gate_current=0.0, nog_charge=0.0, nog_current=0.0, vout_gate_charge=0.0)
    parameters.update(phase1_shortfall=0.0, phase2_shortfall=0.0)
    parameters.update(changes)
    return parameters


def slow(**changes):
    """The same with switches of no resistance, so only the slow limit is left."""
    return lossless(**{f"r_{switch}": 0.0 for switch in SWITCHES}, **changes)


def model(tmp_path, parameters, *points):
    return model_bench.run_model(tmp_path, parameters, points)


# model: output

def test_unloaded_output_is_three_vin(tmp_path):
    ((vout, iin, _),) = model(tmp_path, lossless(), (VIN, 0.0, 250e3))
    assert vout == pytest.approx(3 * VIN, abs=1e-12)
    assert iin == pytest.approx(0.0, abs=1e-18)


def test_slow_limit(tmp_path):
    # 2 uA at 250 kHz through 2/(C f) = 80 kOhm
    ((vout, _, _),) = model(tmp_path, slow(), (VIN, 2e-6, 250e3))
    assert vout == pytest.approx(3 * VIN - 2e-6 * 2 / (C * 250e3), abs=1e-9)


def test_doubled_capacitors_halve_the_drop(tmp_path):
    ((single, _, _),) = model(tmp_path, slow(), (VIN, 2e-6, 250e3))
    ((double, _, _),) = model(tmp_path, slow(c_fly1=2 * C, c_fly2=2 * C), (VIN, 2e-6, 250e3))
    assert 3 * VIN - double == pytest.approx((3 * VIN - single) / 2, rel=1e-9)


def test_unequal_capacitors_in_series(tmp_path):
    # C1 and C2 in series in phase 2: 1/(Cs f) with Cs = 50 pF x 200 pF / 250 pF
    for c1, c2 in ((50e-12, 200e-12), (200e-12, 50e-12)):
        ((vout, _, _),) = model(tmp_path, slow(c_fly1=c1, c_fly2=c2), (VIN, 1e-6, 100e3))
        assert vout == pytest.approx(3 * VIN - 1e-6 / (40e-12 * 100e3), abs=1e-9)


def test_fast_limit(tmp_path):
    # 1 kOhm switches and 1 MHz, where R C is 100 times the phase: 14 R
    ((vout, _, _),) = model(tmp_path, lossless(c_fly1=1e-6, c_fly2=1e-6), (VIN, 2e-6, 1e6))
    assert 3 * VIN - vout == pytest.approx(2e-6 * 14 * 1e3, rel=0.01)


def test_phase_shortfall_raises_the_drop(tmp_path):
    # phases of 1.5 us in a 4 us period settle less than phases of 2 us
    ((full, _, _),) = model(tmp_path, lossless(), (VIN, 2e-6, 250e3))
    ((short, _, _),) = model(tmp_path, lossless(phase1_shortfall=0.5e-6, phase2_shortfall=0.5e-6), (VIN, 2e-6, 250e3))
    assert 3 * VIN - short > 3 * VIN - full


def test_swvout_off_current_loads_the_output(tmp_path):
    # 1 uA back from VOUT for the 2 us of phase 1 adds 2 pC a cycle to the stack's charge
    ((vout, _, _),) = model(tmp_path, slow(i_off_vout=1e-6, i_off_vout_half=1e-6), (VIN, 2e-6, 250e3))
    assert vout == pytest.approx(3 * VIN - (8e-12 + 2e-12) / (C / 2), abs=1e-9)


def test_swvout_off_current_falls_with_vout(tmp_path):
    # 2 uA with 2 VIN across and 1 uA with VIN: with VOUT - VIN across in
    # phase 1 it is 2 uA x 2^((VOUT - 3 VIN)/VIN), and VOUT must satisfy
    # VOUT = 3 VIN - (8 pC + that current x 2 us)/(C/2)
    ((vout, _, _),) = model(tmp_path, slow(i_off_vout=2e-6, i_off_vout_half=1e-6), (VIN, 2e-6, 250e3))
    current = 2e-6 * 2 ** ((vout - 3 * VIN) / VIN)
    assert vout == pytest.approx(3 * VIN - (8e-12 + current * 2e-6) / (C / 2), abs=1e-9)
    assert 3 * VIN - (8e-12 + 4e-12) / (C / 2) < vout < 3 * VIN - (8e-12 + 2e-12) / (C / 2)


def test_vdd_off_current_drains_both_capacitors(tmp_path):
    # 1 uA from C1T to VIN for the 2 us of phase 2 takes 2 pC from C1 and from C2.
    # With no switch resistance VOUT tops the stack up, so each capacitor's
    # drop counts in full.
    ((vout, _, _),) = model(tmp_path, slow(i_off_vdd1=1e-6), (VIN, 2e-6, 250e3))
    assert vout == pytest.approx(3 * VIN - 8e-12 / (C / 2) - (2e-12 / C + 2e-12 / C), abs=1e-9)


# model: input and efficiency

def test_ideal_efficiency(tmp_path):
    ((vout, iin, efficiency),) = model(tmp_path, slow(), (VIN, 2e-6, 250e3))
    assert iin == pytest.approx(3 * 2e-6, rel=1e-9)
    assert efficiency == pytest.approx(vout / (3 * VIN), rel=1e-9)


def test_bottom_plate_loss(tmp_path):
    # 5 Cbp VIN^2 f: the C1B plate swings 2 VIN and its charge crosses C2 twice
    ((_, iin, _),) = model(tmp_path, slow(c_bottom1=1e-12, c_bottom2=1e-12), (VIN, 2e-6, 250e3))
    assert iin * VIN == pytest.approx(3 * 2e-6 * VIN + 5 * 1e-12 * VIN**2 * 250e3, rel=1e-9)


def test_top_plate_charge(tmp_path):
    # C1T swings 2 VIN through both capacitors, and C2T VIN through SWi2 alone
    ((_, iin, _),) = model(tmp_path, slow(c_top1=1e-12), (VIN, 2e-6, 250e3))
    assert iin == pytest.approx(3 * 2e-6 + 4 * 1e-12 * VIN * 250e3, rel=1e-9)
    ((_, iin, _),) = model(tmp_path, slow(c_top2=1e-12), (VIN, 2e-6, 250e3))
    assert iin == pytest.approx(3 * 2e-6 + 1e-12 * VIN * 250e3, rel=1e-9)


def test_gate_and_phase_generator_charge(tmp_path):
    # 2 pC a cycle and 10 nA of gates, 0.1 pC and 1 nA of phase generator
    parameters = slow(gate_charge=2e-12, gate_current=10e-9, nog_charge=0.1e-12, nog_current=1e-9)
    ((_, iin, _), (_, light, _)) = model(tmp_path, parameters, (VIN, 2e-6, 250e3), (VIN, 0.2e-6, 25e3))
    assert iin == pytest.approx(6e-6 + 2.1e-12 * 250e3 + 11e-9, rel=1e-9)
    assert light == pytest.approx(0.6e-6 + 2.1e-12 * 25e3 + 11e-9, rel=1e-9)


def test_leakage_from_vin_to_ground(tmp_path):
    # SWi2 open in phase 1 and SWgnd2 open in phase 2, 2 us each
    ((_, iin, _),) = model(tmp_path, slow(i_off_i2=1e-6, i_off_gnd2=3e-6), (VIN, 2e-6, 250e3))
    assert iin == pytest.approx(6e-6 + 0.5e-6 + 1.5e-6, rel=1e-9)


def test_swvout_gate_charge_returns_to_c2(tmp_path):
    # 1 pC from VOUT a cycle, which C2 gets back, so only C1 gives it twice over
    ((vout, iin, _),) = model(tmp_path, slow(vout_gate_charge=1e-12), (VIN, 2e-6, 250e3))
    assert vout == pytest.approx(3 * VIN - 9e-12 / (C / 2) + 1e-12 / C, abs=1e-9)
    assert iin == pytest.approx(6e-6 + 1e-12 * 250e3, rel=1e-9)


# model: parameter and point files

def test_missing_parameter_fails(tmp_path):
    parameters = lossless()
    del parameters["r_vout"]
    with pytest.raises(model_bench.BenchError, match="27 of the model's 28"):
        model(tmp_path, parameters, (VIN, 2e-6, 250e3))


def test_garbled_parameter_fails(tmp_path):
    (tmp_path / "parameters.txt").write_text("".join(f"{name} {value}\n" for name, value in lossless().items()))
    text = (tmp_path / "parameters.txt").read_text().replace("r_vout 1000.0", "r_vout 1.0e3kOhm")
    (tmp_path / "parameters.txt").write_text(text)
    (tmp_path / "points.txt").write_text("0.55 2e-6 250e3\n")
    result = run_vvp(tmp_path)
    assert result.returncode != 0 and "not a parameter line: r_vout" in result.stdout


def test_unknown_and_repeated_parameters_fail(tmp_path):
    with pytest.raises(model_bench.BenchError, match="unknown parameter r_swvout"):
        model(tmp_path, lossless(r_swvout=1e3), (VIN, 2e-6, 250e3))
    (tmp_path / "parameters.txt").write_text(
        "".join(f"{name} {value}\n" for name, value in lossless().items()) + "r_i1 2e3\n")
    result = run_vvp(tmp_path)
    assert result.returncode != 0 and "r_i1 given twice" in result.stdout


def test_garbled_point_fails(tmp_path):
    (tmp_path / "parameters.txt").write_text("".join(f"{name} {value}\n" for name, value in lossless().items()))
    (tmp_path / "points.txt").write_text("0.55 2uA 250e3\n")
    result = run_vvp(tmp_path)
    assert result.returncode != 0 and "not a point line" in result.stdout


def run_vvp(folder):
    subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", *map(str, model_bench.MODEL)], cwd=folder, check=True)
    return subprocess.run(
        ["vvp", "-n", "model.vvp", "+parameters=parameters.txt", "+points=points.txt"],
        cwd=folder, capture_output=True, text=True)


# block decks on stand-ins

def test_flying_capacitances(tmp_path):
    # C1 and C2 from their bottom plates, with the leaks into C1B and C2B taken out
    figures = run_bench(tmp_path, "model_flying.sp", "model_flying_parts.spice")
    check(figures, c1_pf=50, c2_pf=80, cp_c1t_pf=0.3, cp_c1b_pf=0.5, cp_c2t_pf=1.2, cp_c2b_pf=0.7, vout_gate_pc=1.0)


def test_flying_capacitor_missing(tmp_path):
    with pytest.raises(BenchError):
        run_bench(tmp_path, "model_flying.sp", "model_flying_no_c1.spice")


def test_swvout_leakage(tmp_path):
    # VOUT at 3 VIN, then 2 VIN: 1.1 uA and 0.55 uA to C1T, 0.165 uA and 0.11 uA to ground
    figures = run_bench(tmp_path, "model_leakage.sp", "model_leakage_parts.spice")
    check(figures, vout_off_full_na=1100 + 165, vout_off_half_na=550 + 110)


def test_drive_charge_and_phases(tmp_path):
    figures = run_bench(tmp_path, "model_drive.sp", "model_drive_parts.spice", fclk="1Meg")
    check(figures, phase1_ns=410, phase2_ns=420, gate_charge_pc=1.77, nog_charge_pc=0.13)


# bench script

def test_split_charge():
    # 3 pC a cycle at 25 kHz and 2.1 pC at 250 kHz: 25 nA and 2 pC
    charge, current = model_bench.split_charge(3e-12, 2.1e-12, 25e3, 250e3)
    assert current == pytest.approx(25e-9, rel=1e-9)
    assert charge == pytest.approx(2e-12, rel=1e-9)


def test_parameters_in_si_units():
    switches = {f"{name}_on_kohm": 1.0 + index for index, name in enumerate(
        ("ground1", "ground2", "vdd1", "vdd2", "i1", "i2", "vout"))}
    switches.update({f"{name}_off_na": 10.0 + index for index, name in enumerate(
        ("ground1", "ground2", "vdd1", "vdd2", "i1", "i2", "vout"))})
    flying = dict(c1_pf=100, c2_pf=90, cp_c1t_pf=0.5, cp_c1b_pf=0.9, cp_c2t_pf=0.4, cp_c2b_pf=1.0, vout_gate_pc=0.8)
    drive = dict(phase1_ns=1800, phase2_ns=1900, gate_charge_pc=2.2, nog_charge_pc=0.15)
    low = dict(drive, gate_charge_pc=3.1, nog_charge_pc=0.24)
    leakage = dict(vout_off_full_na=20.0, vout_off_half_na=12.0)
    parameters = model_bench.parameters(switches, leakage, flying, low, drive)
    assert parameters["r_gnd1"] == pytest.approx(1e3)
    assert parameters["r_vout"] == pytest.approx(7e3)
    assert parameters["i_off_i2"] == pytest.approx(15e-9)
    assert parameters["i_off_vout"] == pytest.approx(20e-9)
    assert parameters["i_off_vout_half"] == pytest.approx(12e-9)
    assert parameters["c_fly2"] == pytest.approx(90e-12)
    assert parameters["c_bottom1"] == pytest.approx(0.9e-12)
    assert parameters["vout_gate_charge"] == pytest.approx(0.8e-12)
    assert parameters["gate_charge"] == pytest.approx(2e-12)
    assert parameters["nog_current"] == pytest.approx(2.5e-9)
    assert parameters["phase1_shortfall"] == pytest.approx(200e-9)
    assert parameters["phase2_shortfall"] == pytest.approx(100e-9)
    assert len(parameters) == 28


def test_compose_takes_the_corner_and_the_cells(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=0.5\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tahboost_core a b\nr1 a b 2meg\n.ends\n")
    deck = model_bench.compose(CASES / "model_compose_deck.sp", tmp_path, header, netlist, {"fclk": 25e3})
    figures = model_bench.simulate(deck, ("vdd_run", "fclk_run", "core_current_ua"))
    check(figures, vdd_run=0.5, fclk_run=25e3, core_current_ua=0.25)
    assert ".lib" not in deck.read_text()


def test_compose_drops_every_cell_that_the_netlist_supplies(tmp_path):
    # the netlist's 2 and 4 MOhm replace both 1 MOhm copies: 0.25 + 0.125 uA at 0.5 V
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=0.5\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tahboost_core a b\nr1 a b 2meg\n.ends\n.SUBCKT Kept a b\nr1 a b 4meg\n.ends\n")
    deck = model_bench.compose(CASES / "model_compose_deck.sp", tmp_path, header, netlist, {})
    figures = model_bench.simulate(deck, ("core_current_ua",))
    check(figures, core_current_ua=0.375 - 0.5)


def test_simulate_missing_figure_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=0.5\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tahboost_core a b\nr1 a b 2meg\n.ends\n")
    deck = model_bench.compose(CASES / "model_compose_deck.sp", tmp_path, header, netlist, {})
    with pytest.raises(model_bench.BenchError, match="missing figures: ripple_mv"):
        model_bench.simulate(deck, ("vdd_run", "ripple_mv"))


def test_compose_without_end_fails(tmp_path):
    deck = tmp_path / "open.sp"
    deck.write_text("* no end\nr1 a 0 1k\n")
    (tmp_path / "header.spice").write_text("* corner\n")
    (tmp_path / "cells.spice").write_text(".subckt tahboost_core a b\nr1 a b 2meg\n.ends\n")
    with pytest.raises(model_bench.BenchError, match="no .end"):
        model_bench.compose(deck, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", {})


def test_compose_without_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    with pytest.raises(FileNotFoundError):
        model_bench.compose(CASES / "model_compose_deck.sp", tmp_path, header, tmp_path / "cells.spice", {})
