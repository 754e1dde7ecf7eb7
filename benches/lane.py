#!/usr/bin/env python3
# Lane bench

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readpath import burst, energy, eye, prbs, slice, waves  # noqa: E402

UI = burst.UI
DESKEW_CODE = 32
AGGRESSOR_SEED = 0x35
STANDIN = "--standin" in sys.argv[1:]


def report(message):
    print(f"lane: {message}", flush=True)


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


def stimulus(read, aggressor):
    lines = ["* Bench DRAM drivers and channels"]
    lines += driver_lines("dq", *burst.dq_controls(read), "dq_far")
    lines += driver_lines("agg", *burst.dq_controls(aggressor), "agg_far")
    lines += driver_lines("dqs_t", *burst.dqs_controls(read, "t"), "dqs_t_far")
    lines += driver_lines("dqs_c", *burst.dqs_controls(read, "c"), "dqs_c_far")
    lines += ["Xch_dq dq_far dq agg_far agg chan_dq",
              "Xch_t dqs_t_far dqs_t chan_single",
              "Xch_c dqs_c_far dqs_c chan_single",
              "Xpad_agg agg 0 pad_term"]
    opening = read.start + 1.5e-9
    closing = read.toggle_stop + 1.5e-9
    lines += ["* Gate, reference and supplies",
              f"Vgate gate_en 0 pwl(0 0 {opening:.4e} 0 {opening + 25e-12:.4e} {{vdd}} {closing:.4e} {{vdd}} {closing + 25e-12:.4e} 0)",
              "Vvref vref_source 0 0.114", "Rvref vref_source vref 50", "Cvref vref 0 1p",
              "Iref iref 0 20u", "Vdd vdd 0 {vdd}"]
    return lines


