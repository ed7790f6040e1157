# ============================================================================
#  icrit.py    retention rail and critical current of one cell
# ============================================================================

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# numpy's BLAS threads spin while it loads, which doubles the CPU time of a run
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dsm import CriticalCurrent, branch_peak, critical_current, read_columns, read_sweep  # noqa: E402
from dsm.spice import Session, SimulationError, conditions, deck_head, printed, run, values  # noqa: E402

ARRAY        = ROOT / "spice" / "array.sp"
PROBE_CELL   = "xr0c0"
PROBE        = f"xarray.{PROBE_CELL}"
HELD_PROBE   = "xprobe"
SWEEP_POINTS = 33
DENSE_POINTS = 13
CLAMP_STEP   = 5e-3

# The binding run's worst sample at each corner: the number, which sign-off
# also gives as its seed, of the smallest of the 100 samples of row
# critical_current at 1.08 V, in the sign-off run that the datasheet names
# (Section 4.5). A change to a block of the sleeping array moves it, so it is
# read again from the next whole run.
WORST_SAMPLE = {"tt": 68, "ss": 68, "ff": 68, "sf": 22, "fs": 68}
# the libraries whose mismatch sections sign-off names for a sample
SAMPLED_LIBRARIES = ("cornerMOSlv", "cornerMOShv", "cornerRES", "cornerCAP", "cornerHBT")

# Each kit lv MOS subcircuit holds one device, N<subcircuit>, whose geometry,
# threshold and mobility are drawn per instance (agauss in
# sg13g2_moslv_mod_mismatch.lib) in the order that the netlist is expanded.
DRAWN   = ("w", "l", "delvto", "factuo")
KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


@dataclass(frozen=True)
class Margin:
    rail: float
    supply: float
    coarse: CriticalCurrent
    refined: CriticalCurrent


# ----------------------------------------------------------------------------
#  Netlists
# ----------------------------------------------------------------------------

def joined_lines(path):
    """Lines of a SPICE file with continuation lines joined."""
    return Path(path).read_text().replace("\n+", " ").splitlines()


