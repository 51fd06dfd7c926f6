"""Tests of the loss table: the losses bench on a stand-in, and the script that writes doc/losses.md."""

import importlib.util
from pathlib import Path

import pytest

from test_benches import BENCHES, CASES, COUT, FIGURES, SHORT, WIRE, BenchError, check, run_bench, run_deck

SWITCHES = ("gnd1", "gnd2", "vdd1", "vdd2", "i1", "i2", "vout")
PARTS = (
    ("load_pj", "stored_pj")
    + tuple(f"{switch}_{line}_pj" for switch in SWITCHES for line in ("on", "off", "gate"))
    + ("reverse_pj", "plates_pj", "nog_pj")
)
FIGURES["losses.sp"] = ("input_pj",) + PARTS + ("remainder_pj", "efficiency_pct")

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "losses.py"
spec = importlib.util.spec_from_file_location("losses_script", SCRIPT)
losses_script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(losses_script)


# stand-in with hand-known dissipation, 1 MHz clock

def channel_uw(width_over_length, vds, overdrive=1.0):
    # level 1 at 100 uA/V^2
    return 100 * width_over_length * (overdrive * vds - vds**2 / 2) * vds


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    folder = tmp_path_factory.mktemp("losses")
    return run_bench(folder, "losses.sp", "losses_stand_in.spice", **SHORT)


# uW over ns gives fJ, so 1e-3 makes pJ
PHASE1_NS = 300
PHASE1D_NS = 250
PHASE2_NS = 450
GND1_UW = channel_uw(10, 0.1)
LEAK_UW = channel_uw(10, 0.1, overdrive=0.1)
GND2_UW = channel_uw(10, 0.1)
I2_UW = channel_uw(10, 0.2)
DRIVER_UW = channel_uw(20, 0.1)
NOG_UW = channel_uw(10, 0.2)

# The bench's 0.669 pF bottom plates see 0.3 V ramps over 100 ns, 2.007 uA each.
# C1B falls from 0.4 V and C2B from 0.3 V in phase 1, and both rise in phase 2
# with C2T at 1.1 V.
VIN = 0.55 - 10 * 20e-6
PLATE_UA = 0.669e-12 * 0.3 / 100e-9 * 1e6
PLATE_GND1_PJ = PLATE_UA * 0.25 * 100 * 1e-3
PLATE_GND2_PJ = PLATE_UA * 0.15 * 100 * 1e-3
PLATE_I1_PJ = PLATE_UA * (1.1 - 0.25) * 100 * 1e-3
PLATE_I2_PJ = 2 * PLATE_UA * (VIN - 0.15) * 100 * 1e-3

# VOUT rises at 5 mV/us and falls by 10 mV in the 50 ns from P1 rising to P1D
# rising, where CLK is high. COUT and the wire load then give 66.3 uA, of which
# the 2 uA load takes 2, and the rest runs back through SWgnd1 with C1B at 0.4 V.
RAMP_UA = 1e6 * (COUT + WIRE) * 5e3
BACK_UA = 1e6 * (COUT + WIRE) * 0.01 / 50e-9 - RAMP_UA - 2
REVERSE_PJ = 0.4 * BACK_UA * 50 * 1e-3


def test_leaky_switch_split(stand_in):
    # SWgnd1 conducts in phase 1 and leaks with 0.1 V of overdrive after it
    check(
        stand_in,
        gnd1_on_pj=GND1_UW * PHASE1_NS * 1e-3 - PLATE_GND1_PJ - REVERSE_PJ,
        gnd1_off_pj=LEAK_UW * (1000 - PHASE1_NS) * 1e-3,
    )


def test_phase2_switch_split(stand_in):
    check(
        stand_in,
        i2_on_pj=I2_UW * PHASE2_NS * 1e-3 - PLATE_I2_PJ,
        i2_off_pj=0,
    )


def test_delayed_phase_split(stand_in):
    # SWgnd2 conducts all the time, and P1D sets its on share
    check(
        stand_in,
        gnd2_on_pj=GND2_UW * PHASE1D_NS * 1e-3 - PLATE_GND2_PJ,
        gnd2_off_pj=GND2_UW * (1000 - PHASE1D_NS) * 1e-3,
    )


def test_bottom_plates(stand_in):
    # SWi1 is idle, so its on line is only the plate share taken out of it
    check(
        stand_in,
        plates_pj=PLATE_GND1_PJ + PLATE_GND2_PJ + PLATE_I1_PJ + PLATE_I2_PJ,
        i1_on_pj=-PLATE_I1_PJ,
    )


def test_gate_drive_and_phase_generator(stand_in):
    check(stand_in, i1_gate_pj=DRIVER_UW, nog_pj=NOG_UW, gnd1_gate_pj=0, vout_gate_pj=0)


def test_reverse_charge(stand_in):
    check(stand_in, reverse_pj=REVERSE_PJ)


def test_idle_lines(stand_in):
    idle = {f"{switch}_{line}_pj": 0 for switch in ("vdd1", "vdd2", "vout") for line in ("on", "off")}
    check(stand_in, i1_off_pj=0, **idle)


