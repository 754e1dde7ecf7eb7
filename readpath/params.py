# Model parameters from block runs

import argparse
import os
import re
import subprocess
import time as clock
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from readpath import dacs, param_decks as decks, slice, waves

UI = decks.UI
SAMPLES_PER_UI = 32
STEP_SAMPLES = 24 * SAMPLES_PER_UI
SAMPLE = UI / SAMPLES_PER_UI
WORKERS = 3
LIMITS = slice.ROOT / "signoff" / "readpath.limits.toml"

# Name, table length (None for a scalar) and the physical range that a measured value must lie in
PARAMETERS = [
    ("vref", None, (0.05, 0.2)),
    ("level_low", None, (-0.02, 0.05)),
    ("level_high", None, (0.15, 0.3)),
    ("step_rise", STEP_SAMPLES, (-0.05, 0.35)),
    ("step_fall", STEP_SAMPLES, (-0.05, 0.35)),
    ("xtalk_rise", STEP_SAMPLES, (-0.05, 0.05)),
    ("xtalk_fall", STEP_SAMPLES, (-0.05, 0.05)),
    ("dqs_pad_rise_ps", None, (20.0, 500.0)),
    ("dqs_pad_fall_ps", None, (20.0, 500.0)),
    ("summer_gain", None, (0.5, 20.0)),
    ("summer_limit", None, (0.01, 0.6)),
    ("summer_tau_ps", None, (1.0, 50.0)),
    ("summer_cm", None, (0.1, 0.35)),
    ("tap1_lsb", None, (1e-4, 0.02)),
    ("tap_lsb", None, (1e-4, 0.02)),
    ("trim_lsb", None, (1e-4, 0.02)),
    ("error_lsb", None, (1e-4, 0.02)),
    ("slicer_sensitivity", None, (0.0, 3e-3)),
    ("slicer_aperture_ps", None, (0.5, 40.0)),
    ("slicer_delay_ps", None, (5.0, 120.0)),
    ("flop_delay_ps", None, (5.0, 120.0)),
    ("strobe_insertion_ps", None, (100.0, 2000.0)),
    ("strobe_duty_ps", None, (-20.0, 20.0)),
    ("dqs_trim_ps", None, (0.05, 5.0)),
    ("dqs_offset_ps", None, (-5.0, 5.0)),
    ("dqs_delay_table", 128, (0.0, 600.0)),
    ("deskew_table", 64, (0.0, 300.0)),
]
LENGTHS = {name: length for name, length, _ in PARAMETERS}
RANGES = {name: bounds for name, _, bounds in PARAMETERS}


class ParameterError(RuntimeError):
    """A parameter that the runs could not measure or that lies outside its physical range."""


class RunError(RuntimeError):
    """A block run that did not reach its end."""

    def __init__(self, name, message):
        super().__init__(message)
        self.name = name


def report(message):
    print(f"params: {message}", flush=True)


# Parameter file

