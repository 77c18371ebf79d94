# ----------------------------------------------------------------------
# plant.py   Loop plant around pll_ctrl: PFD, pump, filter, oscillator
# ----------------------------------------------------------------------
import json
import math

import numpy as np
from scipy.interpolate import CubicSpline

from gendramclock import cases
from gendramclock.loop import LoopParameters, MeasurementError, closed_loop

# ----------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------
BANDS        = 64
CODES        = 32
VDIFF_POINTS = (-0.5, -0.25, 0.0, 0.25, 0.5)
CAL_VDIFF    = 0.25
RATIOS       = {0: 24, 1: 28, 2: 32, 3: 32}
TRIM_K       = cases.TRIM_K
TRIM_K_HALF  = cases.TRIM_K_HALF

SCHEMA = cases.FIELDS


class ParameterError(ValueError):
    pass


# ----------------------------------------------------------------------
# Parameter set
# ----------------------------------------------------------------------
def check_parameters(data):
    """Parameter set as read from loop_CORNER.json, held to its form."""
    if not isinstance(data, dict):
        raise ParameterError("parameter set is not an object")
    extra = sorted(set(data) - set(SCHEMA))
    if extra:
        raise ParameterError(f"unknown keys {extra}")
    try:
        cases.check(data, bands=BANDS)
    except MeasurementError as error:
        raise ParameterError(str(error)) from error

    for key in ("corner", "run"):
        if not isinstance(data[key], str) or not data[key]:
            raise ParameterError(f"{key} must be a non-empty string")
    if data["clamp_vdiff_v"] < max(VDIFF_POINTS):
        raise ParameterError("clamp_vdiff_v lies inside the tabulated control range")
    if any(isinstance(band, bool) for band in data["measured_bands"]):
        raise ParameterError("measured_bands holds a boolean")
    return data


def load_parameters(path):
    with open(path) as handle:
        try:
            data = json.load(handle)
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: {error}") from error
    return check_parameters(data)


# ----------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------
class Oscillator:
    """Frequency against band and differential control, from the band table."""

    def __init__(self, table, clamp):
        self.table = np.asarray(table, dtype=float)
        self.clamp = clamp
        self.splines = {}
        self.scale = 1.0

    def _spline(self, band):
        if band not in self.splines:
            self.splines[band] = CubicSpline(VDIFF_POINTS, self.table[band])
        return self.splines[band]

    def frequency(self, band, vdiff):
        """Hz; beyond +/- 0.5 V the last chord is extended up to the clamps."""
        row = self.table[band]
        vdiff = min(max(vdiff, -self.clamp), self.clamp)
        if vdiff > VDIFF_POINTS[-1]:
            slope = (row[4] - row[3]) / (VDIFF_POINTS[4] - VDIFF_POINTS[3])
            value = row[4] + slope * (vdiff - VDIFF_POINTS[4])
        elif vdiff < VDIFF_POINTS[0]:
            slope = (row[1] - row[0]) / (VDIFF_POINTS[1] - VDIFF_POINTS[0])
            value = row[0] + slope * (vdiff - VDIFF_POINTS[0])
        else:
            value = float(self._spline(band)(vdiff))
        return value * self.scale

    def gain(self, band, vdiff, step=0.01):
        """Local Hz per differential volt."""
        return (self.frequency(band, vdiff + step) - self.frequency(band, vdiff - step)) / (2 * step)


