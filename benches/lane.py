#!/usr/bin/env python3
# Lane bench

import os
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readpath import bias_lines, burst, centre, dacs, energy, eye, prbs, slice, waves  # noqa: E402
from readpath.dacs import DAC_STATES, dac_weights  # noqa: E402,F401

UI = burst.UI
DESKEW_CODE = 32
AGGRESSOR_SEED = 0x35
STANDIN = "--standin" in sys.argv[1:]
STEP = 3e-12
FAST_STEP = 2e-12
FALLBACK_STEP = 2e-12
DATA_BITS = 128
READ_BITS = burst.LANE_READS
SINGLE_BITS = 16
IDLE = 0.05e-9
GATE_CLOSE = 1e-9
TAIL = 0.1e-9


def report(message):
    print(f"lane: {message}", flush=True)


def first_step(cscale):
    """Step ceiling for a corner's capacitor scale.

    At the fast corner a 3 ps ceiling stalled the solver, and so did 2.5 ps on the strobe delay run
    that carries the pulse, under both solver settings, after which every later run took 2 ps anyway.
    """
    if not cscale > 0:
        raise ValueError(f"cscale must be positive, got {cscale}")
    return STEP if cscale >= 1 else FAST_STEP


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"lane: {', '.join(missing)} not set; run this bench through signoff")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])


# Stimulus

def driver_lines(name, up, down, far):
    return [f"Vup_{name} up_{name} 0 {burst.pwl_text(up)}",
            f"Vdn_{name} dn_{name} 0 {burst.pwl_text(down)}",
            f"Xdrv_{name} up_{name} dn_{name} {far} dram_driver"]


def stimulus(read, aggressor, gate=True):
    lines = ["* Bench DRAM drivers and channels"]
    lines += driver_lines("dq", *burst.dq_controls(read), "dq_far")
    lines += driver_lines("agg", *burst.dq_controls(aggressor), "agg_far")
    lines += driver_lines("dqs_t", *burst.dqs_controls(read, "t"), "dqs_t_far")
    lines += driver_lines("dqs_c", *burst.dqs_controls(read, "c"), "dqs_c_far")
    lines += ["Xch_dq dq_far dq agg_far agg chan_dq",
              "Xch_t dqs_t_far dqs_t chan_single",
              "Xch_c dqs_c_far dqs_c chan_single",
              "Xpad_agg agg 0 pad_term"]
    # The gate opens 1.5 ns before the toggling preamble (1.5 ns into a whole static preamble) and
    # closes 1 ns into the static postamble. A short run or a settled read opens it 0.2 ns after its start.
    opening = max(read.start + 0.2e-9, read.toggle_start - 1.5e-9)
    closing = gate_closing(read)
    if gate:
        gate_source = f"Vgate gate_en 0 pwl(0 0 {opening:.4e} 0 {opening + 25e-12:.4e} {{vdd}} {closing:.4e} {{vdd}} {closing + 25e-12:.4e} 0)"
    else:
        gate_source = "Vgate gate_en 0 0"
    lines += ["* Gate, reference and supplies", gate_source,
              "Vvref vref_source 0 0.114", "Rvref vref_source vref 50", "Cvref vref 0 1p",
              "Iref iref 0 20u", "Vdd vdd 0 {vdd}"]
    return lines


def gate_closing(read):
    return read.toggle_stop + min(GATE_CLOSE, read.static_post / 2)


def stop_time(read):
    """End of a run: 0.1 ns into the static postamble, or its end.

    No figure reads later. The last data bit reaches the nibbles about 0.7 ns before the toggling
    postamble ends, and the release of the strobe that follows belongs to the gate's own bench.
    A read's gate closes after the run has ended.
    """
    return read.toggle_stop + min(TAIL, read.static_post)


# Solver settings, tried in turn on a run whose time step fails. The cells' start-state nodesets
# bring every operating point through the direct Newton iteration, so no shunt is needed.
SOLVERS = [".options klu"]


