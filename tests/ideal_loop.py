import math

import numpy as np


def tone_input(amplitude, bin, length, samples, dc=0.0):
    """The model's stimulus, with the C library's sine as Icarus uses it."""
    return np.array([dc + amplitude * math.sin(2.0 * math.pi * bin * n / length) for n in range(samples)])


def ideal_loop(u, a1=0.2, a2=0.25, b=0.2):
    """The loop equation with infinite gain and exact transfer.

    Returns D(n+1), the decision made in sample n, with y1(n) and y2(n).
    """
    y1 = y2 = 0.0
    d = 1
    bits = np.empty(len(u))
    y1s = np.empty(len(u))
    y2s = np.empty(len(u))
    for n, un in enumerate(u):
        y1 = y1 + a1 * (un - d)
        y2 = y2 + a2 * (y1 - b * d)
        d = 1 if y2 >= 0.0 else -1
        bits[n], y1s[n], y2s[n] = d, y1, y2
    return bits, y1s, y2s
