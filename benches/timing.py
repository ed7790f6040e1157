#!/usr/bin/env python3
# ============================================================================
#  timing.py    input and clock timing, reset during a write
# ============================================================================
"""Setup, hold and clock limits at the slow corner, and reset during a write.

Run alone, it writes a scratch configuration into build/timing that includes
signoff/tyrsleepram.toml, so that its benches simulate the array as sign-off
extracts it, and runs them through signoff sim.

The operating point of a macro deck costs about a minute at ss, so each deck
carries one step of several bisections. Every test has its own word pair and
data pattern, so a failing test cannot make another one pass or fail. An
address test can write any word, so it comes last among the accesses, and a
SLEEP test can leave the sequencer isolated, so it comes last of all.
"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import threading
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import stimulus as s  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/tyrsleepram.toml"
OUTPUT = "build/timing"

# ----------------------------------------------------------------------------
#  Settings
# ----------------------------------------------------------------------------

# Accesses run on a 10 ns clock at 50% duty, twice the macro's fastest
# specified rate, to halve the transient. The clock figures show the margin.
NORMAL_HIGH = 5e-9
NORMAL_LOW = 5e-9
START = 10e-9
# a tested group's far change, after the falling edge ahead
GROUP_DELAY = 1e-9
# Q is taken this long before the next rising edge
SAMPLE_LEAD = s.EDGE

RESOLUTION = 50e-12
WIDENINGS = 2

# Failing and passing end of each bracket, in seconds, set from the first
# runs at ss and -40 C
FIGURES = {
    "setup_cs":    (0.0, 0.8e-9),
    "hold_cs":     (0.0, 0.8e-9),
    "setup_d":     (-0.8e-9, 0.0),
    "hold_d":      (0.0, 0.8e-9),
    "setup_we":    (-0.8e-9, 0.0),
    "hold_we":     (0.0, 0.8e-9),
    "setup_a":     (-0.8e-9, 0.0),
    "hold_a":      (0.0, 0.8e-9),
    "setup_sleep": (0.0, 1.6e-9),
    "hold_sleep":  (-0.8e-9, 0.0),
    "high":        (2.0e-9, 2.8e-9),
    "low":         (0.4e-9, 2.0e-9),
    "period":      (4.0e-9, 5.2e-9),
}

# A run seeded with another corner's boundaries brackets each by this much
# on either side, at a coarser resolution.
SEEDED_SPAN = 0.2e-9
SEEDED_RESOLUTION = 100e-12

# tests of each deck, in the order they run; at most one address test each
DECKS = {
    "inputs": ["setup_cs", "hold_cs", "setup_d", "hold_d", "setup_we", "hold_we", "setup_a",
               "setup_sleep"],
    "clock":  ["high", "low", "period", "hold_a", "hold_sleep"],
}

GROUPS = {
    "a": [f"A{bit}" for bit in range(4)],
    "d": [f"D{bit}" for bit in range(s.BITS)],
    "we": ["WE"],
    "cs": ["CS"],
    "sleep": ["SLEEP"],
}

# word pairs whose addresses differ in every bit
PAIRS = [(5, 10), (3, 12), (6, 9), (0, 15), (1, 14), (2, 13), (4, 11), (7, 8)]
# Walsh rows 1 to 7 are written and rows 8 to 14 start in the other words
ACCESS_TESTS = 7


class ProbeError(Exception):
    pass


def walsh(row):
    """Row of the 16-point Walsh-Hadamard matrix: rows 1 to 15 differ pairwise and from each inverse."""
    return [bin(row & bit).count("1") % 2 for bit in range(s.BITS)]


def inverse(bits):
    return [1 - bit for bit in bits]


def figure_name(kind):
    return {"high": "clock_high_min_ns", "low": "clock_low_min_ns",
            "period": "period_min_ns"}.get(kind, f"{kind}_ns")


# ----------------------------------------------------------------------------
#  Stimulus
# ----------------------------------------------------------------------------

def pwl(source, node, steps):
    """PWL source of one input: each step ramps over one bench edge."""
    points = [f"0 {_level(steps[0][1])}"]
    for (time, value), (_, previous) in zip(steps[1:], steps):
        points.append(f"{time:.5e} {_level(previous)}")
        points.append(f"{time + s.EDGE:.5e} {_level(value)}")
    points.append(f"1e-3 {_level(steps[-1][1])}")
    body = ["+ " + " ".join(points[i:i + 6]) for i in range(0, len(points), 6)]
    return f"{source} {node} 0 PWL(\n" + "\n".join(body) + ")"


def _level(value):
    return "{vdd}" if value else "0"


class Edge:
    """One rising CLK edge: inputs taken on it, its high time, the low time ahead of it.

    skew is (names, mode, value) for a group tested on this edge.
    """

    def __init__(self, inputs, high=NORMAL_HIGH, low=NORMAL_LOW, skew=None):
        self.inputs, self.high, self.low, self.skew = inputs, high, low, skew


class Schedule:
    """CLK edges at any times and the input steps, in the form stimulus.deck() takes.

    The macro starts from reset, so RST_N is pulsed as in the other decks.
    """

    def __init__(self, edges):
        self.rises, self.falls = [], []
        for edge in edges:
            rise = self.falls[-1] + edge.low if self.falls else START
            self.rises.append(rise)
            self.falls.append(rise + edge.high)
        self.steps = {"RST_N": [(0.0, 0), (s.RESET_TIME, 1)], "SLEEP": [(0.0, 0)]}
        for name, value in s.IDLE.items():
            self.steps[name] = [(0.0, value)]
        self._inputs(edges)

    def set(self, name, time, value):
        steps = self.steps[name]
        if steps[-1][1] == value and time >= steps[-1][0]:
            return
        if time < steps[-1][0] + s.EDGE:
            raise ValueError(f"{name} changes at {time:.4e} s, within an edge of its change "
                             f"at {steps[-1][0]:.4e} s")
        steps.append((time, value))

    def _inputs(self, edges):
        """Inputs change halfway between edges, so that no test is limited by another input.

        At a tested edge the group comes from the complement of its value skew
        before the edge (setup), or leaves for the complement skew after it
        (hold), and makes its other change 1 ns after the falling edge ahead.
        """
        for index, edge in enumerate(edges):
            rise = self.rises[index]
            change = (self.rises[index - 1] + rise) / 2 if index else 0.0
            names, mode, skew = edge.skew if edge.skew else ((), None, 0.0)
            for name, value in edge.inputs.items():
                if name not in names:
                    self.set(name, change, value)
            if not names:
                continue
            start = self.falls[index - 1] + GROUP_DELAY
            for name in names:
                value = edge.inputs[name]
                if mode == "setup":
                    self.set(name, start, 1 - value)
                    self.set(name, rise - skew, value)
                else:
                    self.set(name, start, value)
                    self.set(name, rise + skew, 1 - value)

    def clock(self):
        steps = [(0.0, 0)]
        for rise, fall in zip(self.rises, self.falls):
            steps += [(rise, 1), (fall, 0)]
        return steps

    def sources(self):
        lines = ["* clock and inputs, through kit buffers with 100 ps edges"]
        lines.append(pwl("Vclk", "clk_source", self.clock()))
        for name in s.INPUTS + s.SEQUENCER_INPUTS:
            lines.append(pwl(f"V{name.lower()}", f"{name.lower()}_source", self.steps[name]))
        return "\n".join(lines)

    def flop_states(self, root="."):
        return "* sequencer reset by RST_N"


def states_after(edges):
    """Sequencer state after each edge, as the RTL steps it from reset."""
    state, count, states = "WAKE", 0, []
    for edge in edges:
        state, count = s.next_state(state, count, edge.inputs["SLEEP"])
        states.append(state)
    return states


def power_up():
    return [Edge(dict(s.IDLE, SLEEP=0)) for _ in range(s.N_WAKE)]


# ----------------------------------------------------------------------------
#  Tests
# ----------------------------------------------------------------------------

class Test:
    """Edges of one test, with the reads and sequencer states that judge it.

    An access test writes its pattern to one word and reads it back, then
    reads the other word of its pair. The two words start with different
    data, so that an address test whose every access lands on the other word
    still fails.
    """

    def __init__(self, kind, value, slot):
        self.kind, self.value = kind, value
        self.sample = NORMAL_HIGH + NORMAL_LOW
        self.reads, self.states, self.words = [], [], {}
        high, low, skew = NORMAL_HIGH, NORMAL_LOW, None
        group = self.group = kind.split("_")[1] if "_" in kind else None
        if group:
            skew = (GROUPS[group], kind.split("_")[0], value)
        if group == "sleep":
            self.edges = [Edge(dict(s.IDLE, SLEEP=level), skew=skew) for level in (1, 0)]
            self.states = [0, 1]
            return
        if kind == "high":
            high = value
        elif kind == "low":
            low = value
        elif kind == "period":
            high = low = value / 2
        self.sample = high + low
        if slot >= ACCESS_TESTS:
            raise ValueError(f"a deck holds at most {ACCESS_TESTS} access tests")
        word, other = PAIRS[slot]
        pattern, stored = walsh(slot + 1), walsh(slot + 1 + ACCESS_TESTS)
        accesses = [s.access(word, True, pattern), s.access(word), s.access(other)]
        self.edges = [Edge(dict(inputs, SLEEP=0), high, low, skew) for inputs in accesses]
        self.edges[0].low = max(NORMAL_LOW, low)
        self.reads = [(1, pattern), (2, stored)]
        self.words = {word: inverse(pattern), other: stored}


class Deck:
    """Power-up from reset, then each test in turn."""

    def __init__(self, tests):
        self.tests, self.edges, self.first = [], power_up(), {}
        for slot, (kind, value) in enumerate(tests):
            test = Test(kind, value, slot)
            self.first[kind] = len(self.edges)
            self.edges += test.edges
            self.tests.append(test)
        self.schedule = Schedule(self.edges)
        self.states = states_after(self.edges)

    def sample_time(self, test, offset):
        return self.schedule.rises[self.first[test.kind] + offset] + test.sample - SAMPLE_LEAD

    def end(self):
        last = self.tests[-1]
        return max(self.schedule.falls[-1] + NORMAL_LOW, self.sample_time(last, len(last.edges) - 1)
                   + SAMPLE_LEAD)

    def array(self):
        """Words of each test at their start data, every other word 0."""
        words = [[0] * s.BITS for _ in range(s.WORDS)]
        for test in self.tests:
            for word, data in test.words.items():
                words[word] = list(data)
        return words

    def saves(self, flops):
        saves = s.output_saves() + ["v(clk)"]
        for test in self.tests:
            if test.group:
                saves.append(f"v({GROUPS[test.group][0].lower()})")
            if test.group == "sleep":
                saves += [s.flop_node(flop, "q") for flop in flops if s.flop_node(flop, "q") not in saves]
        return saves

    def checks(self, flops):
        lines = []
        for test in self.tests:
            counter = f"errors_{test.kind}"
            lines.append(f"let {counter} = 0")
            for offset, expected in test.reads:
                time = self.sample_time(test, offset)
                for bit, value in enumerate(expected):
                    name = f"{test.kind}_q{offset}_{bit}"
                    lines.append(f"meas tran {name} find v(q{bit}) at={time:.5e}")
                    lines.append(f"let {counter} = {counter} + (({name} gt vhalf) ne {value})")
            for offset in test.states:
                time = self.sample_time(test, offset)
                values = s.register_values(self.states[self.first[test.kind] + offset])
                for flop in flops:
                    name = f"{test.kind}_f{offset}_{flop.lower()}"
                    lines.append(f"meas tran {name} find {s.flop_node(flop, 'q')} at={time:.5e}")
                    lines.append(f"let {counter} = {counter} + (({name} gt vhalf) ne "
                                 f"{values[flop[len('Xff_'):]]})")
            lines.append(f'echo "{counter} = $&{counter}"')
            lines += self.pin_checks(test)
        return lines

    def pin_checks(self, test):
        """Control lines that print the tested figure as the macro's pins see it."""
        edge = self.first[test.kind]
        value = f"pin_{test.kind}"
        if test.kind == "period":
            return [f'echo "{value} = {test.value:.5e}"']
        if test.kind == "high":
            lines = [f"meas tran {value} trig v(clk) val=$&vhalf rise={edge + 1} "
                     f"targ v(clk) val=$&vhalf fall={edge + 1}"]
        elif test.kind == "low":
            lines = [f"meas tran {value} trig v(clk) val=$&vhalf fall={edge + 1} "
                     f"targ v(clk) val=$&vhalf rise={edge + 2}"]
        else:
            mode = test.kind.split("_")[0]
            pin = GROUPS[test.group][0].lower()
            rise = self.schedule.rises[edge]
            source = rise - test.value if mode == "setup" else rise + test.value
            lines = [f"meas tran {test.kind}_clock when v(clk)=$&vhalf rise={edge + 1}",
                     f"meas tran {test.kind}_pin when v({pin})=$&vhalf cross=1 td={source - 0.5e-9:.5e}"]
            order = (f"{test.kind}_clock - {test.kind}_pin" if mode == "setup"
                     else f"{test.kind}_pin - {test.kind}_clock")
            lines.append(f"let {value} = {order}")
        return lines + [f'echo "{value} = $&{value}"']

    def text(self, extracted, flops):
        extra = "* each test's words at their start data\n"
        extra += s.cell_states(self.array(), extracted)
        title = "timing: " + ", ".join(f"{test.kind} {test.value * 1e9:.3f} ns" for test in self.tests)
        return s.deck(title, self.schedule, extra, self.saves(flops), "\n".join(self.checks(flops)),
                      self.end(), root=ROOT, array=not extracted)


