# ----------------------------------------------------------------------
# test_headroom.py   Known answers for the headroom measure
# ----------------------------------------------------------------------
import numpy as np
import pytest

from gendramclock import headroom
from gendramclock.headroom import MeasurementError

POINTS = 2000


def switching_pair_device(on_vce, off_vce):
    """A device that conducts in the first half of each cycle at Vbe 0.85 V and
    Vce on_vce, and is off in the second half at Vbe 0.40 V and Vce off_vce."""
    phase = (np.arange(POINTS) % 100) < 50
    emitter = np.full(POINTS, 1.0)
    base = emitter + np.where(phase, 0.85, 0.40)
    collector = emitter + np.where(phase, on_vce, off_vce)
    return collector, base, emitter


def test_off_samples_are_left_out():
    collector, base, emitter = switching_pair_device(0.55, 0.35)
    assert headroom.least_vce(collector, base, emitter, 27) == pytest.approx(0.55)


def test_conducting_dip_is_found_in_either_half():
    for first in (True, False):
        collector, base, emitter = switching_pair_device(0.55, 0.35)
        index = 10 if first else 1510
        collector[index] = emitter[index] + 0.30
        assert headroom.least_vce(collector, base, emitter, 27) == pytest.approx(0.30)


def test_one_percent_edge_follows_temperature():
    # Vbe 100 mV below the peak: 2.1% of the peak current at 27 C, 0.4% at -40 C
    emitter = np.zeros(4)
    base = np.array([0.85, 0.85, 0.75, 0.75])
    collector = np.array([0.6, 0.6, 0.2, 0.2])
    assert headroom.least_vce(collector, base, emitter, 27) == pytest.approx(0.2)
    assert headroom.least_vce(collector, base, emitter, -40) == pytest.approx(0.6)


def test_device_that_never_conducts_raises():
    collector, base, emitter = switching_pair_device(0.55, 0.35)
    with pytest.raises(MeasurementError):
        headroom.least_vce(collector, emitter + 0.3, emitter, 27)


def test_garbled_input_raises():
    collector, base, emitter = switching_pair_device(0.55, 0.35)
    collector[5] = np.nan
    with pytest.raises(MeasurementError):
        headroom.least_vce(collector, base, emitter, 27)
    with pytest.raises(MeasurementError):
        headroom.least_vce(collector[:-1], base, emitter, 27)
    with pytest.raises(MeasurementError):
        headroom.least_vce(base, base, emitter, float("nan"))
