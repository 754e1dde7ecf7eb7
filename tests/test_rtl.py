# Logic testbenches in Icarus Verilog, lint in Verilator, synthesis in Yosys

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from readpath import prbs

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"

SOURCES = {
    "prbs_generator": ["prbs_pkg.sv", "prbs_generator.sv"],
    "prbs_checker": ["prbs_pkg.sv", "prbs_checker.sv"],
    "reset_sync": ["reset_sync.sv"],
    "gearbox": ["reset_sync.sv", "gearbox.sv"],
    "register_block": ["register_block.sv"],
    "gate_timer": ["gate_timer.sv"],
    "lms": ["lms.sv"],
    "window_tracker": ["window_tracker.sv"],
    "read_training": ["prbs_pkg.sv", "training_pkg.sv", "prbs_checker.sv", "prbs_generator.sv", "lms.sv",
                      "window_tracker.sv", "lane_monitor.sv", "gate_timer.sv", "read_training.sv"],
    "byte_training": ["prbs_pkg.sv", "training_pkg.sv", "reset_sync.sv", "gearbox.sv", "prbs_checker.sv",
                      "prbs_generator.sv", "lms.sv", "window_tracker.sv", "lane_monitor.sv", "gate_timer.sv",
                      "register_block.sv", "read_training.sv", "byte_training.sv"],
}

# Testbench of each module, where its name differs
BENCH_NAMES = {"byte_training": "tb_byte_training_reset"}


def bench(module):
    return BENCHES / f"{BENCH_NAMES.get(module, f'tb_{module}')}.sv"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def simulate(module, tmp_path, *plusargs):
    """Compile and run the module's testbench, and return its output once every check passed."""
    binary = tmp_path / f"tb_{module}.vvp"
    sources = [str(RTL / name) for name in SOURCES[module]] + [str(bench(module))]
    build = subprocess.run([tool("iverilog"), "-g2012", "-I", str(BENCHES), "-o", str(binary), *sources],
                           capture_output=True, text=True)
    assert build.returncode == 0 and binary.exists(), f"iverilog failed:\n{build.stdout}{build.stderr}"

    print(f"running {bench(module).stem} {' '.join(plusargs)}", flush=True)
    run = subprocess.run([tool("vvp"), "-n", str(binary), *plusargs], capture_output=True, text=True, timeout=900)
    print(run.stdout)
    assert run.returncode == 0, f"vvp failed:\n{run.stdout}{run.stderr}"
    result = re.search(r"^RESULT checks=(\d+) failures=(\d+)$", run.stdout, re.MULTILINE)
    assert result, "the testbench ended without a result line"
    checks, failures = int(result.group(1)), int(result.group(2))
    assert failures == 0 and "FAIL" not in run.stdout, f"{failures} of {checks} checks failed"
    assert checks > 0
    return run.stdout


def prbs_bits(order, count):
    """Bits of x^order + x^(order-1) + 1 from the all-ones seed, first bit first."""
    state = [1] * order
    bits = []
    for _ in range(count):
        bit = state[-order] ^ state[-order + 1]
        state = state[1:] + [bit]
        bits.append(bit)
    return np.array(bits)


def words(bits):
    """16-bit words with the first bit in bit 0."""
    return [int(sum(int(bit) << i for i, bit in enumerate(bits[16 * n:16 * n + 16]))) for n in range(len(bits) // 16)]


# Software reference

def test_reference_prbs7_matches_the_lane_pattern():
    assert np.array_equal(prbs_bits(7, 300), prbs.prbs7(300))


def test_reference_first_words():
    assert words(prbs_bits(7, 64)) == [0x3040, 0x4F14, 0x5734, 0x70BE]
    assert words(prbs_bits(15, 32)) == [0x4000, 0x3000]


def test_reference_periods():
    for order, period in ((7, 127), (15, 32767)):
        bits = prbs_bits(order, 2 * period)
        assert np.array_equal(bits[:period], bits[period:])
        windows = {tuple(bits[n:n + order]) for n in range(period)}
        assert len(windows) == period


# Lint and synthesis

def test_every_rtl_file_is_simulated():
    files = sorted(path.name for path in RTL.glob("*.sv"))
    assert files, "rtl/ holds no SystemVerilog"
    assert set(files) == {name for names in SOURCES.values() for name in names}
    for module in SOURCES:
        assert bench(module).exists(), f"no testbench for {module}"


@pytest.mark.parametrize("name", sorted(path.name for path in RTL.glob("*.sv")))
def test_lint(name):
    run = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "-y", str(RTL), str(RTL / name)],
                         capture_output=True, text=True, cwd=ROOT)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    assert "%Warning" not in run.stderr and "%Error" not in run.stderr