# ----------------------------------------------------------------------------
#  Reset during a write
# ----------------------------------------------------------------------------

WRITE_WORD = 5
OTHER_WORD = 10
NEW_DATA = s.checkerboard(WRITE_WORD)
OLD_DATA = inverse(NEW_DATA)
# RST_N falls this long after the rising edge of the write, once the wordline is up
RESET_FALL = 2.0e-9
RESET_LOW = 5.0e-9


def reset_deck(extracted):
    """Old data in the word, new data written with RST_N falling mid-cycle, woken and read back.

    This deck keeps the other decks' 20 ns clock.
    """
    high = low = s.PERIOD / 2
    idle = dict(s.IDLE, SLEEP=0)
    edges = [Edge(idle, high, low) for _ in range(s.N_WAKE)]
    edges.append(Edge(dict(s.access(WRITE_WORD, True, NEW_DATA), SLEEP=0), high, low))
    edges += [Edge(idle, high, low) for _ in range(s.N_WAKE)]
    edges.append(Edge(dict(s.access(WRITE_WORD), SLEEP=0), high, low))
    edges.append(Edge(dict(s.access(OTHER_WORD), SLEEP=0), high, low))
    schedule = Schedule(edges)
    write = schedule.rises[s.N_WAKE]
    schedule.set("RST_N", write + RESET_FALL, 0)
    schedule.set("RST_N", write + RESET_FALL + RESET_LOW, 1)
    read, other = (rise + s.PERIOD - SAMPLE_LEAD for rise in schedule.rises[-2:])
    stop = schedule.rises[-1] + s.PERIOD

    wordline = s.wordline_probe(WRITE_WORD)
    cells = [s.cell_node(WRITE_WORD, bit, side, extracted) for bit in range(s.BITS) for side in ("q", "qb")]
    saves = s.output_saves() + [wordline, "v(rst_n)", "v(clk)", "v(xmacro.iso)"] + cells
    control = [
        f"meas tran clock_rise when v(clk)=$&vhalf rise={s.N_WAKE + 1}",
        f"meas tran wordline_rise when {wordline}=$&vhalf rise=1 td={write:.5e}",
        f"meas tran reset_fall when v(rst_n)=$&vhalf fall=1 td={write:.5e}",
        f"meas tran iso_rise when v(xmacro.iso)=$&vhalf rise=1 td={write:.5e}",
        f"meas tran wordline_fall when {wordline}=$&vhalf fall=1 td={write:.5e}",
        "let wordline_rise_ns = (wordline_rise - clock_rise) * 1e9",
        "let reset_fall_ns = (reset_fall - clock_rise) * 1e9",
        "let iso_rise_ns = (iso_rise - clock_rise) * 1e9",
        "let wordline_fall_ns = (wordline_fall - clock_rise) * 1e9",
        'echo "reset_wordline_rise_ns = $&wordline_rise_ns"',
        'echo "reset_fall_ns = $&reset_fall_ns"',
        'echo "reset_iso_rise_ns = $&iso_rise_ns"',
        'echo "reset_wordline_fall_ns = $&wordline_fall_ns"',
    ]
    settled = schedule.rises[s.N_WAKE + 1]
    for bit in range(s.BITS):
        q = s.cell_node(WRITE_WORD, bit, "q", extracted)
        qb = s.cell_node(WRITE_WORD, bit, "qb", extracted)
        control += [f"meas tran cell_q{bit} find {q} at={settled:.5e}",
                    f"meas tran cell_qb{bit} find {qb} at={settled:.5e}",
                    f"let cell{bit} = cell_q{bit} - cell_qb{bit}",
                    f'echo "reset_cell{bit}_v = $&cell{bit}"',
                    f"meas tran read{bit} find v(q{bit}) at={read:.5e}",
                    f'echo "reset_read{bit}_v = $&read{bit}"']
    control.append("let other_errors = 0")
    for bit, value in enumerate(OLD_DATA):
        control.append(f"meas tran other{bit} find v(q{bit}) at={other:.5e}")
        control.append(f"let other_errors = other_errors + ((other{bit} gt vhalf) ne {value})")
    control.append('echo "reset_other_errors = $&other_errors"')
    words = [[0] * s.BITS for _ in range(s.WORDS)]
    words[WRITE_WORD] = list(OLD_DATA)
    words[OTHER_WORD] = list(OLD_DATA)
    extra = "* written word and the other word start with the old data\n" + s.cell_states(words, extracted)
    return s.deck("timing reset: RST_N falls during a write", schedule, extra, saves,
                  "\n".join(control), stop, root=ROOT, array=not extracted)


