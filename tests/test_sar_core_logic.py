import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic" / "sar_core_tb.sv"

# The all-flop sar_core, the reference for every later one
REFERENCE = ROOT / "tests" / "cases" / "sar_core_all_flops.sv"


def kit_models():
    stdcell = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    return [stdcell / "verilog" / "sg13g2_stdcell.v", stdcell / "verilog" / "sg13g2_udp.v"]


def write_reference(folder):
    source = REFERENCE.read_text()
    renamed, count = re.subn(r"^module sar_core\b", "module sar_core_reference", source,
                             flags=re.MULTILINE)
    assert count == 1
    path = folder / "sar_core_reference.sv"
    path.write_text(renamed)
    return path


def run_bench(folder, design):
    binary = folder / "sar_core_tb"
    sources = [BENCH, write_reference(folder), design, *kit_models()]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "PASS" in output.splitlines()[-2:], output
    return output


@pytest.fixture
def bench_folder():
    folder = ROOT / "build" / "tb" / "sar_core"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def test_rtl_matches_reference(bench_folder):
    run_bench(bench_folder, ROOT / "rtl" / "sar_core.sv")


def test_netlist_matches_reference(bench_folder):
    subprocess.run(["make", "build/logic/sar_core.json"], cwd=ROOT, check=True,
                   capture_output=True)
    run_bench(bench_folder, ROOT / "build" / "logic" / "sar_core.v")
