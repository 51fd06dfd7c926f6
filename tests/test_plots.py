"""Tests of the datasheet waveform benches and of the readers of scripts/datasheet_plots.py."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from test_benches import CASES, FIGURES, check, run_bench

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "datasheet_plots.py"
spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


@pytest.fixture
def bench(monkeypatch, tmp_path):
    monkeypatch.setitem(FIGURES, "waveforms.sp", ("vout_average", "ripple_mv"))
    monkeypatch.setitem(FIGURES, "startup_waveform.sp", ("vout_final",))
    return lambda name, case, **params: (run_bench(tmp_path, name, case, **params), tmp_path)


# waveform bench on the converter stand-in, 1 MHz clock, cycles 6 and 7

def test_waveforms_bench(bench):
    figures, folder = bench("waveforms.sp", "converter_steady.spice", fclk="1Meg", settle=6, cycles=2)

    # dips of 20 mV, each 300 ns wide on average in 1 us
    check(figures, vout_average=1.5 - 0.3 * 0.02, ripple_mv=20)

    data = plots.read_wrdata(folder / "waveforms.txt", plots.WAVES)
    assert data["time"][0] == pytest.approx(6e-6)
    assert data["time"][-1] == pytest.approx(8e-6)
    assert data["vout"].min() == pytest.approx(1.48)

    # gate peaks, and C1T and C2T 10 ns into their falls of 40 ns and 20 ns
    assert data["gate_vdd1"].max() == pytest.approx(1.2)
    assert data["gate_vdd2"].max() == pytest.approx(1.1)
    assert data["gate_vout"].min() == pytest.approx(1.0)
    at = lambda name, time: np.interp(time, data["time"], data[name])
    assert at("c1t", 6.995e-6) == pytest.approx(0.55 * 0.75)
    assert at("c2t", 6.995e-6) == pytest.approx(0.55 * 0.5)

    # P2B is low and P1 high in the first and second half of the cycle
    assert at("p2b", 7.3e-6) == pytest.approx(0) and at("p1", 7.3e-6) == pytest.approx(0)
    assert at("p2b", 7.8e-6) == pytest.approx(0.55) and at("p1", 7.8e-6) == pytest.approx(0.55)


def test_startup_waveform_bench(bench):
    # output 1.2 V (1 - exp(-t / 8 us)), VIN ramp to 0.5 V over 10 us
    figures, folder = bench("startup_waveform.sp", "startup_exponential.spice", fclk="1Meg", vdd=0.5)
    check(figures, vout_final=1.2)

    data = plots.read_wrdata(folder / "startup.txt", plots.STARTUP_WAVES)
    at = lambda name, time: np.interp(time, data["time"], data[name])
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(150e-6)
    # VIN lags the 50 mV/us ramp by 10 Ohm times 1 nF
    assert at("vin", 5e-6) == pytest.approx(0.25 - 0.05e6 * 10e-9, rel=1e-4)
    assert at("vout", 8e-6) == pytest.approx(1.2 * (1 - math.exp(-1)), rel=1e-3)


def test_regulated_waveform_bench(monkeypatch, tmp_path):
    # the regulated stand-in over cycles 4 to 9: two periods of its 30 mV saw
    monkeypatch.setitem(FIGURES, "reg_waveforms.sp", ("vout_average", "ripple_mv"))
    figures = run_bench(tmp_path, "reg_waveforms.sp", "regulated_transfers.spice", fclk="1Meg", settle=4, cycles=6)
    check(figures, vout_average=1.245, ripple_mv=30)

    data = plots.read_wrdata(tmp_path / "reg_waveforms.txt", plots.REGULATED_WAVES)
    at = lambda name, time: np.interp(time, data["time"], data[name])
    assert data["time"][0] == pytest.approx(4e-6) and data["time"][-1] == pytest.approx(10e-6)
    # CLKG low from 4.46 to 4.96 us, with the transfer at 4.505 us, and high after it
    assert at("clkg", 4.7e-6) == pytest.approx(0) and at("clkg", 5.5e-6) == pytest.approx(0.55)
    assert at("vout", 4.605e-6) == pytest.approx(1.26, rel=1e-4)


# exit of signoff sim

@pytest.fixture
def stub_run(monkeypatch, tmp_path):
    def run(output, status):
        script = f"printf '{output}'; exit {status}"
        monkeypatch.setattr(plots, "command", lambda name: ["sh", "-c", script, "--out", "stub"])
        monkeypatch.setattr(plots, "PLOTS", tmp_path)
        plots.simulate("stub")
    return run


def test_run_with_missed_row(stub_run):
    stub_run("row efficiency_typ, missed on the schematic: 63.5 %%\nrow function, met on the schematic: 1.45 V\n", 1)


def test_run_with_void_row(stub_run):
    with pytest.raises(plots.PlotError, match="exit status 1"):
        stub_run("row efficiency_typ, void: ngspice error\nrow function, met on the schematic: 1.45 V\n", 1)


def test_run_failed_without_rows(stub_run):
    with pytest.raises(plots.PlotError, match="exit status 1"):
        stub_run("waveforms tt: vout_average=1.4583\n", 1)


def test_run_error(stub_run):
    with pytest.raises(plots.PlotError, match="exit status 2"):
        stub_run("row function, met on the schematic: 1.45 V\n", 2)


# wrdata files

def test_wrdata_columns():
    data = plots.read_wrdata(CASES / "plots_wrdata.txt", {"vout": "v(vout)", "vin": "v(vin)"})
    assert list(data["time"]) == [0, 1e-6, 2e-6]
    assert list(data["vout"]) == [1.4, 1.45, 1.5]
    assert list(data["vin"]) == [0.55, 0.54, 0.53]


def test_wrdata_missing_column():
    with pytest.raises(plots.PlotError, match=r"no column v\(xdut\.p1\)"):
        plots.read_wrdata(CASES / "plots_wrdata.txt", {"p1": "v(xdut.p1)"})


def test_wrdata_short_row():
    with pytest.raises(plots.PlotError, match=r":3: garbled row"):
        plots.read_wrdata(CASES / "plots_wrdata_short_row.txt", {"vout": "v(vout)"})


def test_wrdata_no_header():
    with pytest.raises(plots.PlotError, match="no header"):
        plots.read_wrdata(CASES / "plots_wrdata_no_header.txt", {"vout": "v(vout)"})


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="no such data file"):
        plots.read_wrdata(tmp_path / "waveforms.txt", plots.WAVES)


# figures of a bench log

def test_figure_from_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(
        "efficiency_pct              =  6.730800e+01 from=  1.6e-04 to=  2.4e-04\n"
        "vout = 1.458500e+00\nefficiency_pct = 6.730800e+01\n"
    )
    assert plots.read_figure(log, "efficiency_pct") == 67.308
    assert plots.read_figure(log, "vout") == 1.4585


def test_figure_missing(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vout = 1.458500e+00\n")
    with pytest.raises(plots.PlotError, match="0 figures efficiency_pct"):
        plots.read_figure(log, "efficiency_pct")


def test_figure_garbled(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("efficiency_pct = 6.7308e+O1\n")
    with pytest.raises(plots.PlotError, match="garbled figure"):
        plots.read_figure(log, "efficiency_pct")


# model sweep table

def test_sweep_table():
    points = plots.read_sweep(CASES / "sweep_table.md")
    assert len(points) == 45
    assert points[("tt", 0.55, 0.2)] == {"clock": 25, "vout": 1.634, "efficiency": 55.0}
    assert points[("ss_cold", 0.6, 3)] == {"clock": 375, "vout": 1.56, "efficiency": 64.0}
    assert points[("ff_hot", 0.6, 0.2)] == {"clock": 25, "vout": None, "efficiency": None}


def test_sweep_curves():
    points = plots.read_sweep(CASES / "sweep_table.md")
    assert plots.sweep_curve(points, "tt", vin=0.55) == (
        [(0.2, 55.0), (0.5, 61.0), (1, 71.0), (2, 71.0), (3, 68.0)], []
    )
    assert plots.sweep_curve(points, "ff_hot", load=2) == ([(0.5, 50.0), (0.55, 51.0), (0.6, 52.0)], [])

    # the failed point is left out of the curve and named
    assert plots.sweep_curve(points, "ff_hot", vin=0.6) == (
        [(0.5, 42.0), (1, 52.0), (2, 52.0), (3, 49.0)], [0.2]
    )


def test_sweep_failed_point_named():
    points = plots.read_sweep(CASES / "sweep_table.md")
    figure, axis = plots.plt.subplots()
    assert plots.draw_sweep(axis, points, vin=0.6) == "\nmodel run failed, not drawn: ff_hot at 0.2 uA"
    assert plots.draw_sweep(axis, points, vin=0.55) == ""
    with pytest.raises(plots.PlotError, match="no point at VIN 0.45 V"):
        plots.draw_sweep(axis, points, vin=0.45)
    plots.plt.close(figure)


@pytest.mark.parametrize("case", ["plots_sweep_garbled.md", "plots_sweep_half_failed.md", "plots_sweep_short_row.md"])
def test_sweep_garbled_row(case):
    with pytest.raises(plots.PlotError, match=r":\d+: garbled row: \| tt \| 0\.55 \| 0\.5 \|"):
        plots.read_sweep(CASES / case)


def test_sweep_no_table():
    with pytest.raises(plots.PlotError, match="0 sweep table headers"):
        plots.read_sweep(CASES / "plots_wrdata.txt")


def test_sweep_missing(tmp_path):
    with pytest.raises(plots.PlotError, match="no sweep table"):
        plots.read_sweep(tmp_path / "sweep.md")