# ----------------------------------------------------------------------------
#  Simulator output
# ----------------------------------------------------------------------------

# A failed meas prints "failed!" and leaves its name to read as 0 further on.
FAILURES = [
    (re.compile(r"timestep too small", re.I), "time step too small"),
    (re.compile(r"non-existent node|no such (node|vector|variable)", re.I), "a node or vector is missing"),
    (re.compile(r"\bfailed!"), "a measurement failed"),
    (re.compile(r"^\s*Error|simulation\(s\) aborted|doAnalyses", re.M), "ngspice error"),
]


def check_log(text, status):
    """Raises ProbeError for a simulator run that did not end cleanly."""
    for pattern, reason in FAILURES:
        match = pattern.search(text)
        if match:
            start = text.rfind("\n", 0, match.start()) + 1
            end = text.find("\n", match.end())
            raise ProbeError(f"{reason}: {text[start:end if end >= 0 else None].strip()}")
    if status != 0:
        raise ProbeError(f"ngspice exited with status {status}")


def printed(text, name):
    """The one number printed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)} = (\S*)\s*$", text, re.M)
    if len(found) != 1:
        raise ProbeError(f"{name} printed {len(found)} times")
    try:
        number = float(found[0])
    except ValueError:
        raise ProbeError(f"{name} is not a number: '{found[0]}'") from None
    if math.isnan(number) or math.isinf(number):
        raise ProbeError(f"{name} is {found[0]}")
    return number


def error_count(text, name):
    """Wrong bits or flops of one test, a whole number."""
    errors = printed(text, name)
    if errors < 0 or errors != int(errors):
        raise ProbeError(f"{name} = {errors:g} is no count")
    return int(errors)


class Simulator:
    """Writes and runs decks with the sign-off header and netlist, and sums their CPU time."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.extracted = s.netlist_has_extracted_array(netlist)
        self.cpu, self.runs = 0.0, 0
        self.lock = threading.Lock()

    def run(self, name, text):
        title, rest = text.split("\n", 1)
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(f"{title}\n.include {self.header}\n.include {self.netlist}\n{rest}")
        log = os.path.join(self.folder, f"{name}.log")
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=self.folder, stdout=handle,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        with self.lock:
            self.cpu += usage.ru_utime + usage.ru_stime
            self.runs += 1
        with open(log, errors="replace") as handle:
            output = handle.read()
        try:
            check_log(output, process.returncode)
        except ProbeError as error:
            raise ProbeError(f"{name}: {error}, see {log}") from None
        return output


