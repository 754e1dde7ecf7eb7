#!/usr/bin/env python3
# Channel loss and crosstalk plot

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from readpath import sparams  # noqa: E402

UNIT_INTERVAL = 125e-12
RISE = 25e-12


def main():
    parser = argparse.ArgumentParser(description="Plot the channel's insertion loss and crosstalk.")
    parser.add_argument("--output", type=Path, default=ROOT / "plots" / "channel_loss.png")
    args = parser.parse_args()

    # Sweep the coupled pair
    print("AC sweep of chan_dq ...", flush=True)
    network = sparams.measure_sparams("chan_dq", ["in", "out", "agg_in", "agg_out"], 20e6, 8e9,
                                      [ROOT / "channel" / "channel.sp"])
    frequency = network.f / 1e9
    loss = -20 * np.log10(np.abs(network.s[:, 1, 0]))
    far = 20 * np.log10(np.abs(network.s[1:, 1, 2]))
    near = 20 * np.log10(np.abs(network.s[1:, 0, 2]))
    for target in (2, 4, 8):
        print(f"loss at {target} GHz: {np.interp(target, frequency, loss):.2f} dB")

    # Step the aggressor beside a quiet victim
    print("crosstalk transient ...", flush=True)
    body = sparams.driver_sources("victim", [0], UNIT_INTERVAL, RISE)
    body += sparams.driver_sources("aggressor", [0, 1], UNIT_INTERVAL, RISE)
    body += ["Xvictim up_victim dn_victim victim_far dram_driver",
             "Xaggressor up_aggressor dn_aggressor aggressor_far dram_driver",
             "Xline victim_far victim aggressor_far aggressor chan_dq",
             "Xvictim_term victim 0 pad_term", "Xaggressor_term aggressor 0 pad_term"]
    columns = sparams.bench_transient(ROOT, body, ["v(victim)"], 3e-9)
    crosstalk = columns["v(victim)"][np.argmax(np.abs(columns["v(victim)"]))]
    print(f"crosstalk peak at the victim pad: {crosstalk * 1e3:.2f} mV")

    # Pulse response at each corner
    corners = {"tt": ".param vddq=0.5 rscale=1 cscale=1", "ss": ".param vddq=0.475 rscale=1.15 cscale=1.15",
               "ff": ".param vddq=0.525 rscale=0.85 cscale=0.85"}
    for corner, parameters in corners.items():
        body = sparams.driver_sources("dq", [0, 1, 0], UNIT_INTERVAL, RISE)
        body += ["Xdriver up_dq dn_dq far dram_driver", "Xline far pad chan_single", "Xterm pad 0 pad_term"]
        columns = sparams.bench_transient(ROOT, body, ["v(pad)"], 5e-9, parameters=parameters)
        result = sparams.cursors(columns["time"] - UNIT_INTERVAL, columns["v(pad)"], UNIT_INTERVAL)
        print(f"{corner} pulse cursors from one before the main: "
              + " ".join(f"{value * 1e3:.1f}" for value in result["cursors"]) + " mV")

    # Draw
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(frequency, -loss, label="DQ insertion loss")
    axes.plot(frequency[1:], far, label=f"far-end crosstalk ({abs(crosstalk) * 1e3:.1f} mV step peak)")
    axes.plot(frequency[1:], near, label="near-end crosstalk")
    at_4ghz = np.interp(4, frequency, loss)
    axes.axvline(4, color="grey", linestyle=":")
    axes.annotate(f"{at_4ghz:.1f} dB at 4 GHz", (4, -at_4ghz), xytext=(4.3, -at_4ghz + 4),
                  arrowprops={"arrowstyle": "->"})
    axes.set_xlim(0, 8)
    axes.set_ylim(-60, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_title("Channel between 40 ohm ports")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", bbox_to_anchor=(1.0, 0.78), fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
