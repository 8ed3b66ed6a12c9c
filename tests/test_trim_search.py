"""Tests of the trim search against its count quantisation"""

import math
from pathlib import Path

import numpy as np
import pytest

from pll import oscillator

CASES = Path(__file__).resolve().parent / "cases"
OFF_WINDOW = 512
ON_WINDOW = 1024
PHASES = 100
RATIOS = (1 - 1 / 64, 1 - 0.0141, 0.99, 0.99907, 1.0, 1.0078125, 1.012, 1.0171)


def corner_model(corner):
    return oscillator.load(CASES / f"logic_oscillator_{corner}.toml")


def first_cut_model():
    return oscillator.load(CASES / "oscillator_known_tt.toml")


def with_null(model, null, trim_range=oscillator.LOW):
    """Model whose compensation gain equals the null gain at a real trim code."""
    low, middle, high = model.trim_gain(trim_range)
    if null <= 8:
        gain = low + (middle - low) * null / 8
    else:
        gain = middle + (high - middle) * (null - 8) / 7
    return model.with_changes(null_gain=gain)


def counts(model, code, ratio, grid, trim_range=oscillator.LOW):
    """Exact and quantised on-minus-off counts over every start phase within one grid step."""
    share = model.residual(code, trim_range) * oscillator.STEP_PCT / 100
    down = 1 / (ratio * (1 - share))
    up = 1 / (ratio * (1 + share))
    start = grid * (np.arange(PHASES) + 0.5) / PHASES
    first = start + OFF_WINDOW * down
    second = first + ON_WINDOW * up
    end = second + OFF_WINDOW * down
    exact = (second - first) - (first - start) - (end - second)

    # Stamp each edge at the next sampling instant
    def stamp(time):
        return np.ceil(time / grid) * grid

    measured = 2 * stamp(second) - 2 * stamp(first) - stamp(end) + stamp(start)
    return exact, measured


def bottom_choice(code_1, code_4):
    """Code and trim_saturated after codes 8, 4, 2 and 1 all read over-compensated.

    Code 0's count is taken as c1 - (c4 - c1) / 3. Over-compensated there, the trim is saturated at 0.
    """
    if 4 * code_1 > code_4:
        return 0, True
    return (1 if 7 * code_1 < code_4 else 0), False


def final_codes(model, ratio, grid, rounding, trim_range=oscillator.LOW):
    """Every code the search can end on when each trial's phase is the worst for it."""
    def span(values):
        return (values.min(), values.max()) if values.size else None

    spans = {}
    for code in range(16):
        _, measured = counts(model, code, ratio, grid, trim_range)
        spans[code] = {"keep": span(measured[measured < 0]), "clear": span(measured[measured >= 0])}
    finals = set()

    # Keep c or c + 1, whichever count can be nearer zero
    def finish(code, kept, cleared):
        if not rounding or code == 15:
            finals.add(code)
            return
        if kept[1] + cleared[1] >= 0:
            finals.add(code)
        if kept[0] + cleared[0] < 0:
            finals.add(code + 1)

    # Choose code 0 or 1 from the counts at codes 1 and 4
    def finish_bottom(code_1, code_4):
        if not rounding:
            finals.add(0)
            return
        for first in code_1:
            for fourth in code_4:
                finals.add(bottom_choice(first, fourth)[0])

    # Walk every branch that some phase allows
    def search(trial, mask, kept, cleared):
        for decision in ("keep", "clear"):
            span = spans[trial][decision]
            if span is None:
                continue
            code = trial if decision == "keep" else trial & ~mask
            next_kept, next_cleared = (span, cleared) if decision == "keep" else (kept, span)
            if mask > 1:
                search(code | (mask >> 1), mask >> 1, next_kept, next_cleared)
            elif code > 0:
                finish(code, next_kept, next_cleared)
            else:
                finish_bottom(span, spans[4]["clear"])

    search(8, 8, None, None)
    return finals


def best_code(model, trim_range=oscillator.LOW):
    return min(range(16), key=lambda code: abs(model.residual(code, trim_range)))