# ----------------------------------------------------------------------------
#  Bisection
# ----------------------------------------------------------------------------

def bisection(passing, failing, resolution, widenings=WIDENINGS):
    """Generator of values to try, sent back whether each passed.

    The ends are taken on trust while the steps find both a pass and a fail
    between them, and run only when every step fell on one side. An end on
    the wrong side moves the bracket out by its width, at most widenings
    times. Returns the closest passing and failing values that were run.
    """
    if resolution <= 0 or passing == failing:
        raise ValueError("a bracket needs two ends and a positive resolution")
    for _ in range(widenings + 1):
        width = abs(passing - failing)
        direction = 1 if passing > failing else -1
        passing_end, failing_end = passing, failing
        steps = max(0, math.ceil(math.log2(width / resolution) - 1e-9))
        seen_pass, seen_fail = False, False
        for _ in range(steps):
            middle = (passing + failing) / 2
            if (yield middle):
                passing, seen_pass = middle, True
            else:
                failing, seen_fail = middle, True
        if not seen_pass and not (yield passing_end):
            passing, failing = passing_end + direction * width, passing_end
            continue
        if not seen_fail and (yield failing_end):
            passing, failing = failing_end, failing_end - direction * width
            continue
        return passing, failing
    raise ProbeError(f"no boundary within {widenings} widenings of the bracket")


