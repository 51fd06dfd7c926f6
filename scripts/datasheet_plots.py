#!/usr/bin/env python3
"""Draws the plots of doc/datasheet.md from the runs listed in RUNS and the model sweep table (`make plots`)."""

import argparse
import io
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/tahboost.toml"
PLOTS = Path("build/plots")
SWEEP = Path("doc/sweep.md")
DOC = Path("doc")
SIMULATIONS = 2

# load in uA and clock in kHz, 125 kHz per uA
LOAD_POINTS = ((0.2, 25), (0.5, 62.5), (1, 125), (2, 250), (3, 375))

# run name: bench, corner, parameters
# The converter runs pin vdd, because signoff sim otherwise makes one run for
# each vdd that the bench's rows name.
RUNS = {
    "waveforms_tt": ("waveforms", "tt", {}),
    "startup_tt": ("startup_waveform", "tt", {}),
    "startup_ss_cold": ("startup_waveform", "ss_cold", {}),
}
for load, clock in LOAD_POINTS:
    RUNS[f"converter_{load:g}ua"] = ("converter", "tt", {"vdd": "0.55", "iload": f"{load:g}e-6", "fclk": f"{clock:g}e3"})

# regulated mode, REG high, at a fixed 250 kHz
REGULATED_LOADS = (0.2, 2)
for load in REGULATED_LOADS:
    RUNS[f"regulated_{load:g}ua"] = ("reg_waveforms", "tt", {"iload": f"{load:g}e-6"})

WAVES = {
    "vout": "v(vout)",
    "c1t": "v(xdut.c1t)",
    "c2t": "v(xdut.c2t)",
    "gate_vdd1": "v(xdut.xcore.gate_vdd1)",
    "gate_vdd2": "v(xdut.xcore.gate_vdd2)",
    "gate_vout": "v(xdut.xcore.gate_vout)",
    "p1": "v(xdut.p1)",
    "p2b": "v(xdut.p2b)",
}
STARTUP_WAVES = {"vout": "v(vout)", "vin": "v(vin)"}
REGULATED_WAVES = {"vout": "v(vout)", "clkg": "v(xdut.clkg)"}

ROW_JUDGED = re.compile(r"^row [a-z_0-9]+, (met|missed) ")
SWEEP_HEADER = ("corner", "VIN (V)", "load (uA)", "clock (kHz)", "Vout (V)", "efficiency (%)")
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


class PlotError(Exception):
    """A run, a data file or the sweep table is missing or cannot be read."""


def command(name):
    bench, corner, parameters = RUNS[name]
    words = ["signoff", "sim", CONFIG, bench, "-j", "1", "--corner", corner]
    for key, value in parameters.items():
        words += ["--at", f"{key}={value}"]
    return words + ["--out", str(PLOTS / name)]


def shown(name):
    words = command(name)[:-2]
    del words[4:6]
    return " ".join(words)


# runs

def simulate(name):
    log = ROOT / PLOTS / f"{name}.log"
    shown_log = PLOTS / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(command(name), cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)

    # signoff sim exits 1 when a row is missed, and the converter's rows are
    # written for 2 uA, so some miss at other loads. Any other exit, or a row
    # that is neither met nor missed, is a failed run.
    rows = [line for line in log.read_text().splitlines() if line.startswith("row ")]
    unjudged = [line for line in rows if not ROW_JUDGED.match(line)]
    if result.returncode > 1 or (result.returncode == 1 and not rows) or unjudged:
        raise PlotError(f"{shown(name)}: exit status {result.returncode}, see {shown_log}")


def simulate_all(names):
    (ROOT / PLOTS).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        failures = []
        for name, future in [(name, pool.submit(simulate, name)) for name in names]:
            try:
                future.result()
            except PlotError as error:
                failures.append(str(error))
    if failures:
        raise PlotError("\n".join(failures))


def run_file(name, file_name):
    """The one file of that name in a run's folder."""
    bench = RUNS[name][0]
    found = sorted((ROOT / PLOTS / name / "spec" / bench).glob(f"*/{file_name}"))
    if len(found) != 1:
        raise PlotError(f"{PLOTS / name}: {len(found)} files {file_name} of bench {bench}, run {shown(name)}")
    return found[0]


# data files