def check_value(name, value):
    """Check one parameter for its length, finiteness and range; return it as a float or an array."""
    if name not in LENGTHS:
        raise ParameterError(f"{name} is not a model parameter")
    low, high = RANGES[name]
    values = np.atleast_1d(np.asarray(value, float))
    length = LENGTHS[name]
    if length is None and values.size != 1:
        raise ParameterError(f"{name} must be one value, got {values.size}")
    if length is not None and (np.ndim(value) != 1 or values.size != length):
        raise ParameterError(f"{name} must have {length} values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ParameterError(f"{name} is not a finite number")
    outside = values[(values < low) | (values > high)]
    if outside.size:
        raise ParameterError(f"{name} = {outside[0]:g} lies outside its physical range {low:g} to {high:g}")
    return float(values[0]) if length is None else values


def format_params(values, comment):
    """Text of a parameter file with every name of the model, in the model's order."""
    missing = [name for name, _, _ in PARAMETERS if name not in values]
    unknown = sorted(set(values) - set(LENGTHS))
    if missing:
        raise ParameterError("no value for " + ", ".join(missing))
    if unknown:
        raise ParameterError("not model parameters: " + ", ".join(unknown))
    lines = [f"# {line}" for line in comment.splitlines()]
    for name, length, _ in PARAMETERS:
        value = check_value(name, values[name])
        if length is None:
            lines.append(f"{name} {value:.9g}")
        else:
            lines.append(f"{name} {length} " + " ".join(f"{entry:.9g}" for entry in value))
    return "\n".join(lines) + "\n"


def parse_params(text):
    """Parameters of a model parameter file, checked as the model checks them."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        name = fields[0]
        if name not in LENGTHS:
            raise ParameterError(f"line {number}: unknown name {name}")
        if name in values:
            raise ParameterError(f"line {number}: {name} given twice")
        try:
            if LENGTHS[name] is None:
                if len(fields) != 2:
                    raise ValueError
                values[name] = float(fields[1])
            else:
                count = int(fields[1])
                if count != LENGTHS[name] or len(fields) != count + 2:
                    raise ParameterError(f"line {number}: {name} needs {LENGTHS[name]} values")
                values[name] = np.array([float(field) for field in fields[2:]])
        except ValueError:
            raise ParameterError(f"line {number}: cannot read {line!r}") from None
    missing = [name for name, _, _ in PARAMETERS if name not in values]
    if missing:
        raise ParameterError("no value for " + ", ".join(missing))
    return values


def summary(name, value):
    """Printed figures: a scalar as itself, a table as its count, ends and largest step, one figure a line."""
    if LENGTHS[name] is None:
        return [f"{name} = {value:.6g}"]
    steps = np.diff(value)
    largest = steps[np.argmax(np.abs(steps))]
    return [f"{name}_count = {value.size}", f"{name}_first = {value[0]:.6g}", f"{name}_last = {value[-1]:.6g}",
            f"{name}_largest_step = {largest:.6g}"]


# Log reading

def log_values(text, key, count=None):
    """Fields after 'key' on every line that starts with it, as {first field: float of the second}."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 2 or fields[0] != key:
            continue
        if len(fields) != 3:
            raise ParameterError(f"cannot read the line {line.strip()!r}")
        if fields[1] in found:
            raise ParameterError(f"{key} {fields[1]} printed twice")
        try:
            found[fields[1]] = float(fields[2])
        except ValueError:
            raise ParameterError(f"cannot read the line {line.strip()!r}") from None
    if count is not None and len(found) != count:
        raise ParameterError(f"the run printed {len(found)} lines of {key}, not {count}")
    return found


def needed(found, names, what):
    missing = [name for name in names if name not in found]
    if missing:
        raise ParameterError(f"{what}: no value of " + ", ".join(missing))
    return [found[name] for name in names]


# Channel

def resample(time, value, start=0.0, count=STEP_SAMPLES, spacing=SAMPLE):
    """Value on a uniform grid of count points from start, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    grid = start + spacing * np.arange(count)
    if time.size < 2 or time[0] > grid[0] or time[-1] < grid[-1]:
        raise ParameterError(f"the record from {time[0]:g} to {time[-1]:g} s does not cover the grid to {grid[-1]:g} s")
    return np.interp(grid, time, value)


def step_responses(rising, falling):
    """Levels, pad steps and aggressor responses from the two channel runs.

    Each run carries the victim's own edge (v(v_dq)) and, on its own copy of the channel, the
    aggressor's edge with the victim held low (v(a_dq)). The victim's steps are pad voltages; the
    aggressor's responses are changes from the victim's level at the start.
    """
    values = {"level_low": float(rising["v(v_dq)"][0]), "level_high": float(falling["v(v_dq)"][0])}
    values["step_rise"] = resample(rising["time"], rising["v(v_dq)"])
    values["step_fall"] = resample(falling["time"], falling["v(v_dq)"])
    values["xtalk_rise"] = resample(rising["time"], rising["v(a_dq)"] - rising["v(a_dq)"][0])
    values["xtalk_fall"] = resample(falling["time"], falling["v(a_dq)"] - falling["v(a_dq)"][0])
    swing = values["level_high"] - values["level_low"]
    # Each step must have moved most of the way by its end.
    for name, target in (("step_rise", values["level_high"]), ("step_fall", values["level_low"])):
        if abs(values[name][-1] - target) > 0.1 * swing:
            raise ParameterError(f"{name} ends at {values[name][-1]:.4f} V, not near {target:.4f} V")
    if swing <= 0:
        raise ParameterError(f"level_high {values['level_high']:g} V is not above level_low {values['level_low']:g} V")
    return values


# Summer

def gain_at(dq, swing, point):
    """Slope of the differential output against DQ by a straight-line fit over the sweep around point."""
    dq, swing = np.asarray(dq, float), np.asarray(swing, float)
    if dq.size < 3 or not (dq.min() < point < dq.max()):
        raise ParameterError(f"the gain sweep does not straddle {point:g} V")
    return float(np.polyfit(dq, swing, 1)[0])


def summer_limit(dq, swing, level_low, level_high):
    """Half the difference of the differential outputs at the two long-run levels."""
    dq, swing = np.asarray(dq, float), np.asarray(swing, float)
    if not (dq.min() <= level_low < level_high <= dq.max()):
        raise ParameterError(f"the summer sweep from {dq.min():g} to {dq.max():g} V misses the levels")
    if np.any(np.diff(dq) <= 0):
        raise ParameterError("the summer sweep is not rising")
    return float((np.interp(level_high, dq, swing) - np.interp(level_low, dq, swing)) / 2)


def zero_crossing(dq, swing):
    """DQ at which the differential output of one transfer run passes zero; it must pass exactly once."""
    dq, swing = np.asarray(dq, float), np.asarray(swing, float)
    if dq.size < 3 or np.any(np.diff(dq) <= 0):
        raise ParameterError("a trim transfer sweep is not rising")
    crossings = np.nonzero(np.diff(swing >= 0))[0]
    if crossings.size != 1:
        raise ParameterError(f"a trim transfer passes zero {crossings.size} times between {dq[0]:g} and {dq[-1]:g} V")
    index = crossings[0]
    return float(dq[index] - swing[index] * (dq[index + 1] - dq[index]) / (swing[index + 1] - swing[index]))


def trim_limit(codes, sweeps, level_low, level_high, trim_lsb):
    """summer_limit as the trim sees it: half the distance between the trim codes whose zero crossings lie at
    the two long-run levels, in volts of differential output at trim_lsb a code.

    At such a code the outputs balance at the level, which is where the sequencer's sweep steps. The outputs
    with every DAC at zero stop short of it where the DQ device leaves saturation.
    """
    codes = np.asarray(codes, float)
    if len(sweeps) != codes.size or np.any(np.diff(codes) <= 0):
        raise ParameterError("the trim codes must rise, with one sweep each")
    # A code whose trim outruns the summer's whole swing never crosses zero, and is left out
    kept = [index for index, (dq, swing) in enumerate(sweeps)
            if not (np.all(np.asarray(swing) > 0) or np.all(np.asarray(swing) < 0))]
    if len(kept) < 4:
        raise ParameterError(f"only {len(kept)} trim codes cross zero within the sweep")
    codes = codes[kept]
    crossings = np.array([zero_crossing(*sweeps[index]) for index in kept])
    if np.any(np.diff(crossings) >= 0):
        raise ParameterError("the zero crossing does not fall as the trim code rises")
    order = np.argsort(crossings)
    for level, name in ((level_low, "low"), (level_high, "high")):
        if not crossings.min() <= level <= crossings.max():
            raise ParameterError(f"the {name} level {level:g} V lies outside the crossings of the trim codes, "
                                 f"{crossings.min():g} to {crossings.max():g} V")
    low = np.interp(level_low, crossings[order], codes[order])
    high = np.interp(level_high, crossings[order], codes[order])
    return float((low - high) / 2 * trim_lsb)


def time_constant(frequency, magnitude):
    """One-pole time constant from the -3 dB frequency of a response, interpolated on log axes."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if frequency.size < 3 or magnitude[0] <= 0:
        raise ParameterError("no response to read a corner from")
    relative = magnitude / magnitude[0]
    below = np.nonzero(relative < 1 / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ParameterError("the response never falls 3 dB")
    index = below[0]
    share = (np.log(relative[index - 1]) - np.log(1 / np.sqrt(2))) / (np.log(relative[index - 1]) - np.log(relative[index]))
    corner = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
    return float(1 / (2 * np.pi * corner))


def larger(first, second):
    return first if first >= second else second


def summer_figures(text, transfer, gain, response, level_low, level_high):
    """Reference, common mode, gain, limit and time constant of summer E."""
    found = log_values(text, "value", 2)
    vref, common = needed(found, ["vref", "cm_e"], "summer run")
    swing = gain["v(e_p)"] - gain["v(e_n)"]
    # The open-output transfer must reach both levels; the limit itself comes from the trim runs
    summer_limit(transfer["v-sweep"], transfer["v(e_p)"] - transfer["v(e_n)"], level_low, level_high)
    values = {"vref": vref, "summer_cm": common,
              "summer_gain": gain_at(gain["v-sweep"], swing, decks.VREF)}
    values["summer_tau_ps"] = time_constant(response["frequency"], response["swing_e"]) * 1e12
    return values


# Error slicer

def error_lsb(text):
    """Threshold per code by a straight-line fit through the thresholds of every searched code."""
    found = log_values(text, "threshold", len(decks.ERROR_CODES))
    codes = np.array(decks.ERROR_CODES, float)
    thresholds = np.array(needed(found, [str(code) for code in decks.ERROR_CODES], "error run"))
    edge = decks.ERROR_SPAN * (1 - 2.0 ** (1 - decks.ERROR_STEPS))
    if np.any(np.abs(thresholds) >= edge):
        raise ParameterError("an error-slicer threshold lies at the edge of its search")
    slope = float(np.polyfit(codes, thresholds, 1)[0])
    if slope <= 0:
        raise ParameterError(f"error_lsb {slope:g} V: the threshold falls with the code")
    return slope


# Slicer

def aperture(balance, shares=decks.APERTURE_SHARES):
    """Width of the box window that puts the balance points of steps from -share*step where they are.

    A step at time t from -share*step to (1 - share)*step balances a box [end - width, end] when
    (end - t)/width = share, so the width is the spread of the balance times over the spread of shares.
    """
    first, second = shares
    width = (balance[first] - balance[second]) / (second - first)
    if not width > 0:
        raise ParameterError(f"slicer_aperture_ps: the balance times {balance[first]:g} and {balance[second]:g} s "
                             "are in the wrong order")
    return width


def slicer_figures(text):
    """Sensitivity (the larger of the two directions) and aperture from the slicer run."""
    sensitivity = log_values(text, "sensitivity", 2)
    plus, minus = needed(sensitivity, ["plus", "minus"], "slicer run")
    edge = decks.SENSITIVITY_SPAN * (1 - 2.0 ** -decks.SENSITIVITY_STEPS)
    if max(plus, minus) >= edge:
        raise ParameterError("slicer_sensitivity: a direction never decided in time within the search")
    balance = log_values(text, "balance", len(decks.APERTURE_SHARES))
    times = dict(zip(decks.APERTURE_SHARES, needed(balance, [str(share) for share in decks.APERTURE_SHARES],
                                                   "slicer run")))
    margin = (decks.APERTURE_TO - decks.APERTURE_FROM) * 2.0 ** -decks.APERTURE_STEPS
    for share, value in times.items():
        if not decks.APERTURE_FROM + margin < value < decks.APERTURE_TO - margin:
            raise ParameterError(f"slicer_aperture_ps: the balance time of share {share} lies at the edge of its search")
    return {"slicer_sensitivity": larger(plus, minus), "slicer_aperture_ps": aperture(times) * 1e12}


def timing_figures(text):
    """Slicer clock edge to SR latch output and flop clock edge to q and qb, each the slower edge."""
    edges = log_values(text, "edge", 10)
    names = ["slicer_fire_2", "slicer_fire_3", "latch_fall", "latch_rise", "flop_clock_2", "flop_clock_3",
             "q_rise", "q_fall", "qb_fall", "qb_rise"]
    fire_2, fire_3, latch_fall, latch_rise, clock_2, clock_3, q_rise, q_fall, qb_fall, qb_rise = needed(
        edges, names, "timing run")
    if min(edges.values()) <= 0:
        raise ParameterError("timing run: an edge is missing")
    slicer = [latch_fall - fire_2, latch_rise - fire_3]
    flop = [q_rise - clock_2, qb_fall - clock_2, q_fall - clock_3, qb_rise - clock_3]
    if min(slicer + flop) <= 0:
        raise ParameterError("timing run: an output moved before its clock edge")
    return {"slicer_delay_ps": max(slicer) * 1e12, "flop_delay_ps": max(flop) * 1e12}


# Strobe

def following(starts, edges, limit):
    """Delay from each start to the first edge after it, which must come within limit."""
    edges = np.sort(np.asarray(edges, float))
    delays = []
    for start in np.atleast_1d(starts):
        later = edges[edges > start]
        if later.size == 0 or later[0] - start > limit:
            raise ParameterError(f"no crossing within {limit * 1e12:g} ps of {start * 1e12:.1f} ps")
        delays.append(later[0] - start)
    return np.array(delays)


# A code change reaches the receiver with the pad crossing, about 180 ps after the driver's edge starts.
EARLY = 100e-12


def rise_starts(first, stop, period=decks.STROBE_PERIOD):
    return first + period * np.arange(int((stop - first) // period) + 1)


def strobe_front(columns, start, stop, vdd):
    """Pad delays and pad-to-gate delays of the strobe cycles that pass wholly between start and stop.

    A cycle counts when its DQS_t driver edge starts at most EARLY before start and its falling edge
    has left the gate two strobe periods after that, before stop. Pad delay: from the start of the
    driver's edge to the zero crossing of DQS_t - DQS_c at the pads. Front delay: from that crossing
    to the gate output at vdd/2.
    """
    time = columns["time"]
    pad = columns["v(dqs_t)"] - columns["v(dqs_c)"]
    starts = rise_starts(decks.RX_FIRST_RISE, stop)
    starts = starts[(starts >= start - EARLY) & (starts + 2 * decks.STROBE_PERIOD <= stop)]
    if starts.size < 2:
        raise ParameterError(f"fewer than two strobe cycles between {start * 1e12:.0f} and {stop * 1e12:.0f} ps")
    figures = {}
    for edge, offset in (("rise", 0.0), ("fall", UI)):
        crossings = waves.crossings(time, pad, 0.0, edge)
        pad_delay = following(starts + offset, crossings, decks.STROBE_PERIOD)
        gate_delay = following(starts + offset + pad_delay, waves.crossings(time, columns["v(gated)"], vdd / 2, edge),
                               2 * decks.STROBE_PERIOD)
        figures[f"pad_{edge}"] = float(np.mean(pad_delay))
        figures[f"front_{edge}"] = float(np.mean(gate_delay))
    figures["duty"] = figures["front_fall"] - figures["front_rise"]
    return figures


def strobe_tail(columns, vdd, index=0):
    """Gate output to the slicer clocks: the index-th rise of gated to the index-th fall of ckb_e, and
    the index-th fall of gated to the index-th fall of ckb_o."""
    time = columns["time"]
    pairs = {"rise": (waves.crossings(time, columns["v(gated)"], vdd / 2, "rise"),
                      waves.crossings(time, columns["v(ckb_e)"], vdd / 2, "fall")),
             "fall": (waves.crossings(time, columns["v(gated)"], vdd / 2, "fall"),
                      waves.crossings(time, columns["v(ckb_o)"], vdd / 2, "fall"))}
    delays = {}
    for edge, (source, target) in pairs.items():
        if source.size <= index or target.size <= index:
            raise ParameterError(f"the clock run has {source.size} gate edges and {target.size} clock edges "
                                 f"of the {edge} path, fewer than {index + 1}")
        delays[edge] = float(target[index] - source[index])
        if delays[edge] <= 0:
            raise ParameterError(f"the {edge} path of the clock run has a negative delay")
    return delays


def slope(high, low, span, name):
    value = (high - low) / span
    if not np.isfinite(value):
        raise ParameterError(f"{name} could not be computed")
    return value


# Delay tables

def cell_delays(columns, vdd):
    """Mean of the rising and falling delays of the binary pair and the coarse pair in every window."""
    time = columns["time"]
    starts = decks.window_starts()
    result = {"fine": [], "coarse": []}
    for section, (source, target) in {"fine": ("v(fine_in)", "v(fine_out)"),
                                      "coarse": ("v(fine_out)", "v(coarse_out)")}.items():
        for edge in ("rise", "fall"):
            entering = waves.crossings(time, columns[source], vdd / 2, edge)
            leaving = waves.crossings(time, columns[target], vdd / 2, edge)
            per_window = []
            for start in starts:
                inside = entering[(entering > start) & (entering < start + decks.CELL_WINDOW)]
                if inside.size != 1:
                    raise ParameterError(f"delay cell window at {start * 1e12:.0f} ps has {inside.size} "
                                         f"{edge} edges at {source}")
                per_window.append(following(inside, leaving, decks.CELL_WINDOW / 2)[0])
            result[section].append(per_window)
    return {section: np.mean(np.array(pair), axis=0) for section, pair in result.items()}


def fine_weights(fine_delays, windows=decks.CELL_WINDOWS):
    """Delay added by each binary bit of the pair, from the windows where that bit alone is set."""
    base = [delay for (code, coarse), delay in zip(windows, fine_delays) if code == 0 and coarse == 0]
    if not base:
        raise ParameterError("no window with every code at zero")
    weights = []
    for bit in range(5):
        matches = [delay for (code, coarse), delay in zip(windows, fine_delays) if code == 1 << bit and coarse == 0]
        if len(matches) != 1:
            raise ParameterError(f"no single window with fine bit {bit} alone")
        weights.append(matches[0] - base[0])
    return np.array(weights)


def coarse_step(coarse_delays, windows=decks.CELL_WINDOWS):
    on = [delay for (code, coarse), delay in zip(windows, coarse_delays) if coarse == 1 and code == 0]
    off = [delay for (code, coarse), delay in zip(windows, coarse_delays) if coarse == 0 and code == 0]
    if len(on) != 1 or not off:
        raise ParameterError("no windows with the coarse pair on and off at fine code 0")
    return on[0] - off[0]


def structural_table(weights, coarse, bits, coarse_pairs):
    """Delay over code 0 at every code of a block built of one binary pair and coarse pairs.

    Code bits 0 to 4 switch the binary pair, with the weights given. Bit 5 switches one coarse
    pair and, in the delay line, bit 6 switches coarse_pairs[1] more.
    """
    table = []
    for code in range(1 << bits):
        delay = sum(weights[bit] for bit in range(5) if (code >> bit) & 1)
        for index, pairs in enumerate(coarse_pairs):
            if (code >> (5 + index)) & 1:
                delay += pairs * coarse
        table.append(delay)
    return np.array(table)


def check_monotonic(name, table):
    steps = np.diff(table)
    if np.any(steps <= 0):
        code = int(np.nonzero(steps <= 0)[0][0])
        raise ParameterError(f"{name} is not monotonic: code {code + 1} is {steps[code] * 1e12:+.3f} ps from code {code}")
    return table


def delay_tables(columns, vdd):
    """Both delay tables in ps, and the error of the superposition at the window that sets every fine bit."""
    delays = cell_delays(columns, vdd)
    weights = fine_weights(delays["fine"])
    coarse = coarse_step(delays["coarse"])
    full = [delay for (code, coarse_on), delay in zip(decks.CELL_WINDOWS, delays["fine"]) if code == 31 and not coarse_on]
    base = delays["fine"][0]
    check = (full[0] - base - weights.sum()) if full else float("nan")
    line = check_monotonic("dqs_delay_table", structural_table(weights, coarse, 7, (1, 2)))
    deskew = check_monotonic("deskew_table", structural_table(weights, coarse, 6, (1,)))
    return line * 1e12, deskew * 1e12, weights, coarse, check


# Runs

def run_deck(deck, folder, name):
    """Run one deck in its own folder; return its log text and the CPU seconds of ngspice.

    A run that the solver stops under KLU is run once more with the default solver.
    """
    for attempt, text in enumerate([deck, deck.replace(".options klu\n", "")]):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(text)
        with (folder / f"{name}.log").open("w") as log:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        try:
            return slice._finish(process, open(os.devnull), folder, name), usage.ru_utime + usage.ru_stime
        except RuntimeError as error:
            if attempt or ".options klu" not in deck:
                raise
            (folder / f"{name}.log").replace(folder / f"{name}.klu.log")
            report(f"{name} stopped under KLU ({str(error).split('(')[-1].split(')')[0]}); running it again without KLU")
    raise RuntimeError("unreachable")


def run_all(jobs):
    """Run (name, deck) jobs at most WORKERS at a time, each in folder/name; stop on the first failure."""
    results, failures = {}, []

    def one(job):
        name, deck, folder = job
        if failures:
            return
        started = clock.time()
        try:
            text, seconds = run_deck(deck, folder / name, name)
        except Exception as error:
            failures.append(RunError(name, f"the {name} run failed: {error}"))
            return
        results[name] = (text, seconds)
        report(f"{name}: {seconds:.1f} s CPU, {clock.time() - started:.1f} s wall")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(one, jobs))
    if failures:
        raise failures[0]
    return results


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"params: {', '.join(missing)} not set; run this script through signoff")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
            float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])


