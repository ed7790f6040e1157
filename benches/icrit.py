# ============================================================================
#  icrit.py    retention rail and critical current of one cell
# ============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dsm import CriticalCurrent, critical_current, read_columns, read_sweep  # noqa: E402
from dsm.spice import Session, SimulationError, conditions, deck_head, values  # noqa: E402

ARRAY = ROOT / "spice" / "array.sp"
PROBE = "xarray.xr0c0"
SWEEP_POINTS = 33
DENSE_POINTS = 13
OPEN = "1e15"
SHORT = "1"


@dataclass(frozen=True)
class Margin:
    rail: float
    supply: float
    coarse: CriticalCurrent
    refined: CriticalCurrent


# ----------------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------------

def array_ports(path=None):
    """Port names of the array subcircuit and its bitcell instances."""
    path = path or ARRAY
    text = path.read_text()
    lines = text.replace("\n+", " ").splitlines()
    header = [line for line in lines if re.match(r"(?i)\s*\.subckt\s+array\s", line)]
    if len(header) != 1:
        raise SimulationError(f"{path}: {len(header)} .subckt array lines, expected one")
    ports = header[0].split()[2:]

    body = lines[lines.index(header[0]) + 1:]
    cells = []
    for line in body:
        words = line.split()
        if words and words[0].lower() == ".ends":
            break
        if words and words[0][0] in "xX" and words[-1].lower() == "bitcell":
            cells.append(words[0].lower())
    else:
        raise SimulationError(f"{path}: the array subcircuit has no .ends")
    if "xr0c0" not in cells:
        raise SimulationError(f"{path}: no cell Xr0c0 to probe")
    return ports, cells


def sleeping_array(folder, path=None):
    """Copy of the array netlist without the cells that carry no current in sleep.

    A dummy cell whose bitlines and supply all sit on VSS, with its wordline
    low, has every node at 0 V, so it only adds devices to each analysis.
    """
    path = path or ARRAY
    kept = []
    for line in path.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) == 7 and words[0][0] in "xX" and words[-1].lower() == "bitcell":
            bitline, complement, _, supply, _ = (word.upper() for word in words[1:6])
            if bitline == complement == supply == "VSS":
                continue
        kept.append(line)
    copy = Path(folder) / "array_sleep.sp"
    copy.write_text("\n".join(kept) + "\n")
    return copy


def port_net(port):
    """Net of each array port in the sleeping macro."""
    name = port.upper()
    if re.fullmatch(r"BLB?\d+", name):
        return name.lower()
    if re.fullmatch(r"WL\d+", name):
        return "0"
    if name == "VDDA":
        return "vdda"
    if name == "VSS":
        return "0"
    raise SimulationError(f"array port {port} has no net in the icrit bench")


def holds_q_high(cell):
    """Checkerboard data of a cell on the row and column grid; None for a dummy."""
    place = re.fullmatch(r"xr(\d+)c(\d+)", cell)
    if place is None:
        return None
    return (int(place.group(1)) + int(place.group(2))) % 2 == 0


