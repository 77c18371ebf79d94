# ----------------------------------------------------------------------
# supply.py   Edge-time modulation fits and supply spurs
# ----------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np
from scipy import special

from . import loop
from .rawfile import MeasurementError

__all__ = ["MeasurementError", "ModulationFit", "phase_modulation", "sideband_dbc", "rms_jitter",
           "loop_transfers", "locked_modulation", "stands_above", "pushing", "mean_over"]

LEAST_PERIODS = 1            # whole ripple periods a fit needs
FLOOR_MARGIN  = 10.0         # dB a figure must stand above its floor


@dataclass(frozen=True)
class ModulationFit:
    amplitude: complex       # s, modulation = Re(amplitude exp(j 2 pi f t))
    residual_s: float        # rms of what the fit leaves
    edges: int


# ----------------------------------------------------------------------
# Edge fit
# ----------------------------------------------------------------------
def phase_modulation(edges, frequency, start, periods, degree=1):
    """Modulation at `frequency` of the edge times inside whole ripple periods.

    The edges in [start, start + periods / frequency) are fitted by least
    squares to a polynomial of the given degree in the edge count plus
    a cos(2 pi f t) + b sin(2 pi f t), and the amplitude is a - j b. The
    polynomial takes up the mean period and any slow drift. Degree 2 is
    used where a slow pole's response to the sine's start would otherwise
    leak into a record of one period.
    """
    edges = np.asarray(edges, dtype=float)
    if not (frequency > 0 and math.isfinite(frequency)):
        raise ValueError(f"ripple frequency must be positive, not {frequency!r}")
    if int(periods) != periods or periods < LEAST_PERIODS:
        raise MeasurementError(f"a fit needs a whole number of at least {LEAST_PERIODS} ripple periods, "
                               f"not {periods!r}")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times must rise and hold at least two edges")

    end = start + periods / frequency
    spacing = float(np.median(np.diff(edges)))
    if edges[0] > start + spacing or edges[-1] < end - spacing:
        raise MeasurementError(f"edges from {edges[0] * 1e9:.3f} to {edges[-1] * 1e9:.3f} ns do not cover "
                               f"{periods} ripple periods from {start * 1e9:.3f} ns")
    if frequency * spacing >= 0.5:
        raise MeasurementError(f"a ripple at {frequency / 1e6:g} MHz is at or above half the edge rate "
                               f"({0.5e-6 / spacing:g} MHz), so the edges alias it")

    inside = edges[(edges >= start) & (edges < end)]
    if inside.size < degree + 4:
        raise MeasurementError(f"{inside.size} edges in the window, the fit needs {degree + 4}")

    # Edges are counted interval by interval, because the modulation can
    # move an edge by more than half a period over the record. A missing
    # edge still counts.
    count = np.concatenate(([0.0], np.cumsum(np.rint(np.diff(inside) / spacing))))
    scale = max(count[-1], 1.0)
    omega = 2 * math.pi * frequency
    columns = [(count / scale) ** power for power in range(degree + 1)]
    columns += [np.cos(omega * inside), np.sin(omega * inside)]
    basis = np.column_stack(columns)

    offsets = inside - inside[0]
    solution, _, rank, _ = np.linalg.lstsq(basis, offsets, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("the fit's basis is degenerate")
    residual = offsets - basis @ solution
    a, b = solution[-2], solution[-1]
    return ModulationFit(complex(a, -b), float(np.sqrt(np.mean(residual ** 2))), int(inside.size))


# ----------------------------------------------------------------------
# Spur and jitter
# ----------------------------------------------------------------------
def sideband_dbc(amplitude_s, carrier_hz):
    """Each first sideband of a clock whose edges move by |amplitude_s| peak, in dBc.

    Pure phase modulation of index 2 pi f_c |A| leaves J0 of the carrier and
    puts J1 in each first sideband. Past about 1.4 rad the sideband exceeds
    what is left of the carrier, and the figure turns positive.
    """
    index = 2 * math.pi * carrier_hz * abs(amplitude_s)
    if index == 0:
        return -math.inf
    carrier = abs(special.j0(index))
    if carrier == 0:
        raise MeasurementError(f"modulation index {index:.4f} rad leaves no carrier")
    return float(20 * math.log10(abs(special.j1(index)) / carrier))


def rms_jitter(amplitude_s):
    """rms time interval error of a sinusoidal edge modulation, in seconds."""
    return abs(amplitude_s) / math.sqrt(2)


def stands_above(value, floor, margin_db=FLOOR_MARGIN):
    """True when |value| stands margin_db or more above |floor|."""
    if abs(floor) == 0:
        return abs(value) > 0
    if abs(value) == 0:
        return False
    return 20 * math.log10(abs(value) / abs(floor)) >= margin_db


# ----------------------------------------------------------------------
# Locked loop
# ----------------------------------------------------------------------
def loop_transfers(p, f_hz):
    """(error, closed) transfers of the locked loop at f_hz, time to time.

    error takes the free-running oscillator's own modulation to the locked
    oscillator, and closed takes a delay modulation of the feedback path to
    the oscillator with a minus sign. Up to fref / 2 they are the sampled
    forms of loop.noise_transfer. Above it the continuous-time forms are
    used, where the loop gain is small.
    """
    if f_hz <= 0:
        raise ValueError("the ripple frequency must be positive")
    if f_hz <= p.fref_hz / 2:
        return complex(loop.noise_transfer(p, "vco", f_hz)), complex(loop.noise_transfer(p, "ref", f_hz) / p.n)
    gain = complex(loop.continuous_loop(p, f_hz))
    return 1 / (1 + gain), gain / (1 + gain)


def locked_modulation(p, f_hz, ring, output, feedback=None, reference=0j):
    """Modulation of an output clock's edges in the locked loop, complex seconds.

    ring, output and feedback are the free-running modulations of the ring's
    edges, the output clock's and fb's, and reference that of the reference
    at the PFD, all at the same time origin. The output's own delay after
    the ring passes unfiltered. feedback is None where the PFD samples at or
    below twice the ripple frequency, so that fb and the reference alias to
    a static phase (a ripple at fref) and add no sideband at f_hz.
    """
    error, closed = loop_transfers(p, f_hz)
    locked = error * ring + (output - ring)
    if feedback is not None:
        locked += closed * (reference - (feedback - ring))
    elif f_hz < p.fref_hz / 2:
        raise ValueError("the feedback modulation is needed below fref / 2")
    elif reference:
        raise ValueError("the reference modulation aliases at or above fref / 2")
    return complex(locked)


# ----------------------------------------------------------------------
# Pushing
# ----------------------------------------------------------------------
def pushing(supplies, frequencies):
    """Slope in Hz/V of a straight line through (supply, frequency) points."""
    supplies = np.asarray(supplies, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if supplies.size < 2 or supplies.size != frequencies.size or np.ptp(supplies) == 0:
        raise MeasurementError("pushing needs two or more distinct supply points")
    slope, _ = np.polyfit(supplies, frequencies, 1)
    return float(slope)


# ----------------------------------------------------------------------
# Mean current
# ----------------------------------------------------------------------
def mean_over(t, values, start, end):
    """Time-weighted mean of values from start to end, the ends interpolated."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.size != values.size or t.size < 2:
        raise MeasurementError("time and trace differ in length or are empty")
    if not (t[0] <= start < end <= t[-1]):
        raise MeasurementError(f"window {start * 1e9:.3f} to {end * 1e9:.3f} ns lies outside the record")
    inside = (t > start) & (t < end)
    ts = np.concatenate(([start], t[inside], [end]))
    vs = np.concatenate(([np.interp(start, t, values)], values[inside], [np.interp(end, t, values)]))
    return float(np.trapezoid(vs, ts) / (end - start))