# output from 1.50 V to 1.52 V over the four cycles of the window
STORED_PJ = 1e12 * 0.5 * (COUT + WIRE) * (1.52**2 - 1.5**2) / 4


def test_output_capacitor(stand_in):
    check(stand_in, stored_pj=STORED_PJ)


def test_input_load_and_remainder(stand_in):
    # the dip takes 10 mV for 150 ns on average from the load's voltage
    energy_in = VIN * 20
    energy_load = (1.51 - 0.01 * 0.15) * 2
    check(
        stand_in, input_pj=energy_in, load_pj=energy_load,
        efficiency_pct=100 * energy_load / (energy_in - STORED_PJ),
    )
    parts = sum(stand_in[name] for name in PARTS)
    check(stand_in, remainder_pj=energy_in - parts)


@pytest.mark.parametrize("case", ["losses_no_c1b.spice", "losses_no_c2b.spice"])
def test_missing_plate_net_fails(tmp_path, case):
    # The bench's bottom-plate capacitor on the missing net then makes a net of its own.
    with pytest.raises(BenchError, match=r"xdut\.c1b or xdut\.c2b does not swing"):
        run_bench(tmp_path, "losses.sp", case, **SHORT)


def test_renamed_device_fails(tmp_path):
    # SWi1 as a standard pfet_01v8, which the bench's device list no longer names
    with pytest.raises(BenchError, match=r"xswi1\.msky130_fd_pr__pfet_01v8_lvt\["):
        run_bench(tmp_path, "losses.sp", "losses_renamed_swi1.spice", **SHORT)


# the bench's formula on kit devices

def test_kit_device_formula(tmp_path):
    # Both bodies are forward-biased for a fifth of the time, so the junction
    # terms carry over half of the energy and a sign error in them shows. The
    # formula leaves out the series and body resistances, which cost up to 4 %
    # at these milliamps and nothing that shows at the converter's microamps.
    formula = [line for line in (BENCHES / "losses.sp").read_text().splitlines() if line.startswith("define dissipation(")]
    assert len(formula) == 1, "losses.sp has no single define dissipation line"
    text = (CASES / "kit_device_power.sp").read_text()
    placeholder = "* dissipation formula of the losses bench\n"
    assert text.count(placeholder) == 1
    deck = tmp_path / "kit_device_power.sp"
    deck.write_text(text.replace(placeholder, formula[0] + "\n"))
    figures = run_deck(deck, ("terminal_n_pj", "formula_n_pj", "terminal_p_pj", "formula_p_pj"))
    assert figures["formula_n_pj"] == pytest.approx(figures["terminal_n_pj"], rel=0.05)
    assert figures["formula_p_pj"] == pytest.approx(figures["terminal_p_pj"], rel=0.05)


# doc/losses.md from the run logs

RUN = "ff_hot_fclk_25000.0_iload_2e-07_vdd_0.6"


def write_run(folder, figures, name=RUN):
    log = folder / "spec" / "losses" / name / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    return folder


def stand_in_figures():
    figures = {name: 0.5 for name in PARTS}
    figures.update(input_pj=20.0, load_pj=4.0, vout_off_pj=8.0, i2_off_pj=2.0, remainder_pj=0.4, efficiency_pct=20.0)
    return figures


def test_table_shares(tmp_path):
    run = losses_script.read_run(write_run(tmp_path, stand_in_figures()))
    text = losses_script.document([run])
    assert "| SWvout off | 8.000 (40.0 %) |" in text
    assert "| load | 4.000 (20.0 %) |" in text
    assert "| remainder | 0.400 (2.0 %) |" in text
    assert "ff_hot, 0.6 V, 0.2 uA, 25 kHz" in text
    assert "--corner ff_hot --schematic --at vdd=0.6 --at iload=2e-07 --at fclk=25000.0" in text


def test_largest_losses_in_order(tmp_path):
    # load and remainder are not losses, whatever their size
    figures = stand_in_figures()
    figures.update(nog_pj=3.0, load_pj=12.0, remainder_pj=9.0)
    run = losses_script.read_run(write_run(tmp_path, figures))
    assert losses_script.largest(run[1]) == (
        "SWvout off (40.0 %), phase generator (15.0 %), SWi2 off (10.0 %)"
    )


def test_missing_figure_fails(tmp_path):
    figures = stand_in_figures()
    del figures["nog_pj"]
    with pytest.raises(ValueError, match="nog_pj"):
        losses_script.read_run(write_run(tmp_path, figures))


def test_garbled_figure_fails(tmp_path):
    folder = write_run(tmp_path, stand_in_figures())
    log = next(folder.glob("spec/losses/*/run.log"))
    log.write_text(log.read_text().replace("nog_pj = 0.5", "nog_pj = nan"))
    with pytest.raises(ValueError, match="nog_pj"):
        losses_script.read_run(folder)


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="found 0"):
        losses_script.read_run(tmp_path)


def test_unknown_run_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="not understood"):
        losses_script.read_run(write_run(tmp_path, stand_in_figures(), name="ff_hot"))
