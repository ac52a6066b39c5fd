"""Synthetic bench signals for the measurement tests"""

import numpy as np


def square(time, rises, width, vdd=1.2, edge=20e-12):
    """Pulses with linear edges that cross vdd/2 exactly at each rise and rise + width."""
    points_t, points_v = [time[0]], [0.0]
    for start in rises:
        points_t += [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2]
        points_v += [0.0, vdd, vdd, 0.0]
    points_t.append(time[-1])
    points_v.append(0.0)
    return np.interp(time, points_t, points_v)