def stepped_code(lines, field, steps, edge=burst.EDGE):
    """Replace the static sources of an unsigned code field with ones that step through codes.

    steps holds (time, code) pairs, the first at time zero. Every bit changes with the given edge.
    """
    if not steps or steps[0][0] != 0 or any(later <= earlier for (earlier, _), (later, _) in zip(steps, steps[1:])):
        raise ValueError("code steps must start at time zero and rise in time")
    width = next((size for name, size, signed in slice.FIELDS if name == field and not signed), None)
    if width is None:
        raise ValueError(f"{field!r} is not an unsigned code field")
    if any(not 0 <= code < 1 << width for _, code in steps):
        raise ValueError(f"a code of {field} is out of range")
    prefix = f"Vcode_{field}_"
    kept = [line for line in lines if not line.startswith(prefix)]
    if len(lines) - len(kept) != width:
        raise ValueError(f"the deck holds {len(lines) - len(kept)} sources of {field}, not {width}")
    stepped = []
    for bit in range(width):
        levels = [(code >> bit) & 1 for _, code in steps]
        points = [(0.0, levels[0])]
        for (time, _), level in zip(steps[1:], levels[1:]):
            if level != points[-1][1]:
                points += [(time, points[-1][1]), (time + edge, level)]
        text = " ".join(f"{time:.4e} {'{vdd}' if level else '0'}" for time, level in points)
        stepped.append(f"{prefix}{bit} {field}_{bit} 0 pwl({text})")
    return kept + stepped


