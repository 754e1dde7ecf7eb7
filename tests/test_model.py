# Real-number model of the slice, built and run in Verilator

import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from readpath import prbs

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
BENCHES = ROOT / "tests" / "model"
TYPICAL = ROOT / "tests" / "cases" / "model_params_tt.txt"
SOURCES = ["model_params.sv", "sample_clock.sv", "channel_model.sv", "summer_model.sv", "slicer_model.sv",
           "err_slicer_model.sv", "delay_model.sv", "strobe_model.sv", "deserialiser_model.sv", "lane_model.sv",
           "dram_model.sv"]
UI = 125.0
SAMPLES = 768
SAMPLE = UI / 32



def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


# Parameter files

def table(values):
    values = list(values)
    return f"{len(values)} " + " ".join(f"{value:.12g}" for value in values)


def unit_parameters(ideal=False, symmetric=False):
    """Parameters of the unit tests: distinct weights and delays, so that a swap shows."""
    low, high = 0.013, 0.227
    times = np.arange(SAMPLES) * SAMPLE
    if ideal:
        rise = np.where(np.arange(SAMPLES) < 100, low, high)
        fall = np.where(np.arange(SAMPLES) < 100, high, low)
    else:
        # A slower rise than fall, each with a long tail
        rise = low + (high - low) * np.where(times < 300, 0.0, 1 - 0.8 * np.exp(-(times - 300) / 60)
                                             - 0.2 * np.exp(-(times - 300) / 700))
        fall = high - (high - low) * np.where(times < 280, 0.0, 1 - 0.85 * np.exp(-(times - 280) / 45)
                                              - 0.15 * np.exp(-(times - 280) / 500))
    if symmetric:
        fall = high - (rise - low)
    codes = np.arange(128)
    return {
        "vref": 0.11, "level_low": low, "level_high": high,
        "step_rise": table(rise), "step_fall": table(fall),
        "xtalk_rise": table(-5e-3 * np.exp(-0.5 * ((times - 400) / 30) ** 2)),
        "xtalk_fall": table(4e-3 * np.exp(-0.5 * ((times - 380) / 25) ** 2)),
        "dqs_pad_rise_ps": 440.5, "dqs_pad_fall_ps": 452.25,
        "summer_gain": 2.0, "summer_limit": 0.18, "summer_tau_ps": 9.0, "summer_cm": 0.2,
        "tap1_lsb": 0.007, "tap_lsb": 0.002, "trim_lsb": 0.0011, "error_lsb": 0.005,
        "slicer_sensitivity": 0.002, "slicer_aperture_ps": 10.0, "slicer_delay_ps": 30.0, "flop_delay_ps": 20.0,
        "strobe_insertion_ps": 500.0, "strobe_duty_ps": 0.7, "dqs_trim_ps": 1.3, "dqs_offset_ps": -1.1,
        "dqs_delay_table": table(1.3 * codes + 0.002 * codes ** 2),
        "deskew_table": table(0.9 * codes[:64] + 0.01 * codes[:64] ** 1.5),
    }


def write_parameters(path, values, extra_lines=()):
    lines = ["# Unit-test parameters written by tests/test_model.py"]
    lines += [f"{name} {value}" for name, value in values.items()]
    path.write_text("\n".join(lines + list(extra_lines)) + "\n")
    return path