def jobs_for(header, netlist, folder, vdd):
    """Every block run, the longest first."""
    return [("slicer", decks.slicer_deck(header, netlist), folder),
            ("error", decks.error_deck(header, netlist), folder),
            ("clock", decks.clock_deck(header, netlist), folder),
            ("cells", decks.cells_deck(header, netlist), folder),
            ("rx_trim", decks.rx_deck(header, netlist, 0.0, decks.RX_TRIM_CODES), folder),
            ("rx_plus", decks.rx_deck(header, netlist, decks.RX_OFFSET), folder),
            ("rx_minus", decks.rx_deck(header, netlist, -decks.RX_OFFSET), folder),
            ("summer", decks.summer_deck(header, netlist), folder),
            ("timing", decks.timing_deck(header, netlist), folder),
            ("channel_rise", decks.channel_deck(header, netlist, "rise"), folder),
            ("channel_fall", decks.channel_deck(header, netlist, "fall"), folder),
            ("dac", dacs.dac_deck(header, netlist), folder)]


# Parameters that each run serves
RUN_PARAMETERS = {
    "channel_rise": ["level_low", "step_rise", "xtalk_rise"],
    "channel_fall": ["level_high", "step_fall", "xtalk_fall"],
    "summer": ["vref", "summer_gain", "summer_limit", "summer_tau_ps", "summer_cm"],
    "dac": ["tap1_lsb", "tap_lsb", "trim_lsb"],
    "error": ["error_lsb"],
    "slicer": ["slicer_sensitivity", "slicer_aperture_ps"],
    "timing": ["slicer_delay_ps", "flop_delay_ps"],
    "rx_trim": ["dqs_pad_rise_ps", "dqs_pad_fall_ps", "strobe_insertion_ps", "strobe_duty_ps", "dqs_trim_ps"],
    "rx_plus": ["dqs_offset_ps"],
    "rx_minus": ["dqs_offset_ps"],
    "clock": ["strobe_insertion_ps", "strobe_duty_ps"],
    "cells": ["dqs_delay_table", "deskew_table"],
}


