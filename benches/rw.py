#!/usr/bin/env python3
# ============================================================================
#  rw.py    checkerboard read back, or the hot read access
# ============================================================================
"""Writes and runs the rw deck for the corner that sign-off asks for.

At a corner's own temperature the whole checkerboard and its inverse are
written and read back. A run away from it serves only the hot read-access
row, so it reads the two end words in both polarities and nothing else.
"""

import os
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import command as c  # noqa: E402
import gen_decks  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tyrsleepram.limits.toml"
FULL_FIGURES = ("errors", "access_ns", "wl_unselected_pct", "split_mv")
HOT_FIGURES = ("errors", "access_ns")


def own_temperature(corner):
    """The named corner's own temperature, or None for a corner that the limits do not name."""
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for entry in corners:
        if entry.get("name") == corner:
            return float(entry["temp"])
    return None


def hot_access_only(corner, temperature):
    own = own_temperature(corner)
    return own is not None and float(temperature) != own


def main():
    header, netlist, folder = c.environment("rw")
    temperature = os.environ.get("SIGNOFF_TEMP") or c.fail("rw", "SIGNOFF_TEMP is not set")
    corner = os.environ.get("SIGNOFF_CORNER") or c.fail("rw", "SIGNOFF_CORNER is not set")
    hot = hot_access_only(corner, temperature)
    extracted = c.extracted(netlist)

    if hot:
        text, names = gen_decks.hot_read_deck(extracted), HOT_FIGURES
    else:
        text, names = gen_decks.rw_deck(extracted), FULL_FIGURES
    deck = os.path.join(folder, "rw.sp")
    c.write_deck(deck, text.replace("$ROOT", str(ROOT)), header, netlist)
    log = c.run("rw", folder, deck)

    # the hot run's access row does not judge its bits, so a wrong read stops it here
    if hot and c.figure("rw", log, "errors") != 0:
        c.fail("rw", f"the hot reads returned wrong bits, so they time no access; see {deck}")

    print(f"# {'hot read access' if hot else 'checkerboard'}, "
          f"{'extracted' if extracted else 'schematic'} array")
    for name in names:
        print(f"{name} = {c.figure('rw', log, name):.6g}")


if __name__ == "__main__":
    main()