def subckt_body(lines, name, path):
    """Header line and body lines of one subcircuit definition."""
    header = [index for index, line in enumerate(lines)
              if re.match(rf"(?i)\s*\.subckt\s+{name}\s", line)]
    if len(header) != 1:
        raise SimulationError(f"{path}: {len(header)} .subckt {name} lines, expected one")
    body = []
    for line in lines[header[0] + 1:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            return lines[header[0]], body
        body.append(line)
    raise SimulationError(f"{path}: the {name} subcircuit has no .ends")


def array_ports(path=None):
    """Port names of the array subcircuit and its bitcell instances."""
    path = path or ARRAY
    header, body = subckt_body(joined_lines(path), "array", path)
    ports = header.split()[2:]
    cells = []
    for line in body:
        words = line.split()
        if words and words[0][0] in "xX" and words[-1].lower() == "bitcell":
            cells.append(words[0].lower())
    if PROBE_CELL not in cells:
        raise SimulationError(f"{path}: no cell {PROBE_CELL} to probe")
    return ports, cells


def probe_ports(path=None):
    """Array ports on which the probe cell's bitcell pins sit, in pin order."""
    path = path or ARRAY
    _, body = subckt_body(joined_lines(path), "array", path)
    found = [line.split() for line in body if line.split() and line.split()[0].lower() == PROBE_CELL]
    if len(found) != 1 or found[0][-1].lower() != "bitcell":
        raise SimulationError(f"{path}: {len(found)} bitcell instances {PROBE_CELL}, expected one")
    return found[0][1:-1]


def kit_devices(path, cell="bitcell"):
    """Kit lv MOS instances of one leaf cell, as (instance, kit subcircuit)."""
    _, body = subckt_body(joined_lines(path), cell, path)
    devices = []
    for line in body:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        model = [word.lower() for word in words[1:] if "=" not in word][-1:]
        if words[0][0] not in "xX" or not model or model[0] not in KIT_MOS:
            raise SimulationError(f"{path}: {cell} holds {words[0]}, which is no kit lv MOS")
        devices.append((words[0].lower(), model[0]))
    if not devices:
        raise SimulationError(f"{path}: {cell} holds no device")
    return devices


def draw_vectors(cell_path, devices):
    """Instance parameters that carry each device's mismatch draw."""
    return [f"@n.{cell_path}.{device}.n{model}[{parameter}]"
            for device, model in devices for parameter in DRAWN]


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


# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------

def cell_node(cell, side, extracted=False):
    """Node of a cell in the array instance, schematic or flat extraction."""
    return f"xarray.{cell}{'_' if extracted else '.'}{side}"


def array_deck(settings, title, extracted=False, vectors=None, clamp_sweep=False, elements=(), analysis=()):
    """Sleeping array on the clamp, its operating point and what later decks take over.

    The op finds the rail where clamp and header current meet the leakage of
    all cells. It then prints `vectors` in full precision, by default the
    nets on the probe cell's pins and the mismatch draw of each of its
    devices, which the probe deck takes over. With `extracted`, the array is
    the flat extraction in the sign-off netlist, whose cell nodes carry the
    cell's name (xr0c0_q). With `clamp_sweep`, the probe's high node is
    then pulled down from where it sits, with the rail left on its clamp.
    `elements` are added to the circuit and `analysis` runs after the op.
    """
    _, cells = array_ports()
    if extracted:
        header, _ = subckt_body(joined_lines(settings["netlist"]), "array", settings["netlist"])
        ports = header.split()[2:]
        include = []
    else:
        array = sleeping_array(settings["folder"])
        ports, cells = array_ports(array)
        include = [f".include \"{array}\""]
    if vectors is None:
        if extracted:
            raise SimulationError("the probe's draws are read from the schematic array only")
        probe_nets = sorted({port_net(port) for port in probe_ports(array)} - {"0"})
        vectors = [f"v({net})" for net in probe_nets]
        vectors += draw_vectors(PROBE, kit_devices(settings["netlist"]))

    guess = 0.6 * settings["vdd"]
    lines = deck_head(settings, title) + include + [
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
        lines.append(f".nodeset v({cell_node(cell, 'q', extracted)})={high:.3f} "
                     f"v({cell_node(cell, 'qb', extracted)})={low:.3f}")
    probe_q = cell_node(PROBE_CELL, 'q', extracted)
    lines += list(elements)
    if clamp_sweep:
        # open until the operating point has been found, then a 1 ohm force
        lines += [
            "",
            "* A point near the fold can need more than the default 50 Newton steps,",
            "* after which ngspice falls back to gmin and source stepping and then to",
            "* a transient operating point that takes many minutes on the whole array.",
            ".options itl2=200",
            "",
            "* node force on the probe's high node",
            "vbase base 0 0",
            "vforce force base 0",
            f"rforce force {probe_q} 1e15",
        ]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let rail = v(vdda)",
        "let supply = -i(vdd)",
        f"let node_q = v({probe_q})",
        f"let node_qb = v({cell_node(PROBE_CELL, 'qb', extracted)})",
        "echo RAIL $&rail $&supply $&node_q $&node_qb",
        "set numdgt=15",
        "print " + " ".join(vectors),
    ]
    if clamp_sweep:
        lines += [
            "let bottom = 0 - node_q",
            "alter vbase dc = $&node_q",
            "alter rforce = 1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"dc vforce 0 $&bottom {-CLAMP_STEP:g}",
            f"wrdata clamp_sweep.txt v({probe_q}) i(vforce) v(vdda)",
        ]
    lines += list(analysis) + [".endc", ".end", ""]
    return "\n".join(lines)


def probe_deck(settings, title, pins, held, draws):
    """The probe cell alone, its pins held where the sleeping array left them.

    Every analysis of the array deck with the rail held re-solved all of its
    cells for the one that is swept, so the probe is copied out with the draw
    of its devices. The net through which another cell could reach it, the
    bitline pair, sits a few mV off VSS and moves by far less than that while
    the probe is swept, so it is held as well.
    """
    lines = deck_head(settings, title) + ["* nets on the probe's pins, from the sleeping array"]
    for net in sorted(set(pins) - {"0"}):
        lines.append(f"vhold_{net} {net} 0 {held[f'v({net})']:.15g}")
    lines += [
        f"{HELD_PROBE} " + " ".join(pins) + " bitcell",
        "",
        "* node force",
        "vbase base 0 0",
        "vforce force base 0",
        f"rforce force {HELD_PROBE}.q 1",
        "",
        ".control",
        "set num_threads=1",
    ]
    for name, value in draws.items():
        lines.append(f"alter {name.replace(PROBE, HELD_PROBE, 1)} = {value:.15g}")
    if draws:
        lines += ["set numdgt=15", "print " + " ".join(name.replace(PROBE, HELD_PROBE, 1) for name in draws)]
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def check_draws(text, draws):
    """The probe's draws as read back from the probe deck, against the array's."""
    copied = printed(text, [name.replace(PROBE, HELD_PROBE, 1) for name in draws])
    for name, value in draws.items():
        readback = copied[name.replace(PROBE, HELD_PROBE, 1)]
        if abs(readback - value) > 1e-9 * abs(value):
            raise SimulationError(f"{name} is {value:.9g} in the array but {readback:.9g} in the probe deck")


def sleeping_rail(text, vdd):
    """Rail and supply current from the array deck's log, checked for a latched probe."""
    rail, supply, node_q, node_qb = values(text, "RAIL")
    if not 0.0 < rail < vdd:
        raise SimulationError(f"rail {rail} V lies outside 0 to VDD")
    if min(node_q, node_qb) > 0.1 * rail or max(node_q, node_qb) < 0.9 * rail:
        raise SimulationError(f"probe cell is not latched in the op (Q {node_q} V, QB {node_qb} V)")
    return rail, supply


# ----------------------------------------------------------------------------
#  Sweeps
# ----------------------------------------------------------------------------

class Sweeper:
    """DC sweeps of the forced probe node in one ngspice session."""

    def __init__(self, session, probe=HELD_PROBE):
        self.session = session
        self.node = f"v({probe}.q)"
        self.count = 0

    def sweep(self, start, stop, points, name):
        """Uniform sweep of the probe node, returned as (voltage, current)."""
        if not (points >= 2 and stop > start):
            raise SimulationError(f"bad sweep {start} to {stop} V in {points} points")
        step = (stop - start) / (points - 1)
        path = self.session.folder / name
        path.unlink(missing_ok=True)
        self.session.command(f"dc vforce {start:.9g} {stop + 0.5 * step:.9g} {step:.9g}\n"
                             f"wrdata {name} {self.node} i(vforce)")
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

        # the two windows are one nested sweep of the offset over the two starts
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
                             f"wrdata {name} {self.node} i(vforce)")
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
    text = run(settings["folder"], name, array_deck(settings, f"{name} rail, {settings['corner']}"))
    _, supply = sleeping_rail(text, settings["vdd"])

    pins = [port_net(port) for port in probe_ports(settings["folder"] / "array_sleep.sp")]
    held = printed(text, [f"v({net})" for net in sorted(set(pins) - {"0"})])
    draws = printed(text, draw_vectors(PROBE, kit_devices(settings["netlist"])))
    rail = held["v(vdda)"]

    deck = probe_deck(settings, f"{name} probe, {settings['corner']}", pins, held, draws)
    with Session(settings["folder"], f"{name}_probe", deck) as session:
        check_draws(session.startup, draws)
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


