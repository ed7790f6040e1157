# ============================================================================
#  spice.py    ngspice runs for the margin benches
# ============================================================================

import math
import os
import re
import subprocess
import threading
from pathlib import Path

# ngspice warns of a singular matrix inside a Newton step and recovers by gmin
# stepping, so only a failed recovery or analysis counts.
FAILURE = re.compile(
    r"(?im)^.*(error|fatal|timestep too small|transient op|"
    r"no convergence|simulation\(s\) aborted|gmin stepping failed|source stepping failed|"
    r"non-existent node).*$")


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
        ".options method=gear reltol=1e-4 klu",
        "",
    ]


def _environment():
    return dict(os.environ, PDK=os.environ.get("PDK", "ihp-sg13g2"), OMP_NUM_THREADS="1")


def failures(text, folds=False):
    """Lines of an ngspice log that void its results.

    A sweep across a fold has no solution near the last point once the state
    is gone, so Newton and gmin stepping fail there and source stepping finds
    the other state. With `folds`, a failed gmin stepping that a later
    stepping recovered is therefore not counted.
    """
    bad = [match.group(0).strip() for match in FAILURE.finditer(text)]
    if folds and re.search(r"(?im)^.*(true gmin|source) stepping completed", text):
        bad = [line for line in bad if not re.search(r"(?i)gmin stepping failed", line)]
    return bad


def run(folder, name, deck, timeout=600, folds=False):
    """Write `deck` as NAME.sp in `folder`, run ngspice and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    environment = _environment()
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path}: ngspice ran past {timeout} s") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{path}: ngspice exit {done.returncode}, see {log}")
    bad = failures(text, folds)
    if bad:
        raise SimulationError(f"{path}: {bad[0]} (see {log})")
    return text


class Session:
    """One ngspice process in pipe mode, fed command by command.

    Every analysis of a session runs on the circuit as loaded once, so all
    of them see the same mismatch draw. The deck's own control section runs
    at start-up and its output is kept in `startup`.
    """

    def __init__(self, folder, name, deck, timeout=600):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        self.path = path
        self.log = open(self.folder / f"{name}.log", "w")
        self.commands = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", path.name], cwd=self.folder, env=_environment(),
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1)

        # a hung simulator is killed, which ends the session with an error
        self.expired = False
        self.watchdog = threading.Timer(timeout, self._expire)
        self.watchdog.daemon = True
        self.watchdog.start()
        try:
            self.startup = self.command("")
        except BaseException:
            self._abort()
            raise

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
        else:
            self._abort()
        return False

    def command(self, text):
        """Send control lines and return what ngspice printed for them."""
        self.commands += 1
        marker = f"SESSION_MARK_{self.commands}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise SimulationError(f"{self.path}: ngspice has stopped") from error

        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            self.log.flush()
            cause = "ran past its time-out" if self.expired else f"stopped (exit {self.process.wait()})"
            raise SimulationError(f"{self.path}: ngspice {cause}, see {self.log.name}")
        output = "".join(lines)
        bad = [match.group(0).strip() for match in FAILURE.finditer(output)]
        if bad:
            self.log.flush()
            raise SimulationError(f"{self.path}: {bad[0]} (see {self.log.name})")
        return output

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        for line in self.process.stdout:
            self.log.write(line)
        code = self.process.wait()
        self.watchdog.cancel()
        self.log.close()
        if code != 0:
            raise SimulationError(f"{self.path}: ngspice exit {code} at quit, see {self.log.name}")

    def _expire(self):
        self.expired = True
        self.process.kill()

    def _abort(self):
        self.watchdog.cancel()
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()
        self.log.close()


def values(text, tag):
    """Numbers echoed on lines that start with `tag`."""
    found = [line.split()[1:] for line in text.splitlines() if line.startswith(tag + " ")]
    if len(found) != 1:
        raise SimulationError(f"{len(found)} lines start with {tag!r}, expected one")
    try:
        return [float(word) for word in found[0]]
    except ValueError as error:
        raise SimulationError(f"line {tag!r} holds a word that is not a number") from error


def printed(text, names):
    """Values of the vectors in `names`, each printed once as 'name = value'."""
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=" or words[0].lower() not in wanted:
            continue
        name = wanted[words[0].lower()]
        if name in found:
            raise SimulationError(f"{name} is printed more than once")
        try:
            value = float(words[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SimulationError(f"{name} is printed as {words[2]!r}, not a finite number")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{len(missing)} vectors not printed, first {missing[0]}")
    return found