def lockstep(brackets, run_round, resolution=RESOLUTION, widenings=WIDENINGS):
    """Steps every bisection once per round until each has its boundary.

    brackets maps a name to its (failing, passing) ends, and run_round takes
    {name: value} and returns {name: passed}. Returns the (passing, failing)
    pair of each name found, the (value, passed) runs of each, and the
    names whose bracket held no boundary.
    """
    searches = {name: bisection(passing, failing, resolution, widenings)
                for name, (failing, passing) in brackets.items()}
    pending = {name: next(search) for name, search in searches.items()}
    runs = {name: [] for name in brackets}
    found, lost = {}, []
    while pending:
        results = run_round(dict(pending))
        for name, value in list(pending.items()):
            if name not in results:
                raise ProbeError(f"round gave no result for {name}")
            passed = bool(results[name])
            runs[name].append((value, passed))
            try:
                pending[name] = searches[name].send(passed)
            except StopIteration as stop:
                found[name] = stop.value
                del pending[name]
            except ProbeError:
                lost.append(name)
                del pending[name]
    return found, runs, lost


# ----------------------------------------------------------------------------
#  Commands under signoff
# ----------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ProbeError("missing " + ", ".join(missing) + "; run through signoff sim")
    return [os.environ[name] for name in names]


def read_round(text, kinds):
    """Pass or fail and the pin figure of each test in one deck's output."""
    return {kind: (error_count(text, f"errors_{kind}") == 0, printed(text, f"pin_{kind}"))
            for kind in kinds}


