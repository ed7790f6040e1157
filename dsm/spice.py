# ============================================================================
#  spice.py    ngspice runs for the margin benches
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

FAILURE = re.compile(
    r"(?im)^.*(error|fatal|singular matrix|timestep too small|transient op|"
    r"no convergence|simulation\(s\) aborted|gmin stepping failed|source stepping failed).*$")


class SimulationError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


def conditions():
    """Corner settings handed over by the sign-off environment."""
    names = ("HEADER", "NETLIST", "DIR", "VDD", "TEMP", "CORNER")
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise SimulationError("missing settings: " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "folder": Path(os.environ["SIGNOFF_DIR"]).resolve(),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def deck_head(settings, title):
    """Title, kit header, netlist under test and simulator options."""
    return [
        f"* {title}",
        f".include \"{settings['header']}\"",
        f".include \"{settings['netlist']}\"",
        ".options method=gear reltol=1e-4",
        "",
    ]


def run(folder, name, deck, timeout=600):
    """Write `deck` as NAME.sp in `folder`, run ngspice and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    environment = dict(os.environ, PDK=os.environ.get("PDK", "ihp-sg13g2"), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path}: ngspice ran past {timeout} s") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{path}: ngspice exit {done.returncode}, see {log}")
    bad = [match.group(0).strip() for match in FAILURE.finditer(text)]
    if bad:
        raise SimulationError(f"{path}: {bad[0]} (see {log})")
    return text


def values(text, tag):
    """Numbers echoed on lines that start with `tag`."""
    found = [line.split()[1:] for line in text.splitlines() if line.startswith(tag + " ")]
    if len(found) != 1:
        raise SimulationError(f"{len(found)} lines start with {tag!r}, expected one")
    try:
        return [float(word) for word in found[0]]
    except ValueError as error:
        raise SimulationError(f"line {tag!r} holds a word that is not a number") from error