def measure_on_clamp(settings, name="icrit_clamp"):
    """Rail in sleep and the peak current drawn from the probe's high node with the rail on its clamp.

    The probe stores Q high, and the current that pulls Q down is drawn
    through its pull-up from VDDA, which only the clamp and the off header
    feed. The rail sags with the node until the state folds.
    """
    folder = settings["folder"]
    (folder / "clamp_sweep.txt").unlink(missing_ok=True)
    deck = array_deck(settings, f"{name}, {settings['corner']}", clamp_sweep=True)
    text = run(folder, name, deck, folds=True)
    rail, supply = sleeping_rail(text, settings["vdd"])
    table = read_columns(folder / "clamp_sweep.txt", 4, min_rows=SWEEP_POINTS)
    node, drawn, vdda = table[:, 1], table[:, 2], table[:, 3]
    peak = branch_peak(node, drawn)
    sag = float(np.interp(peak.voltage, node[::-1], vdda[::-1]))
    return rail, supply, peak, sag, text


def sample_settings(settings, sample):
    """Settings whose kit header draws one mismatch sample of the binding run.

    Sign-off draws sample N from the mismatch sections of the corner's
    libraries with N as the seed, where its nominal header names the same
    sections without the suffix and seed 1. The array deck instantiates its
    devices in the same order in both benches, so the draws are the same.
    """
    lines, swapped, seeds = [], 0, 0
    for line in settings["header"].read_text().splitlines():
        words = line.split()
        if (len(words) == 3 and words[0].lower() == ".lib"
                and Path(words[1]).stem in SAMPLED_LIBRARIES):
            if not words[2].endswith("_mismatch"):
                words[2] += "_mismatch"
            swapped += 1
            line = " ".join(words)
        elif words and words[0].lower() in (".option", ".options"):
            kept = [word for word in words if not word.lower().startswith("seed=")]
            seeds += len(words) - len(kept)
            line = " ".join(kept[:1] + [f"seed={sample}"] + kept[1:])
        lines.append(line)
    if swapped != len(SAMPLED_LIBRARIES) or seeds != 1:
        raise SimulationError(f"{settings['header']}: {swapped} sampled libraries and {seeds} seeds, "
                              f"expected {len(SAMPLED_LIBRARIES)} and 1, so no sample can be drawn from it")
    header = settings["folder"] / f"header_sample_{sample}.spice"
    header.write_text("\n".join(lines) + "\n")
    return dict(settings, header=header)


