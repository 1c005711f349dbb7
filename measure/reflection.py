"""Reflections at a port"""

from dataclasses import dataclass

import numpy as np

DIFFERENTIAL_OHMS = 100.0
# Steps smaller than this are taken as a source that never switched.
SMALLEST_STEP_V = 1e-3


class ReflectionError(Exception):
    pass


@dataclass
class Reflection:
    """Returning wave at a port after a step, as a share of the step it launched."""

    time: np.ndarray
    percent: np.ndarray
    launch: float
    step: float

    def peak(self, start=None):
        """Signed reflection of largest size, and its time after the launch, from start on."""
        keep = np.ones(self.time.size, bool) if start is None else self.time >= start
        if not np.any(keep):
            raise ReflectionError(f"no sample after {start * 1e12:.1f} ps")
        index = np.flatnonzero(keep)[np.argmax(np.abs(self.percent[keep]))]
        return float(self.percent[index]), float(self.time[index])


def _trace(values, name, size=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 3:
        raise ReflectionError(f"{name} is not a trace")
    if size is not None and array.size != size:
        raise ReflectionError(f"{name} holds {array.size} samples, not {size}")
    if not np.all(np.isfinite(array)):
        raise ReflectionError(f"{name} holds values that are not finite")
    return array


def waves(voltage, current, impedance=DIFFERENTIAL_OHMS):
    """Wave leaving the port into the line and wave arriving from it, from the port's voltage and the
    current it sends into the line."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    return (voltage + impedance * current) / 2, (voltage - impedance * current) / 2


def crossing(time, values, level):
    """First time a trace crosses level, interpolated."""
    above = values >= level if values[-1] >= values[0] else values <= level
    if above[0] or not np.any(above):
        raise ReflectionError(f"trace never crosses {level:.4g}")
    index = int(np.argmax(above))
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def settled_step(time, values, start, stop, settle=0.1):
    """A trace's change from its value at start over the window up to stop, the window's instants, and
    the step it settles to (its mean over the last share settle of the window)."""
    time = _trace(time, "time")
    values = _trace(values, "trace", time.size)
    if np.any(np.diff(time) <= 0):
        raise ReflectionError("time does not advance")
    if not time[0] < start < stop <= time[-1] * (1 + 1e-9):
        raise ReflectionError(f"window {start * 1e12:.1f} to {stop * 1e12:.1f} ps lies outside the trace")
    if not 0 < settle < 1:
        raise ReflectionError(f"settle share {settle} outside (0, 1)")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(time < start) < 2 or np.count_nonzero(window) < 10:
        raise ReflectionError("too few samples before or after the step")
    instants = time[window]
    change = values[window] - np.interp(start, time, values)
    step = float(np.mean(change[instants >= stop - settle * (stop - start)]))
    if abs(step) < SMALLEST_STEP_V:
        raise ReflectionError(f"the trace steps by {step * 1e3:.3f} mV")
    return instants, change, step


def step_reflection(time, voltage, current, start, stop, settle=0.1, impedance=DIFFERENTIAL_OHMS):
    """Reflection at a port whose own source steps after start, read up to stop.

    The port's state at start is taken out of both waves, so a static signal already on the line does
    not count. Time runs from the leaving wave's 50 % crossing."""
    time = _trace(time, "time")
    voltage = _trace(voltage, "voltage", time.size)
    current = _trace(current, "current", time.size)
    leaving, arriving = waves(voltage, current, impedance)
    instants, change, step = settled_step(time, leaving, start, stop, settle)
    launch = crossing(instants, change, step / 2)
    arriving = arriving[(time >= start) & (time <= stop)] - np.interp(start, time, arriving)
    return Reflection(instants - launch, 100 * arriving / step, launch, step)


def arrival(time, values, start, stop, settle=0.1):
    """Time a trace that steps after start crosses half its settled step."""
    instants, change, step = settled_step(time, values, start, stop, settle)
    return crossing(instants, change, step / 2)