def coarse_synthesis(files, module, folder):
    """Yosys up to the coarse netlist; fails on a latch cell or on a combinational loop."""
    # The slang frontend turns an incomplete assignment in always_comb into a loop through a mux rather
    # than a latch cell, so the check also fails on every loop. The fine mapping and ABC add nothing to
    # either check and take most of the time on the byte top.
    script = (f"read_slang {' '.join(str(name) for name in files)} --top {module}; "
              f"synth -top {module} -run :fine; check -assert; select -assert-none t:$_DLATCH* t:$dlatch*; stat")
    return subprocess.run([tool("yosys"), "-q", "-l", str(folder / "yosys.log"), "-p", script],
                          capture_output=True, text=True, timeout=1800)


@pytest.mark.parametrize("module", ["prbs_generator", "prbs_checker", "reset_sync", "gearbox", "register_block",
                                    "gate_timer", "lms", "window_tracker", "byte_training"])
def test_synthesis_has_no_latch(module, tmp_path):
    run = coarse_synthesis([RTL / name for name in SOURCES[module]], module, tmp_path)
    print(run.stdout + run.stderr)
    assert run.returncode == 0, (tmp_path / "yosys.log").read_text()[-3000:]


def test_latch_check_catches_a_latch(tmp_path):
    run = coarse_synthesis([ROOT / "tests" / "cases" / "latch_example.sv"], "latch_example", tmp_path)
    assert run.returncode != 0, "the latch check passed a module with a latch"
    assert "logic loop" in (tmp_path / "yosys.log").read_text()


# PRBS

def test_prbs_generator(tmp_path):
    for order in (7, 15):
        (tmp_path / f"prbs{order}.hex").write_text("".join(f"{word:04x}\n" for word in words(prbs_bits(order, 64 * 16))))
    output = simulate("prbs_generator", tmp_path, f"+prbs7={tmp_path / 'prbs7.hex'}",
                      f"+prbs15={tmp_path / 'prbs15.hex'}")
    assert "prbs7: period 127 words" in output
    assert output.count("prbs15: period 32767 words") == 2


def test_prbs_generator_refuses_a_wrong_reference(tmp_path):
    good = words(prbs_bits(7, 64 * 16))
    bad = good.copy()
    bad[5] ^= 0x0100
    (tmp_path / "prbs7.hex").write_text("".join(f"{word:04x}\n" for word in bad))
    (tmp_path / "prbs15.hex").write_text("".join(f"{word:04x}\n" for word in words(prbs_bits(15, 64 * 16))))
    with pytest.raises(AssertionError):
        simulate("prbs_generator", tmp_path, f"+prbs7={tmp_path / 'prbs7.hex'}", f"+prbs15={tmp_path / 'prbs15.hex'}")


def test_prbs_generator_needs_its_reference(tmp_path):
    with pytest.raises(AssertionError):
        simulate("prbs_generator", tmp_path)


def test_prbs_checker(tmp_path):
    output = simulate("prbs_checker", tmp_path)
    assert output.count("73 injected errors counted exactly") == 3
    assert "100 single errors: 100 counted, 6-bit counter at 63" in output


# Gearbox