# ----------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------
# Each side is Rz in series with C1, in parallel with C2, and the pump
# drives the two sides with opposite currents. One side is carried as
# its total charge and the voltage across Rz; the control is twice the
# side's voltage.
class Filter:

    def __init__(self, rz, c1, c2, clamp):
        self.c1 = c1
        self.c2 = c2
        self.clamp = clamp
        self.charge = 0.0
        self.across = 0.0
        self.set_rz(rz)

    def set_rz(self, rz):
        self.rz = rz
        self.tau = rz * self.c1 * self.c2 / (self.c1 + self.c2)

    def vdiff(self):
        return 2.0 * (self.charge + self.c1 * self.across) / (self.c1 + self.c2)

    def force(self, vdiff):
        self.charge = (self.c1 + self.c2) * vdiff / 2.0
        self.across = 0.0

    def evolve(self, current, dt, commit=True):
        """Constant side current over dt; returns the mean control over dt."""
        c1, c2, tau = self.c1, self.c2, self.tau
        if dt <= 0.0:
            return self.vdiff()
        settled = current * tau / c2
        decay = math.exp(-dt / tau)
        across = settled + (self.across - settled) * decay
        charge = self.charge + current * dt
        integral = (self.charge * dt + current * dt * dt / 2.0
                    + c1 * (settled * dt + (self.across - settled) * tau * (1.0 - decay))) / (c1 + c2)
        mean = min(max(2.0 * integral / dt, -self.clamp), self.clamp)

        # Clamps hold the node and take the pump's current
        end = 2.0 * (charge + c1 * across) / (c1 + c2)
        if abs(end) > self.clamp:
            charge = (c1 + c2) * math.copysign(self.clamp, end) / 2.0
            across = 0.0
        if commit:
            self.charge, self.across = charge, across
        return mean