def naming(names, action):
    """Run one measurement and name its parameters in any error that stops it."""
    try:
        return action()
    except (ParameterError, ValueError, KeyError, IndexError, OSError) as error:
        raise ParameterError(f"{', '.join(names)}: {error}") from None


def measure(folder, texts, vdd):
    """Every parameter from the finished runs."""
    def columns(name, file):
        return waves.load_wrdata(folder / name / file)

    # Channel and summer
    channel = ["level_low", "level_high", "step_rise", "step_fall", "xtalk_rise", "xtalk_fall"]
    values = naming(channel, lambda: step_responses(columns("channel_rise", "channel_rise.txt"),
                                                    columns("channel_fall", "channel_fall.txt")))
    values.update(naming(RUN_PARAMETERS["summer"], lambda: summer_figures(
        texts["summer"], columns("summer", "summer_transfer.txt"), columns("summer", "summer_gain.txt"),
        columns("summer", "summer_ac.txt"), values["level_low"], values["level_high"])))

    # DACs, slicers and flops
    weights = naming(RUN_PARAMETERS["dac"], lambda: dacs.dac_weights(texts["dac"]))
    values.update({"tap1_lsb": weights["tap1"], "tap_lsb": weights["tap"], "trim_lsb": weights["trim"]})
    values["summer_limit"] = naming(["summer_limit"], lambda: trim_limit(
        decks.TRIM_CODES, [(table["v-sweep"], table["v(e_p)"] - table["v(e_n)"])
                           for table in (columns("summer", f"summer_trim_{index}.txt")
                                         for index in range(len(decks.TRIM_CODES)))],
        values["level_low"], values["level_high"], values["trim_lsb"]))
    values["error_lsb"] = naming(["error_lsb"], lambda: error_lsb(texts["error"]))
    values.update(naming(RUN_PARAMETERS["slicer"], lambda: slicer_figures(texts["slicer"])))
    values.update(naming(RUN_PARAMETERS["timing"], lambda: timing_figures(texts["timing"])))

    # Strobe path
    settle = decks.RX_SETTLE
    trim = naming(RUN_PARAMETERS["rx_trim"], lambda: columns("rx_trim", "rx.txt"))
    front = naming(RUN_PARAMETERS["rx_trim"], lambda: strobe_front(trim, settle - decks.RX_HOLD, settle, vdd))
    trimmed = [naming(["dqs_trim_ps"], lambda begin=begin: strobe_front(trim, begin, begin + decks.RX_HOLD, vdd)["duty"])
               for begin in settle + decks.RX_HOLD * np.arange(len(decks.RX_TRIM_CODES))]
    offsets = [naming(["dqs_offset_ps"], lambda name=name: strobe_front(
        columns(name, "rx.txt"), settle - decks.RX_HOLD, settle, vdd)["duty"]) for name in ("rx_plus", "rx_minus")]
    tail = naming(RUN_PARAMETERS["clock"], lambda: strobe_tail(columns("clock", "clock.txt"), vdd))
    values["dqs_pad_rise_ps"] = front["pad_rise"] * 1e12
    values["dqs_pad_fall_ps"] = front["pad_fall"] * 1e12
    values["strobe_insertion_ps"] = (front["front_rise"] + tail["rise"]) * 1e12
    values["strobe_duty_ps"] = (front["front_fall"] + tail["fall"] - front["front_rise"] - tail["rise"]) * 1e12
    high, low = decks.RX_TRIM_CODES
    values["dqs_trim_ps"] = slope(trimmed[0], trimmed[1], high - low, "dqs_trim_ps") * 1e12
    values["dqs_offset_ps"] = slope(offsets[0], offsets[1], 2 * decks.RX_OFFSET * 1e3, "dqs_offset_ps") * 1e12

    # Delay tables
    line, deskew, fine, coarse, check = naming(RUN_PARAMETERS["cells"],
                                               lambda: delay_tables(columns("cells", "cells.txt"), vdd))
    values["dqs_delay_table"], values["deskew_table"] = line, deskew
    details = {"fine_weights_ps": fine * 1e12, "coarse_pair_ps": coarse * 1e12, "fine_31_error_ps": check * 1e12,
               "front": front, "tail": tail, "trimmed_duty": trimmed, "offset_duty": offsets}
    return values, details


