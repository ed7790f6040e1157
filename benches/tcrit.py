# ============================================================================
#  tcrit.py    critical time of the drawn cell on the retention rail
# ============================================================================

import os
import sys
from dataclasses import dataclass
from pathlib import Path

# numpy's BLAS threads spin while it loads, which doubles the CPU time of a run
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import icrit  # noqa: E402
from dsm import (NoCrossing, critical_current, crossing_time, fit_cubic, read_columns,  # noqa: E402
                 read_sweep, trace_separatrix)
from dsm.spice import Session, SimulationError, conditions, printed, run  # noqa: E402

VICTIM            = (8, 8)
CELL              = "drawn_cell"
SEPARATRIX_POINTS = 12
BISECTIONS        = 15
SETTLE_STEPS      = 2000
# The pulse kicks the low node below VSS, and on a rail that sags a cold
# cell crosses the separatrix there, so the trace starts below VSS too.
BELOW_VSS         = 0.15

# Windows grow fourfold. A start near the saddle lingers there, and a cold
# cell whose low node the pulse kicked below VSS recovers slowly.
SETTLE_WINDOWS = (20e-9, 80e-9, 320e-9, 1.28e-6, 5.12e-6)
PULSE_WINDOWS  = (10e-9, 40e-9, 160e-9, 640e-9, 2.56e-6)


@dataclass(frozen=True)
class DrawnCell:
    text: str
    ports: list


# ----------------------------------------------------------------------------
#  Drawn cell
# ----------------------------------------------------------------------------

def carve_cell(path, row, column):
    """One cell of the flat extracted array with every element on its two nodes.

    The cell's nodes become q and qb inside a subcircuit, and every other
    node that its devices or wiring capacitances reach becomes a port, in
    the order first met.
    """
    _, body = icrit.subckt_body(icrit.joined_lines(path), "array", path)
    own = {f"xr{row}c{column}_q": "q", f"xr{row}c{column}_qb": "qb"}
    elements, ports, devices = [], [], 0
    for line in body:
        words = line.lower().split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] == "x" and len(words) > 5 and words[5] in icrit.KIT_MOS:
            nodes, rest = words[1:5], words[5:]
        elif words[0][0] == "c" and len(words) >= 4:
            nodes, rest = words[1:3], words[3:]
        else:
            raise SimulationError(f"{path}: {words[0]} is neither a kit lv MOS nor a capacitor, "
                                  "so the array is not the flat extraction of the drawn one")
        if not own.keys() & set(nodes):
            continue
        for node in nodes:
            if node not in own and node not in ports:
                ports.append(node)
        elements.append(" ".join([words[0]] + [own.get(node, node) for node in nodes] + rest))
        devices += words[0][0] == "x"
    if devices != 6:
        raise SimulationError(f"{path}: {devices} devices on the nodes of xr{row}c{column}, "
                              "expected the 6 of a flat extracted bitcell")
    text = "\n".join([f".subckt {CELL} " + " ".join(ports)] + elements + [".ends", ""])
    return DrawnCell(text=text, ports=ports)


def environment_vectors(cell, array_ports):
    """Vector of the sleeping array deck that gives each port of the cell its voltage."""
    nets = {port.lower(): icrit.port_net(port) for port in array_ports}
    vectors = {}
    for port in cell.ports:
        if port in nets:
            vectors[port] = None if nets[port] == "0" else f"v({nets[port]})"
        else:
            vectors[port] = f"v(xarray.{port})"
    return vectors


def cell_head(settings, title, cell, held):
    """Kit models, the drawn cell and its ports held at their voltages in sleep.

    The neighbours' nodes are held although their wiring couples to the cell.
    In the whole extracted array at tt they move by at most 15 mV while the
    cell flips under the pulse, and the crossing time agrees within 0.1%.
    """
    lines = [
        f"* {title}",
        f".include \"{settings['header']}\"",
        ".options method=gear reltol=1e-4 klu",
        "",
        cell.text,
        "* the cell's surroundings, held where the sleeping array left them",
    ]
    for port in cell.ports:
        if held[port] is not None:
            lines.append(f"vhold_{port} hold_{port} 0 {held[port]:.15g}")
    return lines + [""]


def cell_instance(name, cell, held):
    pins = ["0" if held[port] is None else f"hold_{port}" for port in cell.ports]
    return f"{name} " + " ".join(pins) + f" {CELL}"


