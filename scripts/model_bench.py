"""Model bench of tahboost (bench `model`): parameters from block runs, the model in Icarus, and the transistors."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = (ROOT / "model" / "tahboost.sv", ROOT / "model" / "tahboost_tb.sv")

# agreement point and the load range with the clock scaled to it
ILOAD = 2e-6
FCLK = 250e3
LOADS = (0.2e-6, 0.5e-6, 1e-6, 2e-6, 3e-6)
CLOCK_PER_AMPERE = 125e3 / 1e-6

# The drive deck runs at two clocks, which splits what the drivers and the
# phase generator draw into a charge per cycle and a standing current.
DRIVE_CLOCKS = (25e3, 250e3)

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PROBLEM_LINE = re.compile(r"^\s*error\b|failed!|checkvalid|aborted|timestep too small", re.IGNORECASE)
INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
LIB_LINE = re.compile(r"^\s*\.lib\s", re.IGNORECASE)
SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS_LINE = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
END_LINE = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
PARAM_LINE = re.compile(r"^\s*\.param\s", re.IGNORECASE)


class BenchError(ValueError):
    """A simulation failed, or a figure is missing or garbled."""


def expand(path, cells):
    """Lines of a deck with its includes written out, less the kit's .lib and the cells' own copies."""
    lines = []
    skipping = False
    for line in Path(path).read_text().splitlines():
        if LIB_LINE.match(line):
            continue
        include = INCLUDE_LINE.match(line)
        if include and not skipping:
            lines += expand(Path(path).parent / os.path.expandvars(include[1]), cells)
            continue
        subckt = SUBCKT_LINE.match(line)
        if subckt and subckt[1].lower() in cells:
            skipping = True
        if not skipping:
            lines.append(line)
        elif ENDS_LINE.match(line):
            skipping = False
    return lines


def supplied_cells(netlist):
    """Names of the subcircuits that the cells' netlist defines, in lower case."""
    return {match[1].lower() for match in map(SUBCKT_LINE.match, Path(netlist).read_text().splitlines()) if match}


def compose(deck, folder, header, netlist, params):
    """Writes deck into folder as sign-off lays out a run: its header, parameters, cells, then the deck.

    The deck's own copies of the cells that the netlist supplies are dropped, as sign-off drops them.
    """
    body = expand(deck, supplied_cells(netlist))
    while body and not body[-1].strip():
        body.pop()
    if not body or not END_LINE.match(body[-1]):
        raise BenchError(f"{deck}: no .end line")
    header_lines = Path(header).read_text().splitlines()
    overrides = [f".param {name}={value!r}" for name, value in params.items()]

    # The last .param of a name wins, so the corner's and the run's values are
    # given again after the deck's own defaults.
    lines = [body[0], *header_lines, *overrides, f".include {netlist}", *body[1:-1]]
    lines += [line for line in header_lines if PARAM_LINE.match(line)] + overrides + [body[-1]]
    path = Path(folder) / f"{Path(deck).stem}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def figures_of(text, names, source):
    """The figures printed as `name = number`, each of names required."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"{source}: garbled figure: {line.strip()}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{source}: missing figures: {', '.join(missing)}")
    return figures


def simulate(deck, names, may_fail=()):
    """Runs one ngspice deck in its folder and returns its figures."""
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
    )
    (deck.parent / f"{deck.stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"{deck}: ngspice exit status {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        if PROBLEM_LINE.search(line) and not any(re.search(rf"\b{name}\b", line) for name in may_fail):
            raise BenchError(f"{deck}: {line.strip()}")
    return figures_of(result.stdout, names, deck)


def split_charge(low, high, low_clock, high_clock):
    """Charge per cycle and standing current from the charge per cycle at two clocks."""
    current = (low - high) / (1 / low_clock - 1 / high_clock)
    return high - current / high_clock, current


def parameters(switches, leakage, flying, drive_low, drive_high):
    """The model's parameters in SI units, from the figures of the block runs."""
    kohm, na, pf, pc, ns = 1e3, 1e-9, 1e-12, 1e-12, 1e-9
    gate_charge, gate_current = split_charge(
        drive_low["gate_charge_pc"] * pc, drive_high["gate_charge_pc"] * pc, *DRIVE_CLOCKS)
    nog_charge, nog_current = split_charge(
        drive_low["nog_charge_pc"] * pc, drive_high["nog_charge_pc"] * pc, *DRIVE_CLOCKS)
    half_period = 0.5 / DRIVE_CLOCKS[1]
    return {
        "c_fly1": flying["c1_pf"] * pf,
        "c_fly2": flying["c2_pf"] * pf,
        "c_top1": flying["cp_c1t_pf"] * pf,
        "c_bottom1": flying["cp_c1b_pf"] * pf,
        "c_top2": flying["cp_c2t_pf"] * pf,
        "c_bottom2": flying["cp_c2b_pf"] * pf,
        "r_gnd1": switches["ground1_on_kohm"] * kohm,
        "r_gnd2": switches["ground2_on_kohm"] * kohm,
        "r_vdd1": switches["vdd1_on_kohm"] * kohm,
        "r_vdd2": switches["vdd2_on_kohm"] * kohm,
        "r_i1": switches["i1_on_kohm"] * kohm,
        "r_i2": switches["i2_on_kohm"] * kohm,
        "r_vout": switches["vout_on_kohm"] * kohm,
        "i_off_gnd1": switches["ground1_off_na"] * na,
        "i_off_gnd2": switches["ground2_off_na"] * na,
        "i_off_vdd1": switches["vdd1_off_na"] * na,
        "i_off_vdd2": switches["vdd2_off_na"] * na,
        "i_off_i1": switches["i1_off_na"] * na,
        "i_off_i2": switches["i2_off_na"] * na,
        "i_off_vout": leakage["vout_off_full_na"] * na,
        "i_off_vout_half": leakage["vout_off_half_na"] * na,
        "gate_charge": gate_charge,
        "gate_current": gate_current,
        "nog_charge": nog_charge,
        "nog_current": nog_current,
        "vout_gate_charge": flying["vout_gate_pc"] * pc,
        "phase1_shortfall": half_period - drive_high["phase1_ns"] * ns,
        "phase2_shortfall": half_period - drive_high["phase2_ns"] * ns,
    }