def seeded(kinds, path, span=SEEDED_SPAN):
    """Brackets around the boundaries that another run found, oriented as FIGURES."""
    if not os.path.exists(path):
        raise ProbeError(f"no seeds in {path}")
    with open(path) as handle:
        seeds = dict(re.findall(r"^(\w+) (\S+)$", handle.read(), re.M))
    brackets = {}
    for kind in kinds:
        if kind not in seeds:
            raise ProbeError(f"{path} has no seed for {kind}")
        failing, passing = FIGURES[kind]
        direction = 1 if passing > failing else -1
        seed = float(seeds[kind])
        brackets[kind] = (seed - direction * span, seed + direction * span)
    return brackets


def measure(kinds, seeds=None, span=SEEDED_SPAN, resolution=SEEDED_RESOLUTION):
    header, netlist, folder = environment()
    simulator = Simulator(folder, header, netlist)
    flops = s.sequencer_flops(ROOT)
    pins, rounds = {}, [0]
    for name, variable in (("timing_vdd_v", "SIGNOFF_VDD"), ("timing_temp_c", "SIGNOFF_TEMP")):
        if not os.environ.get(variable):
            raise ProbeError(f"{variable} is not set")
        print(f"{name} = {float(os.environ[variable]):g}")

    def run_round(values):
        rounds[0] += 1
        decks = {}
        for name, order in DECKS.items():
            tests = [(kind, values[kind]) for kind in order if kind in values]
            if tests:
                decks[name] = Deck(tests)
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            jobs = {name: pool.submit(simulator.run, f"{name}_{rounds[0]:02d}",
                                      deck.text(simulator.extracted, flops))
                    for name, deck in decks.items()}
            outputs = {name: job.result() for name, job in jobs.items()}
        results = {}
        for name, deck in decks.items():
            kinds_run = [test.kind for test in deck.tests]
            for kind, (passed, pin) in read_round(outputs[name], kinds_run).items():
                results[kind] = passed
                pins[(kind, values[kind])] = pin
        return results

    if seeds:
        found, runs, lost = lockstep(seeded(kinds, seeds, span), run_round, resolution)
    else:
        found, runs, lost = lockstep({kind: FIGURES[kind] for kind in kinds}, run_round)
    for kind in kinds:
        trail = " ".join(f"{value * 1e9:.3f}{'+' if passed else '-'}" for value, passed in runs[kind])
        print(f"# {kind}: {trail}")
        if kind in found:
            passing, failing = found[kind]
            print(f"# found {kind} {passing:.5e}")
            print(f"{figure_name(kind)} = {pins[(kind, passing)] * 1e9:.4f}")
            print(f"{figure_name(kind).replace('_ns', '_failing_ns')} = {pins[(kind, failing)] * 1e9:.4f}")
    print(f"timing_rounds = {rounds[0]}")
    print(f"timing_decks = {simulator.runs}")
    print(f"timing_cpu_min = {simulator.cpu / 60:.2f}")
    if lost:
        raise ProbeError("no boundary in the bracket of " + ", ".join(lost))