def control(analysis, probes):
    return [
        "",
        ".control",
        "set num_threads=1",
        analysis,
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata trajectory.txt " + " ".join(probes),
        ".endc",
        ".end",
        "",
    ]


# ----------------------------------------------------------------------------
#  Analyses
# ----------------------------------------------------------------------------

def drawn_margin(settings, cell, held, rail):
    """N-curve peaks of the drawn cell on the held rail."""
    lines = cell_head(settings, "tcrit N-curve", cell, held) + [
        cell_instance(icrit.HELD_PROBE, cell, held),
        "vbase base 0 0",
        "vforce force base 0",
        f"rforce force {icrit.HELD_PROBE}.q 1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        ".endc",
        ".end",
        "",
    ]
    with Session(settings["folder"], "ncurve", "\n".join(lines)) as session:
        sweeper = icrit.Sweeper(session)
        voltage, current = sweeper.sweep(0.0, rail, icrit.SWEEP_POINTS, "ncurve.txt")
        return critical_current(voltage, current, refine=sweeper, points=icrit.DENSE_POINTS)


class Settling:
    """Batched transients of drawn-cell copies from .ic starts.

    A start close to the separatrix lingers near the saddle, and on a cold
    rail for far longer than at tt. Such starts are run on from where they
    stood, in ever longer windows.
    """

    def __init__(self, settings, cell, held, rail):
        self.settings = settings
        self.cell = cell
        self.held = held
        self.rail = rail
        self.runs = 0

    def __call__(self, q, qb):
        state = np.array([q, qb], dtype=float)
        outcome = np.zeros(state.shape[1], dtype=bool)
        pending = np.arange(state.shape[1])
        for window in SETTLE_WINDOWS:
            state[:, pending] = self.settle(state[:, pending], window)
            split = state[0, pending] - state[1, pending]
            settled = np.abs(split) >= 0.5 * self.rail
            outcome[pending[settled]] = split[settled] > 0.0
            pending = pending[~settled]
            if pending.size == 0:
                return outcome
        raise SimulationError(f"{pending.size} starts have not settled within {sum(SETTLE_WINDOWS):.3g} s")

    def settle(self, starts, window):
        """Final (q, qb) of each start after one settling window."""
        self.runs += 1
        lines = cell_head(self.settings, "tcrit separatrix step", self.cell, self.held)
        probes = []
        for index, (start_q, start_qb) in enumerate(starts.T):
            name = f"xcell_{index}"
            lines.append(cell_instance(name, self.cell, self.held))
            lines.append(f".ic v({name}.q)={start_q:.9f} v({name}.qb)={start_qb:.9f}")
            probes += [f"v({name}.q)", f"v({name}.qb)"]
        lines += control(f"tran {window / SETTLE_STEPS:.4g} {window:.4g}", probes)
        folder = self.settings["folder"] / f"separatrix_{self.runs:02d}"
        run(folder, "separatrix", "\n".join(lines))
        final = read_columns(folder / "trajectory.txt", 1 + len(probes), min_rows=10)[-1, 1:]
        return np.array([final[0::2], final[1::2]])


def pulse_trajectory(settings, cell, held, rail, current, start_high, window):
    """The drawn cell from its stable state under a step of `current` into Q."""
    high, low = (rail, 0.0) if start_high else (0.0, rail)
    lines = cell_head(settings, "tcrit pulse", cell, held) + [
        cell_instance("xcell", cell, held),
        f".ic v(xcell.q)={high:.6f} v(xcell.qb)={low:.6f}",
        f"iinject 0 xcell.q pulse(0 {current:.6e} 0 10p 10p 1 2)",
    ]
    lines += control(f"tran {window / 10000:.4g} {window:.4g} 0 {window / 2000:.4g}",
                     ["v(xcell.q)", "v(xcell.qb)"])
    folder = settings["folder"] / "pulse"
    run(folder, "pulse", "\n".join(lines))
    time, table = read_sweep(folder / "trajectory.txt", 2, min_points=50)
    return time, table[:, 0], table[:, 1]


