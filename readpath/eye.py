# Eye height at the sampling instant


import numpy as np


def eye_height(values, bits):
    """Inner eye: lowest sample of a one less highest sample of a zero.

    A closed eye comes out negative.
    """
    values, bits = np.asarray(values, float), np.asarray(bits)
    if values.shape != bits.shape or values.ndim != 1:
        raise ValueError("values and bits must be 1-D and of equal length")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits hold values other than 0 and 1")
    if not np.isfinite(values).all():
        raise ValueError("a sample is not a finite number")
    ones, zeros = values[bits == 1], values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("an eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


def worst(*heights):
    """Smallest of several eye heights."""
    if not heights:
        raise ValueError("no eye heights given")
    return float(min(heights))
