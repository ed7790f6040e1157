#!/usr/bin/env python3
# ============================================================================
#  model.py    block simulations, model parameters, model against transistors
# ============================================================================
"""Feeds the real-number model from block simulations at one corner.

Three ngspice runs share the corner: the sleeping array on its clamp (V_ret),
the core with its headers turned on from sleep equilibrium (recovery of VDDA
and VDDP, sleep current) and one macro transient (wake, access and active
current). The model then runs in Icarus on the wake timing of the macro run.
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import gen_decks  # noqa: E402
import icrit  # noqa: E402
import stimulus as s  # noqa: E402
from dsm import OutputError, read_columns  # noqa: E402
from dsm.spice import conditions, values  # noqa: E402

MODEL_SOURCES = ["rtl/tb/model_wake.sv", "rtl/tyrsleepram_model.sv", "rtl/tyrsleep_seq.sv"]
RECOVERY_START = 2e-9
RECOVERY_TIME = 20e-9
RECOVERY_STEP = "50p"
ACTIVE_WORDS = [6, 7]
MIN_GAP = 0.01
SIMULATOR_TIMEOUT = 1200
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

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


def time_constant(times, voltages, start, final):
    """Time from `start` until the gap to `final` has shrunk to 1/e of its value at `start`.

    This is the time constant of the exponential that passes through the same
    two points, which is what the model's rail follows.
    """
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

    initial = float(np.interp(start, times, voltages))
    gap = final - initial
    if abs(gap) < MIN_GAP:
        raise BenchError(f"rail starts {abs(gap) * 1e3:.3g} mV from its final value")
    remaining = (final - voltages) / gap
    target = math.exp(-1.0)
    after = np.flatnonzero((times > start) & (remaining <= target))
    if after.size == 0:
        raise BenchError("rail never recovers to within 1/e of its start gap")
    index = after[0]
    previous = max(index - 1, 0)
    if times[previous] < start:
        return float(np.interp(target, [1.0, remaining[index]], [start, times[index]])) - start
    crossing = np.interp(target, [remaining[index], remaining[previous]],
                         [times[index], times[previous]])
    return float(crossing) - start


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


def wake_error_pct(model, transistors):
    if not (transistors > 0 and model > 0):
        raise BenchError(f"wake times must be positive (model {model}, transistors {transistors})")
    return 100.0 * abs(model - transistors) / transistors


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
    return rail, supply


# ----------------------------------------------------------------------------
#  Rail recovery
# ----------------------------------------------------------------------------

def core_cell_states(words, extracted):
    return s.cell_states(words, extracted).replace(s.MACRO_PROBE, "xcore")


def core_includes(extracted):
    files = ([] if extracted else ["array"]) + ["column", "decoder", "control", "sram_core"]
    return "\n".join(f".include {ROOT}/spice/{name}.sp" for name in files)


def recovery_deck(settings, extracted):
    """The core from sleep equilibrium, both headers turned on with CLK held.

    Each header charges the load that it has in the macro: HDRA the array
    with its clamp and the idle column periphery on the bitlines, HDRP the
    decoder, control, columns and VDDP mesh of the core netlist.
    """
    inputs = ["clk", "cs", "ready", "we"] + [f"a{bit}" for bit in range(4)]
    inputs += [f"d{bit}" for bit in range(s.BITS)]
    outputs = [f"q_core{bit}" for bit in range(s.BITS)]
    edge = s.EDGE
    lines = [f"* model recovery, {settings['corner']}"] + header_lines(settings) + [
        core_includes(extracted),
        "",
        "* supplies",
        "Vvdd    vdd    0 {vdd}",
        "Vvbench vbench 0 {vdd}",
        "",
        "* sleep controls through kit buffers, headers turned on after the start",
        f"Vslp slp_source 0 PWL(0 {{vdd}} {RECOVERY_START:.4e} {{vdd}} {RECOVERY_START + edge:.4e} 0)",
        "Xdrv_slp_a slp_a slp_source vbench 0 sg13g2_buf_2",
        "Xdrv_slp_p slp_p slp_source vbench 0 sg13g2_buf_2",
        "Xdrv_iso   iso   vbench     vbench 0 sg13g2_buf_2",
        "Xdrv_low   low   0          vbench 0 sg13g2_buf_2",
        "",
        "* core, idle inputs low",
        "Xcore vdd 0 " + " ".join("low" for _ in inputs),
        "+ " + " ".join(outputs),
        "+ slp_a slp_p iso sram_core",
        "",
        "* sleep equilibrium, cells on their stored data",
        core_cell_states(gen_decks.stored_pattern(), extracted),
        "",
        f".option reltol={s.SLEEP_RELTOL} vntol=1e-5 klu",
        "",
        ".control",
        "set num_threads=1",
        "save v(xcore.vdda) v(xcore.vddp) v(slp_a) i(vvdd)",
        f"tran {RECOVERY_STEP} {RECOVERY_START + RECOVERY_TIME:.4e} 0 {RECOVERY_STEP}",
        f"meas tran sleep_current avg i(vvdd) from=0 to={RECOVERY_START:.4e}",
        "let sleep_ua = -sleep_current * 1e6",
        'echo "sleep_ua = $&sleep_ua"',
        "let vhalf = @vvdd[dc] / 2",
        "meas tran header_on when v(slp_a)=$&vhalf fall=1",
        'echo "header_on_s = $&header_on"',
        "set wr_singlescale",
        "wrdata recovery.txt v(xcore.vdda) v(xcore.vddp)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def rail_recovery(settings, extracted):
    folder = Path(settings["folder"])
    (folder / "recovery.txt").unlink(missing_ok=True)
    text = simulate(folder, "recovery", recovery_deck(settings, extracted))
    try:
        table = read_columns(folder / "recovery.txt", 3, min_rows=10)
    except OutputError as error:
        raise BenchError(str(error)) from error
    start = figure(text, "header_on_s")
    times, vdda, vddp = table[:, 0], table[:, 1], table[:, 2]
    vdd = settings["vdd"]
    return {
        "tau_a": time_constant(times, vdda, start, vdd),
        "tau_p": time_constant(times, vddp, start, vdd),
        "recovery_start_vdda": float(np.interp(start, times, vdda)),
        "sleep_ua": figure(text, "sleep_ua"),
    }


# ----------------------------------------------------------------------------
#  Macro transient
# ----------------------------------------------------------------------------

def macro_timeline():
    """The wake bench's timeline, then alternating writes and reads of fresh words."""
    timeline, request, ready_time, read_edges = gen_decks.wake_timeline()
    active = []
    for word in ACTIVE_WORDS:
        write_edge = timeline.edge(s.access(word, True, s.checkerboard(word)))
        read_edge = timeline.edge(s.access(word))
        active.append((write_edge, read_edge, s.checkerboard(word)))
    return timeline, request, ready_time, read_edges, active


