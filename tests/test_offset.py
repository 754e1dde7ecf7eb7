# Offset bench procedure tests on a behavioural slice

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import offset  # noqa: E402
from readpath import trim  # noqa: E402

VDD, VDDQ, RATIO = 0.7, 0.5, 40 / 48
SETTLE = 100e-12
CLOCK_TO_DECISION = 25e-12


class FakeSlice:
    """Thresholds referred to DQ, with a trim weight per sign and an error slicer on summer E.

    A decision taken less than SETTLE after a change of its inputs comes out inverted, so a
    procedure that counts a spoiled decision finds the wrong steps.
    """

    def __init__(self, vref=0.114, weight=(1.5e-3, 1.5e-3), error_weight=4e-3, gain=1.4, offsets=None, tail=0.0,
                 swing=None):
        self.vref, self.weight, self.error_weight, self.gain = vref, weight, error_weight, gain
        self.tail, self.swing = tail, swing
        self.moves = {}
        self.offsets = dict(offsets or {})
        self.nets = {}
        self.up, self.down = 1.0, 0.0
        self.time = 0.0
        self.changed = {"e": -1.0, "o": -1.0}
        self.latch = {"e": 0, "o": 0, "x": 0}
        self.evaluations = 0
        self.spoiled = 0

    def code(self, field):
        bits = [self.nets.get(net, 0.0) > VDD / 2 for net in offset.code_bits(field)]
        magnitude = sum(1 << bit for bit, on in enumerate(bits[1:]) if on)
        return -magnitude if bits[0] else magnitude

    @property
    def dq(self):
        if self.down > 0.5:
            return 0.0
        return VDDQ * self.up * RATIO / (self.up * RATIO + 1)

    def shift(self, code):
        return (self.weight[0] if code > 0 else self.weight[1]) * code

    def settled_shift(self, field, instant):
        """Trim shift at an instant: 95 % of a change at once, the rest with the time constant tail."""
        if field not in self.moves or self.tail == 0:
            return self.shift(self.code(field))
        start, changed, target = self.moves[field]
        return target + (start - target) * np.exp(-(instant - changed) / self.tail)

    def threshold(self, reading, instant=None):
        chain = "o" if reading == "o" else "e"
        field = "trim_o" if reading == "o" else "trim_e"
        level = self.vref + self.offsets.get(f"xsum_{chain}.nin_dq", 0.0)
        shift = self.shift(self.code(field)) if instant is None else self.settled_shift(field, instant)
        level += self.offsets.get(f"xsl_{chain}.nin_p", 0.0) / self.gain - shift
        if reading == "x":
            level += (self.error_weight * self.code("err") + self.offsets.get("xerr.nin_p", 0.0)) / self.gain
        return level

    def output(self, difference):
        """Summer output, linear or compressing towards its swing."""
        if self.swing is None:
            return self.gain * difference
        return self.swing * np.tanh(self.gain * difference / self.swing)

    def apply(self, command):
        match = re.fullmatch(r"alter (\S+) dc = (\S+)", command)
        if match:
            source, value = match.group(1), float(match.group(2))
            if source == "vup":
                self.up = value
                self.changed = {"e": self.time, "o": self.time}
            elif source == "vdn":
                self.down = value
                self.changed = {"e": self.time, "o": self.time}
            else:
                net = source[len("vset_"):]
                field = net.rsplit("_", 2)[0] if "_mag_" in net else net[:-len("_sign")]
                present = self.settled_shift(field, self.time)
                self.nets[net] = value
                target = self.shift(self.code(field))
                self.moves[field] = (target + 0.05 * (present - target), self.time, target)
                self.changed["o" if net.startswith("trim_o") else "e"] = self.time
            return
        match = re.fullmatch(r"alter @n\.(\S+)\[delvtrand\] = (\S+)", command)
        if not match:
            raise ValueError(f"unexpected command {command!r}")
        self.offsets[match.group(1)] = float(match.group(2))
        self.changed["o" if "_o." in match.group(1) else "e"] = self.time

    def run_to(self, stop, changes):
        for command in changes:
            self.apply(command)
        for side, delay in (("e", 0.0), ("o", offset.PERIOD / 2)):
            first = int(np.ceil((self.time - offset.FIRST_RISE - delay - CLOCK_TO_DECISION) / offset.PERIOD))
            for period in range(max(first, 0), 10_000):
                instant = offset.FIRST_RISE + period * offset.PERIOD + delay + CLOCK_TO_DECISION
                if instant > stop:
                    break
                if instant <= self.time:
                    continue
                late = instant - self.changed[side] < SETTLE
                self.evaluations += 1
                self.spoiled += late
                for reading in ("e", "x") if side == "e" else ("o",):
                    decided = int(self.dq > self.threshold(reading, instant))
                    self.latch[reading] = 1 - decided if late else decided
        self.time = stop
        values = {"now": stop, "dq_level": self.dq,
                  "sum_e": self.output(self.dq - self.threshold("e")),
                  "sum_o": self.output(self.dq - self.threshold("o"))}
        for reading, names in offset.LATCH_NAMES.items():
            values[names[0]] = VDD * self.latch[reading]
            values[names[1]] = VDD * (1 - self.latch[reading])
        return values


