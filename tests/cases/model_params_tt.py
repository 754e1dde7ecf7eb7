#!/usr/bin/env python3
# Typical-corner model parameters for the model's own tests

import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

UI = 125.0
SAMPLES_PER_UI = 32
SAMPLES = 24 * SAMPLES_PER_UI
SAMPLE = UI / SAMPLES_PER_UI
OUTPUT = Path(__file__).resolve().parent / "model_params_tt.txt"

# Pad levels and pulse cursors at the typical corner (Channel, Results), in volts
LEVEL_LOW = 0.0
LEVEL_HIGH = 0.227
PRE_CURSOR = 4.7e-3
MAIN_CURSOR = 129.4e-3
POST_CURSORS = [34.9e-3, 15.9e-3, 8.4e-3, 5.3e-3, 4.1e-3]
MAIN_AT = 500.0
CROSSTALK_PEAK = 6.4e-3
CROSSTALK_AT = 430.0
CROSSTALK_WIDTH = 25.0

# Scalars, each with the figure it comes from
SCALARS = [
    ("vref", 0.114, "Datasheet, Pins: about 114 mV"),
    ("level_low", LEVEL_LOW, "Channel, Subcircuits: driver pulling down into 40 ohm"),
    ("level_high", LEVEL_HIGH, "Channel, Subcircuits: 227 mV at the typical corner"),
    ("summer_gain", 2.055, "Datasheet, Performance: summer_gain at tt"),
    ("summer_limit", 0.22, "Lane notes: long-run outputs -216 and +294 mV at 4.5 kohm loads, scaled to 3.9 kohm"),
    ("summer_tau_ps", 9.32, "Decision blocks notes: tau_ps at tt with 3.9 kohm loads"),
    ("summer_cm", 0.2, "Architecture, Levels: common mode held near 0.2 V"),
    ("tap1_lsb", 0.0068, "Lane notes: tap-one code 2 for a 33 mV cursor at tt, near 105 mV referred to DQ at full scale"),
    ("tap_lsb", 0.0021, "Architecture, Blocks: taps two to four +-32 mV referred to DQ, times the gain"),
    ("trim_lsb", 0.0023, "Datasheet, Performance: trim range about 140 mV referred to DQ over 127 codes, times the gain"),
    ("error_lsb", 0.0049, "Decision blocks notes: error threshold 607 and -634 mV at full scale, tt"),
    ("slicer_sensitivity", 0.002, "Decision blocks notes: the slicer decides 2 mV"),
    ("slicer_aperture_ps", 10.0, "Architecture, Budgets: 10 ps aperture"),
    ("slicer_delay_ps", 36.8, "Decision blocks notes: slicer 22.9 ps plus latch 13.9 ps at tt"),
    ("flop_delay_ps", 20.0, "Decision blocks notes: clk_q_ps at tt"),
    ("strobe_insertion_ps", 499.8, "Strobe path notes: 630.1 ps pad to ck_e at line 64 and deskew 32, less those codes"),
    ("strobe_duty_ps", 0.4, "DQS receiver notes: balanced error 0.40 ps at tt"),
    ("dqs_trim_ps", 1.3, "DQS receiver notes: a trim step moves the high time by about 1.3 ps at tt"),
    ("dqs_offset_ps", -1.0, "DQS receiver notes: -9.87 ps for +10 mV and 10.56 ps for -10 mV at tt"),
]
DQS_DELAY_RANGE = 172.27
DESKEW_RANGE = 85.65


def step_rise():
    """Pad voltage after a rising edge, through the cumulative pulse cursors."""
    tail_count = 14
    tail_sum = LEVEL_HIGH - LEVEL_LOW - PRE_CURSOR - MAIN_CURSOR - sum(POST_CURSORS)
    ratios = np.linspace(0.5, 0.99, 4901)
    sums = [POST_CURSORS[-1] * sum(r ** m for m in range(1, tail_count + 1)) for r in ratios]
    ratio = ratios[int(np.argmin(np.abs(np.array(sums) - tail_sum)))]
    cursors = [PRE_CURSOR, MAIN_CURSOR] + POST_CURSORS + [POST_CURSORS[-1] * ratio ** m for m in range(1, tail_count + 1)]
    times = [0.0, MAIN_AT - 2 * UI] + [MAIN_AT + (k - 1) * UI for k in range(len(cursors))]
    levels = [0.0, 0.0] + list(np.cumsum(cursors))
    levels[-1] = LEVEL_HIGH - LEVEL_LOW
    curve = PchipInterpolator(times, levels)
    sample_times = np.arange(SAMPLES) * SAMPLE
    return LEVEL_LOW + np.where(sample_times < times[-1], curve(np.minimum(sample_times, times[-1])), levels[-1])


