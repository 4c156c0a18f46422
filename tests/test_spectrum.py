import numpy as np
import pytest

from garbling import KINDS, garble
from ratio_sar.spectrum import SpectrumError, coherent_cycles, tone_figures

BITS = 10
CODES = 2**BITS
LENGTH = 4096
IDEAL_SNDR = 6.02 * BITS + 1.76


def quantize(vin_lsb):
    """Ideal 10-bit quantizer, input in LSB about mid-scale."""
    return np.clip(np.floor(vin_lsb) + CODES // 2, 0, CODES - 1).astype(int)


def sine(cycles, amplitude, length=LENGTH, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length + phase)


def tone(cycles, amplitude=510.9, length=LENGTH, **extra):
    wave = sine(cycles, amplitude, length)
    for spur_bin, spur_amplitude in extra.get("spurs", []):
        wave += sine(spur_bin, spur_amplitude, length, phase=1.1)
    return quantize(wave)


# Cycle counts

@pytest.mark.parametrize("length, fraction, cycles", [(4096, 0.49, 2007), (4096, 0.4, 1639),
                                                      (4096, 0.5, 2047), (256, 0.49, 125),
                                                      (1024, 0.001, 1), (1024, 0.1, 103)])
def test_coherent_cycles(length, fraction, cycles):
    assert coherent_cycles(length, fraction) == cycles


@pytest.mark.parametrize("length, fraction", [(4000, 0.49), (4096, 0.0), (4096, 0.6),
                                              (4096, -0.1), (4, 0.4)])
def test_coherent_cycles_garbled_fails(length, fraction):
    with pytest.raises(SpectrumError):
        coherent_cycles(length, fraction)


# Known answers

def test_full_scale_ideal_quantizer():
    cycles = coherent_cycles(LENGTH, 0.49)
    result = tone_figures(tone(cycles), cycles)
    expected = IDEAL_SNDR + 20 * np.log10(510.9 / 512)
    assert result.sndr_db == pytest.approx(expected, abs=0.1)
    assert result.enob == pytest.approx((result.sndr_db - 1.76) / 6.02)
    assert result.enob == pytest.approx(BITS, abs=0.02)
    assert result.signal_dbfs == pytest.approx(20 * np.log10(510.9 / 512), abs=0.01)
    assert result.signal_bin == cycles
    assert result.spectrum_dbfs.shape == (LENGTH // 2 + 1,)
    assert result.spectrum_dbfs[cycles] == pytest.approx(result.signal_dbfs)


def test_half_amplitude_shows():
    cycles = coherent_cycles(LENGTH, 0.49)
    full = tone_figures(tone(cycles), cycles)
    half = tone_figures(tone(cycles, 510.9 / 2), cycles)
    assert full.signal_dbfs - half.signal_dbfs == pytest.approx(6.02, abs=0.05)
    assert full.sndr_db - half.sndr_db == pytest.approx(6.02, abs=0.3)


def test_minus_half_dbfs_tone():
    cycles = coherent_cycles(LENGTH, 0.4)
    amplitude = 512 * 10 ** (-0.5 / 20)
    result = tone_figures(tone(cycles, amplitude), cycles)
    assert result.signal_dbfs == pytest.approx(-0.5, abs=0.01)
    assert result.sndr_db == pytest.approx(IDEAL_SNDR - 0.5, abs=0.2)


def test_dc_offset_is_not_noise():
    cycles = coherent_cycles(LENGTH, 0.49)
    centred = tone_figures(quantize(sine(cycles, 400)), cycles)
    shifted = tone_figures(quantize(sine(cycles, 400) + 80), cycles)
    assert shifted.sndr_db == pytest.approx(centred.sndr_db, abs=0.2)


def test_spur_sets_sfdr_and_sndr():
    cycles = coherent_cycles(LENGTH, 0.49)
    # A spur at -40 dBc dominates the quantization noise
    result = tone_figures(tone(cycles, 500, spurs=[(301, 5)]), cycles)
    assert result.sfdr_db == pytest.approx(40, abs=0.1)
    assert result.sndr_db == pytest.approx(40, abs=0.1)


def test_sfdr_takes_the_larger_spur_in_both_orders():
    cycles = coherent_cycles(LENGTH, 0.49)
    low_first = tone_figures(tone(cycles, 500, spurs=[(301, 5), (1201, 1.58)]), cycles)
    high_first = tone_figures(tone(cycles, 500, spurs=[(301, 1.58), (1201, 5)]), cycles)
    assert low_first.sfdr_db == pytest.approx(40, abs=0.1)
    assert high_first.sfdr_db == pytest.approx(40, abs=0.1)


# Garbled records

def test_wrong_bin_fails():
    cycles = coherent_cycles(LENGTH, 0.49)
    with pytest.raises(SpectrumError, match="largest bin"):
        tone_figures(tone(cycles), cycles - 2)


@pytest.mark.parametrize("offset", [0.01, 0.25, 0.5])
def test_non_coherent_tone_fails(offset):
    cycles = coherent_cycles(LENGTH, 0.49)
    with pytest.raises(SpectrumError):
        tone_figures(quantize(sine(cycles + offset, 500)), cycles)


def test_cycles_sharing_a_factor_with_the_length_fail():
    with pytest.raises(SpectrumError, match="coherent"):
        tone_figures(tone(2006), 2006)


def test_clipped_tone_fails():
    cycles = coherent_cycles(LENGTH, 0.49)
    with pytest.raises(SpectrumError, match="clipped"):
        tone_figures(tone(cycles, 530), cycles)
    with pytest.raises(SpectrumError, match="clipped"):
        tone_figures(quantize(sine(cycles, 500) + 20), cycles)


@pytest.mark.parametrize("kind", KINDS)
def test_garbled_record_fails(kind):
    cycles = coherent_cycles(LENGTH, 0.49)
    with pytest.raises(SpectrumError):
        tone_figures(garble(tone(cycles), kind), cycles)


@pytest.mark.parametrize("length", [4000, 128])
def test_wrong_length_fails(length):
    cycles = coherent_cycles(LENGTH, 0.49)
    with pytest.raises(SpectrumError, match="power of 2"):
        tone_figures(tone(cycles)[:length], cycles)


def test_two_rows_fail():
    cycles = coherent_cycles(LENGTH, 0.49)
    with pytest.raises(SpectrumError):
        tone_figures(tone(cycles).reshape(2, -1), cycles)


@pytest.mark.parametrize("codes, cycles", [(None, 2007), ([], 2007), ("record", 2007)])
def test_missing_record_fails(codes, cycles):
    with pytest.raises(SpectrumError):
        tone_figures(codes, cycles)


@pytest.mark.parametrize("cycles", [None, 0, LENGTH // 2, 2007.0])
def test_bad_cycle_count_fails(cycles):
    with pytest.raises(SpectrumError):
        tone_figures(tone(2007), cycles)