def reset():
    header, netlist, folder = environment()
    simulator = Simulator(folder, header, netlist)
    output = simulator.run("reset", reset_deck(simulator.extracted))
    vdd = float(os.environ.get("SIGNOFF_VDD") or "nan")
    if math.isnan(vdd):
        raise ProbeError("SIGNOFF_VDD is not set")
    times = {name: printed(output, name) for name in
             ("reset_wordline_rise_ns", "reset_fall_ns", "reset_iso_rise_ns", "reset_wordline_fall_ns")}
    if times["reset_fall_ns"] <= times["reset_wordline_rise_ns"]:
        raise ProbeError("RST_N fell before the wordline rose, so the run shows no cut write")
    new, unsettled, bits = 0, 0, []
    for bit in range(s.BITS):
        read = int(printed(output, f"reset_read{bit}_v") > vdd / 2)
        cell = printed(output, f"reset_cell{bit}_v")
        stored = int(cell > 0)
        unsettled += abs(cell) < vdd / 2
        if read != stored:
            raise ProbeError(f"bit {bit} reads {read} from a cell that holds {stored}")
        new += read == NEW_DATA[bit]
        bits.append("N" if read == NEW_DATA[bit] else "O")
    for name, value in times.items():
        print(f"{name} = {value:.4f}")
    print(f"# bits 0 to 15 after wake, N new and O old: {''.join(bits)}")
    print(f"reset_new_bits = {new}")
    print(f"reset_old_bits = {s.BITS - new}")
    print(f"reset_unsettled_cells = {unsettled}")
    print(f"reset_other_errors = {error_count(output, 'reset_other_errors')}")
    print(f"timing_cpu_min = {simulator.cpu / 60:.2f}")


# ----------------------------------------------------------------------------
#  Scratch configuration and table
# ----------------------------------------------------------------------------

RUNS = [
    ("timing", "ss", None),
    ("timing_seeded", "ss", 105),
    ("timing_reset", "ss", None),
    ("timing_reset", "tt", None),
]
SEEDS = "seeds.txt"


def scratch_config(path, seeds):
    """Configuration that includes the project's and adds the timing benches on every cell."""
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        cells = [cell["name"] for cell in tomllib.load(handle)["cell"]]
    listed = ", ".join(f'"{name}"' for name in cells)
    text = f'''# scratch configuration of benches/timing.py, written at every run
include = "{CONFIG}"

[[bench]]
name    = "timing"
command = "python3 benches/timing.py measure"
minutes = 180
cell    = [{listed}]

[[bench]]
name    = "timing_seeded"
command = "python3 benches/timing.py measure --seeds {seeds}"
minutes = 120
cell    = [{listed}]

[[bench]]
name    = "timing_reset"
command = "python3 benches/timing.py reset"
minutes = 30
cell    = [{listed}]
'''
    with open(path, "w") as handle:
        handle.write(text)


def run_folder(output, bench, corner, temp):
    return os.path.join(output, f"{bench}_{corner}" + (f"_{temp}C" if temp is not None else ""))


