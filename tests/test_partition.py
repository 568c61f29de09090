# ----------------------------------------------------------------------------
# test_partition.py: sequencer split into kit cells and a d_cosim core
# ----------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tests import ROOT, load_script

CASES = ROOT / "tests" / "cases"
SMALL = CASES / "partition_small.json"
KIT = CASES / "partition_kit.spice"
BUILD = ROOT / "build" / "synth"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


partition = load_script("synth/partition.py")


def split(tmp_path, netlist=SMALL, order="CLK,A,B,FLAG,Y,ERR", analog="FLAG"):
    core, mixed = tmp_path / "core.v", tmp_path / "mixed.sp"
    arguments = ["--kit", str(KIT), "--analog", analog, str(netlist), "small", str(core), str(mixed),
                 "/abs/core.vvp"]
    if order:
        arguments = ["--order", order] + arguments
    partition.main(arguments)
    return core.read_text(), mixed.read_text()


# ----------------------------------------------------------------------------
# reading the outputs back
# ----------------------------------------------------------------------------
def joined(text):
    return re.sub(r"\n\+", " ", text)


def kept_instances(mixed):
    return {line.split()[0] for line in joined(mixed).splitlines() if line.startswith("X")}


def core_instances(core):
    return set(re.findall(r"^\s+sg13g2_\w+\s+(\w+)\s*\(", core, re.M))


def core_ports(core):
    return (re.findall(r"^\s+input (\w+);", core, re.M), re.findall(r"^\s+output (\w+);", core, re.M))


def bridges(mixed):
    """{analog node: [direction, ...]} from the adc and dac bridge lines."""
    found = {}
    for line in joined(mixed).splitlines():
        adc = re.match(r"^a\w+ \[(\w+)\] \[(\w+)\] tcam_seq_adc$", line)
        dac = re.match(r"^a\w+ \[(\w+)\] \[(\w+)\] tcam_seq_dac$", line)
        if adc:
            found.setdefault(adc.group(1), []).append(("in", adc.group(2)))
        if dac:
            found.setdefault(dac.group(2), []).append(("out", dac.group(1)))
    return found


def cosim_vectors(mixed):
    match = re.search(r"^acore \[([^]]*)\] \[([^]]*)\] tcam_seq_cosim$", joined(mixed), re.M)
    assert match, "no d_cosim instance"
    return match.group(1).split(), match.group(2).split()


def subckt_ports(text):
    match = re.search(r"^\.subckt\s+\S+\s+([^\n]*)", joined(text), re.M)
    return match.group(1).split()


# ----------------------------------------------------------------------------
# which cells stay
# ----------------------------------------------------------------------------
def test_cells_on_port_nets_are_kept(tmp_path):
    core, mixed = split(tmp_path)
    kept = kept_instances(mixed)
    for name in ("match0", "match1", "error", "capture"):
        assert "X" + name in kept
        assert "u" + name not in core_instances(core)


def test_internal_cells_move(tmp_path):
    core, mixed = split(tmp_path)
    assert core_instances(core) == {"udecode", "ucommand", "uinner"}
    assert not kept_instances(mixed) & {"Xdecode", "Xcommand", "Xinner"}


def test_clock_tree_and_its_flops_stay_with_kept_loads(tmp_path):
    _, mixed = split(tmp_path)
    assert {"Xclock_inverter", "Xtie", "Xfollower", "Xfound", "Xfound_buffer"} <= kept_instances(mixed)


def test_no_analog_port_moves_its_reader(tmp_path):
    core, mixed = split(tmp_path, analog="")
    assert "ucapture" in core_instances(core)
    assert "FLAG" in bridges(mixed)


def test_port_order_is_kept(tmp_path):
    _, mixed = split(tmp_path, order="ERR,Y,FLAG,B,A,CLK")
    assert subckt_ports(mixed) == ["ERR", "Y_0", "Y_1", "FLAG", "B", "A", "CLK", "VDD", "VSS"]


def test_declaration_order_without_order(tmp_path):
    _, mixed = split(tmp_path, order=None)
    assert subckt_ports(mixed) == ["CLK", "A", "B", "FLAG", "Y_0", "Y_1", "ERR", "VDD", "VSS"]


def test_kept_cells_follow_the_kit_pin_order(tmp_path):
    _, mixed = split(tmp_path)
    lines = {line.split()[0]: line.split()[1:] for line in joined(mixed).splitlines() if line.startswith("X")}
    assert lines["Xcapture"] == ["capture_q", "clock_n", "FLAG", "auto_hilomap_12", "VDD", "VSS", "sg13g2_dfrbpq_1"]


# ----------------------------------------------------------------------------
# the boundary
# ----------------------------------------------------------------------------
def test_every_boundary_net_has_one_bridge_of_its_direction(tmp_path):
    core, mixed = split(tmp_path)
    found = bridges(mixed)
    assert {node: [side for side, _ in sides] for node, sides in found.items()} == {
        "CLK": ["in"], "A": ["in"], "B": ["in"], "auto_hilomap_12": ["in"],
        "command_q": ["out"], "abc_1_new_n18": ["out"]}
    inputs, outputs = core_ports(core)
    assert sorted(inputs) == sorted(node for node, sides in found.items() if sides[0][0] == "in")
    assert sorted(outputs) == sorted(node for node, sides in found.items() if sides[0][0] == "out")


