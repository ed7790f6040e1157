#!/usr/bin/env python3
# ============================================================================
#  model.py    block simulations, model parameters, model against transistors
# ============================================================================
"""Feeds the real-number model from block simulations at one corner.

Each parameter comes from a run other than the macro wake that the model is
compared with: the sleeping array on its clamp (V_RET), 100 mismatched cells
on a held rail (V_HOLD), the core sent to sleep and woken once its rails have
settled (V_SLEEP_P and the decay and recovery time constants), the macro held
asleep (I_SLEEP) and the macro's read path (T_ACCESS, I_ACTIVE, I_IDLE). The
model then runs in Icarus on the timing of the macro wake.
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# numpy's BLAS threads spin while it loads, which doubles the CPU time of a run
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import gen_decks  # noqa: E402
import icrit  # noqa: E402
import stimulus as s  # noqa: E402
from dsm import OutputError, critical_current, read_columns, read_sweep  # noqa: E402
from dsm.spice import Session, SimulationError, conditions, values  # noqa: E402

MODEL_SOURCES = ["rtl/tb/model_wake.sv", "rtl/tyrsleepram_model.sv", "rtl/tyrsleep_seq.sv"]
SIMULATOR_TIMEOUT = 1200
JOBS = 2
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# hold voltage: the specification's least critical current on the worst of 100 cells
HOLD_CELLS     = 100
HOLD_SEED      = 1
HOLD_LIMIT     = 50e-9
HOLD_POINTS    = 81
HOLD_FLOOR     = 0.1
HOLD_TOLERANCE = 1e-3

# core rails: headers off until the rails settle, then on again
HEADERS_OFF   = 2e-9
HEADERS_ON    = 10e-3
SLEEP_WINDOW  = 1e-3
RECOVERY_TIME = 20e-9
RAIL_POINTS   = 100
SETTLED_DRIFT = 2e-3
MIN_GAP       = 0.01

# macro runs
RECOVERED    = 0.95
SLEEP_HOLD   = 100e-9
IDLE_FROM    = 2e-9
IDLE_MARGIN  = 0.5e-9
WAKE_READS   = 1

FAILURE = re.compile(
    r"(?im)^\s*error\b|^\s*meas\b.*\bfailed|simulation\(s\) aborted|doanalyses|timestep too small|"
    r"non-existent node|no such (?:node|vector)|gmin stepping failed|source stepping failed")


class BenchError(RuntimeError):
    """A run that failed or a figure that could not be taken."""


# ----------------------------------------------------------------------------
#  Measurement
# ----------------------------------------------------------------------------

def figure(text, name):
    """The one value printed as `name = number`."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} values printed, expected one")
    if not re.fullmatch(NUMBER, found[0]):
        raise BenchError(f"{name}: {found[0]!r} is not a number")
    value = float(found[0])
    if not math.isfinite(value):
        raise BenchError(f"{name}: {found[0]} is not finite")
    return value


