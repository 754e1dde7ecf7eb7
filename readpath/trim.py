# Offset trim procedure

import re

import numpy as np

CODE_LIMIT = 127


def sweep_steps(codes, counts, evaluations):
    """Both step codes of a linear trim sweep, and the trim set midway between them.

    counts[i] is the number of ones at codes[i] over a long-run pattern that holds each level for
    `evaluations` decisions. A step is the first code of the sweep at which the count has passed
    half a level's worth beyond the count at its start, so a sweep that begins at zero ones steps
    at N/2 and 3N/2, and one that begins at 2N ones steps at 3N/2 and N/2.
    """
    codes, counts = np.asarray(codes, int), np.asarray(counts, int)
    if codes.size < 3 or codes.shape != counts.shape:
        raise ValueError("a sweep needs at least three codes, each with one count")
    if np.any(np.diff(codes) != 1):
        raise ValueError("the sweep codes must rise by one")
    if np.any(counts < 0) or np.any(counts > 2 * evaluations):
        raise ValueError(f"a count lies outside 0 to {2 * evaluations}")
    rising = counts[-1] > counts[0]
    marks = [evaluations / 2, 3 * evaluations / 2] if rising else [3 * evaluations / 2, evaluations / 2]
    steps = []
    for mark in marks:
        past = counts >= mark if rising else counts <= mark
        if not past.any():
            raise ValueError(f"the count never passes {mark:g} in the sweep")
        steps.append(int(codes[np.argmax(past)]))
    return steps[0], steps[1], midway(*steps)


def midway(first, second):
    """Trim code midway between two step codes.

    Each step code is the first code past its level, so a level lies half a code below its step on
    average, and the midpoint of the two levels lies half a code below the mean of the step codes.
    """
    first, second = int(first), int(second)
    if not (-CODE_LIMIT <= first <= CODE_LIMIT and -CODE_LIMIT <= second <= CODE_LIMIT):
        raise ValueError(f"step codes {first} and {second} lie outside the trim range")
    return (first + second - 1) // 2


class StepSearch:
    """First code in [low, high] at which a slicer's decision at one level takes its stepped value.

    The decision at one DC level is monotonic in the code, so bisection finds the same code as a
    linear sweep from low upwards. The codes just outside the range are taken as unstepped below
    and stepped above; a search that ends on high + 1 found no step in the range.
    """

    def __init__(self, stepped=1, low=-CODE_LIMIT, high=CODE_LIMIT):
        if stepped not in (0, 1) or low >= high:
            raise ValueError("a step search needs a stepped decision of 0 or 1 and a range")
        self.stepped, self.low, self.high = stepped, low, high
        self.below, self.above = low - 1, high + 1
        self.probes = []

    @property
    def done(self):
        return self.above - self.below == 1

    def probe(self):
        if self.done:
            raise RuntimeError("the step search has ended")
        return (self.below + self.above) // 2

    def record(self, code, decision):
        if decision not in (0, 1):
            raise ValueError(f"a decision is 0 or 1, not {decision!r}")
        if not self.below < code < self.above:
            raise ValueError(f"code {code} lies outside the open bracket ({self.below}, {self.above})")
        self.probes.append((int(code), int(decision)))
        if decision == self.stepped:
            self.above = code
        else:
            self.below = code

    @property
    def step(self):
        if not self.done:
            raise RuntimeError("the step search has not ended")
        if self.above > self.high:
            raise RuntimeError(f"no step within codes {self.low} to {self.high}")
        return self.above


class GallopSearch(StepSearch):
    """Step search that starts from a predicted code and widens its bracket in doubling strides.

    Once it has seen both decisions it bisects, so it ends on the same code as StepSearch when the
    decision is monotonic, in two probes when the prediction is right.
    """

    def __init__(self, guess, stepped=1, low=-CODE_LIMIT, high=CODE_LIMIT):
        super().__init__(stepped, low, high)
        self.guess = int(np.clip(guess, low, high))

    def probe(self):
        if self.done:
            raise RuntimeError("the step search has ended")
        if not self.probes:
            return self.guess
        code, first = self.probes[-1][0], self.probes[0][1]
        if all(decision == first for _, decision in self.probes):
            stride = 2 ** (len(self.probes) - 1)
            target = code - stride if first == self.stepped else code + stride
            return int(np.clip(target, self.below + 1, self.above - 1))
        return (self.below + self.above) // 2