def read_figures(folder, bench, corner, temp):
    """Figures and remarks that one bench printed in its signoff run folder."""
    where = f"{corner}_temp_{float(temp)}" if temp is not None else corner
    log = os.path.join(folder, "spec", bench, where, "command.log")
    if not os.path.exists(log):
        raise ProbeError(f"no command log {log}")
    with open(log, errors="replace") as handle:
        text = handle.read()
    return dict(re.findall(r"^(\w+) = (\S+)\s*$", text, re.M)), text


def table(results):
    """Text table of every figure, with its corner and the run that made it."""
    lines = ["TyrSleepRam timing, benches/timing.py", "",
             "Figures at the macro's pins: the passing run nearest the boundary, and the",
             "nearest failing run. Setup and hold run on a 10 ns clock at 50% duty.", "",
             f"{'figure':<22}{'corner':<8}{'vdd V':>6}{'temp C':>8}{'pass ns':>10}{'fail ns':>10}  run"]
    for (bench, corner, temp), (figures, _, folder) in results.items():
        if bench not in ("timing", "timing_seeded"):
            continue
        vdd, shown = figures.get("timing_vdd_v", "?"), figures.get("timing_temp_c", "?")
        for kind in FIGURES:
            name = figure_name(kind)
            passing = figures.get(name, "none")
            failing = figures.get(name.replace("_ns", "_failing_ns"), "none")
            lines.append(f"{name:<22}{corner:<8}{vdd:>6}{shown:>8}{passing:>10}{failing:>10}  {folder}")
    lines += ["", "Reset during a write (bits 0 to 15 after wake: N new data, O old data)"]
    for (bench, corner, temp), (figures, text, folder) in results.items():
        if bench != "timing_reset":
            continue
        pattern = re.search(r"^# bits 0 to 15 after wake, N new and O old: (\S+)$", text, re.M)
        lines.append(f"  {corner}: {pattern.group(1) if pattern else 'none'}  {folder}")
        lines += [f"    {name} = {value}" for name, value in figures.items()
                  if name.startswith("reset_") and not name.startswith(("reset_cell", "reset_read"))]
    return "\n".join(lines) + "\n"


def orchestrate(output):
    os.makedirs(output, exist_ok=True)
    config = os.path.join(output, "timing.toml")
    seeds = os.path.abspath(os.path.join(output, SEEDS))
    if os.path.exists(seeds):
        os.remove(seeds)
    scratch_config(config, seeds)
    results, status = {}, 0
    for bench, corner, temp in RUNS:
        folder = run_folder(output, bench, corner, temp)
        command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", folder]
        if temp is not None:
            command += ["--at", f"temp={temp}"]
        print("timing: " + " ".join(command), flush=True)
        status |= subprocess.run(command, cwd=ROOT).returncode != 0
        try:
            figures, text = read_figures(folder, bench, corner, temp)
        except ProbeError as error:
            print(f"timing: {error}", file=sys.stderr)
            status = 1
            continue
        results[(bench, corner, temp)] = (figures, text, folder)
        if bench == "timing":
            with open(seeds, "w") as handle:
                handle.writelines(f"{kind} {value}\n" for kind, value in
                                  re.findall(r"^# found (\w+) (\S+)$", text, re.M))
    text = table(results)
    with open(os.path.join(output, "timing.txt"), "w") as handle:
        handle.write(text)
    print(text)
    return status


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("command", nargs="?", default="all", choices=["all", "measure", "reset"])
    parser.add_argument("figures", nargs="*", help="figures for measure, all by default")
    parser.add_argument("--seeds", help="boundaries of another run, to bracket each figure around")
    parser.add_argument("--span", type=float, default=SEEDED_SPAN * 1e9,
                        help="seeded bracket on either side of its seed, ns")
    parser.add_argument("--resolution", type=float, default=SEEDED_RESOLUTION * 1e12,
                        help="seeded resolution, ps")
    parser.add_argument("--out", default=os.path.join(ROOT, OUTPUT))
    arguments = parser.parse_args()
    try:
        if arguments.command == "measure":
            unknown = [kind for kind in arguments.figures if kind not in FIGURES]
            if unknown:
                raise ProbeError("unknown figures " + ", ".join(unknown))
            measure(arguments.figures or list(FIGURES), arguments.seeds, arguments.span * 1e-9,
                    arguments.resolution * 1e-12)
        elif arguments.command == "reset":
            reset()
        else:
            sys.exit(orchestrate(arguments.out))
    except (ProbeError, FileNotFoundError, ValueError) as error:
        print(f"timing: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
