"""Driver figures from pad levels and waveforms: de-emphasis, edges and predriver load."""

import math

import numpy as np

from akapam.waves import finite_number, finite_vector, first_crossing, waveform


def deemphasis_db(transition_high, transition_low, steady_high, steady_low):
    """Transition swing over steady swing, in dB."""
    levels = finite_vector("levels", [transition_high, transition_low, steady_high, steady_low])
    transition = levels[0] - levels[1]
    steady = levels[2] - levels[3]
    if transition <= 0 or steady <= 0:
        raise ValueError("each high level must sit above its low level")
    return 20 * math.log10(transition / steady)


def edge_10_90(time, value, start_level, end_level, after=None):
    """10 to 90 % time of the first transition from start_level toward end_level."""
    start_level = finite_number("start_level", start_level)
    swing = finite_number("end_level", end_level) - start_level
    if swing == 0:
        raise ValueError("start and end levels must differ")
    edge = "rise" if swing > 0 else "fall"
    first = first_crossing(time, value, start_level + 0.1 * swing, edge, after)
    last = first_crossing(time, value, start_level + 0.9 * swing, edge, first)
    return last - first


def charge_capacitance(time, current, voltage, begin, end):
    """Charge drawn between two times over the voltage step between them, in farads."""
    time, current = waveform(time, current, "current")
    _, voltage = waveform(time, voltage, "voltage")
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError("integration window holds fewer than two points")
    charge = np.trapezoid(current[inside], time[inside])
    step = voltage[inside][-1] - voltage[inside][0]
    if abs(step) < 1e-6:
        raise ValueError("no voltage step inside the window")
    return float(charge / step)
