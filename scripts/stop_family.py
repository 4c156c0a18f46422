#!/usr/bin/env python3
"""Stop family: short convert runs around one recorded simulator stop, perturbed in step and EN phase."""
import argparse
import itertools
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import convert  # noqa: E402

MAX_STEPS = (2.0e-9, 1.9e-9, 1.8e-9)
EN_SHIFTS = (0.0, 0.1e-9, 0.25e-9)
EXTRA_EN_SHIFTS = (0.05e-9, 0.15e-9, 0.2e-9, 0.3e-9, 0.35e-9, 0.4e-9)
STOP = re.compile(r"(?i)timestep too small; time = ([0-9.eE+-]+)")
TROUBLE = re.compile(r"(?im)^.*(error|simulation interrupted).*$")


def fail(message):
    print(f"stop_family: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


def member_deck(folder, options, max_step, en_shift, until, header, netlist, vin, vdd, vref):
    en_rise = convert.EN_RISE + en_shift
    deck = folder / "convert.sp"
    deck.write_text(convert.DECK.format(
        vin=vin, header=header, netlist=netlist, top=ROOT / "circuits" / "sar_adc.sp",
        vdd=vdd, vref=vref, vinp=vref / 2 + vin / 2, vinn=vref / 2 - vin / 2,
        first_edge=convert.FIRST_EDGE, ramp=convert.RAMP, half=convert.PERIOD / 2 - convert.RAMP,
        period=convert.PERIOD, en_rise=en_rise, en_end=en_rise + convert.RAMP, stop=until,
        max_step=max_step, options=options, waves=folder / "convert.dat"))
    return deck


def outcome(log):
    """Stop time in seconds, or None for a run that went through."""
    if not log.exists():
        fail(f"{log} was not written")
    text = log.read_text(errors="replace")
    stop = STOP.search(text)
    if stop:
        return float(stop.group(1))
    trouble = TROUBLE.search(text)
    if trouble:
        fail(f"ngspice reported '{trouble.group(0).strip()}'; see {log}")
    if "Transient load time" not in text and "run simulation(s) done" not in text.lower():
        if not (log.parent / "convert.dat").exists():
            fail(f"no waveform and no stop in {log}")
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--options", required=True, help="ngspice .options line under test")
    parser.add_argument("--until", type=float, default=None,
                        help="end of each run, seconds (default $STOP_FAMILY_UNTIL)")
    parser.add_argument("--members", type=int, default=None,
                        help="first N of the step by phase grid (default $STOP_FAMILY_MEMBERS or 9)")
    parser.add_argument("--jobs", type=int, default=None,
                        help="runs at once, one thread each (default $STOP_FAMILY_JOBS or 1)")
    arguments = parser.parse_args()

    # The family's own figures come from the make target, since every setting runs the same families
    try:
        if arguments.until is None:
            arguments.until = float(environment("STOP_FAMILY_UNTIL"))
        if arguments.members is None:
            arguments.members = int(os.environ.get("STOP_FAMILY_MEMBERS", "9"))
        if arguments.jobs is None:
            arguments.jobs = int(os.environ.get("STOP_FAMILY_JOBS", "1"))
    except ValueError as error:
        fail(f"a family setting is not a number: {error}")

    work = pathlib.Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    try:
        vin = float(environment("SIGNOFF_VIN"))
        vdd = float(environment("SIGNOFF_VDD"))
        vref = float(environment("SIGNOFF_VREF"))
    except ValueError as error:
        fail(f"a parameter is not a number: {error}")

    # The first nine members stay those of the earlier records, more come from finer EN phases
    grid = list(itertools.product(MAX_STEPS, EN_SHIFTS)) + list(itertools.product(MAX_STEPS, EXTRA_EN_SHIFTS))
    if not 1 <= arguments.members <= len(grid):
        fail(f"members must lie between 1 and {len(grid)}")
    grid = grid[:arguments.members]

    # Members in parallel, each in its own folder, CPU taken per child
    pending = list(enumerate(grid))
    running = {}
    results = {}
    while pending or running:
        while pending and len(running) < arguments.jobs:
            index, (max_step, en_shift) = pending.pop(0)
            folder = work / f"member{index}"
            folder.mkdir(parents=True, exist_ok=True)
            deck = member_deck(folder, arguments.options, max_step, en_shift, arguments.until,
                               header, netlist, vin, vdd, vref)
            process = subprocess.Popen(["ngspice", "-b", "-o", str(folder / "convert.log"), str(deck)],
                                       cwd=folder, stdin=subprocess.DEVNULL,
                                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
            running[process.pid] = (index, max_step, en_shift, folder)
        pid, _, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        index, max_step, en_shift, folder = running.pop(pid)
        results[index] = (max_step, en_shift, outcome(folder / "convert.log"),
                          usage.ru_utime + usage.ru_stime)

    stopped = 0
    for index in sorted(results):
        max_step, en_shift, stop, cpu = results[index]
        state = f"stopped at {stop * 1e9:.2f} ns" if stop is not None else \
            f"through to {arguments.until * 1e9:.0f} ns"
        print(f"member {index}: max step {max_step * 1e9:.1f} ns, EN +{en_shift * 1e9:.2f} ns, "
              f"{state}, cpu {cpu:.0f} s")
        stopped += stop is not None
    print(f"members = {len(results)}")
    print(f"stopped = {stopped}")


if __name__ == "__main__":
    main()
