"""Ideal second-order Boser-Wooley loop."""

import numpy as np


def modulate(x, gains=(0.5, 0.5)):
    """Bits (+-1) of the ideal loop for inputs x in units of full scale.

    Both integrators delay and take the gains given:
    u1[n+1] = u1[n] + a1 (x[n] - y[n]),  u2[n+1] = u2[n] + a2 (u1[n] - y[n]),  y[n] = sgn(u2[n]).
    """
    first, second = gains
    u1 = u2 = 0.0
    bits = np.empty(len(x))
    for index, value in enumerate(x):
        y = 1.0 if u2 >= 0 else -1.0
        bits[index] = y
        u1, u2 = u1 + first * (value - y), u2 + second * (u1 - y)
    return bits
