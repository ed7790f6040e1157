# ============================================================================
#  test_sequencer_netlist.py    sequencer gates against the cell lists
# ============================================================================

import os
import sys
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "rtl"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import gates_to_spice  # noqa: E402
import stimulus  # noqa: E402

NETLIST = os.path.join(ROOT, stimulus.SEQUENCER_NETLIST)
KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


def netlist_cells():
    if not os.path.exists(NETLIST):
        pytest.fail(f"{NETLIST} is missing; make builds it before the tests")
    with open(NETLIST) as handle:
        for line in handle:
            if line.startswith("* cells:"):
                return set(line.split(":", 1)[1].split())
    pytest.fail("the sequencer netlist lists no cells")


@pytest.mark.parametrize("path", ["signoff/tyrsleepram.toml", "crossings/crossings.toml"])
def test_every_sequencer_cell_is_simulated(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        config = tomllib.load(handle)
    listed = {cell["name"] for cell in config["cell"]}
    assert netlist_cells() <= listed
    for bench in config["bench"]:
        # a command bench with the input registers simulates the whole macro
        if "command" in bench and "in_flop" in bench.get("cell", []):
            assert netlist_cells() <= set(bench["cell"]), bench["name"]


def test_every_flop_maps_to_a_register_in_every_state():
    flops = stimulus.sequencer_flops(ROOT)
    for state in stimulus.STATE_CODES:
        values = stimulus.register_values(state)
        assert all(flop[len("Xff_"):] in values for flop in flops)


def test_sleep_code_holds_headers_off():
    lines = stimulus.sequencer_states(stimulus.register_values("SLEEP"), ROOT).splitlines()
    assert ".ic v(xmacro.xseq.xff_slp_a.net2)=0" in lines
    assert ".ic v(xmacro.xseq.xff_state_0.net5)=0" in lines


def design(cells, ports):
    return {"modules": {"top": {
        "ports": {name: {"bits": [bit]} for name, bit in ports.items()},
        "netnames": {name: {"bits": [bit], "hide_name": 0} for name, bit in ports.items()},
        "cells": cells}}}


def test_flop_named_after_its_register_and_ports_in_kit_order(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    cells = {
        "$1": {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [2], "D": [3], "Q": [4], "RESET_B": [5]}},
        "$2": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [3]}},
    }
    lines, kinds = gates_to_spice.convert(design(cells, {"clk": 2, "rst_n": 5, "q": 4}),
                                          gates_to_spice.kit_ports(str(kit)), "top")
    assert "Xff_q q clk n3 rst_n VDDC VSS sg13g2_dfrbpq_1" in lines
    assert "Xg0 n3 q VDDC VSS sg13g2_inv_1" in lines
    assert kinds == ["sg13g2_dfrbpq_1", "sg13g2_inv_1"]


def test_unknown_cell_fails(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    cells = {"$1": {"type": "sg13g2_nokit_1", "connections": {"A": [2], "Y": [3]}}}
    with pytest.raises(SystemExit):
        gates_to_spice.convert(design(cells, {"a": 2, "y": 3}), gates_to_spice.kit_ports(str(kit)), "top")


def test_shared_port_net_fails(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    cells = {"$1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [3]}}}
    with pytest.raises(SystemExit):
        gates_to_spice.convert(design(cells, {"a": 2, "y": 3, "z": 3}), gates_to_spice.kit_ports(str(kit)), "top")
