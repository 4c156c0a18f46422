"""SNDR, SFDR and ENOB of a converter from a coherently sampled sine."""
import math
from dataclasses import dataclass

import numpy as np

from ratio_sar.linearity import check_codes

MIN_LENGTH = 256

# Bins either side of the signal that a non-coherent tone's leakage fills most
SKIRT_BINS = 3

# A coherent tone leaves both next bins at the noise floor, while a non-coherent one fills
# both. We call a tone non-coherent when the smaller of the two is this far above the mean of
# the bins outside the skirt. Neither the median nor a single neighbour will do, because an
# ideal quantizer's error sits in folded harmonics, which leave most bins nearly empty and
# can land next to the signal.
SKIRT_LIMIT = 30.0


class SpectrumError(ValueError):
    """A record is missing, garbled or does not hold the coherent tone asked for."""


@dataclass(frozen=True)
class ToneFigures:
    sndr_db: float
    sfdr_db: float
    enob: float
    signal_dbfs: float
    spectrum_dbfs: np.ndarray
    signal_bin: int


def is_power_of_two(number):
    return isinstance(number, (int, np.integer)) and number > 0 and number & (number - 1) == 0


def coherent_cycles(length, fraction):
    """The odd cycle count nearest fraction * length and below length / 2."""
    if not is_power_of_two(length) or length < 8:
        raise SpectrumError(f"length {length!r} is not a power of 2 of at least 8")
    if not 0 < fraction <= 0.5:
        raise SpectrumError(f"fraction {fraction!r} is not between 0 and 0.5")
    target = fraction * length
    cycles = 2 * math.floor((target - 1) / 2) + 1
    if target - cycles > 1:
        cycles += 2
    return int(min(max(cycles, 1), length // 2 - 1))


def tone_figures(codes, cycles, bits=10):
    """Figures of a coherent sine, rectangular window, DC left out of noise and distortion."""
    record = check_codes(codes, bits, SpectrumError)
    length = record.size
    if not is_power_of_two(length) or length < MIN_LENGTH:
        raise SpectrumError(f"the record holds {length} samples, not a power of 2 "
                            f"of at least {MIN_LENGTH}")
    top = 2**bits - 1
    if record.min() == 0 or record.max() == top:
        raise SpectrumError(f"the tone is clipped (codes {record.min()} to {record.max()})")
    if not isinstance(cycles, (int, np.integer)) or not 0 < cycles < length // 2:
        raise SpectrumError(f"{cycles!r} cycles is not a tone below Nyquist")
    if math.gcd(int(cycles), length) != 1:
        raise SpectrumError(f"{cycles} cycles in {length} samples repeat the same phases, "
                            "so the record is not coherent")

    # Mean square of each bin, one-sided, against a full-scale sine (amplitude 2**(bits - 1))
    bins = np.abs(np.fft.rfft(record.astype(float))) ** 2 / length**2
    bins[1:-1] *= 2
    spectrum = bins / (2.0 ** (2 * bits - 2) / 2)

    signal_bin = int(np.argmax(spectrum[1:])) + 1
    if signal_bin != cycles:
        raise SpectrumError(f"the largest bin is {signal_bin}, not {cycles}")
    signal = spectrum[cycles]
    rest = spectrum.copy()
    rest[[0, cycles]] = 0.0
    noise = rest.sum()
    if noise == 0:
        raise SpectrumError("the record holds no noise or distortion to measure")

    skirt = [k for k in range(cycles - SKIRT_BINS, cycles + SKIRT_BINS + 1)
             if 0 < k < spectrum.size]
    floor = np.mean(np.delete(rest, [0] + skirt))
    leakage = min(spectrum[k] for k in (cycles - 1, cycles + 1) if 0 < k < spectrum.size)
    if leakage > SKIRT_LIMIT * max(floor, np.finfo(float).tiny):
        raise SpectrumError(f"the power beside bin {cycles} is spread as a non-coherent "
                            f"tone's ({10 * np.log10(leakage / signal):.1f} dBc next to it)")

    sndr = 10 * np.log10(signal / noise)
    with np.errstate(divide="ignore"):
        return ToneFigures(
            sndr_db=float(sndr),
            sfdr_db=float(10 * np.log10(signal / rest.max())),
            enob=float((sndr - 1.76) / 6.02),
            signal_dbfs=float(10 * np.log10(signal)),
            spectrum_dbfs=10 * np.log10(spectrum),
            signal_bin=signal_bin)
