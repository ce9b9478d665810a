import math

import numpy as np


def _band(f, low, high, *arrays):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or len(f) < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequencies must be positive and increasing, at least two points")
    for array in arrays:
        if np.shape(array) != f.shape:
            raise ValueError("every response must have one value per frequency")
        if not np.all(np.isfinite(array)):
            raise ValueError("response holds non-finite values")
    keep = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    if keep.sum() < 3:
        raise ValueError(f"fewer than three points between {low:.3g} and {high:.3g} Hz")
    return f[keep], [np.asarray(array)[keep] for array in arrays]


# TIA TWO-PORT
def admittance_from_impedance(z11, z12, z21, z22):
    """Y = Z^-1 at every frequency, from the voltages of two current-driven runs."""
    z = np.stack([np.stack([z11, z12], axis=-1), np.stack([z21, z22], axis=-1)], axis=-2)
    determinant = np.abs(np.linalg.det(z))
    if np.any(determinant == 0) or not np.all(np.isfinite(determinant)):
        raise ValueError("the two-port impedance matrix is singular")
    y = np.linalg.inv(z)
    return y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]


def _conductance_and_capacitance(f, y):
    # least squares on Re(y) = g and Im(y) = w c, each a constant over the band
    omega = 2 * math.pi * f
    conductance = float(np.mean(y.real))
    capacitance = float(np.sum(y.imag * omega) / np.sum(omega ** 2))
    return conductance, capacitance


def fit_shunt_feedback(f, y11, y12, y21, y22, low=10e6, high=1e9):
    """Av, Ro, Rf, Cx, Cy and Cm of the shunt-feedback amplifier from its two-port admittances.

    The two-port of the amplifier with its feedback resistor is
        Y11 = Gf + s (Cx + Cm)        Y12 = -(Gf + s Cm)
        Y21 = gm - Gf - s Cm          Y22 = Gf + Go + s (Cy + Cm)
    with Cx and Cy everything at the input and output nodes."""
    f, (y11, y12, y21, y22) = _band(f, low, high, y11, y12, y21, y22)
    minus_gf, minus_cm = _conductance_and_capacitance(f, y12)
    gf, cm = -minus_gf, -minus_cm
    g11, c11 = _conductance_and_capacitance(f, y11)
    g21, _ = _conductance_and_capacitance(f, y21)
    g22, c22 = _conductance_and_capacitance(f, y22)
    gm = g21 + gf
    go = g22 - gf
    cx, cy = c11 - cm, c22 - cm
    if not (gf > 0 and gm > 0 and go > 0 and cx > 0 and cy > 0 and cm >= 0):
        raise ValueError(f"two-port is not that of an inverting shunt-feedback amplifier: Gf {gf:.3g} S, "
                         f"gm {gm:.3g} S, Go {go:.3g} S, Cx {cx:.3g} F, Cy {cy:.3g} F, Cm {cm:.3g} F")
    return {"av": gm / go, "ro": 1 / go, "rf": 1 / gf, "gm": gm, "cx": cx, "cy": cy, "cm": cm,
            "g_input": g11 - gf}


# SINGLE POLE
def fit_one_pole(f, h, low=10e6, high=3e9):
    """A0 and the pole fp of A0 / (1 + s / (2 pi fp)).

    A0 is the response at the low edge of the band, where it is flat, so that the model keeps the
    block's gain exactly. The time constant then fits the magnitude, |A0 / h|^2 - 1 = (w / wp)^2,
    over the band by least squares, because the bandwidth and the eye follow the magnitude.""" 
    f, (h,) = _band(f, low, high, h)
    if np.any(h == 0):
        raise ValueError("response is zero at some frequency")
    gain = float(h[0].real)
    if gain == 0 or abs(h[0].imag) > 0.05 * abs(h[0].real):
        raise ValueError(f"response is not flat at {f[0]:.3g} Hz: {h[0]:.4g}")
    omega_squared = (2 * math.pi * f) ** 2
    excess = np.abs(gain / h) ** 2 - 1
    tau_squared = float(np.sum(omega_squared * excess) / np.sum(omega_squared ** 2))
    tau = math.sqrt(tau_squared) if tau_squared > 0 else 0.0
    if not tau > 0:
        raise ValueError(f"response is not a stable one-pole low-pass (time constant {tau:.3g} s)")
    return {"gain": gain, "pole": 1 / (2 * math.pi * tau)}


# LOOP GAIN
def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain from a voltage injection (run 1) and a current injection (run 2) at one opening."""
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def unity_crossing(f, gain):
    """Frequency where |gain| falls through 1, interpolated in log-log."""
    f = np.asarray(f, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if f.shape != magnitude.shape or len(f) < 2 or not np.all(np.isfinite(magnitude)):
        raise ValueError("loop gain must have one finite value per frequency")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequencies must be positive and increasing")
    above = magnitude >= 1
    if not above[0]:
        raise ValueError(f"loop gain is below 1 already at {f[0]:.3g} Hz")
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise ValueError(f"loop gain stays above 1 up to {f[-1]:.3g} Hz")
    k = falls[0]
    x0, x1 = math.log(f[k]), math.log(f[k + 1])
    y0, y1 = math.log(magnitude[k]), math.log(magnitude[k + 1])
    return math.exp(x0 + (0 - y0) * (x1 - x0) / (y1 - y0))
