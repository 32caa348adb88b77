from pathlib import Path

import numpy as np

from .constants import Z0
from .signal import tone_spectrum
from .wrdata import MeasureError, read

TONES = (8.0e9, 8.1e9)      # Hz
PRODUCTS = (7.9e9, 8.2e9)   # Hz, lower and upper IM3
SPAN = 20e-9                # s, whole periods of the 100 MHz spacing
SAMPLES = 4096


def dbm(amplitude):
    return 10 * np.log10(amplitude**2 / (2 * Z0) / 1e-3)


def _bin(resolution, frequency):
    index = frequency / resolution
    if abs(index - round(index)) > 1e-6:
        raise MeasureError(f"iip3: {frequency:g} Hz has no whole number of cycles in the window")
    return int(round(index))


def measure(folder):
    table = read(Path(folder) / "iip3.dat", "time")
    time = table.scale
    stop = time[-1]
    start = stop - SPAN
    if start < time[0]:
        raise MeasureError(f"iip3.dat: shorter than {SPAN * 1e9:g} ns")

    resolution, output = tone_spectrum(time, table.real("v(rfout)"), start, stop, SAMPLES,
                                       "iip3.dat v(rfout)")
    _, source = tone_spectrum(time, table.real("v(src)"), start, stop, SAMPLES,
                              "iip3.dat v(src)")

    # Available power of each emf tone, and the conservative pick of the
    # output tones (weaker fundamental, stronger product).
    tone_bins = [_bin(resolution, f) for f in TONES]
    product_bins = [_bin(resolution, f) for f in PRODUCTS]
    p_in = dbm(min(source[b] for b in tone_bins) / 2)
    p_fund = dbm(min(output[b] for b in tone_bins))
    p_im3 = dbm(max(output[b] for b in product_bins))
    if not np.isfinite(p_in + p_fund + p_im3):
        raise MeasureError("iip3.dat: a tone or an IM3 product is missing")

    return {"iip3_dbm": p_in + (p_fund - p_im3) / 2}, []