def test_cosim_vectors_follow_the_core_ports(tmp_path):
    core, mixed = split(tmp_path)
    inputs, outputs = core_ports(core)
    digital = {node: sides[0][1] for node, sides in bridges(mixed).items()}
    assert cosim_vectors(mixed) == ([digital[node] for node in inputs], [digital[node] for node in outputs])
    header = re.search(r"module small_core \(([^)]*)\);", core)
    assert [name.strip() for name in header.group(1).split(",")] == inputs + outputs


def test_one_sided_nets_get_no_bridge(tmp_path):
    core, mixed = split(tmp_path)
    found = bridges(mixed)
    for node in ("FLAG", "clock_n", "capture_q", "found_buffered", "Y_0", "ERR", "abc_1_new_n11"):
        assert node not in found
    assert re.search(r"^\s+wire abc_1_new_n11;", core, re.M)


def test_bridges_and_core_are_timed(tmp_path):
    _, mixed = split(tmp_path)
    models = {line.split()[1]: line for line in mixed.splitlines() if line.startswith(".model")}
    assert "rise_delay=" in models["tcam_seq_adc"] and "in_low={vdd/2}" in models["tcam_seq_adc"]
    assert "t_rise=" in models["tcam_seq_dac"] and "out_high={vdd}" in models["tcam_seq_dac"]
    assert "delay=" in models["tcam_seq_cosim"] and 'sim_args=["/abs/core.vvp"]' in models["tcam_seq_cosim"]
    assert re.search(r"^set xtrtol=\d+$", mixed, re.M)


def test_transistor_counts_add_up(tmp_path, capsys):
    split(tmp_path)
    printed = capsys.readouterr().out
    kept = re.search(r"kept (\d+) cells, (\d+) transistors", printed)
    moved = re.search(r"moved (\d+) cells, (\d+) transistors", printed)
    assert (int(kept.group(1)), int(moved.group(1))) == (9, 3)
    assert int(kept.group(2)) == 2 + 2 + 2 * 20 + 6 + 4 + 2 * 6 + 4
    assert int(moved.group(2)) == 4 + 20 + 4


@pytest.mark.skipif(not shutil.which("iverilog") or not KIT_VERILOG.is_dir(), reason="no iverilog or kit models")
def test_core_compiles_on_the_kit_models(tmp_path):
    core, _ = split(tmp_path)
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-s", "small_core", "-o", str(tmp_path / "core.vvp"),
                    str(tmp_path / "core.v"), str(KIT_VERILOG / "sg13g2_stdcell.v"), str(KIT_VERILOG / "sg13g2_udp.v")],
                   check=True, capture_output=True)


# ----------------------------------------------------------------------------
# bad input
# ----------------------------------------------------------------------------
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="partition: .*No such file"):
        split(tmp_path, netlist=tmp_path / "absent.json")


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="partition: "):
        split(tmp_path, netlist=CASES / "partition_garbled.json")
    assert not (tmp_path / "mixed.sp").exists()


def test_netlist_without_pin_directions_fails(tmp_path):
    design = json.loads(SMALL.read_text())
    del design["modules"]["small"]["cells"]["decode"]["port_directions"]
    path = tmp_path / "bare.json"
    path.write_text(json.dumps(design))
    with pytest.raises(SystemExit, match="decode .*no pin directions"):
        split(tmp_path, netlist=path)


def test_order_naming_another_port_fails(tmp_path):
    with pytest.raises(SystemExit, match="--order"):
        split(tmp_path, order="CLK,A,B,FLAG,Y")


def test_unknown_analog_port_fails(tmp_path):
    with pytest.raises(SystemExit, match="no port DONE"):
        split(tmp_path, analog="FLAG,DONE")


# ----------------------------------------------------------------------------
# the built sequencer
# ----------------------------------------------------------------------------
def built():
    paths = [BUILD / "tcam_seq.sp", BUILD / "tcam_seq_mixed.sp", BUILD / "tcam_seq_core.v"]
    assert all(path.is_file() for path in paths), "the sequencer is not built (make all builds it first)"
    return [path.read_text() for path in paths]


def test_built_mixed_netlist_has_the_transistor_ports():
    transistor, mixed, _ = built()
    assert subckt_ports(mixed) == subckt_ports(transistor)


def test_built_split_covers_every_cell_once():
    transistor, mixed, core = built()
    total = re.search(r"(\d+) cells, (\d+) transistors", transistor)
    counts = re.search(r"kept (\d+) cells, (\d+) transistors; moved (\d+) cells, (\d+) transistors", mixed)
    assert int(counts.group(1)) + int(counts.group(3)) == int(total.group(1))
    assert int(counts.group(2)) + int(counts.group(4)) == int(total.group(2))
    assert len(kept_instances(mixed)) + len(core_instances(core)) == int(total.group(1))


def test_built_split_keeps_the_clock_and_pin_cells():
    _, mixed, core = built()
    kept = kept_instances(mixed)
    for name in ("search_gate", "search_buffer", "write_gate", "write_buffer", "clock_inverter",
                 "capture_delay", "capture_buffer", "found_buffer"):
        assert "X" + name in kept
    assert {"uvalid_gate", "uload_enable"} <= core_instances(core)
