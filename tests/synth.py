"""Synthetic waveforms shared by the tests: known edges, so a measurement has a known answer."""
import numpy as np


def clock_pwl(t, rises, falls, low=0.0, high=1.2, tr=40e-12):
    """Trapezoid clock through the given mid-level rise and fall times, 0-100 % edges of tr,
    sampled at t."""
    ev = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    tp, vp = [t[0]], [high if ev[0][1] == 0 else low]
    for x, up in ev:
        a, b = (low, high) if up else (high, low)
        tp += [x - tr / 2, x + tr / 2]
        vp += [a, b]
    tp.append(t[-1])
    vp.append(vp[-1])
    return np.interp(t, tp, vp)
