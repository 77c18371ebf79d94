# ----------------------------------------------------------------------
# test_vco_search.py   Drift band search of the vco bench
# ----------------------------------------------------------------------
import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import vco_bench  # noqa: E402
from gendramclock import tuning  # noqa: E402


def counted(law):
    probes = []

    def probe(band):
        probes.append(band)
        return law(band)
    return probe, probes


def ring_law(band):
    return 1.8e9 * 1.0135 ** band


# ----------------------------------------------------------------------
# Same band as the bisection
# ----------------------------------------------------------------------
@pytest.mark.parametrize("target", [2.5e9, 3.2e9, 3.9e9])
def test_smooth_law_in_few_probes(target):
    probe, probes = counted(ring_law)
    band, frequency = vco_bench.search_band(probe, target)
    assert band == tuning.bisect_band(ring_law, target)
    assert band == min(range(tuning.BANDS), key=lambda code: abs(ring_law(code) - target))
    assert frequency == ring_law(band)
    assert len(probes) == len(set(probes)) <= 7


def test_rising_tables_match_the_bisection():
    generator = random.Random(7)
    for _ in range(300):
        steps = [generator.choice((0.0, 0.001, 0.02, 0.2)) * generator.random() for _ in range(tuning.BANDS)]
        table = [2e9 + sum(steps[:code + 1]) * 1e9 for code in range(tuning.BANDS)]
        target = generator.uniform(table[0] - 1e8, table[-1] + 1e8)
        probe, probes = counted(table.__getitem__)
        band, frequency = vco_bench.search_band(probe, target)
        assert band == tuning.bisect_band(table.__getitem__, target)
        assert frequency == table[band]
        assert len(probes) <= 16


def test_tie_goes_to_the_lower_band():
    table = [1e9 * (1 + 0.01 * code) for code in range(tuning.BANDS)]
    band, _ = vco_bench.search_band(table.__getitem__, (table[20] + table[21]) / 2)
    assert band == 20


def test_ends_clamp():
    assert vco_bench.search_band(ring_law, 1.0e9) == (0, ring_law(0))
    assert vco_bench.search_band(ring_law, 9.0e9) == (tuning.BANDS - 1, ring_law(tuning.BANDS - 1))


def test_falling_code_fails():
    with pytest.raises(tuning.TuningError):
        vco_bench.search_band(lambda band: 4e9 - band * 1e7, 3.2e9)
