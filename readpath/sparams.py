# Channel S-parameters and pulse responses

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import skrf


def run_ngspice(deck, outputs, timeout=900):
    """Run a deck with ngspice -b in a new temporary folder and return the text of each named output file."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise RuntimeError("ngspice is not on the PATH")
    with tempfile.TemporaryDirectory(prefix="sparams_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "deck.sp").write_text(deck)
        result = subprocess.run([executable, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
        log = result.stdout + result.stderr
        errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
        missing = [name for name in outputs if not (folder / name).is_file()]
        if result.returncode != 0 or errors or missing:
            tail = "\n".join(log.splitlines()[-20:])
            raise RuntimeError(f"ngspice failed (exit {result.returncode}, missing {missing}):\n{tail}")
        return {name: (folder / name).read_text() for name in outputs}


def parse_wrdata(text, names):
    """Columns of wrdata text written with wr_singlescale and wr_vecnames, checked against the expected names.

    A complex vector takes two columns of the same name (real, imaginary) and is returned complex."""
    lines = text.splitlines()
    if not lines:
        raise ValueError("empty wrdata file")
    header = [name.lower() for name in lines[0].split()]
    if not header:
        raise ValueError("wrdata file has no header line")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 2:
        raise ValueError("wrdata file has fewer than two rows")
    if any(len(row) != len(header) for row in rows):
        raise ValueError("wrdata rows and header differ in length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"wrdata file holds a value that is not a number: {error}") from None
    if not np.all(np.isfinite(data)):
        raise ValueError("wrdata file holds a value that is not finite")

    columns, index = {}, 0
    for name in [name.lower() for name in names]:
        if index >= len(header) or header[index] != name:
            raise ValueError(f"wrdata column {index} is not {name}")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    if index != len(header):
        raise ValueError(f"wrdata file has {len(header) - index} unexpected columns")
    return columns


def sparams_deck(subckt, ports, frequency_step, frequency_stop, includes=(), preamble="", z0=40.0):
    """AC deck with one copy of the subcircuit for each driven port, every port through z0."""
    points = round(frequency_stop / frequency_step) + 1
    lines = [f"* S-parameters of {subckt}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    if preamble:
        lines.append(preamble)

    vectors = []
    for driven in range(len(ports)):
        nodes = [f"p{driven}_{port}" for port in range(len(ports))]
        lines.append(f"X{driven} {' '.join(nodes)} {subckt}")
        lines.append(f"V{driven} s{driven} 0 dc 0 ac 2")
        for port, node in enumerate(nodes):
            source = f"s{driven}" if port == driven else "0"
            lines.append(f"R{driven}_{port} {source} {node} {z0}")
        vectors += [f"v({node})" for node in nodes]

    lines += [".control", f"ac lin {points} 0 {frequency_stop:g}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata sparams.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def network_from_wrdata(text, vectors, ports, z0=40.0):
    """N-port Network from the port voltages of sparams_deck, with a 2 V source behind z0 at the driven port."""
    count = len(ports)
    if len(vectors) != count * count:
        raise ValueError(f"{len(vectors)} vectors for {count} ports")
    columns = parse_wrdata(text, ["frequency"] + vectors)
    frequency = columns["frequency"].real
    s = np.zeros((frequency.size, count, count), complex)
    for driven in range(count):
        for port in range(count):
            s[:, port, driven] = columns[vectors[driven * count + port]] - (port == driven)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0,
                        name="/".join(ports))


def measure_sparams(subckt, ports, frequency_step, frequency_stop, includes=(), preamble="", z0=40.0):
    """Run an ngspice AC sweep from DC of a subcircuit between z0 ports and return its Network."""
    deck, vectors = sparams_deck(subckt, ports, frequency_step, frequency_stop, includes, preamble, z0)
    text = run_ngspice(deck, ["sparams.txt"])["sparams.txt"]
    network = network_from_wrdata(text, vectors, ports, z0)
    expected = np.arange(round(frequency_stop / frequency_step) + 1) * frequency_step
    if network.f.size != expected.size or not np.allclose(network.f, expected, rtol=0, atol=frequency_step * 1e-6):
        raise RuntimeError("the sweep's frequencies are not the ones asked for")
    return network


def trapezoid(time, width, rise, amplitude):
    """Pulse starting at time 0 with linear edges of length rise, width measured at half height."""
    return amplitude * np.interp(time, [0.0, rise, width, width + rise], [0.0, 1.0, 1.0, 0.0], left=0.0, right=0.0)


def pulse_response(network, width, rise, amplitude, output=1, source=0, step=1e-12):
    """Response at port output to a trapezoid pulse launched at port source, from the FFT of the transfer.

    The amplitude is that of the wave launched into a matched port, half the open-circuit source voltage.
    Returns time from the start of the pulse and voltage."""
    frequency = np.asarray(network.f, float)
    if frequency.size < 16:
        raise ValueError("too few frequencies for a pulse response")
    if frequency[0] != 0:
        raise ValueError("the sweep must start at DC")
    spacing = np.diff(frequency)
    if not np.allclose(spacing, spacing[0], rtol=1e-6, atol=0):
        raise ValueError("the sweep must be uniformly spaced")
    transfer = network.s[:, output, source]
    if not np.all(np.isfinite(transfer)):
        raise ValueError("the transfer holds a value that is not finite")

    # An odd length keeps time zero on a sample of skrf's time axis.
    count = round(1 / (spacing[0] * step)) | 1
    if count < 2 * frequency.size - 1:
        raise ValueError("step too coarse for the swept band")
    one_port = skrf.Network(frequency=network.frequency, s=transfer, z0=network.z0[:, output])
    time, impulse = one_port.impulse_response(window=None, n=count)
    dt = time[1] - time[0]

    # Convolve with the sampled pulse, which starts at time zero
    pulse = trapezoid(np.arange(0.0, width + rise + dt, dt), width, rise, amplitude)
    response = np.convolve(impulse, pulse)[: time.size]
    keep = time >= 0
    return time[keep], response[keep]


def cursors(time, value, unit_interval, pre=1, post=5):
    """Peak of a pulse response (largest magnitude, either sign) and its samples at whole UIs from the peak."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise ValueError("time and value must be equal one-dimensional arrays")
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time) > 0):
        raise ValueError("time must rise and value must be finite")
    if unit_interval <= 0:
        raise ValueError("unit interval must be positive")

    # Refine the peak with a parabola through its neighbours
    index = int(np.argmax(np.abs(value)))
    peak_time = time[index]
    if 0 < index < time.size - 1:
        left, middle, right = value[index - 1:index + 2]
        curvature = left - 2 * middle + right
        if curvature != 0:
            offset = 0.5 * (left - right) / curvature
            peak_time = time[index] + offset * (time[index + 1] - time[index - 1]) / 2

    instants = peak_time + unit_interval * np.arange(-pre, post + 1)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("a cursor lies outside the record")
    samples = np.interp(instants, time, value)
    return {"peak": samples[pre], "peak_time": peak_time, "cursors": samples, "pre": pre}


