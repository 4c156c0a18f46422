#!/usr/bin/env python3
"""Logic bench: the self-checking bench on the RTL and the netlist, and the reset test."""
import os
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ratio_sar.bench import Bench  # noqa: E402
from ratio_sar.logic import LogicError, read_count, sdf_for_icarus  # noqa: E402

BLOCKS = ("sar_wake", "sar_core")


fail = Bench("logic").fail


def run(command, log_path, folder):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}; see {log_path}")
    return log_path.read_text()


def write_sdf(block, netlist, liberty, folder):
    script = folder / f"{block}_sdf.tcl"
    raw = folder / f"{block}_raw.sdf"
    script.write_text(f"read_liberty {liberty}\nread_verilog {netlist}\nlink_design {block}\n"
                      f"write_sdf -no_timestamp -digits 4 {raw}\nexit\n")
    run(["sta", "-no_init", "-exit", str(script)], folder / f"{block}_sdf.log", folder)
    sdf = folder / f"{block}.sdf"
    try:
        sdf.write_text(sdf_for_icarus(raw.read_text()))
    except (OSError, LogicError) as error:
        fail(f"SDF of {block}: {error}")
    return sdf


def simulate(name, bench, sources, folder, defines=()):
    binary = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-o", str(binary), str(bench), *map(str, sources)],
        folder / f"{name}.compile.log", folder)
    output = run(["vvp", "-n", str(binary)], folder / f"{name}.log", folder)

    # A netlist run without its delays counts reset releases one clock early. Icarus warns
    # that it skips the timing checks, which the flow's slack rows cover.
    if "SDF ERROR" in output:
        fail(f"the {name} run did not take its SDF; see {folder / name}.log")
    return output


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "tb" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stdcell = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    models = [stdcell / "verilog" / "sg13g2_stdcell.v", stdcell / "verilog" / "sg13g2_udp.v"]
    liberty = stdcell / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    netlists = [ROOT / "build" / "logic" / f"{block}.v" for block in BLOCKS]
    for path in [*models, liberty, *netlists]:
        if not path.is_file():
            fail(f"{path} is missing" + ("; run make logic first" if "build" in path.parts else ""))

    # The netlist runs carry each cell's typical delay, written by OpenSTA from the netlist
    defines = ["-gspecify"]
    for block, netlist in zip(BLOCKS, netlists):
        sdf = write_sdf(block, netlist, liberty, folder)
        defines.append(f"-DSDF_{block.split('_')[1].upper()}=\"{sdf}\"")

    rtl = [ROOT / "rtl" / f"{block}.sv" for block in BLOCKS]
    pair = ROOT / "benches" / "logic_pair.sv"
    bench = ROOT / "benches" / "logic_tb.sv"
    reset_bench = ROOT / "benches" / "logic_reset_tb.sv"
    try:
        rtl_failures = read_count(simulate("rtl", bench, [pair, *rtl, *models], folder), "failures")
        netlist_failures = read_count(
            simulate("netlist", bench, [pair, *netlists, *models], folder, defines), "failures")
        unknown = read_count(
            simulate("reset", reset_bench, [pair, *netlists, *models], folder, defines), "unknown_outputs")
    except LogicError as error:
        fail(str(error))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"rtl_failures = {rtl_failures}")
    print(f"netlist_failures = {netlist_failures}")
    print(f"failures = {rtl_failures + netlist_failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
