# ============================================================================
#  stimulus.py    clocked stimulus and macro fixture for benches
# ============================================================================
"""Builds PWL sources, the macro instance and its loads for the macro decks."""

import os
import re

PERIOD = 20e-9
EDGE = 100e-12
SETTLE = 0.3e-9
STROBE = 1.0e-9
# ngspice 45 retries a diverged step from its NaN solution when a latch
# resolves inside one long step, so the clocked decks cap the step. A run with
# CLK held switches nothing.
MAX_STEP = "100p"
HELD_STEP = "10n"

# The sleep deck reads picoampere rail currents, so it keeps the tighter tolerance.
ACTIVE_RELTOL = "1e-3"
SLEEP_RELTOL = "1e-4"
# With the sequencer's gates in the macro the time step collapsed at tt as VDDP
# came up after a wake (73 ns in the wake deck). A 100 pA current tolerance
# carries it, and nothing in a waking deck is read at that level.
WAKE_ABSTOL = "1e-10"
# dynamic gmin stepping of the operating point
GMIN_FACTOR = 100
GMIN_ITERATIONS = 100
WORDS = 16
BITS = 16

INPUTS = ["CS", "WE", "A0", "A1", "A2", "A3"] + [f"D{bit}" for bit in range(BITS)]
SEQUENCER_INPUTS = ["SLEEP", "RST_N"]

# ----------------------------------------------------------------------------
#  Sequencer
# ----------------------------------------------------------------------------

# state codes and wake count of rtl/tyrsleep_seq.sv
STATE_CODES = {"WAKE": 0, "ACTIVE": 1, "DRAIN": 2, "ISOLATE": 3, "SLEEP": 4}
N_WAKE = 2
RESET_TIME = 5e-9
# SLEEP comes from a chip register on CLK, so it changes one clock-to-output
# after the rising edge ahead of the edge that samples it (sg13g2_dfrbpq_1,
# typical Liberty, light load)
SLEEP_LAUNCH = 0.3e-9
SEQUENCER_NETLIST = "build/rtl/tyrsleep_seq.sp"
SEQUENCER_PROBES = ["v(xmacro.slp_a)", "v(xmacro.slp_p)", "v(xmacro.iso)"]

MACRO_PROBE = "xmacro.xcore"


def register_values(state):
    """Each register bit of the sequencer, by every name Yosys may give its flop, in one state."""
    code = STATE_CODES[state]
    headers_off = int(state == "SLEEP")
    ready = int(state == "ACTIVE")
    return {
        "state_0": code & 1, "state_1": (code >> 1) & 1, "state_2": (code >> 2) & 1,
        "count_0": 0, "count_1": 0,
        "headers_off": headers_off, "slp_a": headers_off, "slp_p": headers_off,
        "outputs_open": int(state in ("ACTIVE", "DRAIN")),
        "ready_q": ready, "ready": ready,
    }


def sequencer_flops(root="."):
    """Flop instance names of the sequencer's gate netlist, Xff_<register bit>."""
    path = os.path.join(root, SEQUENCER_NETLIST)
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path} is missing; run make netlists")
    with open(path) as handle:
        flops = re.findall(r"^(Xff_\S+)\s", handle.read(), re.M)
    if not flops:
        raise ValueError(f"{path} has no flops")
    return flops


def flop_node(flop, side):
    """Slave latch of the kit's reset flop: net5 follows Q, net2 is its complement."""
    return f"v(xmacro.xseq.{flop.lower()}.{'net5' if side == 'q' else 'net2'})"


def sequencer_states(values, root="."):
    """.ic lines that hold each flop's low slave node at 0 V through the operating point.

    With CLK held low the slave latches hold, so the state set here is the one
    the run starts from. Left alone they settle at Q = 0, which is WAKE.
    """
    lines = []
    for flop in sequencer_flops(root):
        name = flop[len("Xff_"):]
        if name not in values:
            raise KeyError(f"sequencer flop {flop} holds no known register bit")
        low = "qb" if values[name] else "q"
        lines.append(f".ic {flop_node(flop, low)}=0")
    return "\n".join(lines)


def next_state(state, count, sleep):
    """One rising edge of the sequencer, as the RTL has it."""
    if state == "ACTIVE":
        return ("DRAIN" if sleep else "ACTIVE"), 0
    if state == "DRAIN":
        return ("ISOLATE" if sleep else "ACTIVE"), 0
    if state == "ISOLATE":
        return ("SLEEP" if sleep else "WAKE"), 0
    if state == "SLEEP":
        return ("SLEEP" if sleep else "WAKE"), 0
    count += 1
    return ("ACTIVE", 0) if count == N_WAKE else ("WAKE", count)


def checkerboard(word, inverse=False):
    bits = [(word + bit) % 2 for bit in range(BITS)]
    return [1 - value for value in bits] if inverse else bits


def access(address, write=False, data=None, select=True):
    values = {"CS": int(select), "WE": int(write)}
    for bit in range(4):
        values[f"A{bit}"] = (address >> bit) & 1
    for bit in range(BITS):
        values[f"D{bit}"] = data[bit] if data else 0
    return values


