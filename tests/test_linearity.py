import numpy as np
import pytest

from garbling import KINDS, garble
from ratio_sar.linearity import LinearityError, ramp_linearity, worst

BITS = 10
CODES = 2**BITS
SAMPLES_PER_CODE = 32


def ramp_from_widths(widths, end_samples=SAMPLES_PER_CODE):
    """Codes 0 to 1023 in order, code k held for widths[k - 1] samples (k = 1 to 1022)."""
    counts = np.concatenate(([end_samples], widths, [end_samples]))
    return np.repeat(np.arange(CODES), counts)


def ideal_widths():
    return np.full(CODES - 2, SAMPLES_PER_CODE)


def quantized_ramp(samples=40_000, gain=1.0):
    vin = np.linspace(-1.01, 1.01, samples) * gain
    return np.clip(np.floor(vin * CODES / 2) + CODES // 2, 0, CODES - 1).astype(int)


# Known answers

def test_ideal_ramp_has_zero_dnl_and_inl():
    result = ramp_linearity(ramp_from_widths(ideal_widths()))
    assert result.dnl.shape == (CODES - 2,)
    assert result.inl.shape == (CODES - 2,)
    assert np.abs(result.dnl).max() == pytest.approx(0, abs=1e-12)
    assert np.abs(result.inl).max() == pytest.approx(0, abs=1e-9)


def test_quantized_ramp_is_linear_whatever_its_gain():
    for gain in (1.0, 1.003):
        result = ramp_linearity(quantized_ramp(gain=gain))
        assert abs(result.worst_dnl) < 0.1
        assert abs(result.worst_inl) < 0.1


def test_double_width_code():
    widths = ideal_widths()
    widths[600 - 1] *= 2
    result = ramp_linearity(ramp_from_widths(widths))
    lsb = (CODES - 1) / (CODES - 2)
    assert result.dnl[600 - 1] == pytest.approx(2 / lsb - 1, abs=1e-9)
    assert result.worst_dnl == pytest.approx(1.0, abs=0.01)
    assert result.dnl[599 - 1] == pytest.approx(-0.001, abs=0.001)

    # The end-point line takes the extra LSB, so the INL falls by 1/1023 LSB a code up to
    # code 599 and jumps by a whole LSB at code 600
    assert result.inl[599 - 1] == pytest.approx(-599 / 1023, abs=1e-9)
    assert result.inl[600 - 1] == pytest.approx(422 / 1023, abs=1e-9)
    assert result.worst_inl == pytest.approx(-599 / 1023, abs=1e-9)
    assert result.inl[-1] == pytest.approx(0, abs=1e-9)


def test_missing_code_reads_minus_one():
    widths = ideal_widths()
    widths[300 - 1] = 0
    widths[301 - 1] = 2 * SAMPLES_PER_CODE
    result = ramp_linearity(ramp_from_widths(widths))
    assert result.dnl[300 - 1] == pytest.approx(-1)
    assert result.dnl[301 - 1] == pytest.approx(1)
    assert result.inl[300 - 1] == pytest.approx(-1)
    assert result.inl[301 - 1] == pytest.approx(0, abs=1e-12)


def test_bow_gives_known_end_point_inl():
    # Transitions follow a parabola 0.75 LSB high at mid-scale, ends in place
    steps = 1000
    codes = np.arange(1, CODES)
    transitions = (codes - 1) + 0.75 * 4 * (codes - 1) * (CODES - 1 - codes) / (CODES - 2) ** 2
    edges = np.round(transitions * steps).astype(int)
    result = ramp_linearity(ramp_from_widths(np.diff(edges), steps))
    assert result.worst_inl == pytest.approx(0.75, abs=0.01)
    assert result.inl[511 - 1] == pytest.approx(0.75, abs=0.002)
    assert result.inl[100 - 1] == pytest.approx(0.75 * 4 * 100 * 922 / 1022**2, abs=0.002)
    assert abs(result.worst_dnl) == pytest.approx(0.003, abs=0.002)
    assert result.dnl[:100].mean() > 0.002
    assert result.dnl[-100:].mean() < -0.002


def test_worst_dnl_in_both_orders():
    wide_first = ideal_widths()
    wide_first[100] = int(1.5 * SAMPLES_PER_CODE)
    wide_first[800] = int(0.25 * SAMPLES_PER_CODE)
    narrow_first = ideal_widths()
    narrow_first[100] = int(0.25 * SAMPLES_PER_CODE)
    narrow_first[800] = int(1.5 * SAMPLES_PER_CODE)
    assert ramp_linearity(ramp_from_widths(wide_first)).worst_dnl == pytest.approx(-0.75, abs=0.01)
    assert ramp_linearity(ramp_from_widths(narrow_first)).worst_dnl == pytest.approx(-0.75, abs=0.01)


def test_worst_inl_picks_the_larger_excursion_in_both_orders():
    low_then_high = ideal_widths()
    low_then_high[200] -= 16
    low_then_high[400] += 16 + 24
    low_then_high[600] -= 24
    result = ramp_linearity(ramp_from_widths(low_then_high))
    assert result.worst_inl == pytest.approx(0.75, abs=0.01)
    result = ramp_linearity(ramp_from_widths(low_then_high[::-1]))
    assert result.worst_inl == pytest.approx(-0.75, abs=0.01)


@pytest.mark.parametrize("values, expected", [([0.3, -0.5], -0.5), ([-0.5, 0.3], -0.5),
                                              ([0.5, -0.3], 0.5), ([-0.3, 0.5], 0.5),
                                              ([-0.4, 0.4], -0.4), ([0.4, -0.4], 0.4)])
def test_worst_takes_sign_and_first_tie(values, expected):
    assert worst(values) == expected


# Garbled records

def test_swapped_pair_of_codes_fails():
    codes = ramp_from_widths(ideal_widths())
    first = np.nonzero(codes == 401)[0]
    second = np.nonzero(codes == 402)[0]
    codes[first], codes[second] = 402, 401
    with pytest.raises(LinearityError, match="monotonic"):
        ramp_linearity(codes)


def test_one_stray_code_fails():
    codes = ramp_from_widths(ideal_widths())
    codes[np.nonzero(codes == 700)[0][5]] = 699
    with pytest.raises(LinearityError, match="monotonic"):
        ramp_linearity(codes)


@pytest.mark.parametrize("codes", [None, [], np.zeros((2, 20_000), dtype=int)])
def test_missing_record_fails(codes):
    with pytest.raises(LinearityError):
        ramp_linearity(codes)


@pytest.mark.parametrize("kind", KINDS)
def test_garbled_record_fails(kind):
    with pytest.raises(LinearityError):
        ramp_linearity(garble(ramp_from_widths(ideal_widths()), kind, index=5000))


def cut(kind):
    codes = ramp_from_widths(ideal_widths())
    if kind == "short":
        return codes[:: SAMPLES_PER_CODE // 4]
    if kind == "starts inside":
        return codes[codes > 0]
    return codes[codes < CODES - 1]


@pytest.mark.parametrize("kind", ["short", "starts inside", "stops inside"])
def test_cut_record_fails(kind):
    with pytest.raises(LinearityError):
        ramp_linearity(cut(kind))


def test_whole_float_codes_are_accepted():
    codes = ramp_from_widths(ideal_widths()).astype(float)
    assert ramp_linearity(codes).worst_dnl == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("values", [[], [0.1, np.inf], [np.nan], None, ["a"]])
def test_worst_of_nothing_or_garbage_fails(values):
    with pytest.raises(LinearityError):
        worst(values)
