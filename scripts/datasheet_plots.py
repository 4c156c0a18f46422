#!/usr/bin/env python3
"""Datasheet curves, drawn from the run folders that make datasheet-plots fills."""
import argparse
import io
import pathlib
import re
import subprocess
import textwrap
import sys
import tomllib

import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ratio_sar.linearity import LinearityError, ramp_linearity  # noqa: E402
from ratio_sar.spectrum import SpectrumError, coherent_cycles, tone_figures  # noqa: E402
from ratio_sar.waveform import (WaveformError, ideal_code, read_codes, read_wrdata,  # noqa: E402
                                rising_edges)

LIMITS = ROOT / "signoff" / "sar_adc.limits.toml"
BITS = 10
SAMPLE_RATE = 1e6
WIDTH_PX, HEIGHT_PX, DPI = 640, 400, 100
PNG_LIMIT = 60_000

plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "axes.labelsize": 8,
                     "legend.fontsize": 7, "lines.linewidth": 1.0})


class PlotError(Exception):
    pass


# Run folders and records

def run_folder(out, bench, figure):
    """The one run folder of bench under a signoff sim --out folder, once the run has printed
    figure, which a bench prints only when its simulation went through."""
    folders = sorted(path for path in (pathlib.Path(out) / "spec" / bench).glob("*")
                     if path.is_dir())
    if len(folders) != 1:
        raise PlotError(f"{out} holds {len(folders)} run folders of {bench}, not one")
    logs = [log for log in ("command.log", "run.log") if (folders[0] / log).exists()]
    if not logs or not figures(folders[0] / logs[0], figure):
        raise PlotError(f"the {bench} run in {folders[0]} printed no {figure}, so it did not "
                        "go through")
    return folders[0]


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        # The curves that this script has just redrawn are no change to the design
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                  ".", ":!doc/*.png"],
                                 cwd=ROOT, check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"cannot read the revision: {error}") from error
    return head + (" with local changes" if changed.strip() else "")


def limit(row, bound):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    for entry in rows:
        if entry["name"] == row:
            return entry[bound]
    raise PlotError(f"{LIMITS} has no row {row}")


def figures(log, pattern):
    """Every 'name = number' line of a run log whose name matches pattern."""
    found = {}
    for line in pathlib.Path(log).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and re.fullmatch(pattern, match.group(1)):
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise PlotError(f"{log}: '{line}' is not a figure") from error
    return found


# Figures

def new_figure(rows=1, **options):
    return plt.subplots(rows, 1, figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI,
                        squeeze=False, **options)


def save(figure, title, source, png):
    lines = [title] + textwrap.wrap(source, 110)
    figure.suptitle("\n".join(lines), fontsize=8)
    figure.tight_layout(h_pad=0.3)
    # A palette of 64 colours keeps a plot of many thin lines under the size limit
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(png, optimize=True)
    size = pathlib.Path(png).stat().st_size
    if size > PNG_LIMIT:
        raise PlotError(f"{png} is {size} bytes, past {PNG_LIMIT}")
    print(f"{png}: {size} bytes")


def comparator(out, png):
    folder = run_folder(out, "comparator_overdrive", r"delay_ns_cm\d+_uv\d+")
    delays = figures(folder / "run.log", r"delay_ns_cm\d+_uv\d+")
    curves = {}
    for name, value in delays.items():
        common_mode, microvolts = map(int, re.findall(r"\d+", name))
        curves.setdefault(common_mode, []).append((microvolts * 1e-3, value))
    counts = {len(points) for points in curves.values()}
    if len(counts) != 1:
        raise PlotError(f"the common modes hold unequal numbers of overdrives: {counts}")

    figure, axes = new_figure()
    axis = axes[0, 0]
    for common_mode, points in sorted(curves.items()):
        overdrive, delay = np.array(sorted(points)).T
        axis.semilogx(overdrive, delay, "o-", markersize=3, label=f"VCM = {common_mode / 1000:.2f} V")
    delay_limit = limit("comparator_delay", "max")
    axis.axhline(delay_limit, color="0.4", linestyle="--", linewidth=0.8)
    axis.annotate(f"comparator_delay limit at 1 mV ({delay_limit:g} ns)", (0.12, delay_limit),
                  xytext=(0, -10), textcoords="offset points", fontsize=7, color="0.3")
    axis.set_xlabel("Differential overdrive (mV)")
    axis.set_ylabel("CLK rising to OUTP at VDD / 2 (ns)")
    axis.set_ylim(0, delay_limit * 1.15)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left")
    save(figure, "Comparator decision delay against overdrive, slow corner (ss, 1.08 V, -40 C)",
         f"schematic, runs/datasheet.toml bench comparator_overdrive at slow, {revision()}", png)


