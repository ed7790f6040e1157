#!/usr/bin/env python3
# ============================================================================
#  retention.py    write, sleep on the retention rail, wake, read
# ============================================================================
"""Two transients: entry into sleep, then the held state woken and read back.

The rails take microseconds to milliseconds to reach the retention rail, so the
second transient starts from the deck's own DC solution with both headers off.
Its cells are held to the states that the first transient ended with, so a
cell lost on the way into sleep stays lost. The wake run offers a write on
every edge while READY is low, reads every word, and prints the wake rows
that hold at every corner.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import command as c  # noqa: E402
import gen_decks  # noqa: E402
import stimulus as s  # noqa: E402

LATE_WORD = 0
# the macro's fastest rated clock, as in rw
PERIOD = gen_decks.RW_PERIOD
# rw writes every word at every corner, so the entry run starts with the
# pattern held and writes only its last words, each over its inverse
WRITTEN_WORDS = 2


def fail(message):
    c.fail("retention", message)


def pattern():
    return [s.checkerboard(word) for word in range(s.WORDS)]


def entry_start():
    """Array at the start of the entry run: the words still to be written hold their inverse."""
    first = s.WORDS - WRITTEN_WORDS
    return [s.checkerboard(word, inverse=word >= first) for word in range(s.WORDS)]


def entry_timeline():
    """Power-up, the last words of the checkerboard written, the last write on the SLEEP edge."""
    timeline = s.Timeline(state="WAKE", period=PERIOD)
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


def write_deck(path, title, timeline, extra, save, control, stop, header, netlist, extracted,
               abstol=None):
    text = s.deck(title, timeline, extra, save, control, stop, root=os.getcwd(),
                  array=not extracted, abstol=abstol)
    c.write_deck(path, text, header, netlist)


def run(folder, deck):
    return c.run("retention", folder, deck)


def figure(text, name):
    return c.figure("retention", text, name)


def main():
    header, netlist, folder = c.environment("retention")
    extracted = c.extracted(netlist)

    # entry into sleep
    timeline, stop = entry_timeline()
    saves = [s.cell_node(row, column, side, extracted)
             for row in range(s.WORDS) for column in range(s.BITS) for side in ("q", "qb")]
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

    # sleep equilibrium, wake with writes offered before READY, every word read back
    words = list(range(s.WORDS))
    timeline, request, ready_time, read_edges = gen_decks.wake_timeline(words, flops=registers,
                                                                        period=PERIOD)
    reads = [(edge, pattern()[word]) for edge, word in zip(read_edges, words)]
    saves = s.output_saves() + ["v(xmacro.xcore.vdda)", "v(xmacro.xcore.vddp)"] + s.SEQUENCER_PROBES
    control = s.sequencer_start() + [s.strobe_checks(reads, period=PERIOD)]
    control += gen_decks.wake_rail_lines(request)
    control += gen_decks.cleared_output_lines(ready_time, read_edges[0])
    for name in ("errors", "vdda_start", "vdda_request", "rail_step_mv", "drop_v", "q_before_read_pct"):
        control.append(f'echo "{name} = $&{name}"')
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
    print(f"vdda_start_v = {figure(text, 'vdda_start'):.4f}")
    print(f"vdda_request_v = {figure(text, 'vdda_request'):.4f}")
    print(f"rail_step_mv = {figure(text, 'rail_step_mv'):.4g}")
    print(f"drop_v = {figure(text, 'drop_v'):.4f}")
    print(f"q_before_read_pct = {figure(text, 'q_before_read_pct'):.4g}")


if __name__ == "__main__":
    main()