# Delay table check

TABLE_LINE = re.compile(r"^code (\d+) delay (\S+) ps rising, (\S+) ps falling$")


def check_run(table):
    return f"{table}_check"


def table_delays(text, codes, pulses):
    """Mean of the rising and falling delays in ps at every code of a table check run, from its log.

    Every code must be printed once with its delays, and the block's output must have fallen
    pulses times for each code and at no other time.
    """
    found, edges = {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(decks.TABLE_KEY):
            continue
        body = line.removeprefix(decks.TABLE_KEY).strip()
        match = TABLE_LINE.match(body)
        try:
            if match:
                code = int(match.group(1))
                if code in found:
                    raise ParameterError(f"code {code} printed twice")
                rise, fall = float(match.group(2)), float(match.group(3))
                if not (np.isfinite(rise) and np.isfinite(fall) and rise > 0 and fall > 0):
                    raise ParameterError(f"code {code} has no delay: {body!r}")
                found[code] = (rise + fall) / 2
            elif body.startswith("falling edges "):
                edges.append(float(body.removeprefix("falling edges ")))
            elif body.startswith("transient stopped"):
                raise ParameterError(f"the {body}")
            elif re.fullmatch(r"code \d+ failed", body):
                raise ParameterError(f"{body}: a pulse is missing or did not clear the block in its slot")
            else:
                raise ParameterError(f"cannot read the line {line!r}")
        except ValueError:
            raise ParameterError(f"cannot read the line {line!r}") from None
    missing = sorted(set(codes) - set(found))
    if missing:
        raise ParameterError("no delay at code " + ", ".join(map(str, missing)))
    unknown = sorted(set(found) - set(codes))
    if unknown:
        raise ParameterError("delays at codes outside the run: " + ", ".join(map(str, unknown)))
    if len(edges) != 1 or abs(edges[0] - pulses * len(codes)) > 0.5:
        fell = f"{edges[0]:g}" if len(edges) == 1 else "an unknown number of"
        raise ParameterError(f"the output fell {fell} times for {pulses * len(codes)} pulses")
    return found


def table_error(table, delays):
    """Structural table minus the transistor run over code 0 at every code run, and the code where that
    difference is largest, as (code, difference) in ps."""
    if 0 not in delays:
        raise ParameterError("the check has no delay at code 0")
    codes = sorted(delays)
    table = np.asarray(table, float)
    if codes[0] < 0 or codes[-1] >= table.size:
        raise ParameterError(f"codes {codes[0]} to {codes[-1]} do not fit a table of {table.size}")
    measured = np.array([delays[code] for code in codes]) - delays[0]
    error = table[codes] - measured
    worst = int(np.argmax(np.abs(error)))
    return codes[worst], float(error[worst])


def table_jobs(header, netlist, folder, codes):
    """The check runs of the tables in codes ({table: codes})."""
    try:
        return [(check_run(table), decks.table_deck(header, netlist, decks.TABLE_BENCHES[table], table_codes), folder)
                for table, table_codes in codes.items()]
    except (ValueError, OSError) as error:
        raise ParameterError(f"no table check deck: {error}") from None


def check_tables(texts, values, codes):
    """For each table in codes, the code of its largest difference from its check run, the difference in ps
    and the number of codes run."""
    results = {}
    for table, table_codes in codes.items():
        def check(table=table, table_codes=table_codes):
            bench = decks.table_bench(decks.TABLE_BENCHES[table])
            schedule, _, _ = decks.table_schedule(table_codes, bench["count"])
            delays = table_delays(texts[check_run(table)], schedule, bench["pulses"])
            return (*table_error(values[table], delays), len(schedule))

        results[table] = naming([table], check)
    return results


def largest_error(check):
    """Largest magnitude of the differences of every table in a check_tables result."""
    if not check:
        raise ParameterError("the table check holds no table")
    return max(abs(error) for _, error, _ in check.values())


def build(header, netlist, folder, vdd, corner, table_codes=None):
    """Run every block deck in folder, write folder/model_params.txt and return the parameters, the
    file's path, the CPU seconds of ngspice and the table check. Raises ParameterError or RunError
    naming what failed.

    table_codes ({table: codes}) runs the table benches at those codes beside the block runs, and the
    check is what check_tables returns. Without it the check is None.
    """
    started = clock.time()
    report(f"corner {corner}, runs in {folder}")
    checks = table_jobs(header, netlist, folder, table_codes) if table_codes else []
    jobs = checks + jobs_for(header, netlist, folder, vdd)
    report(f"{len(jobs)} runs, {WORKERS} at a time: " + ", ".join(name for name, _, _ in jobs))
    results = run_all(jobs)
    texts = {name: text for name, (text, _) in results.items()}
    cpu = sum(seconds for _, seconds in results.values())

    values, details = measure(folder, texts, vdd)
    path = folder / "model_params.txt"
    path.write_text(format_params(values, f"Model parameters at corner {corner}, written by readpath/params.py "
                                          f"from its block runs in {folder}"))
    parse_params(path.read_text())

    report("binary pair bits " + ", ".join(f"{value:.3f}" for value in details["fine_weights_ps"])
           + f" ps, coarse pair {details['coarse_pair_ps']:.3f} ps, code 31 against the sum of its bits "
           f"{details['fine_31_error_ps']:+.3f} ps")
    report(f"duty at trim {decks.RX_TRIM_CODES[0]}: {details['trimmed_duty'][0] * 1e12:.2f} ps, at trim "
           f"{decks.RX_TRIM_CODES[1]}: {details['trimmed_duty'][1] * 1e12:.2f} ps; with +-{decks.RX_OFFSET * 1e3:g} mV: "
           + ", ".join(f"{value * 1e12:.2f}" for value in details["offset_duty"]) + " ps")
    report(f"wrote {path}, {cpu:.1f} s CPU in ngspice, {clock.time() - started:.1f} s wall")
    if not table_codes:
        return values, path, cpu, None
    report("table check runs " + ", ".join(f"{name} {results[name][1]:.1f} s" for name, _, _ in checks) + " CPU")
    return values, path, cpu, check_tables(texts, values, table_codes)


# Tables of another corner

def corner_header(corner, path, seed, limits=LIMITS):
    """Write the ngspice header of a corner of the limits file, line for line as signoff writes it, and
    return the corner's vdd."""
    with open(limits, "rb") as handle:
        corners = [entry for entry in tomllib.load(handle).get("corner", []) if entry.get("name") == corner]
    if len(corners) != 1:
        raise ParameterError(f"{limits} has {len(corners)} corners named {corner!r}, not one")
    entry = corners[0]
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ParameterError("PDK_ROOT is not set, so the models of the corner cannot be found")
    try:
        model = Path(root) / "asap7" / "models" / "ngspice" / f"7nm_{entry['process'].upper()}.pm"
        lines = [f"* {corner}", f".include {model}", f".option seed={seed} ", f".temp {entry['temp']}",
                 f".param vdd={entry['vdd']}"] + [f".param {name}={value}" for name, value in entry["params"].items()]
        vdd = float(entry["vdd"])
    except (KeyError, AttributeError, TypeError, ValueError) as error:
        raise ParameterError(f"corner {corner} of {limits} cannot be read ({error!r})") from None
    if not model.is_file():
        raise ParameterError(f"no model file {model} for corner {corner}")
    path.write_text("\n".join(lines) + "\n")
    return vdd


def header_seed(path):
    """Seed of a header that signoff wrote, from its '.option seed=N' line."""
    seeds = re.findall(r"(?m)^\.option seed=(\d+) *$", Path(path).read_text())
    if len(seeds) != 1:
        raise ParameterError(f"{path} has {len(seeds)} seed lines, not one")
    return int(seeds[0])


def corner_tables(corner, netlist, folder, seed):
    """Both delay tables in ps at a corner of the limits file, from the cells run alone in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    vdd = corner_header(corner, header, seed)
    report(f"cells run at corner {corner} in {folder}")
    results = run_all([("cells", decks.cells_deck(header, netlist), folder)])
    line, deskew, _, _, _ = naming(RUN_PARAMETERS["cells"],
                                   lambda: delay_tables(waves.load_wrdata(folder / "cells" / "cells.txt"), vdd))
    report(f"corner {corner}: dqs_delay_table to {line[-1]:.3f} ps, deskew_table to {deskew[-1]:.3f} ps, "
           f"{results['cells'][1]:.1f} s CPU")
    return check_value("dqs_delay_table", line), check_value("deskew_table", deskew)


def replace_tables(source, target, line, deskew, note):
    """Copy a parameter file with both delay tables replaced and note added to its comment."""
    text = Path(source).read_text()
    values = parse_params(text)
    values["dqs_delay_table"], values["deskew_table"] = line, deskew
    comment = [entry.removeprefix("#").removeprefix(" ") for entry in text.splitlines() if entry.startswith("#")]
    target = Path(target)
    target.write_text(format_params(values, "\n".join(comment + [note])))
    parse_params(target.read_text())
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m readpath.params")
    parser.add_argument("--no-table-check", action="store_true",
                        help="leave out the runs of the delay line and deskew benches that check both tables")
    arguments = parser.parse_args(argv)
    header, netlist, folder, vdd, corner = environment()

    # Check runs
    if arguments.no_table_check:
        codes = None
        report("delay table check left out (--no-table-check)")
    elif os.environ.get("PARAMS_FULL_TABLES"):
        codes = {table: range(LENGTHS[table]) for table in decks.TABLE_BENCHES}
        report("delay table check at every code (PARAMS_FULL_TABLES)")
    else:
        codes = decks.TABLE_CODES
        report("delay table check at codes " + "; ".join(
            f"{table} {', '.join(map(str, table_codes))}" for table, table_codes in codes.items()))

    try:
        values, _, cpu, check = build(header, netlist, folder, vdd, corner, codes)
    except RunError as error:
        if error.name in RUN_PARAMETERS:
            raise SystemExit(f"params: {', '.join(RUN_PARAMETERS[error.name])} not measured, because {error}") from None
        raise SystemExit(f"params: the delay tables not checked, because {error}") from None
    except ParameterError as error:
        raise SystemExit(f"params: {error}") from None
    for name, _, _ in PARAMETERS:
        print("\n".join(summary(name, values[name])))
    print(f"cpu_seconds = {cpu:.1f}")
    if check:
        for table, (code, error, count) in check.items():
            report(f"{table}: structural table {error:+.3f} ps from the transistor run at code {code}, "
                   f"its largest difference over {count} codes")
        print(f"delay_table_error_ps = {largest_error(check):.3f}")


if __name__ == "__main__":
    main()