def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), by the names given."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such data file")
    lines = path.read_text().splitlines()
    if not lines:
        raise PlotError(f"{path}: empty")

    header = lines[0].split()
    if not header or header[0] != "time":
        raise PlotError(f"{path}: no header of vector names")
    missing = [vector for vector in columns.values() if vector not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: garbled row") from None
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise PlotError(f"{path}:{number}: garbled row")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows")

    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise PlotError(f"{path}: time runs backwards")
    data = {"time": time}
    for name, vector in columns.items():
        data[name] = table[:, header.index(vector)]
    return data


def read_figure(path, name):
    """One figure printed by a bench as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such log")
    values = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            try:
                values.append(float(words[2]))
            except ValueError:
                raise PlotError(f"{path}: garbled figure: {line.strip()}") from None
    if len(values) != 1 or not math.isfinite(values[0]):
        raise PlotError(f"{path}: {len(values)} figures {name}, where one was expected")
    return values[0]


def read_sweep(path):
    """Points of the model sweep table, with Vout and efficiency None where the run failed."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no sweep table, run make sweep")
    lines = path.read_text().splitlines()

    def cells(line):
        return tuple(cell.strip() for cell in line.strip().strip("|").split("|"))

    starts = [index for index, line in enumerate(lines) if line.startswith("|") and cells(line) == SWEEP_HEADER]
    if len(starts) != 1:
        raise PlotError(f"{path}: {len(starts)} sweep table headers, where one was expected")
    start = starts[0]
    if start + 1 >= len(lines) or set(lines[start + 1].replace("|", "").strip()) - set("-: "):
        raise PlotError(f"{path}:{start + 2}: no separator under the header")

    points = {}
    for number, line in enumerate(lines[start + 2:], start + 3):
        if not line.startswith("|"):
            break
        row = cells(line)
        try:
            if len(row) != len(SWEEP_HEADER) or not row[0].replace("_", "").isalnum():
                raise ValueError
            vin, load, clock = (float(cell) for cell in row[1:4])
            if row[4:] == ("failed", "failed"):
                vout = efficiency = None
            else:
                vout, efficiency = (float(cell) for cell in row[4:])
            if not all(math.isfinite(value) for value in (vin, load, clock, vout or 0, efficiency or 0)):
                raise ValueError
        except ValueError:
            raise PlotError(f"{path}:{number}: garbled row: {line.strip()}") from None
        key = (row[0], vin, load)
        if key in points:
            raise PlotError(f"{path}:{number}: second row for {row[0]}, {vin} V, {load} uA")
        points[key] = {"clock": clock, "vout": vout, "efficiency": efficiency}
    if not points:
        raise PlotError(f"{path}: the sweep table has no rows")
    return points


# plots

def save(figure, name):
    # A palette of 64 colours keeps each plot near 20 kB, against 70 kB in full colour.
    path = ROOT / DOC / name
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(64).save(path, optimize=True)
    size = path.stat().st_size
    print(f"wrote {DOC / name}, {size // 1024} kB")
    if size > 100_000:
        raise PlotError(f"{DOC / name}: {size} bytes, over 100 kB")


def finish(figure, axis, name, title, xlabel, ylabel, legend="best"):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(alpha=0.3)
    axis.legend(loc=legend)
    figure.tight_layout()
    save(figure, name)


def finish_stack(figure, axes, name, title, legend):
    """finish() for plots of stacked axes with a shared time axis."""
    for axis in axes:
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
        axis.legend(loc=legend, fontsize="small")
    axes[-1].set_xlabel("time (us)")
    figure.suptitle(title)
    figure.tight_layout()
    save(figure, name)


def microseconds(data):
    return 1e6 * data["time"]


def plot_gates():
    name = "waveforms_tt"
    data = read_wrdata(run_file(name, "waveforms.txt"), WAVES)
    time = microseconds(data)

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 6.5))
    axes[0].plot(time, data["p1"], label="P1")
    axes[0].plot(time, data["p2b"], label="P2B")
    axes[0].set_title("Phases at the core's inputs")
    axes[1].plot(time, data["gate_vdd1"], label="SWvdd1 gate")
    axes[1].plot(time, data["c1t"], "--", label="C1T")
    axes[1].set_title("SWvdd1")
    axes[2].plot(time, data["gate_vdd2"], label="SWvdd2 gate")
    axes[2].plot(time, data["c2t"], "--", label="C2T")
    axes[2].set_title("SWvdd2")
    axes[3].plot(time, data["gate_vout"], label="SWvout gate")
    axes[3].plot(time, data["c2t"], "--", label="C2T")
    axes[3].plot(time, data["vout"], ":", label="VOUT")
    axes[3].set_title("SWvout")
    finish_stack(figure, axes, "gate_swings.png", "Gate swings at tt, VIN 0.55 V, 2 uA, 250 kHz, extracted core",
                 "center right")


def plot_ripple():
    name = "waveforms_tt"
    data = read_wrdata(run_file(name, "waveforms.txt"), WAVES)

    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.plot(microseconds(data), 1e3 * data["vout"], label="VOUT")
    finish(figure, axis, "ripple.png", "Output ripple at tt, VIN 0.55 V, 2 uA, 250 kHz, extracted core",
           "time (us)", "VOUT (mV)", legend="upper right")