def array_deck(settings, title):
    """Sleeping array on the clamp, then the probe cell held for DC sweeps.

    The op finds the rail where clamp and header current meet the leakage of
    all cells. Two resistors, open during the op, are then shorted to hold
    VDDA at that value and to force the probe cell's Q, so every sweep keeps
    the mismatch draw of the same sample.
    """
    array = sleeping_array(settings["folder"])
    ports, cells = array_ports(array)
    guess = 0.6 * settings["vdd"]
    lines = deck_head(settings, title) + [
        f".include \"{array}\"",
        "",
        "* supplies, sleep asserted",
        "vdd vdd 0 {vdd}",
        "vslp slp 0 {vdd}",
        "xheader slp vdd vdda 0 header_array",
        "xclamp vdd vdda 0 clamp",
        "",
        "xarray " + " ".join(port_net(port) for port in ports) + " array",
        "",
        "* bitline periphery on the collapsed VDDP, its controls low",
    ]
    columns = sorted(int(port[2:]) for port in ports if re.fullmatch(r"(?i)BL\d+", port))
    for column in columns:
        lines += [
            f"xprecharge{column} bl{column} blb{column} 0 0 precharge",
            f"xwrite{column} bl{column} blb{column} 0 0 0 0 write_driver",
            f"xsense{column} bl{column} blb{column} 0 set{column} reset{column} 0 0 sense_amp",
        ]
    lines += [
        "",
        "* checkerboard, every cell latched",
        f".nodeset v(vdda)={guess:.3f}",
    ]
    # the dummy cells are held in one state by their wiring
    for cell in cells:
        data = holds_q_high(cell)
        if data is None:
            continue
        high, low = (guess, 0.0) if data else (0.0, guess)
        lines.append(f".nodeset v(xarray.{cell}.q)={high:.3f} v(xarray.{cell}.qb)={low:.3f}")
    lines += [
        "",
        "* rail hold and node force, open during the op",
        "vrail rail 0 0",
        f"rrail rail vdda {OPEN}",
        "vbase base 0 0",
        "vforce force base 0",
        f"rforce force {PROBE}.q {OPEN}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let rail = v(vdda)",
        "let supply = -i(vdd)",
        f"let node_q = v({PROBE}.q)",
        f"let node_qb = v({PROBE}.qb)",
        "echo RAIL $&rail $&supply $&node_q $&node_qb",
        "alter vrail dc = $&rail",
        f"alter rrail = {SHORT}",
        f"alter rforce = {SHORT}",
        "set wr_singlescale",
        "set wr_vecnames",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
#  Sweeps
# ----------------------------------------------------------------------------

class Sweeper:
    """DC sweeps of the forced probe node in one ngspice session."""

    def __init__(self, session):
        self.session = session
        self.count = 0

    def sweep(self, start, stop, points, name):
        """Uniform sweep of the probe node, returned as (voltage, current)."""
        if not (points >= 2 and stop > start):
            raise SimulationError(f"bad sweep {start} to {stop} V in {points} points")
        step = (stop - start) / (points - 1)
        path = self.session.folder / name
        path.unlink(missing_ok=True)
        self.session.command(f"dc vforce {start:.9g} {stop + 0.5 * step:.9g} {step:.9g}\n"
                             f"wrdata {name} v({PROBE}.q) i(vforce)")
        force, table = read_sweep(path, 2, min_points=points)
        if force.size != points:
            raise SimulationError(f"{path}: {force.size} points, asked for {points}")
        return table[:, 0], -table[:, 1]

    def __call__(self, windows, points):
        """Dense sweeps over the windows; two of equal width share one analysis."""
        self.count += 1
        name = f"dense_{self.count:02d}.txt"
        widths = [stop - start for start, stop in windows]
        # Windows read back from a coarse sweep differ in width by rounding alone.
        if len(windows) != 2 or abs(widths[0] - widths[1]) > 0.01 * max(widths):
            return [self.sweep(start, stop, points, f"dense_{self.count:02d}_{index}.txt")
                    for index, (start, stop) in enumerate(windows)]

        # An analysis starts from a fresh operating point, which costs more
        # than a dozen sweep points, so the two windows are one nested sweep
        # of the offset within a window over the two window starts.
        order = sorted(range(2), key=lambda index: windows[index][0])
        first, second = (windows[index][0] for index in order)
        width = max(widths)
        step = width / (points - 1)
        distance = second - first
        if distance <= 0.0:
            raise SimulationError(f"dense windows start at the same voltage {first} V")
        path = self.session.folder / name
        path.unlink(missing_ok=True)
        self.session.command(f"dc vforce 0 {width + 0.5 * step:.9g} {step:.9g} "
                             f"vbase {first:.9g} {second + 0.25 * distance:.9g} {distance:.9g}\n"
                             f"wrdata {name} v({PROBE}.q) i(vforce)")
        table = read_columns(path, 3, min_rows=2 * points)
        if table.shape[0] != 2 * points:
            raise SimulationError(f"{path}: {table.shape[0]} points, asked for {2 * points}")
        tables = [None, None]
        for block, index in enumerate(order):
            rows = table[block * points:(block + 1) * points]
            tables[index] = (rows[:, 1], -rows[:, 2])
        return tables


def measure(settings, name="icrit", reference_points=0):
    """Rail in sleep and the probe cell's N-curve peaks at that rail.

    With `reference_points`, a uniform sweep of that many points is also
    run on the same sample, and its largest samples are returned as well.
    """
    deck = array_deck(settings, f"{name} bench, {settings['corner']}")
    with Session(settings["folder"], name, deck) as session:
        rail, supply, node_q, node_qb = values(session.startup, "RAIL")
        if not 0.0 < rail < settings["vdd"]:
            raise SimulationError(f"rail {rail} V lies outside 0 to VDD")
        if min(node_q, node_qb) > 0.1 * rail or max(node_q, node_qb) < 0.9 * rail:
            raise SimulationError(f"probe cell is not latched in the op (Q {node_q} V, QB {node_qb} V)")

        sweeper = Sweeper(session)
        voltage, current = sweeper.sweep(0.0, rail, SWEEP_POINTS, "ncurve.txt")
        coarse = critical_current(voltage, current)
        refined = critical_current(voltage, current, refine=sweeper, points=DENSE_POINTS)
        margin = Margin(rail=rail, supply=supply, coarse=coarse, refined=refined)

        reference = None
        if reference_points:
            voltage, current = sweeper.sweep(0.0, rail, reference_points, "reference.txt")
            reference = (float(np.max(current)), float(np.min(current)))
    return margin, reference


def rail_and_margin(settings, name="icrit"):
    """Rail, supply current in sleep and the refined N-curve peaks."""
    margin, _ = measure(settings, name)
    return margin.rail, margin.supply, margin.refined


# ----------------------------------------------------------------------------
#  Report
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="retention rail and critical current")
    parser.add_argument("--reference", type=int, default=0, metavar="POINTS",
                        help="also sweep the whole curve in POINTS points and compare its peaks")
    options = parser.parse_args()
    if options.reference and options.reference < SWEEP_POINTS:
        parser.error(f"a reference sweep needs at least {SWEEP_POINTS} points")

    settings = conditions()
    margin, reference = measure(settings, reference_points=options.reference)
    result = margin.refined
    print(f"rail_v = {margin.rail:.6g}")
    print(f"drop_v = {settings['vdd'] - margin.rail:.6g}")
    print(f"icrit_na = {result.critical * 1e9:.6g}")
    print(f"icrit_high_na = {result.high.current * 1e9:.6g}")
    print(f"icrit_low_na = {result.low.current * 1e9:.6g}")
    print(f"# supply current in sleep {margin.supply * 1e9:.6g} nA, "
          f"peaks at {result.high.voltage:.4f} V and {result.low.voltage:.4f} V")
    print(f"# coarse spline peaks {margin.coarse.high.current * 1e9:.6g} nA "
          f"and {margin.coarse.low.current * 1e9:.6g} nA")

    if reference:
        for label, index, peak in (("high", 0, "high"), ("low", 1, "low")):
            exact = reference[index]
            coarse = getattr(margin.coarse, peak).current
            refined = getattr(result, peak).current
            print(f"# {label} peak on {options.reference} points {exact * 1e9:.6g} nA, "
                  f"coarse {100 * (coarse / exact - 1):+.3f}%, refined {100 * (refined / exact - 1):+.3f}%")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must end the run non-zero
        print(f"icrit failed: {error}", file=sys.stderr)
        sys.exit(1)
