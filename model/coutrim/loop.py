"""Loop filter of the modulator and its discrete-time equivalent.

Units: time in clock periods, signals in quantizer units (0.1 V differential).
The DACs are NRZ and change half a period after the sampling edge.
"""

import numpy as np

from . import design


def target_coefficients(radius=design.NTF_POLE_RADIUS, angle=design.NTF_POLE_ANGLE):
    """c0, c1, c2 of L(s) = c2/s^2 + c1/s + c0 for NTF poles at radius and +-angle."""
    d1 = -2.0 * radius * np.cos(angle)
    d2 = radius * radius
    c2 = 1.0 + d1 + d2
    c1 = 2.0 + d1
    c0 = c1 / 2.0 - c2 / 8.0
    return c0, c1, c2


def gains_from_components(r_u1=design.R_U1, c_1=design.C_1, r_2=design.R_2, c_2=design.C_2,
                          r_z=design.R_Z, r_u2=design.R_U2, period=design.PERIOD):
    """k1, k2, kd, tz from the resistors and capacitors of both integrators."""
    drive = (design.VREFP - design.VREFN) / design.QUANTIZER_UNIT
    k1 = drive * period / (r_u1 * c_1)
    k2 = period / (r_2 * c_2)
    kd = drive * period / (r_u2 * c_2)
    tz = r_z * c_2 / period
    return k1, k2, kd, tz


def coefficients_from_gains(k1, k2, kd, tz):
    """c0, c1, c2 realised by the CIFB chain with the series resistor."""
    c2 = k1 * k2
    c1 = k1 * k2 * tz + kd
    c0 = kd * tz
    return c0, c1, c2


def state_space(k1, k2, kd, tz):
    """Continuous loop: dx/dt = A x + B v + E u, y = C x + D v, x = (x1, x2)."""
    a = np.array([[0.0, 0.0], [k2, 0.0]])
    b = np.array([-k1, -kd])
    e = np.array([k1, 0.0])
    c = np.array([tz * k2, 1.0])
    d = -tz * kd
    return a, b, e, c, d


def discretise(k1, k2, kd, tz):
    """x(n+1) = P x(n) + Ga v(n-1) + Gb v(n); y(n) = C x(n) + D v(n-1).

    A is nilpotent, so exp(A t) = I + A t and the integrals are polynomials.
    v(n-1) holds over the first half period, v(n) over the second.
    """
    a, b, _, c, d = state_space(k1, k2, kd, tz)
    eye = np.eye(2)
    phi = eye + a

    def held(t0, t1):
        # integral of exp(A (1 - t)) B dt from t0 to t1
        width = t1 - t0
        mean_lag = 1.0 - 0.5 * (t0 + t1)
        return (eye * width + a * width * mean_lag) @ b

    return phi, held(0.0, 0.5), held(0.5, 1.0), c, d


def loop_polynomials(k1, k2, kd, tz):
    """Numerator and denominator, in powers of z^-1, of H(z) = Y(z)/V(z)."""
    phi, ga, gb, c, d = discretise(k1, k2, kd, tz)
    # (zI - P)^-1 = adj(zI - P) / det(zI - P); P has a double pole at z = 1
    den = np.array([1.0, -2.0, 1.0])                                  # (1 - z^-1)^2
    # C adj(zI - P) G over z^2 in z^-1: adj = [[z - p22, p12], [p21, z - p11]]
    def through(g):
        first = c @ g                                                 # z^-1 term
        second = (-c[0] * phi[1, 1] * g[0] + c[0] * phi[0, 1] * g[1]
                  + c[1] * phi[1, 0] * g[0] - c[1] * phi[0, 0] * g[1])  # z^-2 term
        return np.array([0.0, first, second])

    num = np.zeros(4)
    num[:3] += through(gb)
    num[1:] += through(ga)                                            # v(n-1): one more delay
    num[1:] += d * den                                                # D v(n-1)
    return num, np.concatenate([den, [0.0]])


def ntf(k1, k2, kd, tz):
    """NTF(z) = 1 / (1 - H(z)) as numerator and denominator in z^-1."""
    num, den = loop_polynomials(k1, k2, kd, tz)
    return den, den - num


def ntf_response(k1, k2, kd, tz, freq):
    """|NTF| at frequencies given as fractions of the clock."""
    n, d = ntf(k1, k2, kd, tz)
    zinv = np.exp(-2j * np.pi * np.asarray(freq, dtype=float))
    powers = np.arange(len(n))
    return np.abs((n * zinv[..., None] ** powers).sum(-1) / (d * zinv[..., None] ** powers).sum(-1))


def ntf_poles(k1, k2, kd, tz):
    """Poles of the NTF in z."""
    _, d = ntf(k1, k2, kd, tz)
    d = np.trim_zeros(d, "b")
    return np.roots(d)


def gains_for_design(k1=None):
    """k1, k2, kd, tz that realise the target coefficients, for a chosen k1."""
    c0, c1, c2 = target_coefficients()
    tz = (c1 - np.sqrt(c1 * c1 - 4.0 * c2 * c0)) / (2.0 * c2)
    kd = c1 - c2 * tz
    if k1 is None:
        k1 = 0.70
    return k1, c2 / k1, kd, tz