def worst_sample(settings):
    """Sample number of the binding run's worst sample at this corner."""
    sample = WORST_SAMPLE.get(settings["corner"], 0)
    if not 1 <= sample <= 100:
        raise SimulationError(f"no worst sample of the binding run is known at corner {settings['corner']}")
    return sample


def drawn_thresholds(text, settings):
    """The probe devices' threshold draws printed by an array deck, checked for a sample."""
    names = [name for name in draw_vectors(PROBE, kit_devices(settings["netlist"])) if "[delvto]" in name]
    draws = printed(text, names)
    if not any(abs(value) > 1e-6 for value in draws.values()):
        raise SimulationError("the probe's devices drew no threshold offset, so the deck ran no mismatch sample")
    return draws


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
    parser.add_argument("--on-clamp", action="store_true",
                        help="the N-curve's high-node peak with VDDA left on its clamp, header and array")
    options = parser.parse_args()
    if options.reference and options.reference < SWEEP_POINTS:
        parser.error(f"a reference sweep needs at least {SWEEP_POINTS} points")

    settings = conditions()
    if options.on_clamp:
        rail, supply, peak, sag, _ = measure_on_clamp(settings)
        print(f"rail_v = {rail:.6g}")
        print(f"icrit_na = {peak.current * 1e9:.6g}")
        print(f"peak_node_v = {peak.voltage:.6g}")
        print(f"peak_rail_v = {sag:.6g}")
        print(f"# supply current in sleep {supply * 1e9:.6g} nA")

        # the binding run's worst sample, on its clamp and then on the held rail
        sample = worst_sample(settings)
        drawn = sample_settings(settings, sample)
        rail, supply, peak, sag, text = measure_on_clamp(drawn, name="icrit_clamp_worst")
        drawn_thresholds(text, settings)
        held, _ = measure(drawn, name="icrit_worst_held")
        print(f"worst_sample = {sample}")
        print(f"worst_rail_v = {rail:.6g}")
        print(f"icrit_worst_na = {peak.current * 1e9:.6g}")
        print(f"worst_peak_rail_v = {sag:.6g}")
        print(f"# the same sample on the held rail: {held.refined.critical * 1e9:.6g} nA "
              f"at {held.rail:.6g} V, against the binding row's smallest sample")
        return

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
