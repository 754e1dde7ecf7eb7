# Offset trim measurement tests

import numpy as np
import pytest

from readpath import trim


def sweep(step_high, step_low, evaluations=4, codes=range(-127, 128), rising=True):
    """Counts of a linear sweep whose high level steps at step_high and low level at step_low."""
    codes = np.array(list(codes))
    if rising:
        counts = evaluations * ((codes >= step_high).astype(int) + (codes >= step_low).astype(int))
    else:
        counts = evaluations * ((codes < step_high).astype(int) + (codes < step_low).astype(int))
    return codes, counts


# Step finding on a count sequence

def test_sweep_steps_rising_known_answer():
    codes, counts = sweep(-96, 72)
    assert trim.sweep_steps(codes, counts, 4) == (-96, 72, -13)


def test_sweep_steps_falling_known_answer():
    codes, counts = sweep(30, -27, rising=False)
    assert trim.sweep_steps(codes, counts, 4) == (-27, 30, 1)


def test_sweep_steps_takes_the_half_count():
    codes = np.arange(-5, 6)
    counts = np.array([0, 0, 1, 2, 3, 4, 4, 5, 6, 7, 8])
    # N/2 = 2 is first reached at -2, 3N/2 = 6 at 3
    assert trim.sweep_steps(codes, counts, 4)[:2] == (-2, 3)


def test_sweep_steps_refuses_garbled_sweeps():
    codes, counts = sweep(-10, 10)
    with pytest.raises(ValueError):
        trim.sweep_steps(codes[::2], counts[::2], 4)
    with pytest.raises(ValueError):
        trim.sweep_steps(codes, counts[:-1], 4)
    with pytest.raises(ValueError):
        trim.sweep_steps(codes, counts + 1, 4)
    with pytest.raises(ValueError):
        trim.sweep_steps(codes, np.minimum(counts, 5), 4)


def test_midway_is_half_a_code_below_the_mean():
    assert trim.midway(-96, 72) == -13
    assert trim.midway(-3, 5) == 0
    assert trim.midway(-4, 5) == 0
    assert trim.midway(10, 20) == 14
    with pytest.raises(ValueError):
        trim.midway(-128, 5)


# Bisection against the linear sweep

def run(search, decide):
    while not search.done:
        code = search.probe()
        search.record(code, decide(code))
    return search


@pytest.mark.parametrize("kind", ["bisect", "gallop"])
def test_searches_find_the_step_of_the_linear_sweep(kind):
    rng = np.random.default_rng(3)
    for _ in range(300):
        high, low = sorted(int(value) for value in rng.integers(-127, 128, 2))
        if high == low:
            continue
        guess = int(rng.integers(-127, 128))
        codes, counts = sweep(high, low)
        first, second, _ = trim.sweep_steps(codes, counts, 4)
        found = []
        for step in (high, low):
            search = trim.StepSearch() if kind == "bisect" else trim.GallopSearch(guess)
            found.append(run(search, lambda code, step=step: int(code >= step)).step)
        assert found == [first, second]


def test_searches_find_a_falling_step():
    assert run(trim.StepSearch(stepped=0), lambda code: int(code < 17)).step == 17
    assert run(trim.GallopSearch(-40, stepped=0), lambda code: int(code < 17)).step == 17


def test_bisection_takes_eight_probes_and_gallop_two_on_a_good_guess():
    assert len(run(trim.StepSearch(), lambda code: int(code >= 5)).probes) == 8
    assert len(run(trim.GallopSearch(5), lambda code: int(code >= 5)).probes) == 2


def test_search_without_a_step_fails():
    search = run(trim.StepSearch(), lambda code: 0)
    with pytest.raises(RuntimeError):
        search.step


def test_search_refuses_bad_records():
    search = trim.StepSearch()
    with pytest.raises(ValueError):
        search.record(0, 2)
    search.record(0, 1)
    with pytest.raises(ValueError):
        search.record(10, 0)
    with pytest.raises(RuntimeError):
        trim.StepSearch().step


def held_run(search, decide):
    held = trim.HeldStep(search, hold=2)
    while not held.done:
        code, wait = held.probe()
        held.record(code, decide(code, wait))
    return held


@pytest.mark.parametrize("error", [-3, -1, 0, 2, 4])
def test_held_step_corrects_unsettled_decisions(error):
    def decide(code, wait):
        return int(code >= (17 + error if wait == 1 else 17))

    assert held_run(trim.StepSearch(), decide).step == 17
    assert held_run(trim.GallopSearch(10), decide).step == 17


