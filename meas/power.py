"""Average power drawn from the bench's sources."""

import numpy as np

from .wrdata import MeasurementError


def average(time, value, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return np.trapezoid(v, t) / (stop - start)


def drawn(time, sources, start, stop):
    """Power in watts delivered by sources given as (volts, current), ngspice's sign (into +)."""
    return sum(-volts * average(time, current, start, stop) for volts, current in sources)