IDLE = access(0, select=False)


class Timeline:
    """Clock edges with the inputs taken on each and the sequencer state that follows it.

    The states are the sequencer's. A timeline that starts in WAKE pulses RST_N,
    one that starts elsewhere has its flops set by .ic. The SLEEP level that each
    edge needs is derived from the state named after it, and a state that the
    sequencer would not reach stops the deck from being written.
    """

    def __init__(self, start=10e-9, state="WAKE", inputs=None, flops=None, period=PERIOD):
        self.time = start
        self.period = period
        self.edges = []
        self.state, self.count = state, 0
        self.first_state = state
        self.flops = flops if flops is not None else register_values(state)
        self.steps = {"SLEEP": [(0.0, int(state == "SLEEP"))], "RST_N": [(0.0, 1)]}
        if state == "WAKE":
            self.steps["RST_N"] = [(0.0, 0), (RESET_TIME, 1)]
        for name, value in (inputs or IDLE).items():
            self.steps[name] = [(0.0, value)]
        self.clock = [(0.0, 0)]
        self.last_edge = None

    def _set(self, name, time, value):
        if self.steps[name][-1][1] != value:
            self.steps[name].append((time, value))

    def _sleep_for(self, state):
        """SLEEP level at the next edge that moves the sequencer into state."""
        for sleep in (self.steps["SLEEP"][-1][1], 1 - self.steps["SLEEP"][-1][1]):
            if next_state(self.state, self.count, sleep)[0] == state:
                return sleep
        raise ValueError(f"the sequencer cannot go from {self.state} to {state}")

    def edge(self, inputs=None, state=None):
        """One clock cycle: inputs valid at this edge, state entered after it."""
        if inputs is not None:
            change = (self.last_edge + SETTLE) if self.last_edge is not None else 0.0
            for name, value in inputs.items():
                self._set(name, change, value)
        edge_time = self.time
        sleep = self._sleep_for(state if state is not None else self.state if self.state != "WAKE"
                                else next_state(self.state, self.count, 0)[0])
        launch = (self.last_edge if self.last_edge is not None else edge_time - self.period) + SLEEP_LAUNCH
        self._set("SLEEP", max(launch, 0.0), sleep)
        self.state, self.count = next_state(self.state, self.count, sleep)
        self.clock.append((edge_time, 1))
        self.clock.append((edge_time + self.period / 2, 0))
        self.edges.append(edge_time)
        self.last_edge = edge_time
        self.time = edge_time + self.period
        return edge_time

    def hold(self, duration):
        """CLK held low, no edges."""
        self.time += duration

    def sources(self):
        lines = ["* clock and inputs, through kit buffers with 100 ps edges"]
        lines.append(_pwl("Vclk", "clk_source", self.clock))
        for name in sorted(self.steps, key=_signal_order):
            lines.append(_pwl(f"V{name.lower()}", f"{name.lower()}_source", self.steps[name]))
        return "\n".join(lines)

    def flop_states(self, root="."):
        """Flop states for a timeline that does not start from reset."""
        if self.first_state == "WAKE":
            return "* sequencer reset by RST_N"
        return (f"* sequencer started in {self.first_state}\n"
                + sequencer_states(self.flops, root))

    def end(self):
        return self.time


def _signal_order(name):
    order = INPUTS + SEQUENCER_INPUTS
    return order.index(name)


def _pwl(source, node, steps):
    points = []
    level = steps[0][1]
    points.append(f"0 {_level(level)}")
    for time, value in steps[1:]:
        if value == level:
            continue
        points.append(f"{time:.4e} {_level(level)}")
        points.append(f"{time + EDGE:.4e} {_level(value)}")
        level = value
    points.append(f"1e-3 {_level(level)}")
    body = []
    for index in range(0, len(points), 6):
        body.append("+ " + " ".join(points[index:index + 6]))
    return f"{source} {node} 0 PWL(\n" + "\n".join(body) + ")"


def _level(value):
    return "{vdd}" if value else "0"


def fixture():
    """Supplies, input buffers, the macro and its output loads."""
    pins = ["clk", "cs", "we", "a0", "a1", "a2", "a3"] + [f"d{bit}" for bit in range(BITS)]
    outputs = [f"q{bit}" for bit in range(BITS)]
    lines = [
        "* supplies: VDD to the macro, VDDC always on, VBENCH for bench gates",
        "Vvdd    vdd    0 {vdd}",
        "Vvddc   vddc   0 {vdd}",
        "Vvbench vbench 0 {vdd}",
        "",
        "* input drivers",
    ]
    for pin in pins + [name.lower() for name in SEQUENCER_INPUTS]:
        lines.append(f"Xdrv_{pin} {pin} {pin}_source vbench 0 sg13g2_buf_2")
    lines.append("")
    lines.append("* macro")
    lines.append("Xmacro vdd vddc 0 " + " ".join(pins))
    lines.append("+ " + " ".join(outputs))
    lines.append("+ sleep rst_n ready tyrsleepram")
    lines.append("")
    lines.append("* output loads: one gate input and 10 fF of wire")
    for pin in outputs + ["ready"]:
        lines.append(f"Xload_{pin} {pin}_load {pin} vbench 0 sg13g2_inv_1")
        lines.append(f"Xwire_{pin} {pin} 0 cparasitic C=10f")
    return "\n".join(lines)


