#!/usr/bin/env python3
"""Model bench: linearity and SNDR of the converter from the model, fed by block runs at the corner."""
import argparse
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ratio_sar.bench import Bench  # noqa: E402
from ratio_sar.block_runs import BlockRunError, gather  # noqa: E402
from ratio_sar.linearity import LinearityError, ramp_linearity  # noqa: E402
from ratio_sar.model import BITS, ModelError, SarModel  # noqa: E402
from ratio_sar.spectrum import SpectrumError, coherent_cycles, tone_figures  # noqa: E402

DRAWS = 100
FIRST_SEED = 1
RAMP_SAMPLES_PER_CODE = 32
RAMP_OVERRANGE_LSB = 4
SINE_LENGTH = 4096
SINE_FRACTION = 0.49
SINE_DBFS = -0.5


BENCH = Bench("model")
fail, environment, number = BENCH.fail, BENCH.environment, BENCH.number


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def ramp(vref):
    lsb = 2 * vref / 2**BITS
    span = vref + RAMP_OVERRANGE_LSB * lsb
    return np.linspace(-span, span, RAMP_SAMPLES_PER_CODE * 2**BITS)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--array-only", action="store_true",
                        help="the configuration holds the cdac alone: no comparator runs, "
                             "linearity only")
    options = parser.parse_args()

    work = pathlib.Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    vref = number("SIGNOFF_VREF")
    temperature = number("SIGNOFF_TEMP")
    try:
        netlist, parameters, block_cpu = gather(
            work, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), vref,
            temperature, comparator=not options.array_only, tracking=not options.array_only)
        model = SarModel(netlist, parameters, draws=DRAWS, seed=FIRST_SEED)
        ramp_codes = model.convert(ramp(vref))
        lines = [ramp_linearity(codes, BITS) for codes in ramp_codes]
    except (BlockRunError, ModelError, LinearityError) as error:
        fail(str(error))
    dnl = np.array([line.dnl for line in lines])
    inl = np.array([line.inl for line in lines])
    dnl_worst = np.array([line.worst_dnl for line in lines])
    inl_worst = np.array([line.worst_inl for line in lines])

    print(f"unit_ff = {1e15 * min(parameters.unit_farads.values()):.4f}")
    print(f"cmim_sigma_pct = {100 * parameters.mismatch_sigma_um:.3f}")
    print(f"tau_worst_ns = {1e9 * max([*parameters.tau_rise.values(), *parameters.tau_fall.values()]):.3f}")
    print(f"dnl_lsb = {np.max(np.abs(dnl_worst)):.4f}")
    print(f"inl_lsb = {np.max(np.abs(inl_worst)):.4f}")
    if options.array_only:
        print("note: dnl_lsb and inl_lsb come from the model with the cdac's capacitances alone; "
              "this configuration holds no comparator and no sample_boot, so the comparator's "
              "offset and noise and the input tracking are left out, and no sine is run")
        print(f"model_cpu_s = {cpu_seconds():.1f}")
        return

    cycles = coherent_cycles(SINE_LENGTH, SINE_FRACTION)
    try:
        signal, sampled = model.tone(vref * 10 ** (SINE_DBFS / 20), cycles, SINE_LENGTH)
        sine_codes = model.convert(signal, sampled, noise=True, seed=FIRST_SEED + DRAWS)
        tones = [tone_figures(codes, cycles, BITS) for codes in sine_codes]
        ideal = SarModel(netlist, parameters, draws=1, mismatch=False)
        transfer_vin = ramp(vref)
        transfer_code = ideal.convert(transfer_vin)[0]
    except (ModelError, SpectrumError) as error:
        fail(str(error))
    sndr = np.array([tone.sndr_db for tone in tones])
    sfdr = np.array([tone.sfdr_db for tone in tones])
    worst_draw = int(np.argmin(sndr))

    np.savez(work / "model_record.npz", corner=corner, draws=DRAWS, seed=FIRST_SEED,
             dnl=dnl, inl=inl, dnl_worst=dnl_worst, inl_worst=inl_worst, sndr_db=sndr,
             sfdr_db=sfdr, transfer_vin=transfer_vin, transfer_code=transfer_code,
             spectrum_dbfs=tones[worst_draw].spectrum_dbfs, sine_length=SINE_LENGTH,
             sine_cycles=cycles, sine_amplitude_dbfs=SINE_DBFS)

    print(f"comparator_offset_mv = {1e3 * parameters.comparator_offset:.3f}")
    print(f"comparator_noise_uv = {1e6 * parameters.comparator_noise:.1f}")
    print(f"sndr_db = {sndr.min():.2f}")
    print(f"sfdr_db = {sfdr.min():.2f}")
    print("note: dnl_lsb, inl_lsb, sndr_db and sfdr_db come from the model, worst of "
          f"{DRAWS} mismatch draws from seed {FIRST_SEED}; the comparator noise is an "
          "estimate from .noise")
    print(f"track_ohms_worst = {max(max(ohms) for _, ohms in parameters.switch_tables.values()):.0f}")
    print(f"block_cpu_s = {block_cpu:.1f}")
    print(f"model_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
