#!/usr/bin/env python3
"""Flow bench: the stock ORFS flow on sar_core and sar_wake, each on its own supply net."""
import os
import pathlib
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ratio_sar.bench import Bench  # noqa: E402
from ratio_sar.flow import FlowError, read_slacks, route_violations, worst_slacks  # noqa: E402

# Routed as one block, EN low would cut the supply of the gate that drives SLEEP, or the
# core would never be switched off, so each block is its own run on its own net
BLOCKS = {"sar_core": "VDDD_SW", "sar_wake": "VDDD"}
PLATFORM = "ihp-sg13g2"


fail = Bench("flow").fail


def run_logged(command, log_path, cwd, env):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"{' '.join(map(str, command[:2]))} exited with {result.returncode}; see {log_path}")


def run_flow(block, power_net, folder, flow_home, env):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = ROOT / "build" / "logic" / f"{block}.v"
    if not netlist.is_file():
        fail(f"{netlist} is missing; run make logic first")

    # Every run starts from the netlist, never from an earlier run's results
    subprocess.run(["rm", "-rf", "logs", "objects", "reports", "results"], cwd=folder, check=True)
    run_logged(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/scripts/flow/config.mk",
                f"BLOCK={block}", f"POWER_NET={power_net}", f"PROJECT={ROOT}",
                f"WORK_HOME={folder}"], folder / "flow.log", folder, env)


def judge_block(block, folder, logs, flow_home, env):
    results = folder / "results" / PLATFORM / block / "base"
    if not (results / "6_final.odb").is_file():
        fail(f"{results / '6_final.odb'} is missing; run make flow first")
    logs.mkdir(parents=True, exist_ok=True)
    violations = route_violations(folder / "logs" / PLATFORM / block / "base" / "5_2_route.json")

    platform = pathlib.Path(flow_home) / "platforms" / PLATFORM / "lib"
    timing_env = dict(env, FLOW_RESULTS=str(results),
                      SLOW_LIB=str(platform / "sg13g2_stdcell_slow_1p08V_125C.lib"),
                      FAST_LIB=str(platform / "sg13g2_stdcell_fast_1p32V_m40C.lib"))
    run_logged(["openroad", "-no_init", "-exit", str(ROOT / "scripts" / "flow" / "timing.tcl")],
               logs / "timing.log", logs, timing_env)
    slacks = read_slacks((logs / "timing.log").read_text())
    for (corner, check), value in sorted(slacks.items()):
        print(f"{block} {corner} {'setup' if check == 'max' else 'hold'} slack {value:.4f} ns")
    print(f"{block} violations {violations}")
    return violations, slacks


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the stock flow")
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES="1")

    # make flow runs the flow into build/flow, once for every bench that simulates its
    # netlists; the bench then judges that build, as signoff judges the drawn cdac's GDS
    build = "--build" in sys.argv[1:]
    work = ROOT / "build" / "flow"
    logs_home = pathlib.Path(os.environ.get("SIGNOFF_DIR") or work)

    start = time.time()
    total = 0
    timed = []
    try:
        for block, power_net in BLOCKS.items():
            if build:
                run_flow(block, power_net, work / block, flow_home, env)
            violations, slacks = judge_block(block, work / block, logs_home / block, flow_home, env)
            total += violations
            timed.append(slacks)
        worst = worst_slacks(timed)
    except FlowError as error:
        fail(str(error))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall_s = {time.time() - start:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"violations = {total}")
    print(f"slack_slow_ns = {worst['slow']:.4f}")
    print(f"slack_fast_ns = {worst['fast']:.4f}")


if __name__ == "__main__":
    main()