# ----------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------
class Plant:
    """Moves the loop one REFCLK period at a time from pll_ctrl's outputs."""

    def __init__(self, params):
        self.params = params
        self.fref = params["fref_hz"]
        self.period = 1.0 / self.fref
        self.oscillator = Oscillator(params["band_freq_hz"], params["clamp_vdiff_v"])
        self.rz = params["rz_ohm"]
        self.filter = Filter(self.rz, params["c1_f"], params["c2_f"], params["clamp_vdiff_v"])
        self.icp = params["icp_a"]
        self.gain_ratio = params["pump_gain_ratio"]
        self.offset = params["static_offset_s"]

        self.time = 0.0
        self.phase = 0.0
        self.pfd = 0
        self.divider_start = None
        self.fb_index = 0
        self.ratio = 32
        self.half = 0
        self.half_phase = 0
        self.band = 32
        self.current = 0.0
        self.last_frequency = self.oscillator.frequency(self.band, 0.0)

        # Forced fb: (start time, offset, relative frequency error)
        self.forced = None
        self.forced_index = 0
        self.drift = None

    # ------------------------------------------------------------------
    def vdiff(self):
        return self.filter.vdiff()

    def frequency(self, vdiff=None):
        return self.oscillator.frequency(self.band, self.vdiff() if vdiff is None else vdiff)

    def set_drift(self, start, ramp, relative):
        self.drift = (start, ramp, relative)

    def force_fb(self, start, offset, error):
        """fb edges at start + offset + k T / (1 + error), the loop opened,
        with T the reference period at the PFD (twice REFCLK's in half mode)."""
        self.forced = (start, offset, error)
        self.forced_index = 0

    def release_fb(self):
        self.forced = None

    def _update_drift(self, time):
        if self.drift is None:
            self.oscillator.scale = 1.0
            return
        start, ramp, relative = self.drift
        share = min(max((time - start) / ramp, 0.0), 1.0) if ramp > 0 else float(time >= start)
        self.oscillator.scale = 1.0 + relative * share

    def _pump_current(self):
        code = self.icp[self.icp_code]
        return self.gain_ratio * code * self.pfd

    def _advance(self, end):
        """Filter and phase to time end at the present pump current."""
        dt = end - self.time
        if dt <= 0.0:
            return
        mean = self.filter.evolve(self._pump_current(), dt)
        self.phase += self.oscillator.frequency(self.band, mean) * dt
        self.time = end

    def _next_fb(self, horizon):
        """Time of the next fb rising edge before horizon, or None."""
        if self.divider_start is None:
            return None
        target = self.divider_start + (self.fb_index + 1) * self.ratio
        if target <= self.phase:
            return self.time
        current = self._pump_current()
        saved = (self.filter.charge, self.filter.across)

        def phase_after(dt):
            self.filter.charge, self.filter.across = saved
            mean = self.filter.evolve(current, dt, commit=False)
            return self.phase + self.oscillator.frequency(self.band, mean) * dt

        span = horizon - self.time
        if phase_after(span) < target:
            return None
        low, high = 0.0, span
        guess = (target - self.phase) / self.oscillator.frequency(self.band, self.filter.vdiff())
        guess = min(max(guess, 0.0), span)
        for _ in range(40):
            value = phase_after(guess) - target
            if abs(value) < 1e-7:
                break
            if value < 0:
                low = guess
            else:
                high = guess
            # Secant on the local frequency, held inside the bracket
            local = (phase_after(guess + 1e-12) - phase_after(guess)) / 1e-12
            step = guess - value / local if local > 0 else 0.5 * (low + high)
            guess = step if low < step < high else 0.5 * (low + high)
        self.filter.charge, self.filter.across = saved
        return self.time + guess

    # ------------------------------------------------------------------
    def step(self, start, outputs, reference=True):
        """One REFCLK period from start; returns fb edges [(time, level)] and the mean frequency."""
        end = start + self.period
        self._update_drift(start)

        # Half mode: fb at 2N + 1 oscillator cycles against REFCLK halved,
        # Rz doubled by the filter's series segment
        self.half = outputs.get("half", 0)
        self.ratio = 2 * RATIOS[outputs["nsel"]] + 1 if self.half else RATIOS[outputs["nsel"]]
        rz = 2.0 * self.rz if self.half else self.rz
        if self.filter.rz != rz:
            self.filter.set_rz(rz)
        reference_edge = True
        if reference:
            self.half_phase ^= 1
            reference_edge = not self.half or self.half_phase == 1
        fb_period = self.period * (2.0 if self.half else 1.0)
        self.band = outputs["band"]
        self.icp_code = outputs["icp"]
        phase_start = self.phase
        edges = []

        # Switches hold the control; the checker reports any overlap
        switched = [name for name in ("pre", "cal_lo", "cal_hi") if outputs[name]]
        if switched:
            target = {"pre": 0.0, "cal_lo": -CAL_VDIFF, "cal_hi": CAL_VDIFF}[switched[-1]]
            self.filter.force(target)

        if outputs["pfd_rst"] or switched:
            self.pfd = 0

        # Divider reset holds fb low and restarts the count
        if outputs["div_rst"]:
            self.divider_start = None
        elif self.divider_start is None:
            self.divider_start = self.phase
            self.fb_index = 0

        # Forced fb edges stand in for the oscillator
        if self.forced is not None:
            first, offset, error = self.forced
            fb_period = fb_period / (1.0 + error)
            # Every edge is emitted once; float rounding may put one a
            # hair before start, and dropping it would slip a cycle.
            while True:
                edge = max(first + offset + self.forced_index * fb_period, start)
                if edge >= end:
                    break
                edges.append((edge, 1))
                edges.append((edge + fb_period / 2.0, 0))
                self.forced_index += 1
            frequency = self.ratio * self.fref * (1.0 + error) / (2.0 if self.half else 1.0)
            self.phase += frequency * self.period
            self.time = end
            self.last_frequency = frequency
            return edges, frequency

        active = reference and not outputs["pfd_rst"] and not switched
        if active and reference_edge:
            self._advance(start)
            self.pfd = 0 if self.pfd < 0 else 1

        while True:
            edge = self._next_fb(end)
            if edge is None:
                break
            self._advance(edge)
            self.fb_index += 1
            high_time = self.ratio / 2.0 / max(self.frequency(), 1.0)
            edges.append((edge, 1))
            edges.append((edge + high_time, 0))
            if active:
                # The static offset shifts the zero-charge point of the PFD
                self._advance(max(edge - self.offset, self.time))
                self.pfd = 0 if self.pfd > 0 else -1

        self._advance(end)
        frequency = (self.phase - phase_start) / self.period
        self.last_frequency = frequency
        return edges, frequency


# ----------------------------------------------------------------------
# Sampled loop at an operating point
# ----------------------------------------------------------------------
def closed_loop_bandwidth(params, band, vdiff, icp_code, ratio, scale=1.0):
    """Bandwidth (Hz) and peaking (dB) of the sampled loop model with the
    band's local gain at vdiff."""
    oscillator = Oscillator(params["band_freq_hz"], params["clamp_vdiff_v"])
    oscillator.scale = scale
    loop = LoopParameters(icp_a=params["icp_a"][icp_code], kvco_hz_per_v=oscillator.gain(band, vdiff),
                          n=ratio, rz_ohm=params["rz_ohm"], c1_f=params["c1_f"], c2_f=params["c2_f"],
                          pump_gain_ratio=params["pump_gain_ratio"], fref_hz=params["fref_hz"],
                          offset_s=params["static_offset_s"])
    return closed_loop(loop)