class HeldStep:
    """A quick step search, then the same step searched again with every code held for several decisions.

    The first decision after a change of code can be wrong close to the step, because the summer
    output is still settling, mostly after a large change. The held search starts at the quick result
    and widens its bracket in doubling strides before it bisects, so it takes two held probes when the
    quick result is right and grows with the logarithm of the distance otherwise. With a monotonic
    decision it ends on the step of the linear sweep. Without a quick search it starts at a guess.
    """

    def __init__(self, search, hold, limit=4 * 8, guess=None, stepped=1):
        if hold < 1:
            raise ValueError("a held decision needs at least one evaluation")
        if search is None and guess is None:
            raise ValueError("a held search needs a quick search or a guess")
        self.search, self.hold, self.limit = search, hold, limit
        self.held = None if search is not None else GallopSearch(guess, stepped)

    def _held(self):
        if self.held is None:
            search = self.search
            guess = min(search.above, search.high)
            self.held = GallopSearch(guess, search.stepped, search.low, search.high)
        return self.held

    @property
    def quick_done(self):
        return self.search is None or self.search.done

    @property
    def done(self):
        return self.quick_done and self._held().done

    def probe(self):
        """Next code and the number of decisions to wait for; the last of them counts."""
        if not self.quick_done:
            return self.search.probe(), 1
        held = self._held()
        if len(held.probes) >= self.limit:
            raise RuntimeError(f"the held search took more than {self.limit} probes")
        return held.probe(), self.hold

    def record(self, code, decision):
        if decision not in (0, 1):
            raise ValueError(f"a decision is 0 or 1, not {decision!r}")
        if not self.quick_done:
            self.search.record(code, decision)
        else:
            self._held().record(code, decision)

    @property
    def step(self):
        if not self.done:
            raise RuntimeError("the step search has not ended")
        return self.held.step


def step_guesses(steps, high, low, gain, offsets):
    """First step code that a mismatch case should give for each slicer, and the distance to its second.

    steps holds the nominal case's step codes of slicers E and O and of the error slicer. A summer
    pair offset moves a data slicer's decision level by its own size, and a slicer pair offset by its
    size over the summer gain, and both steps move by that shift times the codes per volt between the
    nominal steps. The error slicer sits on summer E's output, where the trim of slicer E leaves slicer
    E's own offset, so its steps move against the difference of the two slicer offsets.
    """
    if not high > low or gain <= 0:
        raise ValueError("the guesses need the high level above the low level and a positive gain")

    def pair(device, other):
        return offsets.get(device, 0.0) - offsets.get(other, 0.0)

    guesses = {}
    for side in ("e", "o"):
        first, second = steps[side]
        shift = pair(f"xsum_{side}.nin_dq", f"xsum_{side}.nin_ref") + pair(f"xsl_{side}.nin_p", f"xsl_{side}.nin_n") / gain
        guesses[side] = (int(first + round(shift * (second - first) / (high - low))), second - first)
    first, second = steps["x"]
    shift = pair("xerr.nin_p", "xerr.nin_n") - pair("xsl_e.nin_p", "xsl_e.nin_n")
    guesses["x"] = (int(first - round(shift * (second - first) / ((high - low) * gain))), second - first)
    return guesses


class LevelSearch:
    """DQ level at which a trimmed slicer's decision flips, by bisection.

    The flip is searched in a window around a centre. A window in which every probe gave the same
    decision is widened outwards by its width, up to `moves` times.
    """

    def __init__(self, centre, half_width, steps, moves=4):
        if half_width <= 0 or steps < 1:
            raise ValueError("a level search needs a window and at least one step")
        self.width, self.steps, self.moves = 2 * half_width, steps, moves
        self.low, self.high = centre - half_width, centre + half_width
        self.seen_low = self.seen_high = False
        self.count = 0
        self.probes = []

    @property
    def done(self):
        return self.count >= self.steps and self.seen_low and self.seen_high

    def probe(self):
        if self.done:
            raise RuntimeError("the level search has ended")
        return (self.low + self.high) / 2

    def record(self, target, decision, actual=None):
        """Record the decision at a probe; actual is the DQ level that the run gave for the target."""
        if decision not in (0, 1):
            raise ValueError(f"a decision is 0 or 1, not {decision!r}")
        if not self.low < target < self.high:
            raise ValueError(f"level {target:g} lies outside the bracket")
        self.probes.append((float(target), int(decision), float(target if actual is None else actual)))
        if decision:
            self.high, self.seen_high = target, True
        else:
            self.low, self.seen_low = target, True
        self.count += 1
        if self.count < self.steps or self.done:
            return
        if self.moves == 0:
            raise RuntimeError(f"no flip found between {self.low:.4g} and {self.high:.4g}")
        self.moves -= 1
        self.count = 0
        if not self.seen_low:
            self.low -= self.width
        else:
            self.high += self.width

    @property
    def flip(self):
        """Midpoint of the last bracket, in the levels that the run gave."""
        if not self.done:
            raise RuntimeError("the level search has not ended")
        below = [actual for target, decision, actual in self.probes if not decision and target == self.low]
        above = [actual for target, decision, actual in self.probes if decision and target == self.high]
        return (below[-1] + above[-1]) / 2