def expected_steps(fake, reading, field, high, low, stepped):
    """Both steps of a linear sweep on the fake, taken one level at a time."""
    steps = []
    for level in (high, low) if stepped else (low, high):
        for code in range(-127, 128):
            saved = fake.nets.copy()
            fake.nets.update(dict(zip(offset.code_bits(field), offset.code_levels(code, VDD))))
            decided = int(level > fake.threshold(reading))
            fake.nets = saved
            if decided == stepped:
                steps.append(code)
                break
    return tuple(steps)


def procedure_on(fake):
    return offset.Procedure(fake, VDD, VDDQ)


def test_trim_finds_the_steps_of_a_linear_sweep_and_cancels_the_offsets():
    offsets = {"xsum_e.nin_dq": 10e-3, "xsl_e.nin_p": -10e-3, "xsum_o.nin_dq": -10e-3, "xsl_o.nin_p": 10e-3,
               "xerr.nin_p": 10e-3}
    fake = FakeSlice(vref=0.121, offsets=offsets)
    result = offset.trim_case(procedure_on(fake))
    high, low = result["high"], result["low"]
    assert high == pytest.approx(VDDQ * RATIO / (RATIO + 1)) and low == 0.0
    for reading, field in (("e", "trim_e"), ("o", "trim_o")):
        assert result["steps"][reading] == expected_steps(fake, reading, field, high, low, 1)
        # Within one trim LSB and the search's half step
        assert abs(result["residuals"][reading]) < 1.5 + 0.26
    fake.nets.update(dict(zip(offset.code_bits("trim_e"), offset.code_levels(result["codes"]["e"], VDD))))
    assert result["steps"]["x"] == expected_steps(fake, "x", "err", high, low, 0)
    assert abs(result["residuals"]["x"]) < 4e-3 / 1.4 * 1e3 + 0.26
    assert fake.spoiled > 0


def test_trim_reports_the_residual_of_an_unequal_trim_weight():
    fake = FakeSlice(weight=(1.6e-3, 1.2e-3))
    result = offset.trim_case(procedure_on(fake))
    high, low = result["high"], result["low"]
    code = result["codes"]["e"]
    expected = (fake.vref - fake.shift(code) - (high + low) / 2) * 1e3
    assert result["residuals"]["e"] == pytest.approx(expected, abs=0.26)
    assert abs(expected) > 5


@pytest.mark.parametrize("miss", [0, 3, -20])
def test_guessed_steps_give_the_same_trim(miss):
    offsets = {"xsum_e.nin_dq": -7e-3, "xsl_o.nin_p": 4e-3, "xerr.nin_p": -3e-3}
    first = offset.trim_case(procedure_on(FakeSlice(offsets=offsets)))
    guesses = {reading: (steps[0] + miss, 150) for reading, steps in first["steps"].items()}
    second = offset.trim_case(procedure_on(FakeSlice(offsets=offsets)), guesses, first["flips"])
    assert second["steps"] == first["steps"]
    assert second["codes"] == first["codes"]
    for reading in ("e", "o", "x"):
        assert second["residuals"][reading] == pytest.approx(first["residuals"][reading], abs=0.51)


def test_offset_check_measures_the_expected_shifts():
    procedure = procedure_on(FakeSlice())
    result = offset.trim_case(procedure)
    gain, shifts = offset.offset_check(procedure, result)
    assert gain == pytest.approx(1.4, rel=1e-3)
    assert shifts["summer"][0] == pytest.approx(10e-3, abs=0.5e-3)
    assert shifts["slicer"][0] == pytest.approx(10e-3 / 1.4, abs=0.5e-3)
    assert shifts["slicer"][1] == pytest.approx(10e-3 / 1.4, rel=1e-3)


