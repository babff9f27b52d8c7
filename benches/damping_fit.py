#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

# The fit stops where the response has fallen this far, since the poles above it bend the phase.
FIT_DROP_DB = 6.0
MIN_POINTS = 10


class FitError(Exception):
    pass


def load(path):
    if not path.is_file():
        raise FitError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"unreadable response: {error}") from error
    if data.shape[1] < 3 or data.shape[0] < MIN_POINTS:
        raise FitError("response has too few columns or rows")
    frequency, response = data[:, 0], data[:, 1] + 1j * data[:, 2]
    if not (np.all(np.isfinite(data[:, :3])) and np.all(np.diff(frequency) > 0) and frequency[0] > 0):
        raise FitError("response is not finite or not in rising frequency")
    return frequency, response


def fit_two_pole(frequency, response):
    """Damping factor, natural frequency in Hz and DC gain of K wn^2 / (s^2 + 2 zeta wn s + wn^2).

    1/H is a polynomial a0 + a1 s + a2 s^2, so a weighted linear least squares on 1/H gives the
    coefficients. Points past FIT_DROP_DB below the low-frequency gain are left out.
    """
    magnitude = np.abs(response)
    if magnitude[0] <= 0:
        raise FitError("no gain at the lowest frequency")
    keep = np.ones(len(frequency), bool)
    below = np.nonzero(20 * np.log10(magnitude / magnitude[0]) < -FIT_DROP_DB)[0]
    if len(below) == 0:
        raise FitError(f"the response never falls {FIT_DROP_DB} dB")
    keep[below[0]:] = False
    if keep.sum() < MIN_POINTS:
        raise FitError("too few points before the response falls")

    scale = 2 * np.pi * frequency[keep][-1]
    s = 2j * np.pi * frequency[keep] / scale
    inverse = 1 / response[keep]
    weight = np.abs(response[keep])
    columns = np.stack([np.ones_like(s), s, s * s], axis=1) * weight[:, None]
    target = inverse * weight
    rows = np.concatenate([columns.real, columns.imag])
    values = np.concatenate([target.real, target.imag])
    (a0, a1, a2), *_ = np.linalg.lstsq(rows, values, rcond=None)
    if a0 * a2 <= 0:
        raise FitError("the fit has no complex or double pole pair")
    natural = scale * np.sqrt(a0 / a2)
    damping = a1 / (2 * np.sqrt(a0 * a2))
    return damping, natural / (2 * np.pi), 1 / a0


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        damping, natural_hz, gain = fit_two_pole(*load(folder / "buffer_response.txt"))
    except FitError as error:
        print(f"damping_fit: {error}", file=sys.stderr)
        return 1
    print(f"damping = {damping:.4f}")
    print(f"natural_ghz = {natural_hz / 1e9:.4f}")
    print(f"fit_gain_db = {20 * np.log10(abs(gain)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
