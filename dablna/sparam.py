from pathlib import Path

import numpy as np
import skrf

from .constants import BAND_HIGH, BAND_LOW, STABILITY_HIGH, STABILITY_LOW, TONE, Z0
from .signal import band_points
from .wrdata import MeasureError, read

PORT1 = "v(p1)"
PORT2 = "v(p2)"


def network(folder):
    forward = read(Path(folder) / "sp_fwd.dat", "frequency")
    reverse = read(Path(folder) / "sp_rev.dat", "frequency")
    frequency = forward.scale
    if len(reverse.scale) != len(frequency) or not np.allclose(reverse.scale, frequency,
                                                               rtol=1e-9, atol=0):
        raise MeasureError("sp_fwd.dat and sp_rev.dat have different frequencies")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("sp_fwd.dat: frequencies do not rise")

    # Each port is driven by 1 V behind Z0, so the incident wave is 1/2 V.
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * forward.complex(PORT1) - 1
    s[:, 1, 0] = 2 * forward.complex(PORT2)
    s[:, 1, 1] = 2 * reverse.complex(PORT2) - 1
    s[:, 0, 1] = 2 * reverse.complex(PORT1)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0)


def interpolated(two_port, points):
    return two_port.interpolate(skrf.Frequency.from_f(points, unit="hz"), coords="cart",
                                kind="linear")


def db(s):
    return 20 * np.log10(np.abs(s))


def mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def measure(folder):
    two_port = network(folder)
    two_port.write_touchstone("receive_path", dir=str(folder))
    frequency = two_port.f
    if not frequency[0] <= TONE <= frequency[-1]:
        raise MeasureError(f"sp_fwd.dat: no data at {TONE:g} Hz")
    band = interpolated(two_port, band_points(frequency, BAND_LOW, BAND_HIGH, "sp_fwd.dat"))
    tone = interpolated(two_port, np.array([TONE]))

    # mu is taken at the simulated points only, which must span the range.
    low, high = STABILITY_LOW * (1 - 1e-9), STABILITY_HIGH * (1 + 1e-9)
    if frequency[0] > STABILITY_LOW * (1 + 1e-9) or frequency[-1] < STABILITY_HIGH * (1 - 1e-9):
        raise MeasureError(
            f"sp_fwd.dat: covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
            f"not {STABILITY_LOW:g} to {STABILITY_HIGH:g} Hz")
    span = (frequency >= low) & (frequency <= high)

    s21_band = db(band.s[:, 1, 0])
    figures = {
        "s21_min_db": s21_band.min(),
        # highest less lowest in the band, on the same points as s21_min_db
        "s21_ripple_db": s21_band.max() - s21_band.min(),
        "s11_max_db": db(band.s[:, 0, 0]).max(),
        "s22_max_db": db(band.s[:, 1, 1]).max(),
        "s21_8g_db": db(tone.s[0, 1, 0]),
        "mu_min": mu(two_port.s[span]).min(),
    }
    return figures, []