@pytest.mark.parametrize("grid, bound", [(1.0, 3.0), (0.5, 1.5)])
def test_count_error_bound(grid, bound):
    model = with_null(corner_model("tt"), 8.3)
    for code in (0, 4, 8, 12, 15):
        for ratio in RATIOS:
            exact, measured = counts(model, code, ratio, grid)
            assert np.abs(measured - exact).max() <= bound + 1e-9


@pytest.mark.parametrize("trim_range", [oscillator.LOW, oscillator.HIGH])
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_search_ends_next_to_best_code(corner, trim_range):
    base = corner_model(corner)
    for step in range(65):
        model = with_null(base, -0.5 + step / 4, trim_range)
        best = best_code(model, trim_range)
        for ratio in RATIOS:
            finals = final_codes(model, ratio, 0.5, rounding=True, trim_range=trim_range)
            far = [code for code in finals if abs(code - best) > 1]
            assert not far, f"null {-0.5 + step / 4}, ratio {ratio}: ends on {sorted(finals)}, best {best}"


def test_null_code_in_each_range():
    tt = first_cut_model()
    assert with_null(tt, 5.0, oscillator.HIGH).null_code(oscillator.HIGH) == pytest.approx(5.0)
    assert with_null(tt, 5.0, oscillator.HIGH).null_gain == pytest.approx(1.34 + 2.80 * 5 / 8)
    assert with_null(tt, 11.0).null_gain == pytest.approx(2.07 + 0.98 * 3 / 7)


def test_first_cut_search_could_end_two_codes_off():
    # One sample a cycle and no rounding, with trim_worst_phase's null and ratio
    base = first_cut_model()
    null_gain = base.gain(8) / (1 - 0.041465 / base.sensitivity)
    model = base.with_changes(null_gain=null_gain)
    assert best_code(model) == 9
    assert 7 in final_codes(model, 0.9990738, 1.0, rounding=False)
    assert max(abs(code - 9) for code in final_codes(model, 0.9990738, 0.5, rounding=True)) <= 1


def test_exact_count_follows_the_residual():
    model = with_null(corner_model("tt"), 6.0)
    exact, _ = counts(model, 8, 1.0, 0.5)
    expected = -2 * ON_WINDOW * model.residual(8) * oscillator.STEP_PCT / 100
    assert exact.mean() == pytest.approx(expected, rel=0.01)
    assert math.copysign(1, exact.mean()) == -math.copysign(1, model.residual(8))


def test_bottom_choice_known_answers():
    # counts in reference cycles at codes 1 and 4
    assert bottom_choice(1.0, 10.0) == (1, False)
    assert bottom_choice(10.0, 1.0) == (0, True)
    assert bottom_choice(2.0, 10.0) == (0, False)
    assert bottom_choice(3.0, 10.0) == (0, True)
    assert bottom_choice(0.0, 0.0) == (0, False)


@pytest.mark.parametrize("null, code, saturated", [(-0.3, 0, True), (0.2, 0, False), (0.45, 0, False),
                                                   (0.55, 1, False), (0.8, 1, False)])
def test_bottom_choice_with_exact_counts(null, code, saturated):
    model = with_null(corner_model("tt"), null, oscillator.HIGH)
    first, _ = counts(model, 1, 1.0, 0.5, oscillator.HIGH)
    fourth, _ = counts(model, 4, 1.0, 0.5, oscillator.HIGH)
    assert bottom_choice(first.mean(), fourth.mean()) == (code, saturated)


@pytest.mark.parametrize("trim_range", [oscillator.LOW, oscillator.HIGH])
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_bottom_ends_on_the_nearer_code_outside_the_count_error(corner, trim_range):
    # At the worst phases either of codes 0 and 1 can be kept for nulls from 0.15 to 0.8
    base = corner_model(corner)
    for null, code in ((-0.3, 0), (0.0, 0), (1.0, 1), (1.3, 1)):
        finals = set()
        for ratio in RATIOS:
            finals |= final_codes(with_null(base, null, trim_range), ratio, 0.5, rounding=True, trim_range=trim_range)
        assert finals == {code}, f"null {null}: ends on {sorted(finals)}"
