#!/usr/bin/env python3
# ============================================================================
#  retention.py    write, sleep on the retention rail, wake, read
# ============================================================================
"""Two transients: entry into sleep, then the held state woken and read back.

The rails take microseconds to milliseconds to reach the retention rail, so the
second transient starts from the deck's own DC solution with both headers off.
Its cells are held to the states that the first transient ended with, so a
cell lost on the way into sleep stays lost.
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import stimulus as s  # noqa: E402

HOLD = 20e-9
LATE_WORD = 0
# rw writes every word at every corner, so the entry run starts with the
# pattern held and writes only its last words, each over its inverse
WRITTEN_WORDS = 2


def fail(message):
    print(f"retention: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("missing " + ", ".join(missing))
    return [os.environ[name] for name in names]


def pattern():
    return [s.checkerboard(word) for word in range(s.WORDS)]


def entry_start():
    """Array at the start of the entry run: the words still to be written hold their inverse."""
    first = s.WORDS - WRITTEN_WORDS
    return [s.checkerboard(word, inverse=word >= first) for word in range(s.WORDS)]


def entry_timeline():
    """Power-up, the last words of the checkerboard written, the last write on the SLEEP edge."""
    timeline = s.Timeline(state="WAKE")
    timeline.edge(s.IDLE)
    timeline.edge(s.IDLE, state="ACTIVE")
    for word in range(s.WORDS - WRITTEN_WORDS, s.WORDS - 1):
        timeline.edge(s.access(word, True, s.checkerboard(word)))
    last = s.WORDS - 1
    timeline.edge(s.access(last, True, s.checkerboard(last)), state="DRAIN")
    # a request while READY is low must start no access
    late = s.access(LATE_WORD, True, s.checkerboard(LATE_WORD, inverse=True))
    timeline.edge(late, state="ISOLATE")
    off_edge = timeline.edge(late, state="SLEEP")
    return timeline, off_edge + 5e-9


def wake_timeline(registers):
    timeline = s.Timeline(state="SLEEP", flops=registers)
    timeline.hold(HOLD)
    timeline.edge(s.IDLE)
    restart = timeline.edge(s.IDLE)
    request = restart + s.SLEEP_LAUNCH
    timeline.edge(s.IDLE, state="WAKE")
    timeline.edge(s.IDLE)
    timeline.edge(s.IDLE, state="ACTIVE")
    reads = [(timeline.edge(s.access(word)), s.checkerboard(word)) for word in range(s.WORDS)]
    timeline.edge(s.IDLE)
    return timeline, request, reads


def write_deck(path, title, timeline, extra, save, control, stop, header, netlist, extracted,
               abstol=None):
    text = s.deck(title, timeline, extra, save, control, stop, root=os.getcwd(),
                  array=not extracted, abstol=abstol)
    title_line, rest = text.split("\n", 1)
    with open(path, "w") as handle:
        handle.write(f"{title_line}\n.include {header}\n.include {netlist}\n{rest}")


def run(folder, deck):
    log = deck.replace(".sp", ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = open(log).read()
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses", text, re.M):
        fail(f"ngspice failed on {os.path.basename(deck)}, see {log}")
    # ngspice only warns on an .ic for a missing node, and the cell would start metastable
    if re.search(r"non-existent node|no such (node|vector)", text, re.I):
        fail(f"{os.path.basename(deck)} names a node that the netlist does not have, see {log}")
    return text


def figure(text, name):
    match = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(match) != 1:
        fail(f"{name} missing from the simulator output")
    return float(match[0])


def main():
    header, netlist, folder = environment()
    extracted = s.netlist_has_extracted_array(netlist)

    # entry into sleep
    timeline, stop = entry_timeline()
    saves = [s.cell_node(r, c, side, extracted)
             for r in range(s.WORDS) for c in range(s.BITS) for side in ("q", "qb")]
    control = []
    for row in range(s.WORDS):
        for column in range(s.BITS):
            name = f"c{row}_{column}"
            q = s.cell_node(row, column, "q", extracted)
            qb = s.cell_node(row, column, "qb", extracted)
            control.append(f"meas tran {name}_q find {q} at={stop - 1e-9:.4e}")
            control.append(f"meas tran {name}_qb find {qb} at={stop - 1e-9:.4e}")
            control.append(f"let {name} = {name}_q - {name}_qb")
            control.append(f'echo "cell {row} {column} = $&{name}"')
    flops = s.sequencer_flops()
    for flop in flops:
        name = flop.lower()
        saves.append(s.flop_node(flop, "q"))
        control.append(f"meas tran {name} find {s.flop_node(flop, 'q')} at={stop - 1e-9:.4e}")
        control.append(f'echo "flop {flop} = $&{name}"')
    extra = "* array started with the pattern, the words still to be written inverted\n"
    extra += s.cell_states(entry_start(), extracted)
    entry = os.path.join(folder, "entry.sp")
    write_deck(entry, "retention entry: checkerboard written, headers turned off", timeline, extra,
               saves, "\n".join(control), stop, header, netlist, extracted)
    text = run(folder, entry)
    held = [[0] * s.BITS for _ in range(s.WORDS)]
    found = 0
    for row, column, value in re.findall(r"^cell (\d+) (\d+) = (\S+)\s*$", text, re.M):
        held[int(row)][int(column)] = 1 if float(value) > 0 else 0
        found += 1
    if found != s.WORDS * s.BITS:
        fail(f"{found} cell states read from the entry run")
    states = dict(re.findall(r"^flop (Xff_\S+) = (\S+)\s*$", text, re.M))
    if sorted(states) != sorted(flops):
        fail(f"{len(states)} of {len(flops)} sequencer flops read from the entry run")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0")) or fail("SIGNOFF_VDD is not set")
    registers = {flop[len("Xff_"):]: int(float(value) > vdd / 2) for flop, value in states.items()}
    entry_errors = sum(held[w][b] != pattern()[w][b] for w in range(s.WORDS) for b in range(s.BITS))

    # sleep equilibrium, wake and read back
    timeline, request, reads = wake_timeline(registers)
    saves = s.output_saves() + ["v(xmacro.xcore.vdda)", "v(xmacro.xcore.vddp)"] + s.SEQUENCER_PROBES
    control = s.sequencer_start() + [s.strobe_checks(reads)]
    control.append(f"meas tran vdda_request find v(xmacro.xcore.vdda) at={request:.4e}")
    control.append("let drop = vsupply - vdda_request")
    control.append('echo "errors = $&errors"')
    control.append('echo "vdda_request_v = $&vdda_request"')
    control.append('echo "drop_v = $&drop"')
    extra = "* sleep equilibrium from the entry run's final cell states\n" + s.cell_states(held, extracted)
    wake = os.path.join(folder, "wake.sp")
    write_deck(wake, "retention wake: held data woken and read back", timeline, extra,
               saves, "\n".join(control), timeline.end(), header, netlist, extracted,
               abstol=s.WAKE_ABSTOL)
    text = run(folder, wake)

    print(f"errors = {figure(text, 'errors'):g}")
    print(f"entry_errors = {entry_errors}")
    for name in ("slp_a_start_v", "slp_p_start_v", "iso_start_v"):
        print(f"{name} = {figure(text, name):.4f}")
    print(f"vdda_request_v = {figure(text, 'vdda_request_v'):.4f}")
    print(f"drop_v = {figure(text, 'drop_v'):.4f}")


if __name__ == "__main__":
    main()
