#!/usr/bin/env python3
# ============================================================================
#  seq_logic.py    sequencer bench and reset test in Icarus
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "tyrsleep_seq.sv", ROOT / "rtl" / "tyrsleepram_model.sv"]

# top module, bench file and the figures that it must print
RUNS = {
    "bench": ("seq_bench", ROOT / "rtl" / "tb" / "seq_bench.sv", ("failures", "checks")),
    "reset": ("seq_reset", ROOT / "rtl" / "tb" / "seq_reset.sv", ("unknown_outputs", "checked_outputs")),
}


class OutputError(Exception):
    pass


# ----------------------------------------------------------------------------
#  Output parsing
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(.*?)\s*$")


def figures(text, names):
    """Each named figure, printed once as a non-negative integer."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise OutputError(f"{name} printed twice")
        if not value.isdigit():
            raise OutputError(f"unreadable figure: {line.strip()}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise OutputError("no figure line for " + ", ".join(missing))
    return found


# ----------------------------------------------------------------------------
#  Compile and run
# ----------------------------------------------------------------------------

def fail(message):
    print(f"seq_logic: {message}", file=sys.stderr)
    sys.exit(1)


def run(kind):
    top, bench, names = RUNS[kind]
    base = os.environ.get("SIGNOFF_DIR")
    folder = (Path(base) if base else ROOT / "build") / f"seq_{kind}"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)

    compile_command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
    compile_command += [str(path) for path in SOURCES + [bench]]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        fail(f"iverilog exited with status {compiled.returncode}")

    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log = simulated.stdout + simulated.stderr
    (folder / "run.log").write_text(log)
    # figure lines are echoed once, after the checks below
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            print(line)
    if simulated.returncode != 0:
        fail(f"vvp exited with status {simulated.returncode}")

    try:
        values = figures(simulated.stdout, names)
    except OutputError as error:
        fail(str(error))
    if kind == "bench" and values["checks"] == 0:
        fail("the bench made no checks")
    if kind == "reset" and values["checked_outputs"] == 0:
        fail("the reset test checked no outputs")
    for name in names:
        print(f"{name} = {values[name]}")


def main():
    parser = argparse.ArgumentParser(description="Sequencer logic runs in Icarus.")
    parser.add_argument("kind", choices=sorted(RUNS))
    run(parser.parse_args().kind)


if __name__ == "__main__":
    main()