def _waveform(times, voltages, start):
    times = np.asarray(times, dtype=float)
    voltages = np.asarray(voltages, dtype=float)
    if times.ndim != 1 or times.shape != voltages.shape or times.size < 3:
        raise BenchError("a waveform needs at least three matching samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(voltages))):
        raise BenchError("waveform holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise BenchError("waveform time does not rise")
    if not times[0] <= start < times[-1]:
        raise BenchError(f"start {start:g} s lies outside the waveform")
    return times, voltages


def _gap_time(times, voltages, start, final, target):
    """Time from `start` until the gap to `final` has shrunk to `target` of its value at `start`."""
    times, voltages = _waveform(times, voltages, start)
    initial = float(np.interp(start, times, voltages))
    gap = final - initial
    if abs(gap) < MIN_GAP:
        raise BenchError(f"rail starts {abs(gap) * 1e3:.3g} mV from its final value")
    remaining = (final - voltages) / gap
    after = np.flatnonzero((times > start) & (remaining <= target))
    if after.size == 0:
        raise BenchError(f"rail never recovers to within {target:.3g} of its start gap")
    index = after[0]
    previous = max(index - 1, 0)
    if times[previous] < start:
        return float(np.interp(target, [remaining[index], 1.0], [times[index], start])) - start
    crossing = np.interp(target, [remaining[index], remaining[previous]],
                         [times[index], times[previous]])
    return float(crossing) - start


def time_constant(times, voltages, start, final):
    """Time from `start` until the gap to `final` has shrunk to 1/e of its value at `start`.

    This is the time constant of the exponential that passes through the same
    two points, which is what the model's rail follows in sleep.
    """
    return _gap_time(times, voltages, start, final, math.exp(-1.0))


def recovery_constant(times, voltages, start, final, level):
    """Time constant of the exponential from the rail at `start` that reaches `level` when the rail does.

    A header charges its rail in saturation first, so the rail is no
    exponential, and the model's recovering rail is fitted where the model
    judges it, at RAIL_OK of VDD.
    """
    times, voltages = _waveform(times, voltages, start)
    initial = float(np.interp(start, times, voltages))
    target = (final - level) / (final - initial) if final != initial else math.nan
    if not 0.0 < target < 1.0:
        raise BenchError(f"level {level:g} V does not lie between the start {initial:g} V and {final:g} V")
    return _gap_time(times, voltages, start, final, target) / math.log(1.0 / target)


def settled_level(times, voltages, end, window, limit):
    """Rail at `end`, which must have moved by no more than `limit` over the `window` before it."""
    times, voltages = _waveform(times, voltages, end - window)
    if end > times[-1]:
        raise BenchError(f"end {end:g} s lies outside the waveform")
    level = float(np.interp(end, times, voltages))
    drift = abs(level - float(np.interp(end - window, times, voltages)))
    if drift > limit:
        raise BenchError(f"rail still moves {drift * 1e3:.3g} mV in the {window * 1e3:g} ms before {end:g} s")
    return level


def worst_access(crossings, edges):
    """Latest delay from a read edge to the 50% crossing of a toggling Q bit."""
    if not crossings:
        raise BenchError("no Q bit toggled in the timed reads")
    delays = []
    for read, time in crossings:
        if read not in edges:
            raise BenchError(f"crossing of read {read}, which has no edge")
        delay = time - edges[read]
        if not 0.0 < delay < s.PERIOD:
            raise BenchError(f"read {read}: Q crosses {delay * 1e9:.3g} ns after its edge")
        delays.append(delay)
    return max(delays)


def worst_critical(voltage, currents):
    """Smallest critical current over the N-curves of one sweep, and its column."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 2 or currents.shape[1] == 0:
        raise BenchError("a hold sweep needs a table of one column per cell")
    results = []
    for column in range(currents.shape[1]):
        try:
            results.append(critical_current(voltage, currents[:, column]).critical)
        except ValueError as error:
            raise BenchError(f"N-curve of cell {column}: {error}") from error
    index = int(np.argmin(results))
    return results[index], index


def hold_voltage(margin, floor, ceiling, limit=HOLD_LIMIT, tolerance=HOLD_TOLERANCE):
    """Rail at which `margin(rail)`, rising with the rail, falls to `limit`, by bisection.

    Both ends of the range must be seen on their own side of the limit, so a
    hold voltage outside it fails instead of settling on an end.
    """
    if not 0.0 < floor < ceiling:
        raise BenchError(f"bad rail range {floor} to {ceiling} V")
    low, high = floor, ceiling
    seen_low = seen_high = False
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        value = margin(middle)
        if not math.isfinite(value):
            raise BenchError(f"margin at {middle:.4f} V is not finite")
        if value >= limit:
            high, seen_high = middle, True
        else:
            low, seen_low = middle, True
    if not seen_high and margin(ceiling) < limit:
        raise BenchError(f"margin stays under {limit * 1e9:g} nA up to {ceiling:.3f} V")
    if not seen_low and margin(floor) >= limit:
        raise BenchError(f"margin holds {limit * 1e9:g} nA down to {floor:.3f} V")
    return 0.5 * (low + high)


def uncounted_ns(wake, first_read, edges, request):
    """Wake time less the counted part, request to the edge of the first correct read.

    Read numbers start at 1, and 0 means no correct read, where nothing is
    counted and the whole wake time is left.
    """
    if not (isinstance(first_read, int) and 0 <= first_read <= len(edges)):
        raise BenchError(f"first correct read {first_read!r} is not one of {len(edges)} reads")
    if first_read == 0:
        return wake
    left = wake - (edges[first_read - 1] - request)
    if left < 0.0:
        raise BenchError(f"wake {wake:.4g} ns ends before the edge of read {first_read}")
    return left


def error_pct(model, transistors):
    if not (transistors > 0 and model > 0):
        raise BenchError(f"figures must be positive (model {model}, transistors {transistors})")
    return 100.0 * abs(model - transistors) / transistors


def read_number(text, name):
    """Whole-number figure, such as a read count."""
    value = figure(text, name)
    if value != int(value):
        raise BenchError(f"{name}: {value} is not a whole number")
    return int(value)


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def simulate(folder, name, deck):
    """ngspice in batch mode on one deck; the log is returned when the run is clean."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=SIMULATOR_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{path}: ngspice ran past {SIMULATOR_TIMEOUT} s") from error
    text = done.stdout + done.stderr
    log = path.with_suffix(".log")
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{path}: ngspice exit {done.returncode}, see {log}")
    check_log(text, log)
    return text


def check_log(text, log):
    """Fails on any ngspice error, aborted analysis or failed measure in a log."""
    bad = FAILURE.search(text)
    if bad:
        raise BenchError(f"{bad.group(0).strip()} (see {log})")


def header_lines(settings):
    return [f".include \"{settings['header']}\"", f".include \"{settings['netlist']}\""]


def macro_deck(title, settings, timeline, extracted, saves, control, stop, start="", **options):
    """A macro deck from the common fixture, with the corner's header and netlist."""
    extra = "* cells on their stored data\n" + s.cell_states(gen_decks.stored_pattern(), extracted)
    if start:
        extra += "\n\n* registers and output latches\n" + start
    text = s.deck(title, timeline, extra, saves, "\n".join(control), stop, root=str(ROOT),
                  array=not extracted, netlist_root=str(ROOT), **options)
    first, rest = text.split("\n", 1)
    return "\n".join([first] + header_lines(settings) + [rest])


# ----------------------------------------------------------------------------
#  Starting states
# ----------------------------------------------------------------------------

def core_cell_states(words, extracted):
    return s.cell_states(words, extracted).replace(s.MACRO_PROBE, "xcore")


def latch_states(address, write, select, data, outputs, core=s.MACRO_PROBE, output_net="xmacro.q_core{bit}"):
    """.ic lines for the input registers and output latches of an awake core.

    Each slave latch and output latch has its low node held at 0 V through
    the operating point, as the cells have, so that no latch is left to settle.
    """
    registers = {f"{core}.xcontrol.xselect": select, f"{core}.xcontrol.xwrite": write}
    registers.update({f"{core}.xdecoder.xregister{bit}": (address >> bit) & 1 for bit in range(4)})
    registers.update({f"{core}.xcol{bit}.xdata": value for bit, value in enumerate(data)})
    lines = [f".ic v({name}.{'slaveb' if value else 'slave'})=0" for name, value in registers.items()]
    for bit, value in enumerate(outputs):
        net = output_net.format(bit=bit)
        lines.append(f".ic v({core}.xcol{bit}.xlatch.qn)=0" if value else f".ic v({net})=0")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
#  Retention rail
# ----------------------------------------------------------------------------

def rail_deck(settings):
    """The icrit bench's sleeping array on its clamp, with the array renamed.

    The sign-off netlist of this bench carries the drawn array as `array`, so
    the sleeping schematic copy is given its own name to avoid a clash.
    """
    deck = icrit.array_deck(settings, f"model rail, {settings['corner']}")
    copy = Path(settings["folder"]) / "array_sleep.sp"
    text = copy.read_text()
    renamed, count = re.subn(r"(?im)^(\.subckt\s+)array(\s)", r"\1array_rail\2", text)
    if count != 1:
        raise BenchError(f"{copy}: {count} array subcircuits, expected one")
    copy.write_text(renamed)
    deck, count = re.subn(r"(?im)^(xarray\s.*\s)array\s*$", r"\1array_rail", deck)
    if count != 1:
        raise BenchError(f"rail deck: {count} array instances, expected one")
    return deck


def retention_rail(settings):
    text = simulate(settings["folder"], "rail", rail_deck(settings))
    rail, supply, node_q, node_qb = values(text, "RAIL")
    if not 0.0 < rail < settings["vdd"]:
        raise BenchError(f"rail {rail} V lies outside 0 to VDD")
    if min(node_q, node_qb) > 0.1 * rail or max(node_q, node_qb) < 0.9 * rail:
        raise BenchError(f"probe cell is not latched (Q {node_q} V, QB {node_qb} V)")
    return rail


# ----------------------------------------------------------------------------
#  Hold voltage
# ----------------------------------------------------------------------------

def mismatch_header(text, seed):
    """The corner's header with the lv MOS mismatch section and a fixed seed."""
    text, count = re.subn(r"(?m)^(\.lib\s+\S*cornerMOSlv\.lib\s+mos_[a-z]+)\s*$", r"\1_mismatch", text)
    if count != 1:
        raise BenchError(f"header: {count} nominal lv MOS sections, expected one")
    text, count = re.subn(r"\bseed\s*=\s*\d+", f"seed={seed}", text)
    if count == 0:
        text += f"\n.option seed={seed}\n"
    elif count > 1:
        raise BenchError(f"header: {count} seeds, expected one")
    return text


def hold_deck(settings):
    """Cells on one held rail, the Q node of each forced from one swept node.

    Every device of every cell draws its own mismatch from the kit's mismatch
    section, and the fixed seed repeats the draw in every run. Wordlines and
    bitlines sit at VSS, as they do in sleep with the periphery collapsed.
    """
    header = Path(settings["folder"]) / "hold_header.spice"
    header.write_text(mismatch_header(Path(settings["header"]).read_text(), HOLD_SEED))
    lines = [
        f"* model hold voltage, {settings['corner']}",
        f".include \"{header}\"",
        f".include \"{settings['netlist']}\"",
        ".options method=gear reltol=1e-4 klu",
        "",
        "vrail vdda  0 0",
        "vnode force 0 0",
        "",
    ]
    for cell in range(HOLD_CELLS):
        lines.append(f"xcell{cell} 0 0 0 vdda 0 bitcell")
        lines.append(f"vforce{cell} force xcell{cell}.q 0")
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", ".endc", ".end", ""]
    return "\n".join(lines)


def hold_rail(settings):
    """Rail at which the critical current of the worst cell falls to the specification's limit."""
    folder = Path(settings["folder"])
    probes = " ".join(f"i(vforce{cell})" for cell in range(HOLD_CELLS))
    with Session(folder, "hold", hold_deck(settings), timeout=SIMULATOR_TIMEOUT) as session:
        def margin(rail):
            step = rail / (HOLD_POINTS - 1)
            path = folder / "hold.txt"
            path.unlink(missing_ok=True)
            session.command(f"alter vrail dc = {rail:.9g}\n"
                            f"dc vnode 0 {rail + 0.5 * step:.9g} {step:.9g}\n"
                            f"wrdata hold.txt {probes}")
            try:
                voltage, table = read_sweep(path, HOLD_CELLS, min_points=HOLD_POINTS)
            except OutputError as error:
                raise BenchError(str(error)) from error
            if voltage.size != HOLD_POINTS:
                raise BenchError(f"{path}: {voltage.size} points, asked for {HOLD_POINTS}")
            worst, _ = worst_critical(voltage, table)
            return worst

        try:
            return hold_voltage(margin, HOLD_FLOOR, settings["vdd"])
        except SimulationError as error:
            raise BenchError(str(error)) from error


# ----------------------------------------------------------------------------
#  Core rails
# ----------------------------------------------------------------------------

def core_includes(extracted):
    files = ([] if extracted else ["array"]) + ["column", "decoder", "control", "sram_core"]
    return "\n".join(f".include {ROOT}/spice/{name}.sp" for name in files)


def core_deck(settings, extracted, title, sleep_source, start, control):
    """The core with its idle inputs low and its headers driven from `sleep_source`."""
    inputs = ["clk", "cs", "ready", "we"] + [f"a{bit}" for bit in range(4)]
    inputs += [f"d{bit}" for bit in range(s.BITS)]
    outputs = [f"q_core{bit}" for bit in range(s.BITS)]
    lines = [f"* {title}, {settings['corner']}"] + header_lines(settings) + [
        core_includes(extracted),
        "",
        "* supplies",
        "Vvdd    vdd    0 {vdd}",
        "Vvbench vbench 0 {vdd}",
        "",
        "* sleep controls through kit buffers",
        sleep_source,
        "Xdrv_slp_a slp_a slp_source vbench 0 sg13g2_buf_2",
        "Xdrv_slp_p slp_p slp_source vbench 0 sg13g2_buf_2",
        "Xdrv_iso   iso   vbench     vbench 0 sg13g2_buf_2",
        "Xdrv_low   low   0          vbench 0 sg13g2_buf_2",
        "",
        "* core",
        "Xcore vdd 0 " + " ".join("low" for _ in inputs),
        "+ " + " ".join(outputs),
        "+ slp_a slp_p iso sram_core",
        "",
        start,
        "",
        f".option reltol={s.SLEEP_RELTOL} vntol=1e-5 klu",
        "",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def rails_deck(settings, extracted):
    """The core awake with CLK held: both headers off until the rails settle, then on again.

    Each header charges the load that it has in the macro: HDRA the array
    with its clamp and the idle column periphery on the bitlines, HDRP the
    decoder, control, columns and VDDP mesh of the core netlist. Nothing
    switches in the decay, so the run sets no step limit and the time step
    grows with it.
    """
    off, on, edge = HEADERS_OFF, HEADERS_ON, s.EDGE
    stop = on + RECOVERY_TIME
    source = (f"Vslp slp_source 0 PWL(0 0 {off:.12g} 0 {off + edge:.12g} {{vdd}} "
              f"{on:.12g} {{vdd}} {on + edge:.12g} 0)")
    start = "* awake registers, cells on their stored data\n"
    start += latch_states(0, 0, 0, [0] * s.BITS, [0] * s.BITS, core="xcore", output_net="q_core{bit}")
    start += "\n" + core_cell_states(gen_decks.stored_pattern(), extracted)
    control = [
        "save v(xcore.vdda) v(xcore.vddp) v(slp_a) i(vvdd)",
        f"tran {stop / RAIL_POINTS:.4e} {stop:.12g}",
        "let vhalf = @vvdd[dc] / 2",
        "meas tran header_off when v(slp_a)=$&vhalf rise=1",
        "meas tran header_on when v(slp_a)=$&vhalf fall=1",
        'echo "header_off_s = $&header_off"',
        'echo "header_on_s = $&header_on"',
        f"meas tran sleep_current avg i(vvdd) from={on - SLEEP_WINDOW:.12g} to={on:.12g}",
        "let sleep_ua = -sleep_current * 1e6",
        'echo "sleep_ua = $&sleep_ua"',
        "set wr_singlescale",
        "wrdata rails.txt v(xcore.vdda) v(xcore.vddp)",
    ]
    return core_deck(settings, extracted, "model core rails", source, start, control)


def core_rails(settings, extracted):
    """Decay and recovery time constants of both rails, and where they settle in sleep."""
    folder = Path(settings["folder"])
    (folder / "rails.txt").unlink(missing_ok=True)
    text = simulate(folder, "rails", rails_deck(settings, extracted))
    try:
        table = read_columns(folder / "rails.txt", 3, min_rows=10)
    except OutputError as error:
        raise BenchError(str(error)) from error
    off, on = figure(text, "header_off_s"), figure(text, "header_on_s")
    if not 0.0 < off < on:
        raise BenchError(f"headers turn off at {off:g} s and on at {on:g} s")
    times, vdda, vddp = table[:, 0], table[:, 1], table[:, 2]
    asleep = times <= on
    sleep_a = settled_level(times, vdda, on, SLEEP_WINDOW, SETTLED_DRIFT)
    sleep_p = settled_level(times, vddp, on, SLEEP_WINDOW, SETTLED_DRIFT)
    vdd = settings["vdd"]
    return {
        "tau_sleep_a": time_constant(times[asleep], vdda[asleep], off, sleep_a),
        "tau_sleep_p": time_constant(times[asleep], vddp[asleep], off, sleep_p),
        "tau_a": recovery_constant(times, vdda, on, vdd, RECOVERED * vdd),
        "tau_p": recovery_constant(times, vddp, on, vdd, RECOVERED * vdd),
        "sleep_a": sleep_a,
        "sleep_p": sleep_p,
        "sleep_core_ua": figure(text, "sleep_ua"),
    }


# ----------------------------------------------------------------------------
#  Macro asleep
# ----------------------------------------------------------------------------

def sleep_run(settings, extracted):
    """VDD current of the macro held asleep from its equilibrium, VDDC left out."""
    timeline = s.Timeline(state="SLEEP")
    timeline.hold(SLEEP_HOLD)
    stop = timeline.end()
    control = s.sequencer_start() + [
        f"meas tran ivdd avg i(vvdd) from={stop / 2:.4e} to={stop:.4e}",
        "let sleep_ua = -ivdd * 1e6",
        'echo "sleep_ua = $&sleep_ua"',
    ]
    deck = macro_deck("model: macro held asleep", settings, timeline, extracted,
                      ["i(vvdd)"] + s.SEQUENCER_PROBES, control, stop,
                      reltol=s.SLEEP_RELTOL, max_step=s.HELD_STEP)
    text = simulate(settings["folder"], "sleep", deck)
    if figure(text, "slp_a_start_v") < 0.5 * settings["vdd"]:
        raise BenchError("the asleep macro starts with its array header on")
    return figure(text, "sleep_ua")


# ----------------------------------------------------------------------------
#  Macro read path
# ----------------------------------------------------------------------------

def read_timeline():
    """A write that flips every cell of a word, then its read, which toggles every Q bit.

    Even words hold one checkerboard and odd words the other. The registers
    start idle and the output latches on the even checkerboard, as after a
    read of word 0, and word 2 is written with its inverse.
    """
    word = 2
    data = s.checkerboard(word, inverse=True)
    timeline = s.Timeline(state="ACTIVE", inputs=s.access(word, True, data))
    write = timeline.edge()
    read = timeline.edge(s.access(word))
    start = latch_states(0, 0, 0, [0] * s.BITS, s.checkerboard(0))
    return timeline, write, read, data, s.checkerboard(0), start


def read_deck(settings, extracted):
    timeline, write, read, data, previous, start = read_timeline()
    stop = read + s.PERIOD
    saves = s.output_saves() + ["i(vvdd)", "i(vvddc)"] + s.SEQUENCER_PROBES
    control = s.sequencer_start()
    control.append(s.strobe_checks([(read, data)], counter="read_errors"))
    control.append('echo "read_errors = $&read_errors"')
    crossings = 0
    for bit, value in enumerate(data):
        if value != previous[bit]:
            control.append(f"meas tran x{bit} when v(q{bit})=$&vhalf td={read:.4e} cross=1")
            control.append(f'echo "crossing 0 {bit} = $&x{bit}"')
            crossings += 1
    idle_to = write - IDLE_MARGIN
    control += [
        f"meas tran ivdd avg i(vvdd) from={write:.4e} to={stop:.4e}",
        f"meas tran ivddc avg i(vvddc) from={write:.4e} to={stop:.4e}",
        "let active_ua = -(ivdd + ivddc) * 1e6",
        'echo "active_ua = $&active_ua"',
        f"meas tran idle_vdd avg i(vvdd) from={IDLE_FROM:.4e} to={idle_to:.4e}",
        f"meas tran idle_vddc avg i(vvddc) from={IDLE_FROM:.4e} to={idle_to:.4e}",
        "let idle_ua = -(idle_vdd + idle_vddc) * 1e6",
        'echo "idle_ua = $&idle_ua"',
    ]
    deck = macro_deck("model: read path of the macro", settings, timeline, extracted, saves,
                      control, stop, start=start)
    return deck, crossings, {0: read}


def read_path(settings, extracted):
    deck, expected, edges = read_deck(settings, extracted)
    text = simulate(settings["folder"], "read", deck)
    if figure(text, "iso_start_v") > 0.5 * settings["vdd"]:
        raise BenchError("the read path starts isolated")
    errors = figure(text, "read_errors")
    if errors != 0:
        raise BenchError(f"the read path read {errors:g} wrong bits, so it times no access")
    crossings = [(int(read), float(value)) for read, _, value in
                 re.findall(rf"^crossing (\d+) (\d+) = ({NUMBER})\s*$", text, re.M)]
    if len(crossings) != expected:
        raise BenchError(f"{len(crossings)} Q crossings read, {expected} expected")
    return {
        "access_ns": worst_access(crossings, edges) * 1e9,
        "active_ua": figure(text, "active_ua"),
        "idle_ua": figure(text, "idle_ua"),
        "errors": errors,
    }


# ----------------------------------------------------------------------------
#  Macro wake on transistors
# ----------------------------------------------------------------------------

def wake_deck(settings, extracted):
    """The wake bench's timeline, run until the strobe of its first read."""
    timeline, request, _, read_edges = gen_decks.wake_timeline()
    read_edges = read_edges[:WAKE_READS]
    stop = read_edges[-1] + s.PERIOD
    expected = gen_decks.stored_pattern()[gen_decks.STORED_WORD]
    vdda, vddp = f"v({s.MACRO_PROBE}.vdda)", f"v({s.MACRO_PROBE}.vddp)"
    saves = s.output_saves() + [vdda, vddp, "v(ready)"] + s.SEQUENCER_PROBES
    control = s.sequencer_start() + [
        f"meas tran vdda_request find {vdda} at={request:.4e}",
        'echo "vdda_request_v = $&vdda_request"',
        f"meas tran ready_rise when v(ready)=$&vhalf rise=1 td={request:.4e}",
        f"meas tran vdda_ready find {vdda} at=$&ready_rise",
        f"meas tran vddp_ready find {vddp} at=$&ready_rise",
        'echo "ready_rise_s = $&ready_rise"',
        'echo "vdda_ready_v = $&vdda_ready"',
        'echo "vddp_ready_v = $&vddp_ready"',
        f"let vrecovered = {RECOVERED * settings['vdd']:.6g}",
    ]
    # each rail from its header's gate falling to RECOVERED of VDD
    for rail, probe, gate in (("vdda", vdda, "slp_a"), ("vddp", vddp, "slp_p")):
        control += [
            f"meas tran {gate}_fall when v(xmacro.{gate})=$&vhalf fall=1 td={request:.4e}",
            f"meas tran {rail}_recovered when {probe}=$&vrecovered rise=1 td=$&{gate}_fall",
            f"let {rail}_recovery_ns = ({rail}_recovered - {gate}_fall) * 1e9",
            f'echo "{rail}_recovery_ns = $&{rail}_recovery_ns"',
        ]
    control += gen_decks.first_correct_read(read_edges, expected, request, stop)
    control += ["let wake_ns = wake * 1e9", 'echo "wake_ns = $&wake_ns"', 'echo "first_read = $&first_read"']
    deck = macro_deck("model: macro wake on transistors", settings, timeline, extracted, saves,
                      control, stop, abstol=s.WAKE_ABSTOL)
    timing = {
        "request": request,
        "first_edge": timeline.edges[0],
        "first_read": timeline.edges.index(read_edges[0]),
        "reads": len(read_edges),
        "read_edges": read_edges,
        "stop": stop,
    }
    return deck, timing


def macro_wake(settings, extracted):
    deck, timing = wake_deck(settings, extracted)
    text = simulate(settings["folder"], "wake", deck)
    if figure(text, "slp_a_start_v") < 0.5 * settings["vdd"]:
        raise BenchError("the wake run starts with its array header on")
    result = {name: figure(text, name) for name in
              ("wake_ns", "vdda_ready_v", "vddp_ready_v", "vdda_request_v",
               "vdda_recovery_ns", "vddp_recovery_ns")}
    result["first_read"] = read_number(text, "first_read")
    return result, timing


# ----------------------------------------------------------------------------
#  Model in Icarus
# ----------------------------------------------------------------------------

def model_parameters(vdd, rail, hold, core, sleep_ua, read):
    """Parameters of the model at this corner, times in ns and currents in uA."""
    return {
        "N_WAKE": gen_decks.WAKE_EDGES,
        "VDD": vdd,
        "V_RET": rail,
        "V_HOLD": hold,
        "V_SLEEP_P": core["sleep_p"],
        "TAU_A": core["tau_a"] * 1e9,
        "TAU_P": core["tau_p"] * 1e9,
        "TAU_SLEEP_A": core["tau_sleep_a"] * 1e9,
        "TAU_SLEEP_P": core["tau_sleep_p"] * 1e9,
        "T_ACCESS": read["access_ns"],
        "I_SLEEP": sleep_ua,
        "I_IDLE": read["idle_ua"],
        "I_ACTIVE": read["active_ua"],
    }


def stimulus_parameters(timing):
    """Timing of the transistor wake run for the model testbench, in ns."""
    return {
        "PERIOD": s.PERIOD * 1e9,
        "FIRST_EDGE": timing["first_edge"] * 1e9,
        "REQUEST": timing["request"] * 1e9,
        "STOP": timing["stop"] * 1e9,
        "SETTLE": s.SETTLE * 1e9,
        "STROBE": s.STROBE * 1e9,
        "RECOVERED": RECOVERED,
        "FIRST_READ": timing["first_read"],
        "READS": timing["reads"],
        "WORD": gen_decks.STORED_WORD,
    }


def format_value(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def write_parameters(path, settings, parameters, extracted):
    """The corner's parameter set, read back by rtl/gen_corners.py."""
    lines = [f"# corner {settings['corner']}, {settings['vdd']:g} V, {settings['temp']:g} C, "
             f"{'extracted' if extracted else 'schematic'} array"]
    lines += [f"{name:<11} = {format_value(value)}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, parameters):
    folder = Path(folder)
    defines = []
    for name, value in parameters.items():
        defines += ["-P", f"model_wake.{name}={format_value(value)}"]
    binary = folder / "model_wake.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    commands = [
        ["iverilog", "-g2012", "-o", str(binary), "-s", "model_wake"] + defines + sources,
        ["vvp", "-n", str(binary)],
    ]
    output = ""
    for command in commands:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              timeout=SIMULATOR_TIMEOUT)
        output += done.stdout + done.stderr
        if done.returncode != 0 or re.search(r"(?im)^.*\berror\b", done.stdout + done.stderr):
            (folder / "model.log").write_text(output)
            raise BenchError(f"{command[0]} failed, see {folder / 'model.log'}")
    (folder / "model.log").write_text(output)
    return output


# ----------------------------------------------------------------------------
#  Report
# ----------------------------------------------------------------------------

def main():
    settings = conditions()
    folder = settings["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    extracted = s.netlist_has_extracted_array(settings["netlist"])

    # two ngspice runs at a time, the macro transients first
    pool = ThreadPoolExecutor(max_workers=JOBS)
    try:
        wake_job = pool.submit(macro_wake, settings, extracted)
        read_job = pool.submit(read_path, settings, extracted)
        sleep_job = pool.submit(sleep_run, settings, extracted)
        rails_job = pool.submit(core_rails, settings, extracted)
        hold_job = pool.submit(hold_rail, settings)
        rail_job = pool.submit(retention_rail, settings)
        wake, timing = wake_job.result()
        read = read_job.result()
        sleep_ua = sleep_job.result()
        core = rails_job.result()
        hold = hold_job.result()
        rail = rail_job.result()
    finally:
        pool.shutdown(cancel_futures=True)

    vdd = settings["vdd"]
    parameters = model_parameters(vdd, rail, hold, core, sleep_ua, read)
    write_parameters(folder / "model_parameters.txt", settings, parameters, extracted)
    output = run_model(folder, {**parameters, **stimulus_parameters(timing)})

    model_wake = figure(output, "model_wake_ns")
    model_first = read_number(output, "model_first_read")
    model_vdda_ready = figure(output, "model_ready_vdda_v")
    edges = [edge * 1e9 for edge in timing["read_edges"]]
    request = timing["request"] * 1e9
    uncounted = uncounted_ns(wake["wake_ns"], wake["first_read"], edges, request)
    model_uncounted = uncounted_ns(model_wake, model_first, edges, request)

    print(f"# {'extracted' if extracted else 'schematic'} array")
    print(f"model_wake_ns = {model_wake:.4f}")
    print(f"wake_ns = {wake['wake_ns']:.4f}")
    print(f"wake_error_pct = {error_pct(model_wake, wake['wake_ns']):.3f}")
    print(f"model_uncounted_ns = {model_uncounted:.4f}")
    print(f"uncounted_ns = {uncounted:.4f}")
    print(f"uncounted_error_pct = {error_pct(model_uncounted, uncounted):.3f}")
    print(f"model_vdda_ready_v = {model_vdda_ready:.4f}")
    print(f"vdda_ready_v = {wake['vdda_ready_v']:.4f}")
    print(f"ready_rail_error_pct = {error_pct(model_vdda_ready, wake['vdda_ready_v']):.3f}")
    print(f"model_vddp_ready_v = {figure(output, 'model_ready_vddp_v'):.4f}")
    print(f"vddp_ready_v = {wake['vddp_ready_v']:.4f}")
    for supply in ("vdda", "vddp"):
        model_recovery = figure(output, f"model_{supply}_recovery_ns")
        recovery = wake[f"{supply}_recovery_ns"]
        print(f"model_{supply}_recovery_ns = {model_recovery:.4f}")
        print(f"{supply}_recovery_ns = {recovery:.4f}")
        print(f"{supply}_recovery_error_pct = {error_pct(model_recovery, recovery):.3f}")
    print(f"first_read = {wake['first_read']}")
    print(f"model_first_read = {model_first}")
    print(f"vdda_request_v = {wake['vdda_request_v']:.4f}")
    print(f"model_vdda_request_v = {figure(output, 'model_request_vdda_v'):.4f}")
    print("# parameters")
    print(f"vret_v = {rail:.4f}")
    print(f"drop_v = {vdd - rail:.4f}")
    print(f"vhold_v = {hold:.4f}")
    print(f"vsleep_p_v = {core['sleep_p']:.4f}")
    print(f"tau_a_ns = {core['tau_a'] * 1e9:.4f}")
    print(f"tau_p_ns = {core['tau_p'] * 1e9:.4f}")
    print(f"tau_sleep_a_us = {core['tau_sleep_a'] * 1e6:.5g}")
    print(f"tau_sleep_p_us = {core['tau_sleep_p'] * 1e6:.5g}")
    print(f"access_ns = {read['access_ns']:.4f}")
    print(f"active_ua = {read['active_ua']:.3f}")
    print(f"idle_ua = {read['idle_ua']:.5g}")
    print(f"sleep_ua = {sleep_ua:.5g}")
    print(f"active_errors = {read['errors']:g}")
    print("# core alone")
    print(f"sleep_core_na = {core['sleep_core_ua'] * 1e3:.4g}")
    print(f"recovery_start_v = {core['sleep_a']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must end the run non-zero
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