STREAMS = {
    "exact_ratio": ["+clk_half=1000", "+nib_half=250", "+nibbles=40000"],
    "slow_writer_jitter": ["+clk_half=1000", "+nib_half=253", "+jitter=20", "+nibbles=20000"],
    "unrelated_317": ["+clk_half=1000", "+nib_half=317", "+nibbles=20000"],
    "unrelated_1999": ["+clk_half=1009", "+nib_half=1999", "+nibbles=4000"],
    "fast_reader": ["+clk_half=701", "+nib_half=250", "+nibbles=20000"],
    "restart_between_nibbles": ["+clk_half=1000", "+nib_half=12001", "+nibbles=400"],
    "fast_writer_bursts": ["+clk_half=997", "+nib_half=240", "+burst=200", "+gap=40000", "+nibbles=20000"],
}


@pytest.mark.parametrize("case", STREAMS)
def test_gearbox_stream(case, tmp_path):
    output = simulate("gearbox", tmp_path, "+mode=stream", "+seed=7", *STREAMS[case])
    sent, received, short = map(int, re.search(r"(\d+) bits sent, (\d+) received in \d+ words, (\d+) short", output).groups())
    assert sent == received > 0
    assert (short > 0) == (case == "restart_between_nibbles")


def test_gearbox_flags_overflow(tmp_path):
    simulate("gearbox", tmp_path, "+mode=stream", "+clk_half=1000", "+nib_half=100", "+nibbles=400", "+flood=1")


def test_gearbox_stream_check_catches_a_flood(tmp_path):
    with pytest.raises(AssertionError):
        simulate("gearbox", tmp_path, "+mode=stream", "+clk_half=1000", "+nib_half=100", "+nibbles=400")


@pytest.mark.parametrize("aligned", [1, 0])
def test_gearbox_isolated_reads(aligned, tmp_path):
    output = simulate("gearbox", tmp_path, "+mode=reads", "+reads=48", f"+aligned={aligned}", "+seed=11")
    latency = int(re.search(r"at most (\d+) clk cycles", output).group(1))
    assert 0 < latency <= 16


@pytest.mark.parametrize("offset", [0, 5, 15])
def test_gearbox_back_to_back_reads(offset, tmp_path):
    simulate("gearbox", tmp_path, "+mode=back_to_back", "+reads=24", f"+offset={offset}", "+seed=5")


# Reset and registers

def test_reset_sync(tmp_path):
    simulate("reset_sync", tmp_path)


def test_register_block(tmp_path):
    output = simulate("register_block", tmp_path)
    assert "20 rounds of writes to 53 registers read back" in output


def test_prbs_checker_restart_and_expected_word(tmp_path):
    output = simulate("prbs_checker", tmp_path)
    assert "restart: 1 loss of lock, locked again 1" in output
    assert re.search(r"expected word: (\d+) of \1 locked words match the source", output)


# Gate timer, LMS and sequencer

def test_gate_timer(tmp_path):
    output = simulate("gate_timer", tmp_path)
    assert "preamble sweep: 50 placements, each passing 16 + 8N rising edges" in output
    assert "back-to-back: 64 rising edges in 1 gate pulse" in output


def test_lms(tmp_path):
    output = simulate("lms", tmp_path)
    assert "first tap beyond reach: taps 31" in output
    assert "negative first tap beyond reach: taps -31" in output


def test_window_tracker(tmp_path):
    simulate("window_tracker", tmp_path)


# Cause codes: 0 done, 1 gate, 2 trim, 4 coarse strobe, 6 tap one saturated, 7 word alignment, 8 fine strobe,
# 10 final count
TRAINING = {
    "good": ["+host_reads=4", "+expect_cause=0"],
    "mirrored": ["+skew_order=-1", "+offset_sign=-1", "+latency_ps=11510", "+expect_cause=0"],
    "phase_1": ["+insertion=253.125", "+expect_cause=0"],
    "beyond_tap_one": ["+cursor0=110", "+cursor1=100", "+cursor2=-40", "+cursor3=-30", "+cursor4=-20",
                       "+trim_lsb=1.5", "+error_lsb=1.5", "+expect_cause=6"],
    "no_strobe": ["+latency_ps=40010", "+expect_cause=1"],
    "beyond_gate_sweep": ["+latency_ps=16510", "+expect_cause=1"],
    "trim_out_of_range": ["+trim_shift=40", "+expect_cause=2"],
    "babbling_lane": ["+babble=1", "+expect_cause=4"],
    "wrong_sequence": ["+wrong_seed=1", "+expect_cause=7"],
    "errors_in_final_count": ["+late_errors=1", "+expect_cause=10"],
    "override": ["+override=1", "+expect_cause=0"],
    "spread_beyond_deskew": ["+deskew_step=0.6", "+skew_step=7", "+expect_cause=8"],
    "no_delay_weights": ["+weight_scale=0", "+expect_cause=8"],
}


