# ============================================================================
#  command.py    macro decks run by command benches
# ============================================================================

import os
import re
import subprocess
import sys

import stimulus as s


class BenchFailure(SystemExit):
    pass


def fail(bench, message):
    print(f"{bench}: {message}", file=sys.stderr)
    raise BenchFailure(1)


def environment(bench):
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(bench, "missing " + ", ".join(missing))
    return [os.environ[name] for name in names]


def write_deck(path, text, header, netlist):
    """A deck from stimulus.deck with the corner's header and the sign-off netlist put in."""
    title_line, rest = text.split("\n", 1)
    with open(path, "w") as handle:
        handle.write(f"{title_line}\n.include {header}\n.include {netlist}\n{rest}")


def run(bench, folder, deck):
    log = deck.replace(".sp", ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = open(log).read()
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses", text, re.M):
        fail(bench, f"ngspice failed on {os.path.basename(deck)}, see {log}")
    if re.search(r"failed!\s*$", text, re.M):
        fail(bench, f"a measurement failed in {os.path.basename(deck)}, see {log}")
    # ngspice only warns on an .ic for a missing node, and the cell would start metastable
    if re.search(r"non-existent node|no such (node|vector)", text, re.I):
        fail(bench, f"{os.path.basename(deck)} names a node that the netlist does not have, see {log}")
    return text


def figure(bench, text, name):
    match = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(match) != 1:
        fail(bench, f"{name} missing from the simulator output")
    return float(match[0])


def extracted(netlist):
    return s.netlist_has_extracted_array(netlist)
