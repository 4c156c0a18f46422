import importlib.util
import json
import os
from pathlib import Path

import pytest

from ratio_sar.flow import FlowError, read_slacks, route_violations, worst_slacks
from ratio_sar.logic import LogicError, read_count, sdf_for_icarus

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def kit_models():
    stdcell = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    return [stdcell / "verilog" / "sg13g2_stdcell.v", stdcell / "verilog" / "sg13g2_udp.v"]


# Counts

def test_count_known_answer():
    assert read_count("12 frames\nfailures = 3\n$finish called\n", "failures") == 3
    assert read_count("unknown_outputs = 0", "unknown_outputs") == 0


@pytest.mark.parametrize("text", ["", "frames = 3", "failures = 1\nfailures = 0",
                                  "failures = x", "failures = -1", "failures = 2.5"])
def test_count_missing_or_garbled_fails(text):
    with pytest.raises(LogicError):
        read_count(text, "failures")


# SDF for Icarus

SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "top")
 (VOLTAGE 1.080::1.320)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "top")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a u1/A (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.1000::0.2000) (0.0300::0.0400))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dlhrq_1")
  (INSTANCE bit\\[0\\]\\.latch)
  (DELAY
   (ABSOLUTE
    (IOPATH D Q (0.1000::0.2000) (0.1000::0.2000))
   )
  )
 )
)
"""


def test_sdf_takes_the_late_value():
    text = sdf_for_icarus(SDF)
    assert "(IOPATH A Y (0.2000:0.2000:0.2000) (0.0400:0.0400:0.0400))" in text
    assert "(VOLTAGE 1.320:1.320:1.320)" in text
    assert "::" not in text


def test_sdf_drops_top_wires_and_escaped_instances():
    text = sdf_for_icarus(SDF)
    assert "INTERCONNECT" not in text
    assert "latch" not in text
    assert text.count("(CELLTYPE") == 1
    assert text.count("(") == text.count(")")


@pytest.mark.parametrize("text", ["", "garbage", SDF[:-3]])
def test_sdf_garbled_fails(text):
    with pytest.raises(LogicError):
        sdf_for_icarus(text)


# Flow figures

def test_violations_known_answer(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert route_violations(path) == 3


@pytest.mark.parametrize("content", ["{}", "not json", '{"detailedroute__route__drc_errors": "3"}',
                                     '{"detailedroute__route__drc_errors": -1}', "[]"])
def test_violations_garbled_fails(tmp_path, content):
    path = tmp_path / "5_2_route.json"
    path.write_text(content)
    with pytest.raises(FlowError):
        route_violations(path)


def test_violations_missing_file_fails(tmp_path):
    with pytest.raises(FlowError):
        route_violations(tmp_path / "absent.json")


TIMING = """OpenROAD
slack slow max 4.1000
slack slow min 0.3000
slack fast max 6.0000
slack fast min 0.1500
"""


def test_slacks_known_answer():
    slacks = read_slacks(TIMING)
    assert slacks[("slow", "max")] == 4.1
    assert slacks[("slow", "min")] == 0.3
    assert slacks[("fast", "min")] == 0.15


@pytest.mark.parametrize("text", ["", TIMING.replace("slack fast min 0.1500\n", ""),
                                  TIMING.replace("0.1500", "abc"), TIMING + "slack slow max 1.0\n",
                                  TIMING.replace("fast min", "typical min"),
                                  TIMING.replace("0.3000", "nan")])
def test_slacks_missing_or_garbled_fail(text):
    with pytest.raises(FlowError):
        read_slacks(text)


def test_worst_slack_in_both_orders():
    core = read_slacks(TIMING)
    wake = read_slacks(TIMING.replace("0.3000", "-0.2000").replace("6.0000", "0.0500"))
    for blocks in ([core, wake], [wake, core]):
        worst = worst_slacks(blocks)
        assert worst["slow"] == -0.2
        assert worst["fast"] == 0.05


def test_worst_slack_of_nothing_fails():
    with pytest.raises(FlowError):
        worst_slacks([])


# The bench against designs with a known slip

@pytest.fixture
def bench_folder():
    folder = ROOT / "build" / "tb" / "logic_cases"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_rtl(folder, name, core_source):
    bench = load_bench()
    core = folder / f"{name}.sv"
    core.write_text(core_source)
    output = bench.simulate(name, ROOT / "benches" / "logic_tb.sv",
                            [ROOT / "benches" / "logic_pair.sv", ROOT / "rtl" / "sar_wake.sv", core, *kit_models()], folder)
    return read_count(output, "failures")


def test_bench_passes_the_rtl(bench_folder):
    assert run_rtl(bench_folder, "rtl", (ROOT / "rtl" / "sar_core.sv").read_text()) == 0


def test_bench_catches_a_short_frame(bench_folder):
    source = (ROOT / "rtl" / "sar_core.sv").read_text()
    slipped = source.replace("LastClock = 5'd19", "LastClock = 5'd18")
    assert slipped != source
    assert run_rtl(bench_folder, "short_frame", slipped) > 0


def test_bench_catches_a_reversed_decision(bench_folder):
    source = (ROOT / "rtl" / "sar_core.sv").read_text()
    slipped = source.replace("(cmpp & ~cmpn)", "(cmpn & ~cmpp)")
    assert slipped != source
    assert run_rtl(bench_folder, "reversed", slipped) > 0


def test_reset_test_catches_a_flop_without_reset(bench_folder):
    bench = load_bench()
    netlist = ROOT / "build" / "logic" / "sar_wake.v"
    if not netlist.is_file():
        pytest.fail("build/logic/sar_wake.v is missing; run make logic first")
    source = netlist.read_text()
    slipped = source.replace(".RESET_B(rst_n)", ".RESET_B(_05_)", 1)
    assert slipped != source
    wake = bench_folder / "wake_no_reset.v"
    wake.write_text(slipped)
    output = bench.simulate("wake_no_reset", ROOT / "benches" / "logic_reset_tb.sv",
                            [ROOT / "benches" / "logic_pair.sv", wake, ROOT / "rtl" / "sar_core.sv", *kit_models()], bench_folder)
    assert read_count(output, "unknown_outputs") > 0