# Bits of lane 0 at gate steps, of 96 for a whole burst: in mirrored the step after the latest misses exactly four
# toggling edges and is not taken, and in beyond_gate_sweep the last step of the sweep still passes
GATE_STEP_BITS = {"mirrored": {3: 96, 4: 92}, "beyond_gate_sweep": {6: 96, 7: 96}}


@pytest.mark.parametrize("case", TRAINING)
def test_read_training(case, tmp_path):
    output = simulate("read_training", tmp_path, f"+case={case}", *TRAINING[case])
    expected = int(TRAINING[case][-1].split("=")[1])
    assert re.search(rf"ended after \d+ cycles and \d+ reads: done {int(expected == 0)}, fail {int(expected != 0)}, "
                     rf"cause {expected}, ", output)
    sweep = re.search(r"^gate sweep, bits of lane 0:((?: \d+:\d+)*)$", output, re.MULTILINE)
    assert sweep, "the testbench printed no gate sweep"
    bits = dict(tuple(map(int, item.split(":"))) for item in sweep.group(1).split())
    for step, count in GATE_STEP_BITS.get(case, {}).items():
        assert bits.get(step) == count, f"gate step {step} delivered {bits.get(step)} bits, not {count}"
    if case == "good":
        assert "host reads: 4 reads of 8 words, 28 words judged on lane 0 with 0 errors" in output


# Listed miss: with a first post-cursor larger than the main cursor the checkers lock on the decisions one UI late,
# the taps train around the later cursor and the final count passes, so no step flags the channel.
@pytest.mark.xfail(strict=True, reason="a first post-cursor above the main cursor trains one UI late and is not flagged")
def test_read_training_flags_a_later_main_cursor(tmp_path):
    simulate("read_training", tmp_path, "+case=later_cursor", "+cursor0=40", "+cursor1=100", "+cursor2=-25",
             "+cursor3=-10", "+cursor4=-5", "+expect_cause=6")


# Phases where an eye of some bit crosses an end of the delay line in the fine sweeps (design review R3, T1)
@pytest.mark.parametrize("phase", [2, 4, 5, 6])
def test_read_training_at_every_phase(phase, tmp_path):
    simulate("read_training", tmp_path, f"+case=phase_{phase}", f"+insertion={237.5 + phase * 125 / 8}",
             "+expect_cause=0")


def test_read_training_needs_its_expected_cause(tmp_path):
    with pytest.raises(AssertionError):
        simulate("read_training", tmp_path, "+case=no_strobe", "+latency_ps=40010")


def test_read_training_refuses_a_wrong_cause(tmp_path):
    with pytest.raises(AssertionError):
        simulate("read_training", tmp_path, "+case=no_strobe", "+latency_ps=40010", "+expect_cause=0")


# Byte top

def test_byte_training_reset(tmp_path):
    output = simulate("byte_training", tmp_path)
    assert "reset: no unknown or floating output in 20 cycles" in output
    assert "no slice: fail with cause 1" in output
    result = re.search(r"^reset unknown_outputs=(\d+) outputs=(\d+)$", output, re.MULTILINE)
    assert result and int(result.group(1)) == 0 and int(result.group(2)) > 100, "no count of unknown outputs"


def test_byte_training_reset_test_sees_an_unknown(tmp_path):
    with pytest.raises(AssertionError):
        simulate("byte_training", tmp_path, "+poison")