def macro_deck(settings, extracted):
    timeline, request, ready_time, read_edges, active = macro_timeline()
    stop = timeline.end()
    expected = gen_decks.stored_pattern()[gen_decks.STORED_WORD]
    vdda, vddp = f"v({s.MACRO_PROBE}.vdda)", f"v({s.MACRO_PROBE}.vddp)"
    saves = s.output_saves() + [vdda, vddp, "v(ready)", "i(vvdd)", "i(vvddc)"] + s.SEQUENCER_PROBES
    control = s.sequencer_start()
    control += [
        f"meas tran vdda_request find {vdda} at={request:.4e}",
        'echo "vdda_request_v = $&vdda_request"',
        "meas tran ready_rise when v(ready)=$&vhalf rise=1",
        f"meas tran vdda_ready find {vdda} at=$&ready_rise",
        f"meas tran vddp_ready find {vddp} at=$&ready_rise",
        'echo "ready_rise_s = $&ready_rise"',
        'echo "vdda_ready_v = $&vdda_ready"',
        'echo "vddp_ready_v = $&vddp_ready"',
    ]
    control += gen_decks.first_correct_read(read_edges, expected, request, stop)
    control += ["let wake_ns = wake * 1e9", 'echo "wake_ns = $&wake_ns"']

    control.append("* reads of the active cycles: strobed bits and Q crossings")
    control.append(s.strobe_checks([(read, data) for _, read, data in active], counter="active_errors"))
    control.append('echo "active_errors = $&active_errors"')
    previous = expected
    toggles = 0
    for index, (_, read, data) in enumerate(active):
        for bit, value in enumerate(data):
            if value != previous[bit]:
                name = f"x{index}_{bit}"
                control.append(f"meas tran {name} when v(q{bit})=$&vhalf td={read:.4e} cross=1")
                control.append(f'echo "crossing {index} {bit} = $&{name}"')
                toggles += 1
        previous = data
    first, last = active[0][0], active[-1][1] + s.PERIOD
    control += [
        f"meas tran ivdd avg i(vvdd) from={first:.4e} to={last:.4e}",
        f"meas tran ivddc avg i(vvddc) from={first:.4e} to={last:.4e}",
        "let active_ua = -(ivdd + ivddc) * 1e6",
        'echo "active_ua = $&active_ua"',
    ]

    extra = "* sleep equilibrium: both headers off, cells on their stored data\n"
    extra += s.cell_states(gen_decks.stored_pattern(), extracted)
    text = s.deck("model: macro wake and active cycles on transistors", timeline, extra, saves,
                  "\n".join(control), stop, root=str(ROOT), array=not extracted,
                  netlist_root=str(ROOT), abstol=s.WAKE_ABSTOL)
    title, rest = text.split("\n", 1)
    deck = "\n".join([title] + header_lines(settings) + [rest])
    timing = {
        "request": request,
        "first_edge": timeline.edges[0],
        "first_read": timeline.edges.index(read_edges[0]),
        "reads": len(read_edges),
        "stop": stop,
        "toggles": toggles,
    }
    return deck, timing, {index: read for index, (_, read, _) in enumerate(active)}


