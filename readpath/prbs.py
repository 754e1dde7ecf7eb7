# PRBS patterns and bit comparison

import numpy as np


def prbs7(count, seed=0x7F):
    """Bits of the x^7 + x^6 + 1 sequence, first bit first."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1..127, got {seed}")
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits, dtype=int)


def _as_bits(name, values):
    bits = np.asarray(values)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D bit sequence")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError(f"{name} holds values other than 0 and 1")
    return bits.astype(int)


def compare(received, sent, min_overlap):
    """Best alignment of received bits against sent bits.

    received[i] is compared with sent[i + offset] over every offset that
    leaves at least min_overlap bits in common, and the offset with the
    fewest errors wins.  Inverted data is never accepted as a match.
    Returns (errors, compared, offset).
    """
    received, sent = _as_bits("received", received), _as_bits("sent", sent)
    if min_overlap < 1:
        raise ValueError("min_overlap must be at least 1")
    best = None
    for offset in range(-received.size + 1, sent.size):
        first = max(0, -offset)
        last = min(received.size, sent.size - offset)
        overlap = last - first
        if overlap < min_overlap:
            continue
        errors = int(np.count_nonzero(received[first:last] != sent[first + offset:last + offset]))
        if best is None or errors < best[0] or (errors == best[0] and overlap > best[1]):
            best = (errors, overlap, offset)
    if best is None:
        raise ValueError(f"no alignment leaves {min_overlap} bits in common "
                         f"({received.size} received, {sent.size} sent)")
    return best


def count_window(received, sent, offset, start, stop):
    """Errors and bits compared where received[i] meets sent[i + offset] inside sent[start:stop]."""
    received, sent = _as_bits("received", received), _as_bits("sent", sent)
    if not 0 <= start < stop <= sent.size:
        raise ValueError(f"window {start}..{stop} is not inside {sent.size} sent bits")
    index = np.arange(received.size)
    inside = (index + offset >= start) & (index + offset < stop)
    errors = int(np.count_nonzero(received[inside] != sent[index[inside] + offset]))
    return errors, int(np.count_nonzero(inside))
