# ----------------------------------------------------------------------------
# test_netlists.py: generated netlists are current and well connected
# ----------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "circuit"
KIT_CELLS = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
GENERATED = ["tcam_array.sp", "tcam16x16.sp", "tcam_slice.sp"]


def generator():
    spec = importlib.util.spec_from_file_location("gen_netlists", CIRCUIT / "gen_netlists.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def definitions(text):
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)", text, re.M | re.I):
        found[match.group(1).lower()] = match.group(2).split()
    return found


def instances(text):
    for line in text.splitlines():
        if re.match(r"^x", line, re.I):
            fields = [field for field in line.split() if "=" not in field]
            yield fields[0], fields[1:-1], fields[-1].lower()


def test_committed_netlists_equal_the_generator(tmp_path):
    module = generator()
    texts = {"tcam_array.sp": module.array_netlist(), "tcam16x16.sp": module.macro_netlist(),
             "tcam_slice.sp": module.slice_netlist()}
    for name, text in texts.items():
        assert (CIRCUIT / name).read_text() == text, f"{name} is stale: run circuit/gen_netlists.py"


@pytest.mark.parametrize("name", GENERATED)
def test_every_instance_matches_its_definition(name):
    known = {}
    for path in CIRCUIT.glob("*.sp"):
        known.update(definitions(path.read_text()))
    if KIT_CELLS.is_file():
        known.update(definitions(KIT_CELLS.read_text()))
    sequencer = ROOT / "build" / "synth" / "tcam_seq.sp"
    assert sequencer.is_file(), "the sequencer's netlist is not built (make all builds it before the unit tests)"
    known.update(definitions(sequencer.read_text()))
    text = (CIRCUIT / name).read_text()
    for instance, nodes, model in instances(text):
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            assert len(nodes) == 4, instance
            continue
        assert model in known, f"{instance}: no subcircuit {model}"
        assert len(nodes) == len(known[model]), f"{instance}: {len(nodes)} nodes for {model}"


def test_no_supply_node_named_like_a_parameter():
    for name in GENERATED:
        for _, nodes, _ in instances((CIRCUIT / name).read_text()):
            assert "vdd" not in [node.lower() for node in nodes]


def test_replica_row_is_tied_dont_care():
    text = (CIRCUIT / "tcam_array.sp").read_text()
    replica = [line for line in text.splitlines() if line.startswith("xc17_")]
    assert len(replica) == 16
    assert all(line.split()[1:6] == ["vss", "vcell", "vss", "vcell", "vcell"] for line in replica)


def test_the_auto_zero_bench_copies_the_detector_first_stage():
    """benches/blocks/segen_az.sp breaks the loop on a copy of tcam_segen's first stage."""
    def devices(path):
        found = {}
        for line in path.read_text().splitlines():
            words = line.split("$")[0].split()
            if words and words[0].lower().startswith("x"):
                model = next(word for word in words if word.startswith(("sg13_", "cap_")))
                found[words[0]] = (model, sorted(word for word in words if word.startswith(("w=", "l="))))
        return found

    block = devices(ROOT / "circuit" / "tcam_segen.sp")
    copy = devices(ROOT / "benches" / "blocks" / "segen_az.sp")
    for name in ("xpr", "xcc", "xck", "xaz", "xa1p", "xa1n", "xa2p", "xa2n"):
        assert copy[name] == block[name], name
