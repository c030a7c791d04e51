import re
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from spice import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent
WIRELOADS = ROOT / "netlist" / "wireloads.spice"
UNITS = 6
STATES = 2 * UNITS
TABLE_NAME = "junction_voltages.txt"

# Under the simulator's HSPICE compatibility every point of a dc temp sweep starts again with gmin
# stepping, about 40 ms a point. The sweep is therefore run in steps of up to 5 C and interpolated
# with a cubic spline, which is within 0.1 uV of a 1 C sweep over -40 to 85 C.
SWEEP_STEP = 5.0
MIN_INTERVALS = 4

# logic outputs into the analog blocks, each through an inverter sized as in the logic wrapper
DRIVEN = ("dem5", "dem4", "dem3", "dem2", "dem1", "dem0", "swap", "selp", "seln", "dither", "frst")


def supply(header):
    """VDD of the corner, from the header's .param line."""
    path = Path(header)
    if not path.is_file():
        raise SimulationError(f"no header {path}")
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(), re.I | re.M)
    if len(found) != 1:
        raise SimulationError(f"{path}: expected one .param vdd line, found {len(found)}")
    vdd = float(found[0])
    if not 1.0 < vdd < 2.5:
        raise SimulationError(f"{path}: vdd = {vdd} V")
    return vdd


def drivers(names):
    """Netlist of the output inverters; each NAME is driven from the source input NAME_b."""
    lines = []
    for name in names:
        lines += [
            f"XM{name}_p {name} {name}_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 "
            "pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1",
            f"XM{name}_n {name} {name}_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 "
            "pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1",
        ]
    return "\n".join(lines)


def state_levels(state):
    """Logic levels of DEM[5:0] and SWAP for state 6 * swap + k (DEM bit k high)."""
    if not 0 <= state < STATES:
        raise ValueError(f"no DEM state {state}")
    swap, bit = divmod(state, UNITS)
    levels = {f"dem{k}": int(k == bit) for k in range(UNITS)}
    levels["swap"] = swap
    return levels


def frontend_lines(vdd, state=0):
    """Bias, front end, their wire loads, and the DEM and SWAP drivers held in one state."""
    names = [f"dem{k}" for k in reversed(range(UNITS))] + ["swap"]
    levels = state_levels(state)

    # the sources drive the inverters, so they carry the inverted levels
    sources = "\n".join(f"V{name}_b {name}_b vss {vdd * (1 - levels[name]):g}" for name in names)
    return f"""VDD vdd 0 {{vdd}}
VSS vss 0 0

XBIAS vdd vss pbias vcm dt_bias
XWLBIAS vss pbias vcm wl_dt_bias
XFRONTEND vdd vss pbias {' '.join(names)} ve1 ve5 dt_frontend
XWLFRONTEND vss {' '.join(names)} ve1 ve5 wl_dt_frontend

* DEM and SWAP from the logic's output inverters
{drivers(names)}
{sources}
"""


def deck(header, netlist, vdd):
    return f"""junction voltages for every DEM state
.include {header}
.include {netlist}
.include {WIRELOADS}

{frontend_lines(vdd)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.end
"""


def sweep_grid(temps):
    """Temperatures of the dc sweep: the requested span in equal steps of at most SWEEP_STEP."""
    temps = np.asarray(temps, dtype=float)
    if temps.ndim != 1 or temps.size < 2 or not np.all(np.isfinite(temps)):
        raise ValueError("temps must list at least two finite temperatures")
    if np.any(np.diff(temps) <= 0):
        raise ValueError("temps must rise")
    intervals = max(MIN_INTERVALS, int(np.ceil((temps[-1] - temps[0]) / SWEEP_STEP - 1e-9)))
    return np.linspace(temps[0], temps[-1], intervals + 1)