def slice_deck(title, header, netlist, read, codes, probes, gate=True, step=STEP, solver=SOLVERS[0], aggressor=None,
               stop=None, delay_steps=None):
    if aggressor is None:
        aggressor = prbs.prbs7(len(read.data), seed=AGGRESSOR_SEED)
    if len(aggressor) != len(read.data):
        raise ValueError(f"the aggressor carries {len(aggressor)} bits against {len(read.data)} on DQ")
    aggressor = burst.Burst(np.asarray(aggressor, int), start=read.start, static_pre=read.static_pre,
                            static_post=read.static_post, settled=read.settled)
    stop = stop_time(read) if stop is None else stop
    code_lines = slice.slice_lines(codes)
    if delay_steps is not None:
        code_lines = stepped_code(code_lines, "dly", delay_steps)
    lines = [title] + slice.includes(header, netlist, standin=STANDIN) + stimulus(read, aggressor, gate) + code_lines
    # A 3 ps ceiling, because at 4 ps and above the solver stalls (timestep too small, named at a node
    # of the DQ channel), and at the fast corner even 3 ps can, so a stalled run is repeated at 2 ps.
    lines += [solver, f".tran {step:g} {stop:.4e}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata waves.txt " + " ".join(probes), f"echo {slice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


PROBES = ["v(dq)", "v(vref)", "v(xslice.sum_e_p)", "v(xslice.sum_e_n)", "v(xslice.sum_o_p)", "v(xslice.sum_o_n)",
          "v(xslice.ckb_e)", "v(xslice.ckb_o)", "v(nib_clk)", "v(nibble_0)", "v(nibble_1)", "v(nibble_2)",
          "v(nibble_3)", "v(err_0)", "v(err_1)", "i(vdd)"] + [bias_lines.probe(line) for line in bias_lines.LINES]


def slice_job(folder, name, title, header, netlist, read, codes, gate=True, step=STEP, solver=SOLVERS[0],
              aggressor=None, stop=None, delay_steps=None):
    deck = slice_deck(title, header, netlist, read, codes, PROBES, gate, step, solver, aggressor, stop, delay_steps)
    return deck, folder / name, name


def attempts(step):
    """Ceilings and solver settings in the order they are tried."""
    plan = [(step, solver) for solver in SOLVERS] + [(FALLBACK_STEP, solver) for solver in SOLVERS]
    return [entry for index, entry in enumerate(plan) if entry not in plan[:index]]


def run_with_retry(make_jobs, step=STEP, runner=None):
    """Run the jobs that make_jobs(step, solver) returns side by side, and run again each one that the solver stopped.

    A run stopped by its operating point or by a stalled time step is started again at once, alone,
    with the next solver setting and then the finer ceiling, while the others run on. Any other
    failure stops the bench once the runs already started have ended. Returns the texts of the runs,
    in order, and the finest ceiling that served.
    """
    runner = runner or slice.run_collect
    plan = attempts(step)
    count = len(make_jobs(*plan[0]))
    results, ceilings, failures = [None] * count, [None] * count, [None] * count
    stop = threading.Event()

    # Run one job through the plan
    def chain(index):
        for number, (ceiling, solver) in enumerate(plan):
            if stop.is_set():
                return
            job = make_jobs(ceiling, solver)[index]
            outcome = runner([job])[0]
            if not isinstance(outcome, Exception):
                results[index], ceilings[index] = outcome, ceiling
                return
            if "timestep too small" not in str(outcome).lower():
                failures[index] = outcome
                stop.set()
                return
            if number + 1 < len(plan):
                # Leave out the solver's message, because sign-off would read it as an error of this bench.
                following = plan[number + 1]
                report(f"the solver stopped in {job[2]}; running it again with '{following[1]}' and a "
                       f"{following[0] * 1e12:g} ps ceiling")
        failures[index] = RuntimeError(f"the solver stopped in {job[2]} at every ceiling and setting")
        stop.set()

    threads = [threading.Thread(target=chain, args=(index,)) for index in range(count)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    for failure in failures:
        if failure is not None:
            raise failure
    if any(result is None for result in results):
        raise RuntimeError("a run neither ended nor failed")
    return results, min(ceilings)


def columns_of(folder, name):
    return waves.load_wrdata(folder / name / "waves.txt")


# DAC weights

def dac_deck(header, netlist):
    return dacs.dac_deck(header, netlist, standin=STANDIN)


# Clock path timing

def strobe_phase(columns, read, vdd, window, least=4):
    """Delay from the DQS_t driver's rising edges to the even slicer's firing edge, modulo one strobe period.

    Only its phase against the data matters, and the insertion delay can pass a whole period. It is
    averaged on the circle over the firing edges inside window, given in s after the toggling starts.
    """
    clock = firing_edges(columns, "e", vdd) - read.toggle_start
    clock = clock[(clock > window[0]) & (clock < window[1])]
    if clock.size < least:
        raise RuntimeError(f"the even slicer fired {clock.size} times from {window[0] * 1e9:.2f} to "
                           f"{window[1] * 1e9:.2f} ns into the toggling strobe, fewer than {least}")
    period = 2 * UI
    angle = np.angle(np.mean(np.exp(2j * np.pi * clock / period)))
    return float(angle % (2 * np.pi) / (2 * np.pi) * period)


# The strobe delay run steps the delay line through its codes. Each code is read once the edges that
# passed the line before its step have left the slicers, and the first once the strobe has settled
# from its static preamble.
TIMING_CODES = [0, 64, 127]
TIMING_SWITCH = [0.0, 3.5e-9, 5.25e-9]
TIMING_WINDOWS = [(2.0e-9, 3.5e-9), (4.25e-9, 5.25e-9), (6.0e-9, 7.0e-9)]
TIMING_END = 7.05e-9

# The first code also carries a single pulse on DQ, whose peak sets the delay code.
PULSE_AT = 4
TIMING_BITS = np.array([0] * PULSE_AT + [1] + [0] * 51)
TIMING_READ = burst.Burst(TIMING_BITS, start=0.0, static_pre=0.3e-9, toggle_cycles_pre=2, toggle_cycles_post=0,
                          static_post=0.6e-9, settled=True)

# The pulse run at the chosen code adds a run of ones and a single zero after it, for the trim.
ONES_LAST, DIP_AT = 29, 30
PULSE_BITS = np.array([0] * PULSE_AT + [1] + [0] * 9 + [1] * 16 + [0] + [1] * 7)
PULSE_READ = burst.Burst(PULSE_BITS, start=0.0, static_pre=0.3e-9, toggle_cycles_pre=2, toggle_cycles_post=0,
                         static_post=0.6e-9, settled=True)
PULSE_WINDOW = (2.0e-9, float("inf"))
# The single zero is sampled about one pulse peak (0.5 to 0.6 ns) after its launch.
PULSE_END = PULSE_READ.data_start + DIP_AT * UI + 0.8e-9


def timing_job(folder, header, netlist, codes, step=STEP, solver=SOLVERS[0]):
    """Strobe delay run through every timing code, every tap at zero."""
    steps = [(TIMING_READ.toggle_start + time if time else 0.0, code) for time, code in zip(TIMING_SWITCH, TIMING_CODES)]
    return slice_job(folder, "timing", "* Strobe delay at codes " + ", ".join(map(str, TIMING_CODES)), header, netlist,
                     TIMING_READ, dict(codes, dly=TIMING_CODES[0]), step=step, solver=solver,
                     stop=TIMING_READ.toggle_start + TIMING_END, delay_steps=steps)


def timing_table(columns, vdd):
    """Strobe delay against code, unwrapped on the assumption that neighbouring points differ by under a period."""
    phases = [strobe_phase(columns, TIMING_READ, vdd, window) for window in TIMING_WINDOWS]
    return np.array(TIMING_CODES), np.unwrap(np.array(phases), period=2 * UI)


def pick_delay_code(points, delays, wanted):
    """Code whose delay is congruent to wanted modulo one UI, interpolating the table."""
    if len(points) < 2 or np.any(np.diff(points) <= 0) or len(delays) != len(points):
        raise ValueError("the delay table needs rising codes and one delay for each")
    best = None
    for code in range(int(points[0]), int(points[-1]) + 1):
        delay = float(np.interp(code, points, delays))
        miss = (delay - wanted + UI / 2) % UI - UI / 2
        if best is None or abs(miss) < abs(best[1]):
            best = (code, miss, delay)
    return best


# Pulse response and levels

def differential(columns, side):
    return columns[f"v(xslice.sum_{side}_p)"] - columns[f"v(xslice.sum_{side}_n)"]


def pulse_peak(read, columns):
    """Level before the pulse, and the pulse's peak time after its launch.

    The peak is searched over 8 UI, ahead of the run of ones that follows the pulse.
    """
    time, swing = columns["time"], differential(columns, "e")
    launch = read.data_start + PULSE_AT * UI
    before = (time > launch - 0.5e-9) & (time < launch)
    if np.count_nonzero(before) < 2:
        raise RuntimeError("the record holds no level ahead of the pulse")
    low = float(np.median(swing[before]))
    window = (time > launch) & (time < launch + 8 * UI)
    return low, waves.pulse_centre(time[window], swing[window] - low) - launch


def pulse_cursors(read, columns, delay):
    """Peak time after launch, cursors at the sampling phase, both long-run levels, and the level of
    the single zero that follows the run of ones.

    The strobe is edge-aligned with the data at the DRAM and has the same channel, so an even or odd
    clock edge lands delay (modulo one UI) after each bit is launched.
    """
    time, swing = columns["time"], differential(columns, "e")
    launch = read.data_start + PULSE_AT * UI
    low, peak = pulse_peak(read, columns)
    # Read each cursor just ahead of the firing instant, because the slicers' kickback lands on it.
    sample_at = launch + delay + round((peak - delay) / UI) * UI - waves.SLICER_KICK_LEAD
    cursors = waves.sample(time, swing, sample_at + UI * np.arange(0, 6)) - low
    high, dip = waves.sample(time, swing, sample_at + (np.array([ONES_LAST, DIP_AT]) - PULSE_AT) * UI)
    return peak, cursors, low, float(high), float(dip)


def eye_centre(low, main_cursor, dip):
    """Midway between a single one after zeros and a single zero after ones, with the taps at zero.

    The taps add and take away the same amount at these two bits, so this is the centre of the eye
    that they open. The summer compresses one side more than the other, so the midpoint of the two
    long-run levels can lie tens of millivolts away from it.
    """
    return (low + main_cursor + dip) / 2


def sign_code(weight, lsb, limit):
    return int(np.clip(round(weight / lsb), -limit, limit))


# Decoding and figures

def received_bits(columns, vdd):
    edges = waves.crossings(columns["time"], columns["v(nib_clk)"], vdd / 2, "rise")
    nibbles = [waves.sample(columns["time"], columns[f"v(nibble_{bit})"], edges) > vdd / 2 for bit in range(4)]
    return np.column_stack(nibbles).astype(int).ravel()


def firing_edges(columns, side, vdd):
    """Instants at which a slicer fires: the fall of its own clock ckb, which turns its tail on."""
    return waves.crossings(columns["time"], columns[f"v(xslice.ckb_{side})"], vdd / 2, "fall")


def sampled_swings(columns, vdd, start, stop):
    """Summer output at every firing edge of the even and odd slicers in [start, stop], in time order,
    with the slicer ('e' or 'o') that fired."""
    instants, values, sides = [], [], []
    for side in ("e", "o"):
        edges = firing_edges(columns, side, vdd)
        edges = edges[(edges > start) & (edges < stop)]
        instants.append(edges)
        values.append(waves.sample(columns["time"], differential(columns, side), edges))
        sides.append(np.full(edges.size, side))
    order = np.argsort(np.concatenate(instants))
    return np.concatenate(instants)[order], np.concatenate(values)[order], np.concatenate(sides)[order]


def decided_bits(columns, read, vdd):
    """Firing edges of each slicer over the data of one read, with the bit sent at each.

    The edges are matched to the bits sent at the alignment that fits the summer's signs best.
    """
    sent = read.dq_bits()
    first = 2 * read.toggle_cycles_pre
    instants, swings, sides = sampled_swings(columns, vdd, read.toggle_start, read.toggle_stop + 1e-9)
    _, _, lag = prbs.compare((swings > 0).astype(int), sent, len(read.data))
    index = np.arange(instants.size) + lag
    inside = (index >= first) & (index < first + len(read.data))
    return {side: (instants[inside & (sides == side)], sent[index[inside & (sides == side)]]) for side in ("e", "o")}


def handoff_margins(columns, vdd, start, stop):
    """Setup and hold of the nibble and error outputs against the rising edge of nib_clk."""
    time = columns["time"]
    clock = waves.crossings(time, columns["v(nib_clk)"], vdd / 2, "rise")
    edges = [waves.crossings(time, columns[f"v({name})"], vdd / 2, edge)
             for name in ("nibble_0", "nibble_1", "nibble_2", "nibble_3", "err_0", "err_1") for edge in ("rise", "fall")]
    edges = np.concatenate(edges)
    return waves.edge_margins(edges[(edges > start) & (edges < stop)], clock)


def compare_read(columns, read, vdd):
    """Errors and bits compared over the data of one read, at the alignment that fits best."""
    sent = read.dq_bits()
    first = 2 * read.toggle_cycles_pre
    received = received_bits(columns, vdd)
    _, _, offset = prbs.compare(received, sent, sent.size - 16)
    return prbs.count_window(received, sent, offset, first, first + len(read.data))


def bias_windows(read):
    """Reference and measured windows of the bias lines in one read.

    The reference is the last 1 ns of the toggling preamble, by which time the strobe has toggled at
    the pads for a while. The measured window runs to the end of the toggling postamble, so that it
    covers the data's arrival through the channel.
    """
    return (read.data_start - UI * read.toggle_cycles_pre, read.data_start), (read.data_start, read.toggle_stop)


def main():
    header, netlist, folder, vdd, corner = environment()
    report(f"corner {corner}, work in {folder}")
    codes = {"dsk": DESKEW_CODE}
    report("block runs side by side: DAC weights, and the strobe delay stepped through codes "
           + ", ".join(str(code) for code in TIMING_CODES) + " with a pulse at the first")
    if not os.environ.get("SIGNOFF_CSCALE"):
        raise SystemExit("lane: SIGNOFF_CSCALE not set; run this bench through signoff")
    step = first_step(float(os.environ["SIGNOFF_CSCALE"]))
    texts, step = run_with_retry(lambda step, solver: [(dac_deck(header, netlist), folder / "dac", "dac"),
                                                       timing_job(folder, header, netlist, codes, step, solver)], step)

    weights = dac_weights(texts[0])
    report("summer output per LSB: tap one {tap1:.3e} V, taps two to four {tap:.3e} V, trim {trim:.3e} V".format(**weights))
    columns = columns_of(folder, "timing")
    points, delays = timing_table(columns, vdd)
    report("strobe delay " + ", ".join(f"code {c}: {d * 1e12:.1f} ps" for c, d in zip(points, delays)))

    _, peak = pulse_peak(TIMING_READ, columns)
    code, miss, _ = pick_delay_code(points, delays, peak)
    codes["dly"] = code
    report(f"summer peak {peak * 1e12:.1f} ps after launch, delay code {code} ({miss * 1e12:+.1f} ps from it)")

    # Read the cursors from a run at the chosen code, because the tap-one DACs switch on the other
    # slicer's decisions even at code zero, and their glitches must fall where they will in the lane.
    report(f"pulse response at delay code {code}")
    _, step = run_with_retry(lambda step, solver: [slice_job(folder, "pulse", f"* Pulse at delay code {code}", header,
                                                           netlist, PULSE_READ, codes, step=step, solver=solver,
                                                           stop=PULSE_END)], step)
    columns = columns_of(folder, "pulse")
    phase = strobe_phase(columns, PULSE_READ, vdd, PULSE_WINDOW)
    peak, cursors, low, high, dip = pulse_cursors(PULSE_READ, columns, phase)
    report("cursors " + " ".join(f"{value * 1e3:.1f}" for value in cursors) + " mV, levels "
           f"{low * 1e3:.1f} and {high * 1e3:.1f} mV, single one {(low + cursors[0]) * 1e3:.1f} mV, "
           f"single zero {dip * 1e3:.1f} mV")

    # A pulse cursor h needs a weight of h/2 against a decision of +-1.
    for tap in range(1, 5):
        lsb = weights["tap1"] if tap == 1 else weights["tap"]
        codes[f"tap{tap}"] = sign_code(cursors[tap] / 2, lsb, 31)
    trim = -sign_code(eye_centre(low, cursors[0], dip), weights["trim"], 127)
    codes["trim_e"] = codes["trim_o"] = trim
    report("codes " + ", ".join(f"{name} {value}" for name, value in codes.items()))

    # Split the PRBS into settled reads and a last burst after idle and the whole static preamble
    data, aggressor = prbs.prbs7(DATA_BITS), prbs.prbs7(DATA_BITS, seed=AGGRESSOR_SEED)
    settled = sum(READ_BITS)
    if DATA_BITS - settled != SINGLE_BITS:
        raise ValueError(f"reads of {READ_BITS} bits leave {DATA_BITS - settled} for the single burst, not {SINGLE_BITS}")
    reads = burst.split_reads(data[:settled], READ_BITS) + [burst.Burst(data[settled:], start=IDLE)]
    shares = [read.data for read in burst.split_reads(aggressor[:settled], READ_BITS)] + [aggressor[settled:]]
    names = [f"read{number}" for number in range(len(READ_BITS))] + ["single"]
    sizes = [len(read.data) for read in reads]
    report(f"{data.size} PRBS7 bits in reads of " + ", ".join(str(size) for size in READ_BITS)
           + f" bits and a single {SINGLE_BITS}-bit burst after idle, side by side")

    # Start the reads at the finest ceiling that the block runs needed
    def read_jobs(step, solver):
        return [slice_job(folder, name, f"* Read {name}", header, netlist, read, codes, step=step, solver=solver,
                          aggressor=share) for name, read, share in zip(names, reads, shares)]

    run_with_retry(read_jobs, step)
    records = [columns_of(folder, name) for name in names]

    # Count errors over every read
    counts = np.array([compare_read(columns, read, vdd) for columns, read in zip(records, reads)])
    errors, bits = (int(value) for value in counts.sum(axis=0))
    single_errors, single_bits = (int(value) for value in counts[-1])

    # Collect each slicer's decisions
    decided = [decided_bits(columns, read, vdd) for columns, read in zip(records, reads)]
    swings, sent = [], []
    for columns, sides in zip(records, decided):
        for side, (edges, values) in sides.items():
            swings.append(waves.sample(columns["time"], differential(columns, side), edges))
            sent.append(values)
    eye_dfe = eye.eye_height(np.concatenate(swings), np.concatenate(sent))

    # Find each phase's window around its own edges
    offsets = np.arange(-UI, UI + centre.STEP / 2, centre.STEP)
    windows = {}
    for side in ("e", "o"):
        margin = np.min([centre.window_margin(columns["time"], differential(columns, side), *sides[side], offsets)
                         for columns, sides in zip(records, decided)], axis=0)
        windows[side] = centre.open_window(offsets, margin)
    report("eye windows from the firing edges: even {:.1f} to {:+.1f} ps, odd {:.1f} to {:+.1f} ps".format(
        *(value * 1e12 for value in windows["e"] + windows["o"])))
    duty_diff = centre.centre_difference(windows["e"], windows["o"])

    # Take the handoff, energy and bias lines over every read
    margins = np.array([handoff_margins(columns, vdd, read.data_start, read.toggle_stop + 1e-9)
                        for columns, read in zip(records, reads)])
    setup, hold = margins.min(axis=0)
    energies = [energy.energy_per_bit(columns["time"], -columns["i(vdd)"], vdd, read.data_start, read.data_stop, UI)
                for columns, read in zip(records, reads)]
    energy_bit = float(np.average(energies, weights=sizes))
    excursions = bias_lines.excursions(records, [bias_windows(read) for read in reads])

    print(f"prbs_errors = {errors}")
    print(f"prbs_bits = {bits}")
    print(f"eye_dfe_mv = {eye_dfe * 1e3:.2f}")
    print(f"energy_pj_per_bit = {energy_bit * 1e12:.4f}")
    print(f"single_burst_errors = {single_errors}")
    print(f"single_burst_bits = {single_bits}")
    print(f"nibble_setup_ps = {setup * 1e12:.1f}")
    print(f"nibble_hold_ps = {hold * 1e12:.1f}")
    print(f"delay_code = {codes['dly']}")
    print(f"tap1_code = {codes['tap1']}")
    print(f"trim_code = {trim}")
    print(f"duty_centre_diff_ps = {duty_diff * 1e12:.1f}")
    for line, value in excursions.items():
        print(f"bias_excursion_mv_{line} = {value * 1e3:.2f}")


if __name__ == "__main__":
    main()
