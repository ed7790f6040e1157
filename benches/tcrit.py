# ============================================================================
#  tcrit.py    critical time of one cell on the retention rail
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from icrit import rail_and_margin                               # noqa: E402
from dsm import crossing_time, fit_cubic, read_columns, read_sweep, trace_separatrix  # noqa: E402
from dsm.spice import SimulationError, conditions, deck_head, run  # noqa: E402

SEPARATRIX_POINTS = 11
BISECTIONS = 14
SETTLE_TIME = "20n"
PULSE_TIME = "10n"


def cell_deck(settings, title, rail, cells, analysis, probes):
    """Cells on a rail held at the clamp's value, bitlines floating."""
    lines = deck_head(settings, title) + [
        f"vrail vdda 0 {rail:.6f}",
    ]
    lines += cells
    lines += [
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
    return "\n".join(lines)


class Settling:
    """Batched transients from .ic starts; one ngspice run per call."""

    def __init__(self, settings, rail):
        self.settings = settings
        self.rail = rail
        self.calls = 0

    def __call__(self, q, qb):
        self.calls += 1
        cells, probes = [], []
        for index, (start_q, start_qb) in enumerate(zip(q, qb)):
            name = f"xcell_{index}"
            cells.append(f"{name} bl_{index} blb_{index} 0 vdda 0 bitcell")
            cells.append(f".ic v({name}.q)={start_q:.9f} v({name}.qb)={start_qb:.9f}")
            probes += [f"v({name}.q)", f"v({name}.qb)"]
        deck = cell_deck(self.settings, "tcrit separatrix step", self.rail, cells,
                         f"tran 10p {SETTLE_TIME}", probes)
        folder = self.settings["folder"] / f"separatrix_{self.calls:02d}"
        run(folder, "separatrix", deck)
        final = read_columns(folder / "trajectory.txt", 1 + len(probes), min_rows=10)[-1, 1:]
        split = final[0::2] - final[1::2]
        if np.any(np.abs(split) < 0.5 * self.rail):
            raise SimulationError(f"a start has not settled within {SETTLE_TIME}")
        return split > 0.0


def pulse_trajectory(settings, rail, current, start_high):
    """One cell from its stable state under a step of `current` into Q."""
    high, low = (rail, 0.0) if start_high else (0.0, rail)
    cells = [
        "xcell bl blb 0 vdda 0 bitcell",
        f".ic v(xcell.q)={high:.6f} v(xcell.qb)={low:.6f}",
        f"iinject 0 xcell.q pulse(0 {current:.6e} 0 10p 10p 1 2)",
    ]
    deck = cell_deck(settings, "tcrit pulse", rail, cells, f"tran 1p {PULSE_TIME} 0 5p",
                     ["v(xcell.q)", "v(xcell.qb)"])
    folder = settings["folder"] / "pulse"
    run(folder, "pulse", deck)
    time, table = read_sweep(folder / "trajectory.txt", 2, min_points=50)
    return time, table[:, 0], table[:, 1]


def main():
    settings = conditions()
    if os.environ.get("SIGNOFF_SEED"):
        raise SimulationError("the separatrix trace copies one cell, so it runs on nominal models only")

    rail, supply, margin = rail_and_margin(settings, "tcrit_rail")
    if margin.critical <= 0.0:
        raise SimulationError("the cell has no second stable state on this rail")

    settling = Settling(settings, rail)
    q_points = np.linspace(0.01, 0.99, SEPARATRIX_POINTS) * rail
    q, qb = trace_separatrix(settling, q_points, 0.0, rail, BISECTIONS)
    cubic = fit_cubic(q, qb)

    # the smaller peak sets the direction and the starting state
    extract = -margin.low.current <= margin.high.current
    current = -2.0 * margin.critical if extract else 2.0 * margin.critical
    time, node_q, node_qb = pulse_trajectory(settings, rail, current, start_high=extract)
    crossed = crossing_time(time, node_q, node_qb, cubic, span=(q[0], q[-1]))

    print(f"tcrit_ns = {crossed * 1e9:.6g}")
    print(f"icrit_na = {margin.critical * 1e9:.6g}")
    print(f"rail_v = {rail:.6g}")
    print("# separatrix cubic " + " ".join(f"{value:.6g}" for value in cubic)
          + f", {settling.calls} batched runs")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must end the run non-zero
        print(f"tcrit failed: {error}", file=sys.stderr)
        sys.exit(1)