def includes(root="$ROOT", array=True):
    files = ["array"] if array else []
    files += ["column", "decoder", "control", "sram_core", "tyrsleepram"]
    lines = [f".include {root}/spice/{name}.sp" for name in files]
    return "\n".join(lines + [f".include {root}/{SEQUENCER_NETLIST}"])


def cell_node(row, column, side="q", extracted=False):
    """Voltage of one cell node, in the schematic array or the flat extracted one.

    The extracted array is one flat subcircuit, so the cell's own level joins
    its node name with an underscore (xr0c0.q becomes xr0c0_q).
    """
    separator = "_" if extracted else "."
    return f"v({MACRO_PROBE}.xarray.xr{row}c{column}{separator}{side})"


def netlist_has_extracted_array(path):
    """True where the sign-off netlist carries the drawn array's extraction."""
    with open(path) as handle:
        text = handle.read().lower()
    return re.search(r"^\.subckt\s+array\s", text, re.M) is not None


def cell_states(words, extracted=False):
    """Each cell's low node held at 0 V through the operating point, one word per row.

    A nodeset alone let the operating point settle every cell at its metastable
    point, so the low side is held instead; the high side follows its rail.
    """
    lines = []
    for row, data in enumerate(words):
        for column, bit in enumerate(data):
            low = "qb" if bit else "q"
            lines.append(f".ic {cell_node(row, column, low, extracted)}=0")
    return "\n".join(lines)


def sequencer_start():
    """Control lines that print the sequencer levels a run starts from."""
    lines = []
    for name, probe in zip(("slp_a", "slp_p", "iso"), SEQUENCER_PROBES):
        lines.append(f"let {name}_start = {probe}[0]")
        lines.append(f'echo "{name}_start_v = $&{name}_start"')
    return lines


def strobe_checks(reads, counter="errors", period=PERIOD):
    """Control lines that sample every Q bit just before the next edge and count wrong bits."""
    lines = [f"let {counter} = 0"]
    for index, (edge_time, expected) in enumerate(reads):
        strobe = edge_time + period - STROBE
        for bit, value in enumerate(expected):
            name = f"s{index}_{bit}"
            lines.append(f"meas tran {name} find v(q{bit}) at={strobe:.4e}")
            lines.append(f"let {counter} = {counter} + (({name} gt vhalf) ne {value})")
    return "\n".join(lines)


def access_checks(reads, counter="access"):
    """Control lines that take the latest 50% crossing of the Q bits that toggle."""
    lines = [f"let {counter} = 0"]
    previous = [0] * BITS
    for index, (edge_time, expected, toggle_known) in enumerate(reads):
        for bit, value in enumerate(expected):
            if toggle_known and value != previous[bit]:
                name = f"a{index}_{bit}"
                lines.append(f"meas tran {name} when v(q{bit})=$&vhalf td={edge_time:.4e} cross=1")
                lines.append(f"if {name} - {edge_time:.4e} gt {counter}")
                lines.append(f"let {counter} = {name} - {edge_time:.4e}")
                lines.append("end")
        previous = expected
    return "\n".join(lines)


def wordline_probe(row):
    return f"v({MACRO_PROBE}.wl{row})"


def quiet(control):
    """Measurements print their results, which would read as figures: send them away."""
    return "\n".join(line + " > /dev/null" if line.startswith("meas ") else line
                     for line in control.split("\n"))


def deck(title, timeline, extra, save, control, stop, reltol=ACTIVE_RELTOL, max_step=MAX_STEP,
         root="$ROOT", array=True, netlist_root=".", abstol=None):
    """A whole deck: fixture, sources, initial hints and the control block."""
    lines = [
        f"* {title}",
        "",
        includes(root, array),
        "",
        fixture(),
        "",
        timeline.sources(),
        "",
        timeline.flop_states(netlist_root),
        "",
        extra,
        "",
        "* Looser tolerances keep a macro run to minutes. This line's reltol overrides",
        "* the sign-off configuration's 1e-4, because ngspice takes the last option.",
        "* With the default vntol and a 500 ps step limit the time step collapsed when",
        "* all sense amplifiers fired.",
        "* The first Newton step of the operating point meets a singular matrix at the",
        "* noise node of an off device, so the op always falls back on gmin stepping;",
        "* larger gmin steps with more iterations each take it in about half the time.",
        f".option reltol={reltol} vntol=1e-5" + (f" abstol={abstol}" if abstol else "")
        + f" klu gminfactor={GMIN_FACTOR} itl2={GMIN_ITERATIONS}",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(save),
        f"tran 1n {stop:.4e} 0 {max_step}",
        "let vsupply = @vvdd[dc]",
        "let vhalf = vsupply / 2",
        quiet(control),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def output_saves():
    return [f"v(q{bit})" for bit in range(BITS)]
