# ------------------------------------------------------------------------------
# test_pi_code_equivalence.py  pi_code against its first form in Icarus
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "logic" / "pi_code_equivalence_tb.sv"
FAULT = ROOT / "tests" / "faults" / "pi_code_sign_early.patch"
CYCLES = 20000


def run_bench(pi_code, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"missing tool: {tool}")
    commands = folder / "bench.cmd"
    commands.write_text("+timescale+1ns/1ps\n")
    image = folder / "bench.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-c", str(commands), "-o", str(image),
                            "-s", "pi_code_equivalence_tb", str(pi_code), str(BENCH)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return read_figures(run.stdout)


def read_figures(text):
    figures = dict(re.findall(r"^(pi_code_\w+) = (\d+)$", text, flags=re.MULTILINE))
    names = ("pi_code_compared_cycles", "pi_code_halfway_cycles", "pi_code_returns", "pi_code_mismatches")
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"bench printed no {', '.join(missing)}")
    return {name: int(figures[name]) for name in names}


def test_figures_read_and_a_missing_figure_fails():
    text = ("pi_code_compared_cycles = 20000\npi_code_halfway_cycles = 1100\n"
            "pi_code_returns = 95\npi_code_mismatches = 0\n")
    assert read_figures(text)["pi_code_halfway_cycles"] == 1100
    with pytest.raises(ValueError):
        read_figures(text.replace("pi_code_mismatches = 0\n", ""))
    with pytest.raises(ValueError):
        read_figures(text.replace("= 0\n", "= none\n"))


def test_pi_code_equals_its_first_form(tmp_path):
    figures = run_bench(ROOT / "rtl" / "pi_code.sv", tmp_path)
    assert figures["pi_code_compared_cycles"] == CYCLES
    assert figures["pi_code_halfway_cycles"] > 100
    assert figures["pi_code_returns"] > 10
    assert figures["pi_code_mismatches"] == 0


def test_planted_fault_differs_from_the_first_form(tmp_path):
    copy = tmp_path / "rtl"
    copy.mkdir()
    shutil.copy(ROOT / "rtl" / "pi_code.sv", copy / "pi_code.sv")
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    figures = run_bench(copy / "pi_code.sv", tmp_path)
    assert figures["pi_code_compared_cycles"] == CYCLES
    assert figures["pi_code_mismatches"] > 100