def clamp_fed_trajectory(settings, vectors, current, window):
    """The drawn cell inside the whole sleeping array under a step of `current` into its Q.

    VDDA stays on its clamp and the off HDRA, so the charge that the pull-up
    draws after the pulse comes from the rail's capacitance and sags it.
    """
    node_q, node_qb = (icrit.cell_node(f"xr{VICTIM[0]}c{VICTIM[1]}", side, extracted=True)
                       for side in ("q", "qb"))
    elements = ["", "* pulse into the drawn cell",
                f"iinject 0 {node_q} pulse(0 {current:.6e} 0 10p 10p 1 2)"]
    analysis = [f"tran {window / 10000:.4g} {window:.4g} 0 {window / 2000:.4g}",
                "set wr_singlescale",
                "set wr_vecnames",
                f"wrdata trajectory.txt v({node_q}) v({node_qb}) v(vdda)"]
    deck = icrit.array_deck(settings, f"tcrit pulse on the clamp, {settings['corner']}", extracted=True,
                            vectors=vectors, elements=elements, analysis=analysis)
    folder = settings["folder"] / "pulse_clamp"
    run(folder, "pulse", deck)
    time, table = read_sweep(folder / "trajectory.txt", 3, min_points=50)
    return time, table[:, 0], table[:, 1], table[:, 2]


def critical_time(trajectory, cubic, span):
    """Crossing time under the pulse, in the first window long enough to show it."""
    for window in PULSE_WINDOWS:
        time, node_q, node_qb = trajectory(window)[:3]
        try:
            return crossing_time(time, node_q, node_qb, cubic, span=span)
        except NoCrossing:
            continue
    raise SimulationError(f"the pulse has not carried the cell across within {PULSE_WINDOWS[-1]:.3g} s")


# ----------------------------------------------------------------------------
#  Report
# ----------------------------------------------------------------------------

def main():
    settings = conditions()
    if os.environ.get("SIGNOFF_SEED"):
        raise SimulationError("the separatrix trace copies one cell, so it runs on nominal models only")

    # sleeping array, its rail and the drawn cell's surroundings
    cell = carve_cell(settings["netlist"], *VICTIM)
    header, _ = icrit.subckt_body(icrit.joined_lines(settings["netlist"]), "array", settings["netlist"])
    vectors = environment_vectors(cell, header.split()[2:])
    wanted = [vector for vector in vectors.values() if vector is not None]
    deck = icrit.array_deck(settings, f"tcrit rail, {settings['corner']}", extracted=True, vectors=wanted)
    text = run(settings["folder"], "tcrit_rail", deck)
    icrit.sleeping_rail(text, settings["vdd"])
    voltages = printed(text, wanted)
    held = {port: None if vector is None else voltages[vector] for port, vector in vectors.items()}
    if "v(vdda)" not in voltages:
        raise SimulationError(f"the drawn cell xr{VICTIM[0]}c{VICTIM[1]} has no port on VDDA")
    rail = voltages["v(vdda)"]

    margin = drawn_margin(settings, cell, held, rail)
    if margin.critical <= 0.0:
        raise SimulationError("the cell has no second stable state on this rail")

    settling = Settling(settings, cell, held, rail)
    q_points = np.linspace(-BELOW_VSS, 0.99, SEPARATRIX_POINTS) * rail
    q, qb = trace_separatrix(settling, q_points, -BELOW_VSS * rail, rail, BISECTIONS)
    cubic = fit_cubic(q, qb)

    # the smaller peak sets the direction and the starting state
    extract = -margin.low.current <= margin.high.current
    current = -2.0 * margin.critical if extract else 2.0 * margin.critical
    span = (q[0], q[-1])
    held_time = critical_time(
        lambda window: pulse_trajectory(settings, cell, held, rail, current, extract, window), cubic, span)

    # the same pulse with the rail on its clamp, where the cell stores the state it starts from
    if icrit.holds_q_high(f"xr{VICTIM[0]}c{VICTIM[1]}") != extract:
        raise SimulationError(f"the drawn cell xr{VICTIM[0]}c{VICTIM[1]} stores the other state in the array")
    clamp_time = critical_time(
        lambda window: clamp_fed_trajectory(settings, wanted, current, window), cubic, span)

    print(f"tcrit_ns = {clamp_time * 1e9:.6g}")
    print(f"tcrit_held_ns = {held_time * 1e9:.6g}")
    print(f"icrit_na = {margin.critical * 1e9:.6g}")
    print(f"rail_v = {rail:.6g}")
    print(f"# drawn cell xr{VICTIM[0]}c{VICTIM[1]}, separatrix cubic "
          + " ".join(f"{value:.6g}" for value in cubic) + f", {settling.runs} batched runs")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must end the run non-zero
        print(f"tcrit failed: {error}", file=sys.stderr)
        sys.exit(1)