def residual_mv(flip, high, low):
    """Decision level less the midpoint of the two long-run levels, in mV."""
    if not high > low:
        raise ValueError(f"the high level {high:g} V is not above the low level {low:g} V")
    if not low <= flip <= high:
        raise ValueError(f"the decision level {flip:g} V lies outside the levels")
    return (flip - (high + low) / 2) * 1e3


def worst(values):
    """Largest magnitude of a list of residuals."""
    values = [float(value) for value in values]
    if not values or any(np.isnan(values)):
        raise ValueError("no residual, or a residual that is not a number")
    return max(abs(value) for value in values)


def driver_fraction(level, high, vddq):
    """Pull-up strength, as a fraction of the full driver, that holds the pad at level.

    The driver and the termination form a divider, whose ratio at full strength is read from the high
    level of the run.
    """
    if not 0 < high < vddq or not 0 <= level < vddq:
        raise ValueError(f"levels {level:g} and {high:g} V do not fit under VDDQ {vddq:g} V")
    return (level / (vddq - level)) / (high / (vddq - high))


PRINTED = re.compile(r"^\s*([a-z_][\w.()]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def printed_values(text, names):
    """Values that ngspice printed as 'name = value' for each name; every name must appear once."""
    found = {}
    for name, value in PRINTED.findall(text):
        if name in names:
            if name in found:
                raise ValueError(f"{name} printed twice")
            found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found


def decision(q, qb, vdd):
    """Latch state as 0 or 1; a latch with both outputs on one side of vdd/2 has not decided."""
    if (q > vdd / 2) == (qb > vdd / 2):
        raise ValueError(f"latch unresolved: q {q:.3f} V, qb {qb:.3f} V")
    return int(q > qb)


# Mismatch cases

SIGNED_DEVICES = ["xsum_e.nin_dq", "xsum_o.nin_dq", "xsl_e.nin_p", "xsl_o.nin_p", "xerr.nin_p"]
PAIR_DEVICES = ["xsum_e.nin_dq", "xsum_e.nin_ref", "xsum_o.nin_dq", "xsum_o.nin_ref",
                "xsl_e.nin_p", "xsl_e.nin_n", "xsl_o.nin_p", "xsl_o.nin_n", "xerr.nin_p", "xerr.nin_n"]
FIXED_OFFSET = 10e-3
SAMPLE_SIGMA = 5e-3
SAMPLE_SEEDS = [11, 12, 13, 14, 15, 16, 17, 18]


def sign_cases():
    """Fixed offsets on one device of each pair, every sign of summer, slicer and error slicer.

    Both summers take the summer's sign and both slicers the slicer's, so each data slicer sees every
    sign pair of its summer and itself, and the error slicer every sign triple.
    """
    cases = []
    for index in range(8):
        summer, slicer, error = (1 - 2 * ((index >> bit) & 1) for bit in (2, 1, 0))
        name = "signs " + "".join("+" if sign > 0 else "-" for sign in (summer, slicer, error))
        offsets = {"xsum_e.nin_dq": summer, "xsum_o.nin_dq": summer, "xsl_e.nin_p": slicer,
                   "xsl_o.nin_p": slicer, "xerr.nin_p": error}
        cases.append((name, {device: sign * FIXED_OFFSET for device, sign in offsets.items()}))
    return cases


def sample_cases(seeds=SAMPLE_SEEDS, sigma=SAMPLE_SIGMA):
    """delvtrand drawn for every input device of the pairs, one fixed seed a sample."""
    cases = []
    for seed in seeds:
        draws = np.random.default_rng(seed).normal(0.0, sigma, len(PAIR_DEVICES))
        cases.append((f"seed {seed}", dict(zip(PAIR_DEVICES, (float(value) for value in draws)))))
    return cases


def summer_gain(readings):
    """Slope of the summer's differential output against DQ, from (dq, output) pairs."""
    readings = np.asarray(readings, float)
    if readings.ndim != 2 or readings.shape[0] < 3 or readings.shape[1] != 2:
        raise ValueError("the summer gain needs at least three (dq, output) readings")
    if np.ptp(readings[:, 0]) < 1e-4:
        raise ValueError("the DQ readings span less than 0.1 mV")
    slope = np.polyfit(readings[:, 0], readings[:, 1], 1)[0]
    if slope <= 0:
        raise ValueError(f"the summer output falls with DQ (slope {slope:g})")
    return float(slope)