def read_sweep(path, temps, levels, vdd):
    """ve1 and ve5 of one dc temp sweep written by wrdata, checked against temps and the DEM and SWAP levels."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no sweep file {path}")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    names = ["temp-sweep", "v(ve1)", "v(ve5)"] + [f"v({name})" for name in levels]
    if not lines or lines[0].split() != names:
        raise SimulationError(f"{path}: not a temperature sweep of {' '.join(names[1:])}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise SimulationError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape != (len(temps), len(names)):
        raise SimulationError(f"{path}: {len(lines) - 1} rows, expected {len(temps)} of {len(names)} columns")
    if not np.all(np.isfinite(data)) or np.max(np.abs(data[:, 0] - temps)) > 1e-4:
        raise SimulationError(f"{path}: the sweep does not run over the requested temperatures")
    for column, (name, level) in enumerate(levels.items(), start=3):
        if np.max(np.abs(data[:, column] - level * vdd)) > 0.1 * vdd:
            raise SimulationError(f"{path}: {name} is not at logic {level}")
    return data[:, 1], data[:, 2]


def check_table(table):
    """Shape and physics of a junction table: VE1 falls with temperature, VE5 sits above it by a PTAT step."""
    temps = np.asarray(table.get("temps"), dtype=float)
    ve1, ve5 = np.asarray(table.get("ve1"), dtype=float), np.asarray(table.get("ve5"), dtype=float)
    if temps.ndim != 1 or temps.size < 2:
        raise SimulationError("junction table: no temperatures")
    for name, values in (("ve1", ve1), ("ve5", ve5)):
        if values.shape != (STATES, temps.size) or not np.all(np.isfinite(values)):
            raise SimulationError(f"junction table: {name} is {values.shape}, expected {(STATES, temps.size)}")
    if np.any(np.diff(ve1, axis=1) >= 0):
        raise SimulationError("junction table: VE1 does not fall with temperature in every state")
    difference = ve5 - ve1
    if np.any(difference <= 0) or np.any(np.diff(difference, axis=1) <= 0):
        raise SimulationError("junction table: VE5 - VE1 is not positive and rising in every state")
    return table


def write_table(path, table):
    temps, ve1, ve5 = table["temps"], table["ve1"], table["ve5"]
    names = ["temp_c"] + [f"ve1_{state}" for state in range(STATES)] + [f"ve5_{state}" for state in range(STATES)]
    rows = np.column_stack([temps, np.asarray(ve1).T, np.asarray(ve5).T])
    with open(path, "w") as handle:
        handle.write("# junction voltages in V; state = 6 * swap + k, DEM bit k high\n")
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(f"{row[0]:g} " + " ".join(f"{value:.9f}" for value in row[1:]) + "\n")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no junction table {path}")
    lines = [line for line in path.read_text().split("\n") if line.strip() and not line.startswith("#")]
    expected = 1 + 2 * STATES
    if not lines or len(lines[0].split()) != expected or lines[0].split()[0] != "temp_c":
        raise SimulationError(f"{path}: no header line of {expected} names")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise SimulationError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != expected:
        raise SimulationError(f"{path}: rows of {expected} values expected")
    table = {"temps": data[:, 0], "ve1": data[:, 1:1 + STATES].T, "ve5": data[:, 1 + STATES:].T}
    return check_table(table)


def junction_voltages(header, netlist, folder, temps):
    """VE1 and VE5 of every DEM state at temps, one dc temp sweep per state in one ngspice process.

    Returns {"temps": (N,), "ve1": (12, N), "ve5": (12, N)}; row 6 * swap + k has DEM bit k high.
    VE1 is the device that takes one unit current, VE5 the one that takes five."""
    temps = np.asarray(temps, dtype=float)
    grid = sweep_grid(temps)
    start, stop, step = grid[0], grid[-1], grid[1] - grid[0]
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    vdd = supply(header)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "junction.sp"
    deck_path.write_text(deck(header, netlist, vdd))

    ve1, ve5 = np.zeros((STATES, temps.size)), np.zeros((STATES, temps.size))
    session = Session(deck_path, folder / "junction.log")
    try:
        for state in range(STATES):
            levels = state_levels(state)
            session.command("\n".join(f"alter v{name}_b dc = {vdd * (1 - level):g}" for name, level in levels.items()))
            path = folder / f"junction_{state}.txt"
            path.unlink(missing_ok=True)
            probes = " ".join(f"v({name})" for name in levels)
            sweep = f"dc temp {start:.9g} {stop:.9g} {step:.9g}"
            session.command(f"destroy all\n{sweep}\nwrdata {path} v(ve1) v(ve5) {probes}")
            swept = read_sweep(path, grid, levels, vdd)
            ve1[state], ve5[state] = (CubicSpline(grid, values)(temps) for values in swept)
    finally:
        session.close()

    table = check_table({"temps": temps, "ve1": ve1, "ve5": ve5})
    write_table(folder / TABLE_NAME, table)
    return table
