"""Garbled copies of a code record, shared by the measurement tests."""
import numpy as np

KINDS = ["above full scale", "negative", "nan", "fraction", "text"]


def garble(codes, kind, bits=10, index=10):
    codes = np.array(codes)
    if kind == "above full scale":
        codes[index] = 2**bits
    elif kind == "negative":
        codes[index] = -1
    elif kind in ("nan", "fraction"):
        codes = codes.astype(float)
        codes[index] = np.nan if kind == "nan" else codes[index] + 0.5
    elif kind == "text":
        codes = codes.astype(str)
    else:
        raise ValueError(f"no garbling called {kind}")
    return codes
