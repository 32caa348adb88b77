from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN

from .constants import BAND_HIGH, BAND_LOW, T0, TONE, Z0
from .signal import band_points, interpolate
from .wrdata import read


def noise_factor(inoise):
    # inoise is the circuit's noise referred to the emf of a noiseless source,
    # so the source's own noise at T0 is added here
    return 1 + inoise**2 / (4 * BOLTZMANN * T0 * Z0)


def measure(folder):
    table = read(Path(folder) / "noise.dat", "frequency")
    frequency = table.scale
    factor = noise_factor(table.real("inoise_spectrum"))

    band = band_points(frequency, BAND_LOW, BAND_HIGH, "noise.dat band")
    figures = {
        "nf_max_db": 10 * np.log10(interpolate(frequency, factor, band, "noise.dat")).max(),
        "nf_8g_db": 10 * np.log10(interpolate(frequency, factor, TONE, "noise.dat")[0]),
    }
    return figures, []
