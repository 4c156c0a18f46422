#!/usr/bin/env python3
"""The model's codes against the transistors' codes of a recorded convert sweep."""
import argparse
import os
import pathlib
import re
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ratio_sar.block_runs import gather  # noqa: E402
from ratio_sar.model import SarModel  # noqa: E402

CONVERSION = re.compile(r"/(?P<corner>[a-z]+)_vin_(?P<vin>[-0-9.]+)/command\.log:"
                        r"conversion (?P<number>\d+): code (?P<code>\d+)")
TEMPERATURE = re.compile(r"^\.temp\s+(\S+)", re.MULTILINE)


def corner_model(run_folder, corner, vref):
    """The model without mismatch, from block runs on the header and netlist of a model run."""
    bench = run_folder / "spec" / "model" / corner
    header, netlist = bench / "header.spice", bench / "cells.spice"
    temperature = float(TEMPERATURE.search(header.read_text()).group(1))
    os.environ["SPICE_USERINIT_DIR"] = str((run_folder / "spice").resolve())
    with tempfile.TemporaryDirectory() as work:
        array, parameters, cpu = gather(work, header, netlist, vref, temperature, tracking=False)
    return SarModel(array, parameters, draws=1, mismatch=False), cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", type=pathlib.Path, help="a sweep record from runs/")
    parser.add_argument("runs", type=pathlib.Path, nargs="+",
                        help="signoff sim output folders of the model bench, one a corner")
    parser.add_argument("--vref", type=float, default=1.0)
    options = parser.parse_args()

    models = {}
    for folder in options.runs:
        for bench in sorted((folder / "spec" / "model").iterdir()):
            models[bench.name], cpu = corner_model(folder, bench.name, options.vref)
            print(f"{bench.name}: block runs took {cpu:.1f} s of CPU")

    worst = {}
    for line in options.record.read_text().splitlines():
        match = CONVERSION.search(line)
        if not match:
            continue
        corner, vin = match.group("corner"), float(match.group("vin"))
        if corner not in models:
            sys.exit(f"no model run for the {corner} corner")
        code = int(match.group("code"))
        predicted = int(models[corner].convert([vin])[0, 0])
        error = predicted - code
        worst[corner] = max(worst.get(corner, 0), abs(error))
        print(f"{corner} vin={vin}: transistors {code}, model {predicted}, difference {error:+d}")
    if not worst:
        sys.exit(f"{options.record} holds no conversion")
    for corner, error in worst.items():
        print(f"{corner}: worst |model - transistors| = {error} LSB")


if __name__ == "__main__":
    main()
