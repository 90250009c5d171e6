import numpy as np

from benches.search import search_code

TARGET = 30.0


def exhaustive(curve):
    distance = [abs(f0 - TARGET) for f0 in curve]
    return distance.index(min(distance))


def tuning_curve(start_mhz, seed):
    """Monotonic f0(code) with steps between 2 % and 3.6 %."""
    steps = np.random.default_rng(seed).uniform(1.02, 1.036, 31)
    return list(start_mhz * np.concatenate([[1.0], np.cumprod(steps)]))


def run_search(curve):
    calls = []

    def measure(code):
        calls.append(code)
        return curve[code]

    found = search_code(measure)
    assert len(calls) == len(set(calls)), "a code was simulated twice"
    assert len(calls) in (5, 6)
    return found


def test_matches_exhaustive():
    best_codes = set()
    mismatches = []
    for seed in range(40):
        for start in np.linspace(10.0, 31.5, 44):
            curve = tuning_curve(start, seed)
            found = run_search(curve)
            best_codes.add(exhaustive(curve))
            if found.code != exhaustive(curve) or found.f0_mhz != curve[found.code]:
                mismatches.append((seed, start, found.code, exhaustive(curve)))
    assert not mismatches
    assert {0, 31} <= best_codes and len(best_codes) == 32


def test_best_code_zero_after_crossing():
    curve = tuning_curve(29.8, 1)
    assert curve[0] < TARGET < curve[1]
    found = run_search(curve)
    assert found.code == 0 and found.crossed


def test_best_code_one():
    curve = tuning_curve(29.6, 2)
    curve = [f0 * TARGET / curve[1] * 0.999 for f0 in curve]
    found = run_search(curve)
    assert found.code == exhaustive(curve) == 1


def test_best_code_thirty_one_after_crossing():
    curve = tuning_curve(15.0, 3)
    curve = [f0 * 30.2 / curve[31] for f0 in curve]
    assert curve[30] < TARGET < curve[31]
    found = run_search(curve)
    assert found.code == 31 and found.crossed


def test_never_crossing_from_above():
    curve = tuning_curve(31.0, 4)
    found = run_search(curve)
    assert found.code == 0 and not found.crossed


def test_never_crossing_from_below():
    curve = tuning_curve(10.0, 5)
    assert curve[31] < TARGET
    found = run_search(curve)
    assert found.code == 31 and not found.crossed


def test_exactly_on_target_is_kept():
    curve = tuning_curve(20.0, 6)
    curve = [f0 * TARGET / curve[13] for f0 in curve]
    curve[13] = TARGET
    assert run_search(curve).code == 13


def test_results_are_kept_for_reuse():
    curve = tuning_curve(20.0, 7)
    found = search_code(lambda code: {"f0": curve[code]}, key=lambda result: result["f0"])
    assert found.results[found.code]["f0"] == found.f0_mhz