def wake(out, png):
    folder = run_folder(out, "convert", "code_error_lsb")
    try:
        deck = (folder / "convert.sp").read_text()
        vin, vdd, vref = (float(re.search(pattern, deck, re.M).group(1)) for pattern in
                          [r"vin = (\S+)", r"^Vvdda vdda 0 (\S+)", r"^Vrefp refp_src 0 (\S+)"])
        data = read_wrdata(folder / "convert.dat")
        outputs = {"time": data["time"], "done": data["v(done)"]}
        outputs.update({f"data{bit}": data[f"v(d{bit})"] for bit in range(BITS)})
        conversions = read_codes(outputs, vdd)
        enable = rising_edges(data["time"], data["v(en)"], vdd / 2)
        expected = ideal_code(vin, vref)
    except (OSError, AttributeError, ValueError) as error:
        raise PlotError(f"{folder} holds no readable convert deck: {error}") from error
    except KeyError as error:
        raise PlotError(f"{folder}/convert.dat lacks waveform {error}") from error
    except WaveformError as error:
        raise PlotError(str(error)) from error
    if len(conversions) < 2 or len(enable) != 1:
        raise PlotError(f"{folder}: {len(conversions)} DONE pulses and {len(enable)} EN edges, "
                        "two and one are needed")

    time_us = data["time"] * 1e6
    start, stop = enable[0] * 1e6 - 0.05, conversions[1][0] * 1e6 + 0.05
    shown = (time_us >= start) & (time_us <= stop)
    weights = 2 ** np.arange(BITS)
    data_code = sum(weights[bit] * (data[f"v(d{bit})"] > vdd / 2) for bit in range(BITS))
    supply = -(data["i(vvdda)"] + data["i(vvddd)"] + data["i(vrefp)"]) * 1e3

    figure, axes = new_figure(3, sharex=True, gridspec_kw={"height_ratios": [1.2, 1, 1]})
    logic, current, codes = axes[:, 0]
    names = ["DONE", "CLK", "EN"]
    for offset, name in enumerate(names):
        logic.plot(time_us[shown], data[f"v({name.lower()})"][shown] / vdd + 1.4 * offset,
                   linewidth=0.6)
    logic.set_yticks([0.5 + 1.4 * offset for offset in range(len(names))], names)

    current.plot(time_us[shown], supply[shown], linewidth=0.4, color="tab:red")
    current.set_ylabel("Current (mA)")
    current.text(0.99, 0.9, "VDDA + VDDD + REFP", transform=current.transAxes, ha="right",
                 va="top", fontsize=7)

    codes.step(time_us[shown], data_code[shown], where="post", color="tab:green")
    for number, (edge, code) in enumerate(conversions[:2], start=1):
        codes.annotate(f"DONE {number}: {code}, ideal {expected}", (edge * 1e6, code),
                       xytext=(-110, -14),
                       textcoords="offset points", fontsize=7)
    codes.set_ylim(-60, 2**BITS + 60)
    codes.set_ylabel("DATA (code)")
    codes.set_xlabel("Time (us)")
    codes.set_xlim(start, stop)
    for axis in axes[:, 0]:
        axis.grid(True, linewidth=0.3)
    netlists = pathlib.Path(out) / "netlists"
    if (netlists / "cdac.spice").exists() and not (netlists / "cdac.schematic.spice").exists():
        cdac = "the extracted cdac"
    else:
        cdac = "the cdac schematic"
    save(figure, f"Wake and two conversions at vin = {vin:g} V, typical corner "
         "(tt, 1.2 V, 27 C)",
         f"schematic with {cdac} and the logic as stdcells, signoff/sar_adc.toml bench convert "
         f"at typical, {revision()}", png)


# Model record

