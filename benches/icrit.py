# ============================================================================
#  icrit.py    retention rail and critical current of one cell
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dsm import critical_current, read_sweep                # noqa: E402
from dsm.spice import SimulationError, conditions, deck_head, run, values  # noqa: E402

ROWS = 16
COLUMNS = 16
PROBE = "xcell_0_0"
SWEEP_POINTS = 32
OPEN = "1e15"
SHORT = "1"


def array_deck(settings, title):
    """Sleeping array on the clamp, then the N-curve of one cell at that rail.

    The op finds the rail where clamp and header current meet the leakage of
    all cells. Two resistors, open during the op, are then shorted to hold
    VDDA at that value and to force the probe cell's Q for the DC sweep, so
    the sweep keeps the mismatch draw of the same sample.
    """
    guess = 0.6 * settings["vdd"]
    lines = deck_head(settings, title) + [
        "* supplies, sleep asserted",
        "vdd vdd 0 {vdd}",
        "vslp slp 0 {vdd}",
        "xheader slp vdd vdda 0 header_array",
        "xclamp vdd vdda 0 clamp",
        "",
        "* array, wordlines low, bitlines floating, checkerboard",
    ]
    nodesets = [f".nodeset v(vdda)={guess:.3f}"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            name = f"xcell_{row}_{column}"
            lines.append(f"{name} bl_{column} blb_{column} 0 vdda 0 bitcell")
            high, low = (guess, 0.0) if (row + column) % 2 == 0 else (0.0, guess)
            nodesets.append(f".nodeset v({name}.q)={high:.3f} v({name}.qb)={low:.3f}")
    lines += nodesets
    lines += [
        "",
        "* rail hold and node force, open during the op",
        "vrail rail 0 0",
        f"rrail rail vdda {OPEN}",
        "vforce force 0 0",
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
        f"let step = rail / {SWEEP_POINTS}",
        "let stop = rail + 0.5 * step",
        "dc vforce 0 $&stop $&step",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata ncurve.txt v({PROBE}.q) i(vforce)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def rail_and_margin(settings, name="icrit"):
    """Rail in sleep and the probe cell's N-curve peaks at that rail."""
    folder = settings["folder"]
    text = run(folder, name, array_deck(settings, f"{name} bench, {settings['corner']}"))
    rail, supply, node_q, node_qb = values(text, "RAIL")
    if not 0.0 < rail < settings["vdd"]:
        raise SimulationError(f"rail {rail} V lies outside 0 to VDD")
    if min(node_q, node_qb) > 0.1 * rail or max(node_q, node_qb) < 0.9 * rail:
        raise SimulationError(f"probe cell is not latched in the op (Q {node_q} V, QB {node_qb} V)")

    voltage_force, table = read_sweep(folder / "ncurve.txt", 2, min_points=SWEEP_POINTS // 2)
    voltage, current = table[:, 0], -table[:, 1]
    result = critical_current(voltage, current)
    return rail, supply, result


def main():
    settings = conditions()
    rail, supply, result = rail_and_margin(settings)
    print(f"rail_v = {rail:.6g}")
    print(f"icrit_na = {result.critical * 1e9:.6g}")
    print(f"icrit_high_na = {result.high.current * 1e9:.6g}")
    print(f"icrit_low_na = {result.low.current * 1e9:.6g}")
    print(f"# supply current in sleep {supply * 1e9:.6g} nA, peaks at {result.high.voltage:.4f} V and {result.low.voltage:.4f} V")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must end the run non-zero
        print(f"icrit failed: {error}", file=sys.stderr)
        sys.exit(1)
