# ------------------------------------------------------------------------------
# test_decks.py  Level includes and leaf subcircuits
# ------------------------------------------------------------------------------

import pytest

from bonedge import subcircuits
from bonedge.decks import DeckError, Setup, subcircuit


def make_setup(tmp_path, netlist_text):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(netlist_text)
    levels = {name: tmp_path / f"{name}.spice" for name in ("ctle", "sampler_bank", "phase_interp")}
    return Setup("tt", 1.8, tmp_path, tmp_path / "header.spice", netlist, levels)


def included(text):
    return [line.split('"')[1].rsplit("/", 1)[-1] for line in text.splitlines() if line.startswith(".include")]


def test_schematic_levels_are_included(tmp_path):
    setup = make_setup(tmp_path, ".subckt strongarm_slicer in_p in_n clk out_p out_n vdd vss\n.ends\n")
    assert included(setup.includes("ctle", "sampler_bank")) == ["header.spice", "netlist.spice", "ctle.spice", "sampler_bank.spice"]
    assert setup.drawn() == set()


def test_an_extracted_level_is_not_included_twice(tmp_path):
    setup = make_setup(tmp_path, "* extracted\n.SUBCKT sampler_bank din_p din_n\n.ends\n")
    assert included(setup.includes("sampler_bank", "ctle")) == ["header.spice", "netlist.spice", "ctle.spice"]
    assert setup.drawn() == {"sampler_bank"}


def test_a_name_that_only_starts_alike_is_not_taken(tmp_path):
    setup = make_setup(tmp_path, ".subckt sampler_bank_test a b\n.ends\n* .subckt ctle a b\n")
    assert setup.drawn() == set()


def test_a_missing_netlist_fails(tmp_path):
    setup = make_setup(tmp_path, "")
    setup.netlist.unlink()
    with pytest.raises(FileNotFoundError):
        setup.includes("ctle")


# ------------------------------------------------------------------------------
# Leaf netlists as subcircuits
# ------------------------------------------------------------------------------

LEAF = """**.subckt leaf in out
*+ vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
**.ends
.end
"""


def test_a_leaf_netlist_becomes_its_subcircuit():
    text = subcircuit(LEAF)
    assert ".subckt leaf in out\n+ vdd vss\n" in text
    assert "\n.ends\n" in text
    assert ".end\n" not in text.replace(".ends", "")


def test_a_netlist_without_its_subcircuit_lines_fails():
    with pytest.raises(DeckError):
        subcircuit(LEAF.replace("**.ends", ""))
    with pytest.raises(DeckError):
        subcircuit("")


def test_the_gathered_file_holds_every_leaf(tmp_path):
    first, second = tmp_path / "leaf.spice", tmp_path / "other.spice"
    first.write_text(LEAF)
    second.write_text(LEAF.replace("leaf in", "other in"))
    output = tmp_path / "out" / "drivers.spice"
    assert subcircuits.main(["--output", str(output), str(first), str(second)]) == 0
    names = [line.split()[1] for line in output.read_text().splitlines() if line.startswith(".subckt")]
    assert names == ["leaf", "other"]


def test_a_missing_leaf_fails(tmp_path):
    output = tmp_path / "drivers.spice"
    assert subcircuits.main(["--output", str(output), str(tmp_path / "absent.spice")]) == 1
    assert not output.exists()