RECORD_KEYS = ["corner", "draws", "seed", "dnl", "inl", "dnl_worst", "inl_worst", "sndr_db",
               "sfdr_db", "transfer_vin", "transfer_code", "spectrum_dbfs", "sine_length",
               "sine_cycles", "sine_amplitude_dbfs"]


def read_record(path):
    try:
        with np.load(path, allow_pickle=False) as archive:
            record = {key: archive[key] for key in archive.files}
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise PlotError(f"{path} lacks {', '.join(missing)}")
    draws = int(record["draws"])
    shapes = {"dnl": (draws, 2**BITS - 2), "inl": (draws, 2**BITS - 2), "dnl_worst": (draws,),
              "inl_worst": (draws,), "sndr_db": (draws,), "sfdr_db": (draws,),
              "spectrum_dbfs": (int(record["sine_length"]) // 2 + 1,)}
    for key, shape in shapes.items():
        if record[key].shape != shape:
            raise PlotError(f"{path}: {key} has shape {record[key].shape}, not {shape}")
        if not np.all(np.isfinite(record[key])) and key != "spectrum_dbfs":
            raise PlotError(f"{path}: {key} holds a value that is not finite")
    if record["transfer_vin"].shape != record["transfer_code"].shape:
        raise PlotError(f"{path}: the transfer's vin and code differ in length")
    return record


def model_source(record):
    made = str(record["note"]) if "note" in record else "model"
    return (f"{made}, bench model at {record['corner']}, {int(record['draws'])} draws "
            f"from seed {int(record['seed'])}, {revision()}")


def ideal_codes(vin):
    """Ideal offset-binary codes of a differential input in volts, vref = 1 V."""
    return np.clip(np.floor(vin / (2 / 2**BITS)) + 2 ** (BITS - 1), 0, 2**BITS - 1).astype(int)


def model(out, prefix):
    folder = run_folder(out, "model", "sndr_db")
    record = read_record(folder / "model_record.npz")
    source = model_source(record)
    codes = np.arange(1, 2**BITS - 1)

    # Transfer and its error against the ideal codes
    figure, axes = new_figure(2, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    transfer, error = axes[:, 0]
    vin, code = record["transfer_vin"], record["transfer_code"]
    ideal = ideal_codes(vin)
    transfer.step(vin, code, where="post", linewidth=0.8, label="no mismatch")
    transfer.plot(vin, ideal, color="0.5", linestyle=":", linewidth=0.8, label="ideal")
    transfer.set_ylabel("Output code")
    transfer.legend(loc="upper left")
    error.step(vin, code - ideal, where="post", linewidth=0.8, color="tab:red")
    error.set_ylabel("Code - ideal (LSB)")
    error.set_xlabel("Differential input VINP - VINN (V)")
    for axis in (transfer, error):
        axis.grid(True, linewidth=0.3)
    save(figure, "Transfer of the converter", source, f"{prefix}_transfer.png")

    # DNL and INL of every draw
    figure, axes = new_figure(2, sharex=True)
    for axis, key, row, name in [(axes[0, 0], "dnl", "array_dnl", "DNL"),
                                 (axes[1, 0], "inl", "model_inl_stretch", "INL")]:
        values = record[key]
        for draw in values:
            axis.plot(codes, draw, color="0.8", linewidth=0.3, rasterized=True)
        axis.plot(codes, values.max(axis=0), color="tab:blue", linewidth=0.6)
        axis.plot(codes, values.min(axis=0), color="tab:blue", linewidth=0.6,
                  label="envelope of the draws")
        bound = limit(row, "max")
        for sign in (1, -1):
            axis.axhline(sign * bound, color="tab:red", linestyle="--", linewidth=0.8)
        worst_value = np.max(np.abs(record[f"{key}_worst"]))
        axis.set_ylabel(f"{name} (LSB)")
        axis.set_ylim(-1.6 * bound, 1.6 * bound)
        axis.text(0.99, 0.96, f"worst |{name}| {worst_value:.2f} LSB, {row} limit {bound:g} LSB",
                  transform=axis.transAxes, ha="right", va="top", fontsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0, 0].legend(loc="upper left")
    axes[1, 0].set_xlabel("Code")
    axes[1, 0].set_xlim(0, 2**BITS - 1)
    save(figure, "DNL and end-point INL of every mismatch draw", source,
         f"{prefix}_linearity.png")

    # Spectrum of the worst draw
    figure, axes = new_figure()
    axis = axes[0, 0]
    spectrum = record["spectrum_dbfs"]
    length, cycles = int(record["sine_length"]), int(record["sine_cycles"])
    frequency = np.arange(spectrum.size) * SAMPLE_RATE / length / 1e3
    axis.plot(frequency, np.maximum(spectrum, -160), linewidth=0.5)
    worst_draw = int(np.argmin(record["sndr_db"]))
    axis.text(0.02, 0.95,
              f"draw {worst_draw}: SNDR {record['sndr_db'][worst_draw]:.2f} dB, "
              f"SFDR {record['sfdr_db'][worst_draw]:.2f} dB, "
              f"{float(record['sine_amplitude_dbfs']):.1f} dBFS at "
              f"{cycles * SAMPLE_RATE / length / 1e3:.1f} kHz, {length} samples",
              transform=axis.transAxes, va="top", fontsize=7)
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("Power (dBFS)")
    axis.set_xlim(0, SAMPLE_RATE / 2e3)
    axis.grid(True, linewidth=0.3)
    save(figure, f"Spectrum of the draw with the worst SNDR, {SAMPLE_RATE / 1e6:g} MS/s",
         source, f"{prefix}_spectrum.png")


# A stand-in record for trying the model plots

def ideal_record(folder, draws=100, seed=1, jitter_lsb=0.1):
    """model_record.npz from an ideal quantizer whose transitions each draw moves at random."""
    rng = np.random.default_rng(seed)
    top = 2**BITS - 1
    ramp = np.linspace(-1.01, 1.01, 64 * 2**BITS) * 2 ** (BITS - 1)
    length = 4096
    cycles = coherent_cycles(length, 0.49)
    amplitude_dbfs = -0.5
    sine = 2 ** (BITS - 1) * 10 ** (amplitude_dbfs / 20) * np.sin(
        2 * np.pi * cycles * np.arange(length) / length + 0.3)

    fields = {"dnl": [], "inl": [], "dnl_worst": [], "inl_worst": [], "sndr_db": [],
              "sfdr_db": [], "spectra": []}
    for _ in range(draws):
        transitions = np.arange(1, top + 1) - 2 ** (BITS - 1) + rng.normal(0, jitter_lsb, top)
        transitions = np.sort(transitions)
        linearity = ramp_linearity(np.searchsorted(transitions, ramp, side="right"))
        tone = tone_figures(np.searchsorted(transitions, sine, side="right"), cycles)
        for key, value in [("dnl", linearity.dnl), ("inl", linearity.inl),
                           ("dnl_worst", linearity.worst_dnl), ("inl_worst", linearity.worst_inl),
                           ("sndr_db", tone.sndr_db), ("sfdr_db", tone.sfdr_db),
                           ("spectra", tone.spectrum_dbfs)]:
            fields[key].append(value)

    transfer_vin = np.linspace(-1.01, 1.01, 8 * 2**BITS)
    worst_draw = int(np.argmin(fields["sndr_db"]))
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    np.savez(folder / "model_record.npz", corner="typical", draws=draws, seed=seed,
             note=f"stand-in, not the model: ideal quantizer with {jitter_lsb} LSB random transitions",
             **{key: np.array(fields[key]) for key in
                ["dnl", "inl", "dnl_worst", "inl_worst", "sndr_db", "sfdr_db"]},
             transfer_vin=transfer_vin, transfer_code=ideal_codes(transfer_vin),
             spectrum_dbfs=fields["spectra"][worst_draw], sine_length=length,
             sine_cycles=cycles, sine_amplitude_dbfs=amplitude_dbfs)
    print(f"{folder / 'model_record.npz'}: {draws} draws")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["comparator", "wake", "model", "ideal-record"])
    parser.add_argument("run", help="the --out folder of the signoff sim run, or the folder "
                        "for ideal-record")
    parser.add_argument("png", nargs="?", help="PNG to write (model: the prefix)")
    arguments = parser.parse_args()
    try:
        if arguments.plot == "ideal-record":
            ideal_record(arguments.run)
            return
        if arguments.png is None:
            raise PlotError("no PNG named")
        {"comparator": comparator, "wake": wake, "model": model}[arguments.plot](
            arguments.run, arguments.png)
    except (PlotError, LinearityError, SpectrumError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
