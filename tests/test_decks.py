# ------------------------------------------------------------------------------
# test_decks.py  Level includes around drawn cells
# ------------------------------------------------------------------------------

import pytest

from bonedge.decks import Setup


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
