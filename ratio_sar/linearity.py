"""DNL and INL of a converter from a slow linear ramp."""
from dataclasses import dataclass

import numpy as np

# Average samples a code that a ramp record needs before widths mean anything
MIN_SAMPLES_PER_CODE = 16


class LinearityError(ValueError):
    """A record is missing, garbled or cannot give the linearity asked for."""


@dataclass(frozen=True)
class Linearity:
    dnl: np.ndarray
    inl: np.ndarray
    worst_dnl: float
    worst_inl: float


def worst(values):
    """The signed value of largest magnitude, the first one on a tie."""
    try:
        array = np.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError) as error:
        raise LinearityError(f"values are not numbers: {error}") from error
    if array.size == 0:
        raise LinearityError("no values to take the worst of")
    if not np.all(np.isfinite(array)):
        raise LinearityError("a value is not finite")
    return float(array[np.argmax(np.abs(array))])


def check_codes(codes, bits, error=LinearityError):
    """The record as an integer array, after every check of its values."""
    if codes is None:
        raise error("no record given")
    if not isinstance(bits, (int, np.integer)) or not 2 <= bits <= 24:
        raise error(f"bits = {bits!r} is not a resolution")
    try:
        array = np.asarray(codes)
    except (TypeError, ValueError) as problem:
        raise error(f"the record is not an array: {problem}") from problem
    if array.ndim != 1 or array.size == 0:
        raise error(f"the record must be one non-empty row of codes, not shape {array.shape}")
    if array.dtype.kind not in "iuf":
        raise error(f"the record holds {array.dtype} values, not codes")
    if array.dtype.kind == "f":
        if not np.all(np.isfinite(array)):
            raise error("the record holds a value that is not finite")
        if np.any(array != np.round(array)):
            raise error("the record holds a value that is not a whole code")
    top = 2**bits - 1
    if array.min() < 0 or array.max() > top:
        raise error(f"the record holds codes {array.min():g} to {array.max():g}, "
                    f"outside 0 to {top}")
    return array.astype(np.int64)


def ramp_linearity(codes, bits=10):
    """DNL and end-point INL in LSB of codes 1 to 2**bits - 2 from a rising ramp.

    A code's width is its number of samples. INL of code k is the error of its upper
    transition against the line through the first and last transitions, so it is the
    running sum of the DNL and ends at zero.
    """
    record = check_codes(codes, bits)
    top = 2**bits - 1
    needed = MIN_SAMPLES_PER_CODE * 2**bits
    if record.size < needed:
        raise LinearityError(f"{record.size} samples are too few for {bits} bits "
                             f"(at least {needed})")
    if record[0] != 0 or record[-1] != top:
        raise LinearityError(f"the ramp runs from code {record[0]} to {record[-1]}, "
                             f"not from 0 to {top}")

    # A code that steps back down on a rising ramp is a fault of the converter or the
    # record, and widths from counts would hide it.
    falls = np.nonzero(np.diff(record) < 0)[0]
    if falls.size:
        first = falls[0]
        raise LinearityError(f"the ramp is not monotonic: code {record[first]} is followed by "
                             f"{record[first + 1]} at sample {first + 1} "
                             f"({falls.size} falls in all)")

    widths = np.bincount(record, minlength=top + 1)[1:top].astype(float)
    if widths.sum() == 0:
        raise LinearityError(f"the ramp jumps from code 0 to {top} with nothing between")
    lsb = widths.sum() / widths.size
    dnl = widths / lsb - 1
    inl = np.cumsum(dnl)
    return Linearity(dnl=dnl, inl=inl, worst_dnl=worst(dnl), worst_inl=worst(inl))
