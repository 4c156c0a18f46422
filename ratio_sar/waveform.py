"""Codes, edges and power read from ngspice waveforms."""
import numpy as np


class WaveformError(Exception):
    """A waveform is missing, garbled or does not hold what the measurement needs."""


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise WaveformError(f"{path} holds no data")
    if any(len(row) != len(header) for row in rows):
        raise WaveformError(f"{path} has rows of the wrong length")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path} has a value that is not a number") from error
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path} has a value that is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path} has time running backwards")
    return {name.lower(): table[:, column] for column, name in enumerate(header)}


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, linearly interpolated."""
    above = signal >= threshold
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for index in starts:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return np.array(edges)


def sample(time, signal, at):
    if at < time[0] or at > time[-1]:
        raise WaveformError(f"sample time {at:.3e} s is outside the waveform")
    return float(np.interp(at, time, signal))


def read_codes(waves, vdd, bits=10, strobe_delay=25e-9):
    """Codes on DATA, sampled strobe_delay after each DONE rising edge.

    Returns a list of (done_time, code). A DATA bit between 30 % and 70 % of
    vdd at the strobe is an error, never a guess.
    """
    names = ["done"] + [f"data{bit}" for bit in range(bits)]
    for name in names:
        if name not in waves:
            raise WaveformError(f"waveform {name} is missing")
    time = waves["time"]
    results = []
    for edge in rising_edges(time, waves["done"], vdd / 2):
        strobe = edge + strobe_delay
        if strobe > time[-1]:
            raise WaveformError(f"the run stops before the DONE at {edge:.3e} s can be read")
        code = 0
        for bit in range(bits):
            level = sample(time, waves[f"data{bit}"], strobe)
            if 0.3 * vdd < level < 0.7 * vdd:
                raise WaveformError(f"DATA{bit} is at {level:.3f} V at {strobe:.3e} s")
            if level >= 0.7 * vdd:
                code |= 1 << bit
        results.append((edge, code))
    return results


def average_power(time, power, start, stop):
    """Mean of a power waveform over [start, stop], by trapezoids."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"power window {start:.3e} to {stop:.3e} s is outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, power)
    return float(np.trapezoid(values, grid) / (stop - start))


def ideal_code(vin, vref, bits=10):
    """Code whose input range holds vin, for offset binary with 512 from vin = 0."""
    lsb = 2 * vref / 2**bits
    code = int(np.floor(vin / lsb)) + 2 ** (bits - 1)
    if not 0 <= code < 2**bits:
        raise WaveformError(f"vin = {vin} V is outside full scale")
    return code


def conversion_figures(conversions, expected, enable_time, wake_limit=3):
    """Worst |code - ideal| over the conversions, and the time from enable to the
    first conversion within wake_limit (None when there is none)."""
    if not conversions:
        raise WaveformError("no conversion to judge")
    errors = [abs(code - expected) for _, code in conversions]
    wake = None
    for (edge, _), error in zip(conversions, errors):
        if error <= wake_limit:
            wake = edge - enable_time
            break
    if wake is not None and wake < 0:
        raise WaveformError("a DONE came before enable")
    return max(errors), wake
