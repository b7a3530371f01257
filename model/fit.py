# ==============================================================================
# fit.py  stage parameters from block responses
# ==============================================================================
"""Gain, pole, zero and cubic terms of one stage, and port immittances.

A stage is y = H(s) (a1 x + a3 x^3 + (b3 / w3) d(x^3)/dt) with
H(s) = (1 + s/wz) / (1 + s/wp); b3 is in quadrature at w3.
"""

import math

import numpy as np

FIT_BAND = (0.5e9, 6.0e9)

# a zero or pole beyond this is dropped
FAR = 1e13


class FitError(Exception):
    """A block response that gives no trustworthy parameter."""


# ------------------------------------------------------------------------------
# Linear response
# ------------------------------------------------------------------------------

def _check(freqs, response, label):
    freqs = np.asarray(freqs, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freqs.shape != response.shape or freqs.size < 4:
        raise FitError(f"{label}: {freqs.size} frequencies for {response.size} values")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(response))):
        raise FitError(f"{label}: the response holds a value that is not finite")
    if np.any(np.diff(freqs) <= 0):
        raise FitError(f"{label}: the frequencies do not increase")
    if np.any(np.abs(response) == 0):
        raise FitError(f"{label}: the response is zero at some frequency")
    return freqs, response


def at(freqs, response, frequency, label="response"):
    """The response at FREQUENCY, which must be one of the swept points."""
    freqs, response = _check(freqs, response, label)
    index = int(np.argmin(np.abs(freqs - frequency)))
    if abs(freqs[index] - frequency) > 1e-6 * frequency:
        raise FitError(f"{label}: {frequency:.6g} Hz is not a swept point")
    return complex(response[index])


def stage_response(a1, fp, fz, freqs):
    s = 1j * np.asarray(freqs, dtype=float)
    numerator = 1 + s / fz if fz else 1.0
    denominator = 1 + s / fp if fp else 1.0
    return a1 * numerator / denominator


def pole_zero(freqs, response, f0, band=FIT_BAND, label="stage"):
    """a1, fp and fz of a stage from its swept response.

    Levy's linearised fit over BAND, then a1 is scaled so that the magnitude
    at F0 is exact.
    """
    freqs, response = _check(freqs, response, label)
    centre = at(freqs, response, f0, label)
    keep = (freqs >= band[0]) & (freqs <= band[1])
    if keep.sum() < 4:
        raise FitError(f"{label}: fewer than 4 points in {band[0]:.3g} to {band[1]:.3g} Hz")
    f, h = freqs[keep], response[keep]

    # H (1 + j f b) = a + j f c, with b = 1/fp and c = a/fz, weighted by 1/|H|
    weight = 1.0 / np.abs(h)
    rows = np.vstack([
        np.column_stack([np.ones_like(f), f * h.imag, np.zeros_like(f)]) * weight[:, None],
        np.column_stack([np.zeros_like(f), -f * h.real, f]) * weight[:, None],
    ])
    rhs = np.concatenate([h.real * weight, h.imag * weight])
    (a, b, c), *_ = np.linalg.lstsq(rows, rhs, rcond=None)

    if b <= 0 or 1.0 / b > FAR:
        # no pole in the band: fit the gain and zero alone
        rows = np.vstack([
            np.column_stack([np.ones_like(f), np.zeros_like(f)]) * weight[:, None],
            np.column_stack([np.zeros_like(f), f]) * weight[:, None],
        ])
        (a, c), *_ = np.linalg.lstsq(rows, rhs, rcond=None)
        b = 0.0
    if a == 0:
        raise FitError(f"{label}: the fitted gain is zero")

    fp = 1.0 / b if b else 0.0
    fz = a / c if c and abs(a / c) < FAR else 0.0
    a1 = a * abs(centre) / abs(stage_response(a, fp, fz, [f0])[0])
    return {"a1": float(a1), "fp": float(fp), "fz": float(fz)}


def shunt(impedance, frequency):
    """R in parallel with C (or L, where the port is inductive) at FREQUENCY."""
    if not np.isfinite(impedance) or impedance == 0:
        raise FitError(f"port impedance {impedance} is not usable")
    admittance = 1.0 / impedance
    if admittance.real <= 0:
        raise FitError(f"port impedance {impedance:.4g} ohm has no positive resistance")
    omega = 2 * math.pi * frequency
    resistance = 1.0 / admittance.real
    if admittance.imag >= 0:
        return resistance, admittance.imag / omega, 0.0
    return resistance, 0.0, -1.0 / (omega * admittance.imag)


# ------------------------------------------------------------------------------
# Cubic term
# ------------------------------------------------------------------------------

def cubic_ratio(x1, gain1, x2, gain2, label="stage"):
    """(a3 + j b3) / a1 from the fundamental gain at two input amplitudes.

    The fundamental of a1 x + (a3 + j b3) x^3 at amplitude x is
    a1 x (1 + 3/4 (a3 + j b3)/a1 x^2), so two complex gains (output phasor over
    input phasor) give the ratio whatever the stage's linear part. Its real
    part is the compression or expansion, its imaginary part the turn of the
    gain's phase (AM-PM).
    """
    amplitudes, gains = [x1, x2], [complex(gain1), complex(gain2)]
    if not all(math.isfinite(value) and value > 0 for value in amplitudes):
        raise FitError(f"{label}: amplitudes must be positive, got {amplitudes}")
    if not all(math.isfinite(abs(gain)) and gain != 0 for gain in gains):
        raise FitError(f"{label}: gains must be finite and not zero, got {gains}")
    if x2 <= x1 * 1.05:
        raise FitError(f"{label}: the two amplitudes {x1:.4g} and {x2:.4g} V are too close")
    return (gains[1] - gains[0]) / (0.75 * (gains[0] * x2 ** 2 - gains[1] * x1 ** 2))
