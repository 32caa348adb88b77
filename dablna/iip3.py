from pathlib import Path

import numpy as np

from .constants import Z0
from .signal import tone_spectrum
from .wrdata import MeasureError, read

TONES = (8.0e9, 8.1e9)      # Hz
PRODUCTS = (7.9e9, 8.2e9)   # Hz, lower and upper IM3
SPAN = 20e-9                # s, whole periods of the 100 MHz spacing
SAMPLES = 4096
PATTERN = "iip3_m*.dat"     # one file a tone level
IM3_SLOPE = (2.7, 3.3)      # dB/dB, third-order products
FUNDAMENTAL_SLOPE = (0.9, 1.1)


def dbm(amplitude):
    return 10 * np.log10(amplitude**2 / (2 * Z0) / 1e-3)


def _bin(resolution, frequency):
    index = frequency / resolution
    if abs(index - round(index)) > 1e-6:
        raise MeasureError(f"iip3: {frequency:g} Hz has no whole number of cycles in the window")
    return int(round(index))


def level(path):
    # Available power of each emf tone, and the conservative pick of the
    # output tones (weaker fundamental, stronger product), in dBm.
    table = read(path, "time")
    time = table.scale
    stop = time[-1]
    start = stop - SPAN
    if start < time[0]:
        raise MeasureError(f"{path.name}: shorter than {SPAN * 1e9:g} ns")

    resolution, output = tone_spectrum(time, table.real("v(rfout)"), start, stop, SAMPLES,
                                       f"{path.name} v(rfout)")
    _, source = tone_spectrum(time, table.real("v(src)"), start, stop, SAMPLES,
                              f"{path.name} v(src)")
    tone_bins = [_bin(resolution, f) for f in TONES]
    product_bins = [_bin(resolution, f) for f in PRODUCTS]
    p_in = dbm(min(source[b] for b in tone_bins) / 2)
    p_fund = dbm(min(output[b] for b in tone_bins))
    p_im3 = dbm(max(output[b] for b in product_bins))
    if not np.isfinite(p_in + p_fund + p_im3):
        raise MeasureError(f"{path.name}: a tone or an IM3 product is missing")
    return p_in, p_fund, p_im3


def measure(folder):
    paths = sorted(Path(folder).glob(PATTERN))
    if len(paths) < 2:
        raise MeasureError(f"iip3: {len(paths)} files {PATTERN}, at least two tone levels needed")
    levels = sorted(level(path) for path in paths)
    p_in, p_fund, p_im3 = (np.array(column) for column in zip(*levels))
    if p_in[-1] - p_in[0] < 3.0:
        raise MeasureError(f"iip3: the tone levels span {p_in[-1] - p_in[0]:.2f} dB, under 3 dB")

    # Slopes between the lowest and the highest level: the intercept holds
    # only where the products rise 3 dB for every dB of input and the gain is flat.
    im3_slope = (p_im3[-1] - p_im3[0]) / (p_in[-1] - p_in[0])
    fundamental_slope = (p_fund[-1] - p_fund[0]) / (p_in[-1] - p_in[0])
    if not IM3_SLOPE[0] <= im3_slope <= IM3_SLOPE[1]:
        raise MeasureError(f"iip3: IM3 slope {im3_slope:.2f} dB/dB lies outside "
                           f"{IM3_SLOPE[0]} to {IM3_SLOPE[1]}")
    if not FUNDAMENTAL_SLOPE[0] <= fundamental_slope <= FUNDAMENTAL_SLOPE[1]:
        raise MeasureError(f"iip3: fundamental slope {fundamental_slope:.3f} dB/dB lies outside "
                           f"{FUNDAMENTAL_SLOPE[0]} to {FUNDAMENTAL_SLOPE[1]}, "
                           "so the levels are not below compression")

    # Lines of slope 1 and 3 fitted through the levels meet at the mean of
    # the single-level intercepts.
    intercepts = p_in + (p_fund - p_im3) / 2
    return {
        "iip3_dbm": float(np.mean(intercepts)),
        "im3_slope": im3_slope,
        "gain_2tone_db": p_fund[0] - p_in[0],
    }, []