def compare(reference, other):
    """Differences other - reference of two cursor sets, and the cursor that differs most."""
    if reference["pre"] != other["pre"] or len(reference["cursors"]) != len(other["cursors"]):
        raise ValueError("cursor sets of different spans")
    difference = np.asarray(other["cursors"]) - np.asarray(reference["cursors"])
    worst = int(np.argmax(np.abs(difference)))
    return {
        "peak": other["peak"] - reference["peak"],
        "peak_time": other["peak_time"] - reference["peak_time"],
        "cursors": difference,
        "worst_cursor": worst - reference["pre"],
        "worst": difference[worst],
    }


# Bench transients at the typical corner
BENCH_FILES = ("channel/channel.sp", "spice/pad_term.sp", "benches/dram_driver.sp")
TYPICAL = ".param vddq=0.5 rscale=1 cscale=1"


def driver_sources(name, bits, unit_interval, rise):
    """PWL sources for the up and dn controls of dram_driver name: bit k starts at k UI with a ramp of rise."""
    bits = [int(bit) for bit in bits]
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = index * unit_interval
            points += [(start, bits[index - 1]), (start + rise, bits[index])]
    up = " ".join(f"{time:.4g} {level}" for time, level in points)
    down = " ".join(f"{time:.4g} {1 - level}" for time, level in points)
    return [f"Vup_{name} up_{name} 0 pwl({up})", f"Vdn_{name} dn_{name} 0 pwl({down})"]


def bench_transient(root, body, vectors, stop, step=1e-12, parameters=TYPICAL):
    """Transient of body with the channel, pad_term and dram_driver of the tree at root, sampled every step."""
    lines = ["* Channel transient", parameters]
    lines += [f".include {Path(root, name).resolve()}" for name in BENCH_FILES]
    lines += list(body)
    lines += [f".tran {step:g} {stop:g} 0 {step:g}", ".control", "run", f"linearize {' '.join(vectors)}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata transient.txt {' '.join(vectors)}", ".endc", ".end"]
    text = run_ngspice("\n".join(lines) + "\n", ["transient.txt"])["transient.txt"]
    columns = parse_wrdata(text, ["time"] + list(vectors))
    if columns["time"][-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"transient ended at {columns['time'][-1]:g} s, before {stop:g} s")
    return columns