def crossing_delay(rise, fall):
    """Time from a driver edge to the crossing of mid-level in a steady 4 GHz strobe.

    A toggling strobe crosses mid-level once a UI, so each edge is given the crossing nearest the
    mid-level point of its own step.
    """
    middle = (LEVEL_LOW + LEVEL_HIGH) / 2
    wave = np.full(3 * SAMPLES, LEVEL_LOW)
    for edge in range(48):
        start = edge * SAMPLES_PER_UI
        delta = rise - LEVEL_LOW if edge % 2 == 0 else fall - LEVEL_HIGH
        wave[start:start + SAMPLES] += delta
        wave[start + SAMPLES:] += delta[-1]
    own = int(np.argmax(rise >= middle)) * SAMPLE
    delays = []
    for edge, sign in ((32, 1), (33, -1)):
        times = (np.arange(wave.size) - edge * SAMPLES_PER_UI) * SAMPLE
        level = sign * (wave - middle)
        found = np.nonzero((level[:-1] < 0) & (level[1:] >= 0))[0]
        crossings = times[found] + SAMPLE * -level[found] / (level[found + 1] - level[found])
        delays.append(float(crossings[np.argmin(np.abs(crossings - own))]))
    return delays


def table_line(name, values):
    return f"{name} {len(values)} " + " ".join(f"{value:.9g}" for value in values)


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT
    rise = step_rise()
    fall = LEVEL_HIGH - (rise - LEVEL_LOW)
    times = np.arange(SAMPLES) * SAMPLE
    crosstalk = -CROSSTALK_PEAK * np.exp(-0.5 * ((times - CROSSTALK_AT) / CROSSTALK_WIDTH) ** 2)
    rise_crossing, fall_crossing = crossing_delay(rise, fall)
    lines = [
        "# Typical-corner figures typed by hand from the Datasheet (whole run of commit f4dccf9), the Channel "
        "document and the block notes, for the model's own tests and the one-lane LMS bench, which checks the logic "
        "and not the circuit. The eight-lane logic bench makes its own parameters.",
        "# Generated by tests/cases/model_params_tt.py, which holds the typed figures and computes the four "
        "response tables and the two DQS pad delays from the channel cursors.",
    ]
    for name, value, source in SCALARS:
        lines.append(f"# {source}")
        lines.append(f"{name} {value:.9g}")
    lines.append("# Crossing of mid-level in a steady strobe, from the step tables below")
    lines.append(f"dqs_pad_rise_ps {rise_crossing:.4f}")
    lines.append(f"dqs_pad_fall_ps {fall_crossing:.4f}")
    lines.append("# Strobe path notes, Results: range_ps at tt, taken as even steps")
    lines.append(table_line("dqs_delay_table", np.arange(128) * DQS_DELAY_RANGE / 127))
    lines.append(table_line("deskew_table", np.arange(64) * DESKEW_RANGE / 63))
    lines.append("# Pulse cursors of the Channel results, summed and joined by a monotone cubic; falling edge mirrored")
    lines.append(table_line("step_rise", rise))
    lines.append(table_line("step_fall", fall))
    lines.append("# Crosstalk peak of the Channel results, opposite in sign to the aggressor's edge")
    lines.append(table_line("xtalk_rise", crosstalk))
    lines.append(table_line("xtalk_fall", -crosstalk))
    output.write_text("\n".join(lines) + "\n")
    print(f"model_params_tt: wrote {output}, pad crossing {rise_crossing:.2f} ps rising, "
          f"{fall_crossing:.2f} ps falling", flush=True)


if __name__ == "__main__":
    sys.exit(main())
