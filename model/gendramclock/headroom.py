# ----------------------------------------------------------------------
# headroom.py   Collector-emitter headroom of conducting transistors
# ----------------------------------------------------------------------
import numpy as np

from .rawfile import MeasurementError

__all__ = ["MeasurementError", "least_vce"]

BOLTZMANN_OVER_Q = 8.617333e-5     # V/K
CONDUCTING_SHARE = 0.01            # of the device's own peak current


def least_vce(collector, base, emitter, temp_c, share=CONDUCTING_SHARE):
    """Least Vce over the samples where the transistor conducts.

    A sample counts as conducting when Vbe lies within VT ln(1/share) of the
    device's largest Vbe in the record, so that it carries at least `share`
    of its peak current. An off device with a low Vce has its base-collector
    junction near zero bias and is left out.
    """
    traces = [np.asarray(values, dtype=float) for values in (collector, base, emitter)]
    if len({values.shape for values in traces}) != 1 or traces[0].ndim != 1 or traces[0].size < 2:
        raise MeasurementError("collector, base and emitter traces differ in length or are empty")
    if not all(np.all(np.isfinite(values)) for values in traces):
        raise MeasurementError("a terminal trace holds values that are not finite")
    if not -60 <= temp_c <= 150:
        raise MeasurementError(f"temperature {temp_c} C is outside the models' range")

    vc, vb, ve = traces
    vbe = vb - ve
    thermal = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    conducting = vbe >= vbe.max() - thermal * np.log(1 / share)
    if vbe.max() < 0.5:
        raise MeasurementError(f"largest Vbe is {vbe.max():.3f} V, the device never conducts")
    return float(np.min(vc[conducting] - ve[conducting]))