def plot_startup():
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in ("tt", "ss_cold"):
        data = read_wrdata(run_file(f"startup_{corner}", "startup.txt"), STARTUP_WAVES)
        colour = CORNER_COLOURS[corner]
        axis.plot(microseconds(data), data["vout"], color=colour, label=f"VOUT, {corner}")
        axis.plot(microseconds(data), data["vin"], "--", color=colour, label=f"VIN, {corner}")
    finish(figure, axis, "startup.png", "Start-up from zero under 2 uA at 250 kHz, extracted core", "time (us)", "V")


def plot_regulated():
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for load, colour in zip(REGULATED_LOADS, ("tab:green", "tab:blue")):
        data = read_wrdata(run_file(f"regulated_{load:g}ua", "reg_waveforms.txt"), REGULATED_WAVES)
        time = microseconds(data) - microseconds(data)[0]
        axes[0].plot(time, data["vout"], color=colour, label=f"VOUT, {load:g} uA")
        axes[1].plot(time, data["clkg"], color=colour, label=f"CLKG, {load:g} uA")
    axes[0].set_title("Output")
    axes[1].set_title("Phase generator's clock (low: a transfer)")
    finish_stack(figure, axes, "regulated.png",
                 "Regulated mode at tt, VIN 0.55 V, 250 kHz, 20 cycles\n"
                 "core, phase generator and capacitors extracted, controller schematic", "upper right")


def sweep_curve(points, corner, vin=None, load=None):
    """Efficiency against load (vin given) or VIN (load given), and the points that failed."""
    curve, failed = [], []
    for (point_corner, point_vin, point_load), point in sorted(points.items()):
        if point_corner != corner or (vin is not None and point_vin != vin) or (load is not None and point_load != load):
            continue
        x = point_load if vin is not None else point_vin
        if point["efficiency"] is None:
            failed.append(x)
        else:
            curve.append((x, point["efficiency"]))
    return curve, failed


def draw_sweep(axis, points, vin=None, load=None):
    """Draws the model curves, and returns a line that names the points whose run failed."""
    unit = "uA" if vin is not None else "V"
    drawn = 0
    notes = []
    for corner, colour in CORNER_COLOURS.items():
        curve, failed = sweep_curve(points, corner, vin=vin, load=load)
        if curve:
            x, y = zip(*curve)
            axis.plot(x, y, "-", marker=".", color=colour, label=f"model, {corner}")
            drawn += len(curve)
        notes += [f"{corner} at {x:g} {unit}" for x in failed]
    if not drawn:
        raise PlotError(f"the sweep table has no point at {'VIN %g V' % vin if vin is not None else '%g uA' % load}")
    if not notes:
        return ""
    note = "model run failed, not drawn: " + ", ".join(notes)
    print(note)
    return "\n" + note


def plot_efficiency_load(points):
    figure, axis = plt.subplots(figsize=(7, 4))
    note = draw_sweep(axis, points, vin=0.55)
    loads = [load for load, _ in LOAD_POINTS]
    efficiencies = [read_figure(run_file(f"converter_{load:g}ua", "run.log"), "efficiency_pct") for load in loads]
    axis.plot(loads, efficiencies, "D", markersize=7, markeredgecolor="black", color=CORNER_COLOURS["tt"], label="transistors, tt, extracted core")
    finish(figure, axis, "efficiency_load.png", "Efficiency against load at VIN 0.55 V",
           "load (uA), clock 125 kHz per uA" + note, "efficiency (%)")


def plot_efficiency_vin(points):
    figure, axis = plt.subplots(figsize=(7, 4))
    note = draw_sweep(axis, points, load=2)
    finish(figure, axis, "efficiency_vin.png", "Model efficiency against VIN at 2 uA, 250 kHz", "VIN (V)" + note, "efficiency (%)")


WAVE_PLOTS = {"gates": plot_gates, "ripple": plot_ripple, "startup": plot_startup, "regulated": plot_regulated}
SWEEP_PLOTS = {"efficiency_load": plot_efficiency_load, "efficiency_vin": plot_efficiency_vin}
PLOTS_DRAWN = [*WAVE_PLOTS, *SWEEP_PLOTS]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", nargs="*", choices=list(RUNS), default=list(RUNS),
                        help="runs to make before drawing (default all, none to draw from build/plots)")
    parser.add_argument("--sweep", type=Path, default=SWEEP, help="model sweep table")
    parser.add_argument("--plots", nargs="*", choices=PLOTS_DRAWN, default=PLOTS_DRAWN,
                        help="plots to draw (default all)")
    arguments = parser.parse_args()

    try:
        if arguments.runs:
            simulate_all(arguments.runs)
        for plot in arguments.plots:
            if plot in WAVE_PLOTS:
                WAVE_PLOTS[plot]()
        sweep_plots = [plot for plot in arguments.plots if plot in SWEEP_PLOTS]
        if sweep_plots:
            points = read_sweep(ROOT / arguments.sweep)
            for plot in sweep_plots:
                SWEEP_PLOTS[plot](points)
    except PlotError as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
