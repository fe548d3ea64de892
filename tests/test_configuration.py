# ------------------------------------------------------------------------------
# test_configuration.py  Lane bench lists every cell its levels use
# ------------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def lane_cells():
    settings = tomllib.loads((ROOT / "signoff" / "lane.toml").read_text())
    benches = [bench for bench in settings["bench"] if bench["name"] == "lane"]
    assert len(benches) == 1
    return set(benches[0]["cell"])


def test_lane_bench_lists_the_kit_cells_of_the_levels():
    used = set()
    for path in (ROOT / "spice").glob("*.spice"):
        used |= set(re.findall(r"\bsky130_fd_sc_hd__\w+", path.read_text()))
    assert used, "the levels name no kit cell, so the pattern is wrong"
    assert used <= lane_cells(), f"missing from the lane bench: {sorted(used - lane_cells())}"


def test_lane_bench_lists_every_leaf_cell():
    leaves = {path.stem for path in (ROOT / "xschem").glob("*.sch")}
    assert leaves <= lane_cells(), f"missing from the lane bench: {sorted(leaves - lane_cells())}"