def test_held_step_fails_without_a_step_and_after_too_many_probes():
    with pytest.raises(RuntimeError):
        held_run(trim.StepSearch(), lambda code, wait: 0).step
    short = trim.HeldStep(trim.StepSearch(), hold=2, limit=3)
    with pytest.raises(RuntimeError):
        while not short.done:
            code, wait = short.probe()
            short.record(code, int(code >= (90 if wait == 1 else -90)))


def test_held_step_from_a_guess_alone_holds_every_probe():
    for guess in (17, 16, 30, -90):
        held = trim.HeldStep(None, hold=2, guess=guess)
        waits = []
        while not held.done:
            code, wait = held.probe()
            waits.append(wait)
            held.record(code, int(code >= (17 if wait > 1 else 40)))
        assert held.step == 17
        assert set(waits) == {2}
    assert len(trim.HeldStep(None, hold=2, guess=17).held.probes) == 0
    falling = trim.HeldStep(None, hold=2, guess=0, stepped=0)
    while not falling.done:
        code, wait = falling.probe()
        falling.record(code, int(code < -5))
    assert falling.step == -5
    with pytest.raises(ValueError):
        trim.HeldStep(None, hold=2)


def test_held_step_finds_a_far_step_in_few_probes():
    held = held_run(trim.StepSearch(), lambda code, wait: int(code >= (30 if wait == 1 else -10)))
    assert held.step == -10
    assert len(held.held.probes) <= 12


# Decision level

def level_run(flip, centre, half_width=8e-3, steps=5, inverted=False, moves=4):
    search = trim.LevelSearch(centre, half_width, steps, moves)
    while not search.done:
        level = search.probe()
        decision = int(level > flip)
        search.record(level, 1 - decision if inverted else decision, actual=level + 1e-5)
    return search


def test_level_search_finds_a_known_flip_to_its_resolution():
    search = level_run(0.1175, 0.1136)
    assert abs(search.flip - 0.1175) <= 0.25e-3 + 1e-5
    assert len(search.probes) == 5


def test_level_search_moves_its_window():
    assert abs(level_run(0.1300, 0.1136).flip - 0.1300) <= 0.25e-3 + 1e-5
    assert abs(level_run(0.0950, 0.1136).flip - 0.0950) <= 0.25e-3 + 1e-5


def test_level_search_uses_the_levels_that_the_run_gave():
    assert level_run(0.1175, 0.1136).flip == pytest.approx(level_run(0.1175, 0.1136).flip)
    search = level_run(0.1175, 0.1136)
    targets = [target for target, _, _ in search.probes]
    assert search.flip not in targets


def test_level_search_fails_on_a_swapped_decision_or_no_flip():
    with pytest.raises(RuntimeError):
        level_run(0.1175, 0.1136, inverted=True)
    with pytest.raises(RuntimeError):
        level_run(0.5, 0.1136, moves=2)
    with pytest.raises(RuntimeError):
        trim.LevelSearch(0.1, 8e-3, 5).flip


# Referral and worst case

def test_residual_is_referred_to_the_midpoint_in_mv():
    assert trim.residual_mv(0.1200, 0.2273, 0.0) == pytest.approx(6.35)
    assert trim.residual_mv(0.1100, 0.2273, 0.0) == pytest.approx(-3.65)
    assert trim.residual_mv(0.0010, 0.0020, 0.0) == pytest.approx(0.0)


def test_residual_refuses_swapped_levels_and_outside_flips():
    with pytest.raises(ValueError):
        trim.residual_mv(0.12, 0.0, 0.2273)
    with pytest.raises(ValueError):
        trim.residual_mv(0.30, 0.2273, 0.0)


def test_worst_takes_the_largest_magnitude_in_any_order():
    assert trim.worst([1.0, -3.0, 2.0]) == 3.0
    assert trim.worst([2.0, -3.0, 1.0]) == 3.0
    assert trim.worst([-1.0, 3.5]) == 3.5
    with pytest.raises(ValueError):
        trim.worst([])
    with pytest.raises(ValueError):
        trim.worst([1.0, float("nan")])


def test_summer_gain_slope():
    dq = np.linspace(0.11, 0.12, 5)
    assert trim.summer_gain(np.column_stack([dq, 1.4 * (dq - 0.114) + 0.003])) == pytest.approx(1.4)
    with pytest.raises(ValueError):
        trim.summer_gain(np.column_stack([dq, -1.4 * dq]))
    with pytest.raises(ValueError):
        trim.summer_gain([[0.1, 0.2], [0.11, 0.21]])


# Driver, printout and latch