def test_typical_parameters_match_their_generator(tmp_path):
    """The committed typical file is exactly what its generator writes."""
    output = tmp_path / "model_params_tt.txt"
    result = subprocess.run([sys.executable, str(TYPICAL.with_suffix(".py")), str(output)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == TYPICAL.read_text(), "tests/cases/model_params_tt.txt differs from its generator's output"


# Build and run

@pytest.fixture(scope="session")
def simulator(tmp_path_factory):
    """The model testbench, built once in Verilator."""
    folder = tmp_path_factory.mktemp("model_build")
    sources = [str(MODEL / "waivers.vlt"), str(BENCHES / "waivers.vlt")] + [str(MODEL / name) for name in SOURCES]
    sources += sorted(str(path) for path in BENCHES.glob("tb_*.sv"))
    print("building the model testbench in Verilator", flush=True)
    build = subprocess.run([tool("verilator"), "--binary", "--timing", "-j", "2", "-Wall", "-I" + str(ROOT / "tests" / "rtl"),
                            "--top-module", "tb_model", "--Mdir", str(folder), "-o", "tb_model", *sources],
                           capture_output=True, text=True)
    assert build.returncode == 0, f"verilator failed:\n{build.stdout[-3000:]}{build.stderr[-6000:]}"
    assert "%Warning" not in build.stderr, f"verilator warned:\n{build.stderr[-6000:]}"
    return folder / "tb_model"


def run(simulator, test, parameters, *plusargs):
    arguments = [str(simulator), f"+test={test}"] + ([f"+params={parameters}"] if parameters else []) + list(plusargs)
    print(f"running {test}", flush=True)
    return subprocess.run(arguments, capture_output=True, text=True, timeout=600)


def passes(simulator, test, parameters, *plusargs):
    """Run one test and return its output once every check passed."""
    result = run(simulator, test, parameters, *plusargs)
    print(result.stdout[-4000:])
    assert result.returncode == 0, f"{test} failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}"
    found = re.search(r"^RESULT checks=(\d+) failures=(\d+)$", result.stdout, re.MULTILINE)
    assert found, f"{test} ended without a result line"
    checks, failures = int(found.group(1)), int(found.group(2))
    assert failures == 0 and "FAIL" not in result.stdout, f"{failures} of {checks} checks failed"
    assert checks > 0
    return result.stdout


def stops(simulator, test, parameters, message, *plusargs):
    """Run one test that must stop on an assertion with the given message."""
    result = run(simulator, test, parameters, *plusargs)
    text = result.stdout + result.stderr
    print(text[-2000:])
    assert result.returncode != 0, f"{test} ran to its end, although it should have stopped"
    assert "RESULT" not in result.stdout, f"{test} reached its result line"
    assert re.search(message, text), f"{test} stopped, but not with '{message}':\n{text[-2000:]}"


@pytest.fixture
def unit_file(tmp_path):
    return write_parameters(tmp_path / "unit.txt", unit_parameters())


# Lint

def test_lint_clean():
    sources = [str(MODEL / "waivers.vlt")] + [str(MODEL / name) for name in SOURCES]
    print("linting the model with -Wall", flush=True)
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--timing", *sources],
                            capture_output=True, text=True)
    assert result.returncode == 0 and "%Warning" not in result.stderr, result.stderr


# Known answers

def test_channel_ideal_step_gives_bits(simulator, tmp_path):
    path = write_parameters(tmp_path / "ideal.txt", unit_parameters(ideal=True))
    passes(simulator, "channel_bits", path)


@pytest.mark.parametrize("test", ["channel_step", "channel_pulse", "channel_crosstalk", "channel_drift"])
def test_channel(simulator, unit_file, test):
    passes(simulator, test, unit_file)


def test_channel_reach_and_skew(simulator, tmp_path):
    """With a falling edge that mirrors the rising one, reach 2 doubles every post-cursor against the main cursor."""
    path = write_parameters(tmp_path / "symmetric.txt", unit_parameters(symmetric=True))
    passes(simulator, "channel_reach", path)


@pytest.mark.parametrize("test", ["summer_step", "summer_taps", "summer_dac_timing", "summer_limit"])
def test_summer(simulator, unit_file, test):
    passes(simulator, test, unit_file)


def test_summer_without_compression(simulator, tmp_path):
    """A limit above gain times half the swing leaves the summer linear up to the limit."""
    values = unit_parameters()
    values["summer_limit"] = 0.3
    passes(simulator, "summer_linear_limit", write_parameters(tmp_path / "linear.txt", values))


@pytest.mark.parametrize("test", ["slicer_offset", "slicer_error_threshold", "slicer_aperture"])
def test_slicer(simulator, unit_file, test):
    passes(simulator, test, unit_file)


@pytest.mark.parametrize("test", ["strobe_tables", "strobe_duty", "strobe_gate"])
def test_strobe(simulator, unit_file, test):
    passes(simulator, test, unit_file)


def test_dram_patterns(simulator, unit_file):
    output = passes(simulator, "dram_patterns", unit_file)
    reads = re.findall(r"^READ pattern=(\d) words=(\d+) (lane0|lane7|aggressor)=([01]+)$", output, re.MULTILINE)
    assert len(reads) == 15, "the testbench printed the bits of every read"
    bits = {}
    for pattern, words, source, text in reads:
        assert len(text) == 16 * int(words)
        bits.setdefault(source, []).append((int(pattern), np.array([int(char) for char in text])))

    # PRBS7 continues from read to read on every lane, from the all-ones seed
    for source in ("lane0", "lane7"):
        first, second = bits[source][0][1], bits[source][1][1]
        assert np.array_equal(np.concatenate([first, second]), prbs.prbs7(128)), f"PRBS7 of {source}"
        prbs15 = bits[source][2][1]
        state, expected = [1] * 15, []
        for _ in range(prbs15.size):
            value = state[-15] ^ state[-14]
            state = state[1:] + [value]
            expected.append(value)
        assert np.array_equal(prbs15, expected), f"PRBS15 of {source}"
        assert int("".join(str(b) for b in prbs15[:16][::-1]), 2) == 0x4000, "first PRBS15 word"
        assert np.array_equal(bits[source][3][1], np.tile([1] * 32 + [0] * 32, 1)), "long runs"
        assert not bits[source][4][1].any(), "all zeros"

    # The aggressor carries its own PRBS7 over the data of every read
    aggressor = np.concatenate([values for _, values in bits["aggressor"]])
    assert np.array_equal(aggressor, prbs.prbs7(aggressor.size, seed=0x35)), "aggressor PRBS7"


def test_dram_back_to_back(simulator, unit_file):
    passes(simulator, "dram_back_to_back", unit_file)


def received_errors(output, sent_data):
    """Errors over the data of each read and lane, at the alignment that fits best."""
    results = []
    for read_index, lane, text in re.findall(r"^RECEIVED read=(\d+) lane=(\d+) bits=([01]*)$", output, re.MULTILINE):
        data = sent_data[int(read_index)]
        sent = np.concatenate([np.zeros(16, int), data, np.zeros(16, int)])
        received = np.array([int(char) for char in text])
        assert received.size >= data.size, f"read {read_index} lane {lane} returned {received.size} bits"
        _, _, offset = prbs.compare(received, sent, sent.size - 16)
        errors, bits = prbs.count_window(received, sent, offset, 16, 16 + data.size)
        results.append((int(read_index), int(lane), errors, bits))
    return results


def test_lane_returns_prbs7(simulator):
    """Three reads of PRBS7 through eight lanes at the typical figures, codes set from the parameters."""
    output = passes(simulator, "lane_prbs7", TYPICAL)
    sizes = [64, 64, 32]
    sequence = prbs.prbs7(sum(sizes))
    sent = np.split(sequence, np.cumsum(sizes)[:-1])
    results = received_errors(output, sent)
    assert len(results) == 3 * 8
    for read_index, lane, errors, bits in results:
        print(f"read {read_index} lane {lane}: {errors} errors in {bits} bits")
        assert bits == sizes[read_index] and errors == 0, f"read {read_index} lane {lane}: {errors} errors in {bits} bits"

    # The error bits follow the even data at threshold 0, and stay at 0 or 1 at the two ends of the range.
    # The first two nibbles of a read still hold the last read's history, so they are left out.
    data = dict(((int(r), int(l)), t) for r, l, t in re.findall(r"^RECEIVED read=(\d+) lane=(\d+) bits=([01]*)$",
                                                                  output, re.MULTILINE))
    found = re.findall(r"^ERRORS read=(\d+) lane=(\d+) threshold=(-?\d+) bits=([01-]*)$", output, re.MULTILINE)
    assert len(found) == 3 * 8
    for read_index, lane, threshold, text in found:
        key = (int(read_index), int(lane))
        decided = [char for position, char in enumerate(text) if position % 2 == 0][4:]
        even_data = [char for position, char in enumerate(data[key]) if position % 2 == 0][4:]
        assert len(decided) == len(even_data)
        if int(threshold) == 0:
            assert decided == even_data, f"read {read_index} lane {lane}: error bits differ from the even data"
        else:
            assert set(decided) == {"0" if int(threshold) > 0 else "1"}, f"read {read_index} lane {lane} at {threshold}"


def test_lane_beyond_reach_makes_errors(simulator):
    """Post-cursors four times those of the measured channel, with the codes of the measured one."""
    output = passes(simulator, "lane_reach", TYPICAL)
    sizes = [64, 64, 32]
    sequence = prbs.prbs7(sum(sizes))
    results = received_errors(output, np.split(sequence, np.cumsum(sizes)[:-1]))
    total = sum(errors for _, _, errors, _ in results)
    print(f"beyond reach: {total} errors in {sum(bits for _, _, _, bits in results)} bits")
    assert total > 0, "a channel beyond tap one's reach decoded every bit"


LANE_LINES = ("RECEIVED", "ERRORS", "EYE", "SAMPLED")


@pytest.mark.parametrize("test", ["lane_prbs7", "lane_reach"])
def test_pause_keeps_every_bit(simulator, test):
    """A sample clock that pauses while the lanes are idle gives the same bits, eye and sampled values."""
    results = {}
    for name, extra in (("running", ()), ("paused", ("+pause_idle",))):
        output = passes(simulator, test, TYPICAL, *extra)
        results[name] = [line for line in output.splitlines() if line.startswith(LANE_LINES)]
        ticks = re.search(r"^TICKS samples=(\d+) of (\d+)$", output, re.MULTILINE)
        assert ticks, f"{test} printed no sample count"
        results[name + "_ticks"] = (int(ticks.group(1)), int(ticks.group(2)))
    assert len(results["running"]) == 3 * 8 * 2 + 2
    assert results["paused"] == results["running"]
    produced, instants = results["paused_ticks"]
    assert results["running_ticks"][0] == results["running_ticks"][1]
    assert produced < 0.6 * instants, f"the paused clock produced {produced} of {instants} samples"
    print(f"{test}: the paused clock produced {produced} of {instants} samples")


def test_speed(simulator):
    """Sample-lane evaluations per CPU second of eight lanes on PRBS15."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    output = passes(simulator, "lane_speed", TYPICAL, "+ui=8192")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    found = re.search(r"^SPEED lanes=(\d+) ui=(\d+) samples=(\d+)", output, re.MULTILINE)
    assert found, "the speed run printed no figures"
    lanes, samples = int(found.group(1)), int(found.group(3))
    rate = lanes * samples / cpu
    print(f"speed: {lanes} lanes, {samples} samples, {cpu:.2f} s of CPU, {rate:.3g} sample-lane evaluations a second, "
          f"{lanes * 200000 * 32 / rate / 60:.1f} minutes for eight lanes over 200,000 UI")
    assert rate > 0


# Assertions that must stop the run

def altered(tmp_path, name, change):
    values = unit_parameters()
    lines = ["# Unit-test parameters with one fault"] + [f"{key} {value}" for key, value in values.items()]
    path = tmp_path / f"{name}.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


PARAMETER_FAULTS = {
    "missing": (lambda lines: [line for line in lines if not line.startswith("summer_tau_ps ")], "'summer_tau_ps' is missing"),
    "unknown": (lambda lines: lines + ["summer_bandwidth 3"], "unknown name 'summer_bandwidth'"),
    "repeated": (lambda lines: lines + ["vref 0.12"], "'vref' is repeated"),
    "unparsable": (lambda lines: [line.replace("vref 0.11", "vref 0.11x") for line in lines], "'0.11x' is not a number"),
    "word_count": (lambda lines: [line.replace("vref 0.11", "vref 0.11 0.12") for line in lines], "takes one value"),
    "table_count": (lambda lines: [re.sub(r"^deskew_table 64 ", "deskew_table 63 ", line) for line in lines],
                    "'deskew_table' needs 64 values, its count says 63"),
    "table_values": (lambda lines: [line.rsplit(" ", 1)[0] if line.startswith("step_fall ") else line for line in lines],
                     "'step_fall' has 767 values for a count of 768"),
    "not_finite": (lambda lines: [line.replace("summer_cm 0.2", "summer_cm nan") for line in lines], "'nan' is not a number"),
    "bad_value": (lambda lines: [line.replace("summer_tau_ps 9.0", "summer_tau_ps -9.0") for line in lines],
                  "summer_tau_ps must be positive"),
}


@pytest.mark.parametrize("fault", sorted(PARAMETER_FAULTS))
def test_parameter_file_fault_stops(simulator, tmp_path, fault):
    change, message = PARAMETER_FAULTS[fault]
    stops(simulator, "summer_step", altered(tmp_path, fault, change), message)


def test_missing_parameter_file_stops(simulator, tmp_path):
    stops(simulator, "summer_step", tmp_path / "absent.txt", "cannot open")
    stops(simulator, "summer_step", None, r"no \+params=PATH given")


@pytest.mark.parametrize("test, message", [
    ("channel_reach_nan", "channel_reach -?nan is outside 1 to 16"),
    ("summer_offset_nan", "an input is NaN"),
    ("slicer_offset_nan", "an input is NaN"),
    ("strobe_offset_nan", "dqs_offset_mv -?nan is outside"),
    ("dram_latency_nan", "latency_ps -?nan is outside"),
])
def test_nan_input_stops(simulator, unit_file, test, message):
    stops(simulator, test, unit_file, message)


@pytest.mark.parametrize("test, message", [
    ("dram_zero_words", "a read of 0 words"),
    ("dram_overlap", "before the last read ends"),
])
def test_out_of_range_request_stops(simulator, unit_file, test, message):
    stops(simulator, test, unit_file, message)


@pytest.mark.parametrize("extra", [(), ("+pause_idle",)])
def test_wrong_sample_rate_stops(simulator, unit_file, extra):
    stops(simulator, "channel_rate", unit_file, "the clock is not 32 samples a UI", *extra)


def test_sample_clock_at_wrong_rate_stops(tmp_path, unit_file):
    """A sample clock built for 16 samples a UI against tables of 32."""
    sources = [str(MODEL / "waivers.vlt"), str(MODEL / "model_params.sv"), str(MODEL / "sample_clock.sv"),
               str(BENCHES / "rate_top.sv")]
    print("building the sample clock at 16 samples a UI", flush=True)
    build = subprocess.run([tool("verilator"), "--binary", "--timing", "-j", "2", "--top-module", "rate_top",
                            "--Mdir", str(tmp_path / "rate"), "-o", "rate_top", *sources], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr[-3000:]
    stops(tmp_path / "rate" / "rate_top", "rate", unit_file, "16 samples a UI, but the parameter tables hold 32")


# Verilator is two-state, so an X or Z never reaches the unknown-input checks of the model, and these
# cases stop nothing. They run on every test run and stay listed until a four-state simulator runs them.
@pytest.mark.xfail(strict=True, reason="Verilator is two-state: an X or Z driven by the testbench arrives as 0 or 1")
@pytest.mark.parametrize("test", ["summer_decision_unknown", "slicer_clock_unknown", "strobe_code_unknown",
                                  "dram_request_unknown"])
def test_unknown_input_stops(simulator, unit_file, test):
    stops(simulator, test, unit_file, "unknown")