def macro_transient(settings, extracted):
    deck, timing, read_edges = macro_deck(settings, extracted)
    text = simulate(settings["folder"], "macro", deck)
    crossings = [(int(read), float(value)) for read, _, value in
                 re.findall(rf"^crossing (\d+) (\d+) = ({NUMBER})\s*$", text, re.M)]
    if len(crossings) != timing["toggles"]:
        raise BenchError(f"{len(crossings)} Q crossings read, {timing['toggles']} expected")
    result = {name: figure(text, name) for name in
              ("wake_ns", "vdda_ready_v", "vddp_ready_v", "vdda_request_v", "active_ua", "active_errors")}
    result["access_ns"] = worst_access(crossings, read_edges) * 1e9
    return result, timing


# ----------------------------------------------------------------------------
#  Model in Icarus
# ----------------------------------------------------------------------------

def model_parameters(vdd, rail, recovery, macro, timing):
    """-P defines of the model testbench, times in ns."""
    return {
        "N_WAKE": gen_decks.WAKE_EDGES,
        "VDD": vdd,
        "V_RET": rail,
        "TAU_A": recovery["tau_a"] * 1e9,
        "TAU_P": recovery["tau_p"] * 1e9,
        "T_ACCESS": macro["access_ns"],
        "I_SLEEP": recovery["sleep_ua"],
        "I_ACTIVE": macro["active_ua"],
        "PERIOD": s.PERIOD * 1e9,
        "FIRST_EDGE": timing["first_edge"] * 1e9,
        "REQUEST": timing["request"] * 1e9,
        "STOP": timing["stop"] * 1e9,
        "SETTLE": s.SETTLE * 1e9,
        "STROBE": s.STROBE * 1e9,
        "FIRST_READ": timing["first_read"],
        "READS": timing["reads"],
        "WORD": gen_decks.STORED_WORD,
    }


def run_model(folder, parameters):
    folder = Path(folder)
    lines = []
    defines = []
    for name, value in parameters.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        lines.append(f"{name:<11} = {text}")
        defines += ["-P", f"model_wake.{name}={text}"]
    (folder / "model_parameters.txt").write_text("\n".join(lines) + "\n")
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

    # three ngspice runs side by side, one core each
    with ThreadPoolExecutor(max_workers=3) as pool:
        rail_job = pool.submit(retention_rail, settings)
        recovery_job = pool.submit(rail_recovery, settings, extracted)
        macro_job = pool.submit(macro_transient, settings, extracted)
        rail, _ = rail_job.result()
        recovery = recovery_job.result()
        macro, timing = macro_job.result()

    parameters = model_parameters(settings["vdd"], rail, recovery, macro, timing)
    output = run_model(folder, parameters)
    model_wake = figure(output, "model_wake_ns")

    print(f"# {'extracted' if extracted else 'schematic'} array")
    print(f"model_wake_ns = {model_wake:.4f}")
    print(f"wake_ns = {macro['wake_ns']:.4f}")
    print(f"wake_error_pct = {wake_error_pct(model_wake, macro['wake_ns']):.3f}")
    print(f"vret_v = {rail:.4f}")
    print(f"drop_v = {settings['vdd'] - rail:.4f}")
    print(f"tau_a_ns = {recovery['tau_a'] * 1e9:.4f}")
    print(f"tau_p_ns = {recovery['tau_p'] * 1e9:.4f}")
    print(f"access_ns = {macro['access_ns']:.4f}")
    print(f"active_ua = {macro['active_ua']:.3f}")
    print(f"sleep_core_na = {recovery['sleep_ua'] * 1e3:.4g}")
    print(f"vdda_ready_v = {macro['vdda_ready_v']:.4f}")
    print(f"vddp_ready_v = {macro['vddp_ready_v']:.4f}")
    print(f"model_vdda_ready_v = {figure(output, 'model_ready_vdda_v'):.4f}")
    print(f"model_vddp_ready_v = {figure(output, 'model_ready_vddp_v'):.4f}")
    print(f"vdda_request_v = {macro['vdda_request_v']:.4f}")
    print(f"recovery_start_v = {recovery['recovery_start_vdda']:.4f}")
    print(f"active_errors = {macro['active_errors']:g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must end the run non-zero
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