def slice_deck(title, header, netlist, read, codes, probes):
    aggressor = burst.Burst(prbs.prbs7(len(read.data), seed=AGGRESSOR_SEED), start=read.start,
                            static_pre=read.static_pre, static_post=read.static_post)
    stop = read.release + 0.2e-9
    lines = [title] + slice.includes(header, netlist, standin=STANDIN) + stimulus(read, aggressor) + slice.slice_lines(codes)
    lines += [f".tran 1p {stop:.4e} 0 1p", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata waves.txt " + " ".join(probes), f"echo {slice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


PROBES = ["v(dq)", "v(vref)", "v(xslice.sum_e_p)", "v(xslice.sum_e_n)", "v(xslice.sum_o_p)", "v(xslice.sum_o_n)",
          "v(xslice.ck_e)", "v(xslice.ck_o)", "v(nib_clk)", "v(nibble_0)", "v(nibble_1)", "v(nibble_2)",
          "v(nibble_3)", "v(err_0)", "v(err_1)", "i(vdd)"]


def run_slice(folder, name, title, header, netlist, read, codes):
    slice.run(slice_deck(title, header, netlist, read, codes, PROBES), folder / name, name)
    return waves.load_wrdata(folder / name / "waves.txt")


# DAC weights

def dac_deck(header, netlist, vdd):
    lines = ["* DAC weights at the summer output"] + slice.includes(header, netlist, bench=False, standin=STANDIN)
    lines += ["Vdd vdd 0 {vdd}", "Iref iref 0 20u", "Vdq dq 0 0.114", "Vref vref 0 0.114",
              "Xbias iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd 0 bias",
              "Xsum dq vref outp outn vbp_sum vbn vcm_ref vdd 0 summer",
              "Vd1 d1 0 0", "Vd1b d1b 0 {vdd}", "Vs1 s1 0 0", "Vd2 d2 0 0", "Vd2b d2b 0 {vdd}", "Vts ts 0 0",
              "Vhi hi 0 {vdd}",
              "Xtap1 outp outn d1 d1b s1 hi hi hi hi hi vbp_tap1 vdd 0 tap_dac",
              "Xtap2 outp outn d2 d2b s1 hi hi hi hi hi vbp_tap vdd 0 tap_dac",
              "Xtrim outp outn ts hi hi hi hi hi hi hi vbp_trim vdd 0 trim_dac",
              ".control"]
    steps = [("base", []),
             ("tap1", [f"alter vd1 dc = {vdd:g}", "alter vd1b dc = 0"]),
             ("tap2", ["alter vd1 dc = 0", f"alter vd1b dc = {vdd:g}", f"alter vd2 dc = {vdd:g}", "alter vd2b dc = 0"]),
             ("trim", ["alter vd2 dc = 0", f"alter vd2b dc = {vdd:g}", f"alter vts dc = {vdd:g}"])]
    for name, changes in steps:
        lines += changes + ["op", "let swing = v(outp) - v(outn)", f'echo "dac {name} $&swing"']
    lines += [f"echo {slice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_weights(folder, header, netlist, vdd):
    """Summer output step per LSB of tap one, of the other taps and of the trim DAC."""
    text = slice.run(dac_deck(header, netlist, vdd), folder / "dac", "dac")
    values = {}
    for name in ("base", "tap1", "tap2", "trim"):
        found = [line.split()[2] for line in text.splitlines() if line.startswith(f"dac {name} ")]
        if len(found) != 1:
            raise RuntimeError(f"DAC run printed {len(found)} values of {name}")
        values[name] = float(found[0]) - (values["base"] if name != "base" else 0)
    # A positive weight with a previous one steers to outn, so d toggling from 0 to 1 lowers the output.
    tap1, tap2 = -values["tap1"] / 2 / 31, -values["tap2"] / 2 / 31
    trim = values["trim"] / 2 / 127 * -1
    if min(tap1, tap2) <= 0 or trim <= 0:
        raise RuntimeError(f"DAC weights have the wrong sign: tap1 {tap1:g}, taps {tap2:g}, trim {trim:g} V/LSB")
    return {"tap1": tap1, "tap": tap2, "trim": trim}


# Clock path timing

def edge_after(columns, probe, start, count, level):
    edges = waves.crossings(columns["time"], columns[probe], level, "rise")
    edges = edges[edges > start]
    if edges.size < count:
        raise RuntimeError(f"{probe} rose {edges.size} times after {start:g} s, fewer than {count}")
    return edges


def strobe_delay(columns, read, vdd):
    """Delay from the DQS_t driver's rising edges to the even clock, averaged over edges 9 to 16 of the burst."""
    edges = edge_after(columns, "v(xslice.ck_e)", read.toggle_start, 16, vdd / 2)
    launched = read.toggle_start + 2 * UI * np.arange(16)
    # Pair each clock edge with the latest driver edge before it, so that a delay above one period is kept whole.
    first = int(np.searchsorted(launched, edges[0]) - 1)
    if first < 0:
        raise RuntimeError("the even clock rose before the first strobe edge was launched")
    delays = edges[8:16] - read.toggle_start - 2 * UI * (np.arange(8, 16) - first)
    return float(delays.mean())


def timing_table(folder, header, netlist, vdd, codes, points):
    read = burst.Burst(np.zeros(16, int), start=0.2e-9, static_pre=1.8e-9, static_post=0.3e-9)
    table = []
    for code in points:
        report(f"strobe path at delay code {code}")
        columns = run_slice(folder, f"timing{code}", f"* Strobe delay at code {code}", header, netlist, read,
                            dict(codes, dly=code))
        table.append(strobe_delay(columns, read, vdd))
    return np.array(points), np.array(table)


def pick_delay_code(points, delays, wanted):
    """Code whose delay is congruent to wanted modulo one UI, interpolating the table."""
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


def pulse_run(folder, header, netlist, codes):
    data = np.zeros(48, int)
    data[8] = 1
    data[24:40] = 1
    read = burst.Burst(data, start=0.2e-9, static_pre=1.8e-9, static_post=0.3e-9)
    report("pulse response and levels at the summer outputs")
    return read, run_slice(folder, "pulse", "* Pulse response", header, netlist, read, codes)


def pulse_cursors(read, columns, delay):
    """Peak time after the launch, cursors at the chosen sampling phase, and both long-run levels."""
    time, swing = columns["time"], differential(columns, "e")
    launch = read.data_start + 8 * UI
    before = (time > launch - 1e-9) & (time < launch)
    low = float(np.median(swing[before]))
    window = (time > launch) & (time < launch + 14 * UI)
    peak = float(time[window][np.argmax(swing[window])] - launch)
    sample_at = launch + delay + round((peak - delay) / UI) * UI
    cursors = waves.sample(time, swing, sample_at + UI * np.arange(0, 6)) - low
    last_one = read.data_start + 39 * UI + (sample_at - launch)
    high = float(waves.sample(time, swing, [last_one])[0])
    return peak, cursors, low, high


def sign_code(weight, lsb, limit):
    return int(np.clip(round(weight / lsb), -limit, limit))


# Decoding and figures

def received_bits(columns, vdd):
    edges = waves.crossings(columns["time"], columns["v(nib_clk)"], vdd / 2, "rise")
    nibbles = [waves.sample(columns["time"], columns[f"v(nibble_{bit})"], edges) > vdd / 2 for bit in range(4)]
    return np.column_stack(nibbles).astype(int).ravel()


def sampled_swings(columns, vdd, start, stop):
    """Summer output at every even and odd clock edge in [start, stop], in time order."""
    instants, values = [], []
    for side in ("e", "o"):
        edges = waves.crossings(columns["time"], columns[f"v(xslice.ck_{side})"], vdd / 2, "rise")
        edges = edges[(edges > start) & (edges < stop)]
        instants.append(edges)
        values.append(waves.sample(columns["time"], differential(columns, side), edges))
    order = np.argsort(np.concatenate(instants))
    return np.concatenate(instants)[order], np.concatenate(values)[order]


def handoff_margins(columns, vdd, start, stop):
    """Setup and hold of the nibble and error outputs against the rising edge of nib_clk."""
    time = columns["time"]
    clock = waves.crossings(time, columns["v(nib_clk)"], vdd / 2, "rise")
    edges = [waves.crossings(time, columns[f"v({name})"], vdd / 2, edge)
             for name in ("nibble_0", "nibble_1", "nibble_2", "nibble_3", "err_0", "err_1") for edge in ("rise", "fall")]
    edges = np.concatenate(edges)
    return waves.edge_margins(edges[(edges > start) & (edges < stop)], clock)


def main():
    header, netlist, folder, vdd, corner = environment()
    report(f"corner {corner}, work in {folder}")
    weights = dac_weights(folder, header, netlist, vdd)
    report("summer output per LSB: tap one {tap1:.3e} V, taps two to four {tap:.3e} V, trim {trim:.3e} V".format(**weights))

    codes = {"dsk": DESKEW_CODE}
    points, delays = timing_table(folder, header, netlist, vdd, codes, [0, 64, 127])
    report("strobe delay " + ", ".join(f"code {c}: {d * 1e12:.1f} ps" for c, d in zip(points, delays)))

    read, columns = pulse_run(folder, header, netlist, dict(codes, dly=0))
    peak, _, _, _ = pulse_cursors(read, columns, delays[0])
    code, miss, delay = pick_delay_code(points, delays, peak)
    codes["dly"] = code
    peak, cursors, low, high = pulse_cursors(read, columns, delay)
    report(f"pulse peak {peak * 1e12:.1f} ps after launch, delay code {code} ({miss * 1e12:+.1f} ps from it)")
    report("cursors " + " ".join(f"{value * 1e3:.1f}" for value in cursors) + " mV, levels "
           f"{low * 1e3:.1f} and {high * 1e3:.1f} mV")

    # A pulse cursor h needs a weight of h/2 against a decision of +-1.
    for tap in range(1, 5):
        lsb = weights["tap1"] if tap == 1 else weights["tap"]
        codes[f"tap{tap}"] = sign_code(cursors[tap] / 2, lsb, 31)
    trim = -sign_code((low + high) / 2, weights["trim"], 127)
    codes["trim_e"] = codes["trim_o"] = trim
    report("codes " + ", ".join(f"{name} {value}" for name, value in codes.items()))

    data = prbs.prbs7(144)
    read = burst.Burst(data)
    report(f"lane with {data.size} PRBS7 bits")
    columns = run_slice(folder, "lane", "* Lane", header, netlist, read, codes)

    sent = read.dq_bits()
    data_first, data_last = 2 * read.toggle_cycles_pre, 2 * read.toggle_cycles_pre + data.size
    received = received_bits(columns, vdd)
    _, _, offset = prbs.compare(received, sent, data.size - 16)
    errors, bits = prbs.count_window(received, sent, offset, data_first, data_last)

    instants, swings = sampled_swings(columns, vdd, read.toggle_start, read.toggle_stop + 1e-9)
    _, _, lag = prbs.compare((swings > 0).astype(int), sent, data.size - 16)
    index = np.arange(swings.size) + lag
    inside = (index >= data_first) & (index < data_last)
    eye_dfe = eye.eye_height(swings[inside], sent[index[inside]])

    setup, hold = handoff_margins(columns, vdd, read.data_start, read.toggle_stop + 1e-9)
    energy_bit = energy.energy_per_bit(columns["time"], -columns["i(vdd)"], vdd, read.data_start, read.data_stop, UI)

    print(f"prbs_errors = {errors}")
    print(f"prbs_bits = {bits}")
    print(f"eye_dfe_mv = {eye_dfe * 1e3:.2f}")
    print(f"energy_pj_per_bit = {energy_bit * 1e12:.4f}")
    print(f"nibble_setup_ps = {setup * 1e12:.1f}")
    print(f"nibble_hold_ps = {hold * 1e12:.1f}")
    print(f"delay_code = {codes['dly']}")
    print(f"tap1_code = {codes['tap1']}")
    print(f"trim_code = {trim}")


if __name__ == "__main__":
    main()