def test_driver_fraction_inverts_the_divider():
    vddq, ratio = 0.5, 40 / 48

    def pad(fraction):
        return vddq * fraction * ratio / (fraction * ratio + 1)

    for fraction in (0.05, 0.3, 0.8, 1.0):
        assert trim.driver_fraction(pad(fraction), pad(1.0), vddq) == pytest.approx(fraction)
    with pytest.raises(ValueError):
        trim.driver_fraction(0.6, pad(1.0), vddq)


def test_printed_values_reads_each_name_once():
    text = "ngspice 5 -> print a b\ne_q = 6.9990e-01\ndq_level = 1.2e-01\nother = 3\n"
    assert trim.printed_values(text, ["e_q", "dq_level"]) == {"e_q": 0.6999, "dq_level": 0.12}
    with pytest.raises(ValueError):
        trim.printed_values(text, ["e_q", "x_q"])
    with pytest.raises(ValueError):
        trim.printed_values(text + "e_q = 0.1\n", ["e_q"])
    with pytest.raises(ValueError):
        trim.printed_values("e_q = garbled\n", ["e_q"])


def test_decision_reads_the_latch_and_refuses_an_unresolved_one():
    assert trim.decision(0.69, 0.01, 0.7) == 1
    assert trim.decision(0.01, 0.69, 0.7) == 0
    with pytest.raises(ValueError):
        trim.decision(0.40, 0.38, 0.7)


# Mismatch cases

def test_sign_cases_cover_every_sign_triple():
    cases = trim.sign_cases()
    triples = {(offsets["xsum_e.nin_dq"], offsets["xsl_e.nin_p"], offsets["xerr.nin_p"]) for _, offsets in cases}
    assert len(cases) == 8 and len(triples) == 8
    for _, offsets in cases:
        assert offsets["xsum_e.nin_dq"] == offsets["xsum_o.nin_dq"]
        assert offsets["xsl_e.nin_p"] == offsets["xsl_o.nin_p"]
        assert all(abs(value) == pytest.approx(10e-3) for value in offsets.values())


def test_sample_cases_are_seeded_and_near_their_sigma():
    first, second = trim.sample_cases(), trim.sample_cases()
    assert first == second
    values = np.array([list(offsets.values()) for _, offsets in first])
    assert values.shape == (8, 10)
    assert 2.5e-3 < values.std() < 7.5e-3
    assert trim.sample_cases(seeds=[99])[0][1] != first[0][1]


# Guesses for the mismatch cases

NOMINAL = {"e": (-104, 95), "o": (-104, 96), "x": (-37, 55)}


def test_step_guesses_without_offsets_are_the_nominal_steps():
    guesses = trim.step_guesses(NOMINAL, 0.2273, 0.0, 2.8, {})
    assert guesses == {"e": (-104, 199), "o": (-104, 200), "x": (-37, 92)}


def test_step_guesses_follow_the_offsets_in_size_and_sign():
    per_volt = 199 / 0.2273
    up = trim.step_guesses(NOMINAL, 0.2273, 0.0, 2.8, {"xsum_e.nin_dq": 10e-3})
    assert up["e"][0] == -104 + round(10e-3 * per_volt)
    assert up["o"] == (-104, 200)
    down = trim.step_guesses(NOMINAL, 0.2273, 0.0, 2.8, {"xsum_e.nin_ref": 10e-3})
    assert down["e"][0] == -104 - round(10e-3 * per_volt)
    slicer = trim.step_guesses(NOMINAL, 0.2273, 0.0, 2.8, {"xsl_o.nin_p": 10e-3})
    assert slicer["o"][0] == -104 + round(10e-3 / 2.8 * 200 / 0.2273)
    # A higher error code raises its threshold, so an offset that raises it lowers the steps.
    error = trim.step_guesses(NOMINAL, 0.2273, 0.0, 2.8, {"xerr.nin_p": 10e-3})
    assert error["x"][0] == -37 - round(10e-3 * 92 / (0.2273 * 2.8))
    assert trim.step_guesses(NOMINAL, 0.2273, 0.0, 2.8, {"xerr.nin_p": 10e-3, "xsl_e.nin_p": 10e-3})["x"][0] == -37


def test_step_guesses_refuse_swapped_levels_or_a_bad_gain():
    with pytest.raises(ValueError):
        trim.step_guesses(NOMINAL, 0.0, 0.2273, 2.8, {})
    with pytest.raises(ValueError):
        trim.step_guesses(NOMINAL, 0.2273, 0.0, 0.0, {})
    with pytest.raises(KeyError):
        trim.step_guesses({"e": (-104, 95)}, 0.2273, 0.0, 2.8, {})
