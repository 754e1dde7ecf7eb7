# Read burst of the bench DRAM

from dataclasses import dataclass

import numpy as np

UI = 125e-12
EDGE = 25e-12


@dataclass
class Burst:
    """Timeline of one read: static preamble, toggling preamble, data, toggling postamble, static postamble.

    A settled read starts inside its static preamble, from the operating point that the preamble holds,
    so the run can skip the part of the preamble in which nothing moves.
    """

    data: np.ndarray
    start: float = 0.5e-9
    static_pre: float = 3e-9
    toggle_cycles_pre: int = 8
    toggle_cycles_post: int = 8
    static_post: float = 3e-9
    settled: bool = False

    @property
    def toggle_start(self):
        return self.start + self.static_pre

    @property
    def data_start(self):
        return self.toggle_start + 2 * UI * self.toggle_cycles_pre

    @property
    def data_stop(self):
        return self.data_start + UI * len(self.data)

    @property
    def toggle_stop(self):
        return self.data_stop + 2 * UI * self.toggle_cycles_post

    @property
    def release(self):
        return self.toggle_stop + self.static_post

    def dq_bits(self):
        """DQ over every UI from the toggling preamble to the end of the toggling postamble."""
        zeros_pre = np.zeros(2 * self.toggle_cycles_pre, int)
        zeros_post = np.zeros(2 * self.toggle_cycles_post, int)
        return np.concatenate([zeros_pre, np.asarray(self.data, int), zeros_post])


# Bits of each settled read of the lane's PRBS run, ahead of the single burst after idle
LANE_READS = (112,)


def settled_read(data):
    """A read of the lane that starts settled 0.3 ns before its toggling preamble."""
    return Burst(data, start=0.0, static_pre=0.3e-9, settled=True)


def split_reads(data, sizes):
    """Reads that carry data in turn, sizes[n] bits in read n, each with its own preambles and postambles."""
    data = np.asarray(data, int)
    if data.ndim != 1 or any(size <= 0 or size % 16 for size in sizes) or sum(sizes) != data.size:
        raise ValueError(f"read sizes {list(sizes)} must be whole 16-bit bursts that add up to {data.size} bits")
    bounds = np.cumsum([0] + list(sizes))
    return [settled_read(data[first:last]) for first, last in zip(bounds[:-1], bounds[1:])]


def _levels_to_pwl(times, levels, edge=EDGE):
    """PWL points of a 0..1 control that ramps over edge at each change."""
    points = [(0.0, levels[0])]
    for time, level in zip(times[1:], levels[1:]):
        previous = points[-1][1]
        if level != previous:
            points.append((time, previous))
            points.append((time + edge, level))
    return points


def pwl_text(points):
    return "pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


def dq_controls(burst, bits_in_toggle=True):
    """Pull-up and pull-down controls of a DQ driver: low from the static preamble, data, low, released."""
    bits = burst.dq_bits()
    times = [0.0, burst.start] + [burst.toggle_start + UI * n for n in range(bits.size)] + [burst.toggle_stop, burst.release]
    up = [0, 0] + [int(b) for b in bits] + [0, 0]
    down = [int(burst.settled), 1] + [1 - int(b) for b in bits] + [1, 0]
    return _levels_to_pwl(times, up), _levels_to_pwl(times, down)


def dqs_controls(burst, leg):
    """Controls of one strobe leg: static preamble, toggling edge-aligned with the data, static postamble, released."""
    if leg not in ("t", "c"):
        raise ValueError(f"leg must be 't' or 'c', got {leg!r}")
    cycles = burst.toggle_cycles_pre + len(burst.data) // 2 + burst.toggle_cycles_post
    high_t = [0] + [1 - (n % 2) for n in range(2 * cycles)] + [0]
    times_t = [burst.start] + [burst.toggle_start + UI * n for n in range(2 * cycles)] + [burst.toggle_stop]
    if leg == "c":
        high_t = [1 - level for level in high_t]
    times = [0.0] + times_t + [burst.release]
    idle = [high_t[0], 1 - high_t[0]] if burst.settled else [0, 0]
    up = [idle[0]] + high_t + [0]
    down = [idle[1]] + [1 - level for level in high_t] + [0]
    return _levels_to_pwl(times, up), _levels_to_pwl(times, down)
