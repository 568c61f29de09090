# ----------------------------------------------------------------------------
# test_channel.py: the channel's netlist as the slice takes it
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tcam import bench, channel, search, slice

PORTS = " ".join(channel.PORTS)

FLAT = f"""* tcam_channel, extracted by Magic
.subckt tcam_channel {PORTS}
X0 vdd vdd vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=0.3u pre_layout=0
X1 vdd xsa_xb xsa_mb vdd sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u
+ l=0.13u pre_layout=0
X2 xsa_xb xsa_mb vdd vdd sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u
Cw0 clr flag 1.0227e-15
.ends tcam_channel
"""

HIERARCHICAL = f"""* tcam_channel
.subckt tcam_channel {PORTS}
xsrc ml vbp vbc srcon pre t0 t1 t2 t3 vdd vss tcam_src
xsa  ml vref se clr flag vdd vss tcam_sa
.ends tcam_channel
.subckt tcam_src ml vbp vbc srcon pre t0 t1 t2 t3 vdd vss
.ends tcam_src
.SUBCKT TCAM_SA ML VREF SE CLR FLAG VDD VSS
.ENDS TCAM_SA
"""


def test_flat_extraction_takes_the_drawn_channel_blocks():
    blocks = channel.slice_blocks(FLAT)
    assert blocks == slice.DRAWN_CHANNEL
    assert search.side_probes("xslice.xch16", blocks.joint) == ["v(xslice.xch16.xsa_mb)", "v(xslice.xch16.xsa_xb)"]


def test_flat_channel_among_the_other_blocks_adds_only_what_is_missing():
    others = "".join(f".subckt {name} a b\n.ends {name}\n" for name in ("tcam_cell", "tcam_bias", "tcam_segen"))
    blocks = channel.slice_blocks(FLAT + others)
    assert blocks.joint == "_"
    assert blocks.schematics == ("tcam_sldrv.sp",)


def test_schematic_channel_keeps_the_hierarchy():
    blocks = channel.slice_blocks(HIERARCHICAL)
    assert blocks.joint == "."
    assert blocks.schematics == slice.DRAWN_CHANNEL.schematics
    assert search.side_probes("xslice.xch0", blocks.joint) == search.side_probes("xslice.xch0")


def test_continuations_and_comments():
    lines = channel.logical_lines("* title\nX1 a b\n+ c d ; tail\n\n+ e\nxm2 d g s b sg13_lv_nmos w=1u $ wide pair\n")
    assert lines == ["X1 a b c d e", "xm2 d g s b sg13_lv_nmos w=1u"]
    assert channel.called(lines[1].split()) == "sg13_lv_nmos"
    with pytest.raises(channel.NetlistError):
        channel.logical_lines("+ orphan\n")


def test_the_schematic_files_read_as_the_hierarchical_channel():
    text = "\n".join((bench.CIRCUIT / name).read_text() for name in ("tcam_channel.sp", "tcam_src.sp", "tcam_sa.sp"))
    assert channel.slice_blocks(text).joint == "."


@pytest.mark.parametrize("text, says", [
    ("", "no subcircuit"),
    (FLAT.replace("tcam_channel", "tcam_chan"), "no subcircuit"),
    (FLAT.replace(f".subckt tcam_channel {PORTS}", ".subckt tcam_channel ml vbp vbc srcon pre"), "ports"),
    (FLAT.replace("vref se clr", "se vref clr", 1), "ports"),
    (FLAT.replace("xsa_mb", "xsa/mb"), "xsa_mb"),
    (FLAT.replace(".ends tcam_channel\n", ""), "never ends"),
    (FLAT.replace(".subckt", ".ends\n.subckt"), "outside"),
    (FLAT + FLAT.replace(".ends tcam_channel\n", "").replace("tcam_channel", "other"), "never ends"),
    (HIERARCHICAL.split(".subckt tcam_src")[0], "tcam_sa, tcam_src"),
])
def test_a_netlist_the_slice_cannot_take_fails(text, says):
    with pytest.raises(channel.NetlistError, match=says):
        channel.slice_blocks(text)


def test_includes_put_the_schematics_between_the_netlist_and_the_slice(tmp_path):
    corner = bench.Corner("typ", "tt", 1.2, 25, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    assert slice.SCHEMATIC.includes(corner) == bench.cell_includes(corner) + [bench.CIRCUIT / "tcam_slice.sp"]
    drawn = slice.DRAWN_CHANNEL.includes(corner)
    assert drawn[0] == corner.netlist and drawn[-1] == bench.CIRCUIT / "tcam_slice.sp"
    assert bench.CIRCUIT / "tcam_channel.sp" not in drawn
    assert all(path.exists() for path in drawn[1:])


def test_deck_of_the_drawn_channel_saves_its_flat_latch_sides(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=1.2\n")
    corner = bench.Corner("typ", "tt", 1.2, 25, header, tmp_path / "cells.spice", tmp_path)
    searches = slice.judged_searches(5, slice.VREF)
    deck, _ = slice.slice_deck(corner.header_at(1.2, 25), corner, searches, 1.2, blocks=slice.DRAWN_CHANNEL)
    text = deck.text("run.txt")
    assert "v(xslice.xch17.xsa_mb)" in deck.saves and "v(xslice.xch17.xsa.mb)" not in deck.saves
    assert f".include {bench.CIRCUIT / 'tcam_segen.sp'}" in text
    assert "tcam_channel.sp" not in text and "tcam_sa.sp" not in text


def test_reads_a_flat_channel_decision():
    time = np.linspace(0, 6e-9, 6001)
    vdd = 1.2
    clock = np.interp(time, [1e-9 - 20e-12, 1e-9 + 20e-12, 3.5e-9 - 20e-12, 3.5e-9 + 20e-12], [0, vdd, vdd, 0])
    falling = vdd - np.interp(time, [2.0e-9 - 20e-12, 2.0e-9 + 20e-12], [0, vdd])
    waves = {"time": time, "v(clk)": clock, "v(x.xch0.xsa_mb)": np.full_like(time, vdd),
             "v(x.xch0.xsa_xb)": falling, "v(flag)": np.zeros_like(time)}
    got = search.channel_decision(waves, "x.xch0", "v(flag)", vdd, 0, 5e-9, joint="_")
    assert not got.match and got.delay == pytest.approx(1.0e-9, abs=2e-12)
    with pytest.raises(KeyError):
        search.channel_decision(waves, "x.xch0", "v(flag)", vdd, 0, 5e-9)


def test_bench_fails_outside_signoff_and_on_a_garbled_netlist(tmp_path):
    script = Path(bench.ROOT) / "benches" / "channel.py"
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(script)], env=environ, capture_output=True, text=True)
    assert done.returncode != 0 and "not run by signoff" in done.stderr and not done.stdout

    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT.replace("xsa_mb", "xsa_m"))
    environ.update(SIGNOFF_CORNER="typ", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="25",
                   SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                   SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(script)], env=environ, capture_output=True, text=True)
    assert done.returncode != 0 and "xsa_mb" in done.stderr and not done.stdout
    assert not list(tmp_path.glob("*/*.sp"))


def test_whole_schematic_library_adds_no_schematic():
    names = ["tcam_cell", "tcam_wdrv", "tcam_wldrv", "tcam_sldrv", "tcam_src", "tcam_bias",
             "tcam_sa", "tcam_channel", "tcam_segen"]
    text = "\n".join((bench.CIRCUIT / f"{name}.sp").read_text() for name in names)
    blocks = channel.slice_blocks(text)
    assert blocks == slice.SCHEMATIC
