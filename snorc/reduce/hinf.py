# Measured H-infinity error

import numpy as np
from scipy.optimize import minimize_scalar

POINTS_PER_DECADE = 50
DECADES_BEYOND = 3


def error_at(full_modes, reduced, omega):
    """Largest singular value of G(j omega) - G_k(j omega), one input, for an array of omega (inf allowed)."""
    omega = np.atleast_1d(np.asarray(omega, dtype=float))
    difference = full_modes.frequency(omega) - reduced.frequency(omega)
    return np.linalg.norm(difference, axis=1)


def hinf_error(full_modes, reduced):
    """Peak of the error over a logarithmic sweep with zero and infinity, refined around the peak."""
    rates = np.abs(full_modes.poles)
    low = rates.min() / 10**DECADES_BEYOND
    high = rates.max() * 10**DECADES_BEYOND
    count = int(np.ceil(np.log10(high / low) * POINTS_PER_DECADE)) + 1
    omega = np.concatenate([[0.0], np.logspace(np.log10(low), np.log10(high), count), [np.inf]])
    errors = error_at(full_modes, reduced, omega)
    peak = int(np.argmax(errors))
    if peak == 0 or peak == omega.size - 1:
        return float(errors[peak]), float(omega[peak])

    # refine between the neighbours of the peak
    left = np.log10(omega[peak - 1]) if peak > 1 else np.log10(omega[1]) - 1
    right = np.log10(omega[peak + 1]) if peak < omega.size - 2 else np.log10(omega[-2]) + 1
    found = minimize_scalar(
        lambda x: -error_at(full_modes, reduced, 10.0**x)[0], bounds=(left, right), method="bounded",
        options={"xatol": 1e-6},
    )
    refined = -found.fun
    if refined > errors[peak]:
        return float(refined), float(10.0**found.x)
    return float(errors[peak]), float(omega[peak])