def test_summer_gain_ignores_the_level_left_from_the_previous_search():
    procedure = procedure_on(FakeSlice(swing=0.1))
    result = offset.trim_case(procedure)
    assert all(abs(dq - result["flips"]["e"]) < 40e-3 for dq, _ in result["summer"])
    gain, _ = offset.offset_check(procedure, result)
    assert gain == pytest.approx(1.4, rel=0.05)


def test_code_levels_and_range():
    assert offset.code_levels(-5, VDD) == [VDD, VDD, 0.0, VDD, 0.0, 0.0, 0.0, 0.0]
    assert offset.code_levels(127, VDD) == [0.0] + [VDD] * 7
    with pytest.raises(ValueError):
        offset.code_levels(128, VDD)


def test_summer_levels_at_code_zero():
    fake = FakeSlice(vref=0.120)
    procedure = procedure_on(fake)
    offset.trim_case(procedure)
    outputs = offset.summer_levels(procedure)
    high = VDDQ * RATIO / (RATIO + 1)
    assert outputs["high"] == pytest.approx(1.4 * (high - 0.120))
    assert outputs["low"] == pytest.approx(1.4 * (0.0 - 0.120))


@pytest.mark.parametrize("guessed", [False, True])
def test_held_steps_survive_a_slow_trim_dac(guessed):
    offsets = {"xsum_e.nin_dq": 6.3e-3, "xsl_o.nin_p": -8e-3}
    settled = FakeSlice(offsets=offsets)
    reference = offset.trim_case(procedure_on(settled))
    guesses = None
    if guessed:
        guesses = {reading: (steps[0] + 1, steps[1] - steps[0]) for reading, steps in reference["steps"].items()}
    fake = FakeSlice(offsets=offsets, tail=150e-12)
    result = offset.trim_case(procedure_on(fake), guesses, reference["flips"] if guessed else None)
    for reading, field in (("e", "trim_e"), ("o", "trim_o")):
        assert result["steps"][reading] == expected_steps(settled, reading, field, result["high"], result["low"], 1)
    assert fake.spoiled > 0


def test_chosen_cases_keep_the_named_cases_in_their_order():
    cases = trim.sign_cases() + trim.sample_cases()
    assert offset.chosen_cases(cases, None) == cases
    chosen = offset.chosen_cases(cases, "seed_12, signs_-++")
    assert [name for name, _ in chosen] == ["seed 12", "signs -++"]
    assert chosen[1][1]["xsum_e.nin_dq"] == -trim.FIXED_OFFSET
    assert offset.chosen_cases(cases, "") == []


def test_chosen_cases_refuse_an_unknown_name():
    with pytest.raises(SystemExit, match="seed_99"):
        offset.chosen_cases(trim.sign_cases(), "signs_+++,seed_99")


def starts_of(lines):
    starts = {}
    for line in lines:
        assert line.startswith(".nodeset ")
        for card in line.split()[1:]:
            node, value = re.fullmatch(r"v\((\S+)\)=\{0\.27\*vdd([+-])0\.145\}", card).groups()
            starts[node] = value
    return starts


def test_summer_starts_follow_the_high_level_and_the_tap_decisions():
    text = offset.deck(Path("header.spice"), Path("cells.spice"), VDD, {})
    starts = starts_of(line for line in text.splitlines() if line.startswith(".nodeset v(sum_")
                       or line.startswith(".nodeset v(xt"))
    assert starts["sum_e_p"] == "+" and starts["sum_e_n"] == "-"
    assert starts["sum_o_p"] == "+" and starts["sum_o_n"] == "-"
    # Tap one of the even summer takes the odd latch, which starts high
    assert starts["xtap1_e.steer_0"] == "-" and starts["xtap1_e.steer_1"] == "+"
    assert starts["xtap1_e.selected"] == "-"
    assert starts["xtap1_o.steer_0"] == "+" and starts["xtap2_e.steer_1"] == "-"
    assert starts["xtrim_e.selected"] == "+"
    assert len(starts) == 2 * (2 + 4 * 3 + 1)


def test_summer_starts_put_a_negative_trim_on_the_other_output():
    taps = {"e": ["lat_o_q lat_o_qb"]}
    starts = starts_of(offset.summer_starts(taps, {"trim_e": -3}))
    assert starts["xtrim_e.selected"] == "-"
    with pytest.raises(KeyError):
        offset.summer_starts({"e": ["unknown_q unknown_qb"]}, {})