def run_model(folder, model_parameters, points):
    """Runs the model in Icarus and returns (vout, iin, efficiency) for each point."""
    folder = Path(folder)
    (folder / "parameters.txt").write_text(
        "".join(f"{name} {value!r}\n" for name, value in model_parameters.items()))
    (folder / "points.txt").write_text("".join(f"{vin!r} {iload!r} {fclk!r}\n" for vin, iload, fclk in points))
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", "model.vvp", *map(str, MODEL)], cwd=folder, capture_output=True, text=True)
    if build.returncode:
        raise BenchError(f"iverilog: {build.stderr.strip()}")
    result = subprocess.run(
        ["vvp", "-n", "model.vvp", "+parameters=parameters.txt", "+points=points.txt"],
        cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    # vvp reports some of its own errors and still exits 0
    if result.returncode or re.search(r"\bERROR\b|FATAL", result.stdout + result.stderr):
        raise BenchError(f"model: {(result.stdout + result.stderr).strip()}")
    results = []
    for line in result.stdout.splitlines():
        if line.startswith("point "):
            fields = line.split()
            if len(fields) != 7:
                raise BenchError(f"model: garbled line: {line}")
            results.append(tuple(float(field) for field in fields[4:]))
    if len(results) != len(points):
        raise BenchError(f"model: {len(results)} results for {len(points)} points")
    return results


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    def block(name, figures, run=folder, **params):
        run.mkdir(exist_ok=True)
        deck = compose(ROOT / "benches" / f"{name}.sp", run, header, netlist, params)
        return simulate(deck, figures)

    switches = block("switches", (
        "ground1_on_kohm", "ground2_on_kohm", "vdd1_on_kohm", "vdd2_on_kohm", "i1_on_kohm", "i2_on_kohm",
        "vout_on_kohm", "ground1_off_na", "ground2_off_na", "vdd1_off_na", "vdd2_off_na", "i1_off_na",
        "i2_off_na"))
    leakage = block("model_leakage", ("vout_off_full_na", "vout_off_half_na"))
    flying = block("model_flying", (
        "c1_pf", "c2_pf", "cp_c1t_pf", "cp_c1b_pf", "cp_c2t_pf", "cp_c2b_pf", "vout_gate_pc"))
    drive = [
        block("model_drive", ("phase1_ns", "phase2_ns", "gate_charge_pc", "nog_charge_pc"),
              run=folder / f"drive_{clock:.0f}", fclk=clock)
        for clock in DRIVE_CLOCKS
    ]
    model_parameters = parameters(switches, leakage, flying, *drive)

    points = [(vdd, ILOAD, FCLK)] + [(vdd, load, load * CLOCK_PER_AMPERE) for load in LOADS]
    results = run_model(folder, model_parameters, points)

    deck = compose(ROOT / "benches" / "converter.sp", folder, header, netlist, {"iload": ILOAD, "fclk": FCLK})
    transistors = simulate(deck, ("vout", "efficiency_pct"), may_fail=("phase2_start", "gate_settled"))

    vout_model, _, efficiency_model = results[0]
    print(f"vout_model = {vout_model:.6g}")
    print(f"vout_transistors = {transistors['vout']:.6g}")
    print(f"vout_error_pct = {100 * abs(vout_model - transistors['vout']) / transistors['vout']:.6g}")
    print(f"output_impedance_kohm = {(3 * vdd - vout_model) / ILOAD * 1e-3:.6g}")
    print(f"efficiency_model_pct = {100 * efficiency_model:.6g}")
    print(f"efficiency_transistors_pct = {transistors['efficiency_pct']:.6g}")
    print(f"efficiency_min_pct = {100 * min(result[2] for result in results[1:]):.6g}")

    print("| parameter | value (SI units) |")
    print("|---|---|")
    for name, value in model_parameters.items():
        print(f"| {name} | {value:.6g} |")

    print("| load (uA) | clock (kHz) | Vout (V) | input current (uA) | efficiency (%) |")
    print("|---|---|---|---|---|")
    for (_, load, clock), (vout, iin, efficiency) in zip(points[1:], results[1:]):
        print(f"| {load * 1e6:g} | {clock * 1e-3:g} | {vout:.4f} | {iin * 1e6:.4f} | {100 * efficiency:.2f} |")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError) as error:
        sys.exit(f"model bench: {error}")
