from pathlib import Path

import numpy as np

from .constants import TONE
from .signal import crossings, tone_envelope
from .wrdata import MeasureError, read

FINAL_SPAN = 20e-9          # s, final amplitude is the mean over this span
WINDOW_PERIODS = 4          # envelope window, whole periods of the tone
SAMPLES_PER_PERIOD = 32
SETTLE_DB = 1.0


def envelope(time, values, what):
    return tone_envelope(time, values, TONE, WINDOW_PERIODS, SAMPLES_PER_PERIOD, what)


def final_amplitude(centres, amplitude, what):
    last = centres >= centres[-1] - FINAL_SPAN
    if centres[-1] - centres[0] < FINAL_SPAN:
        raise MeasureError(f"{what}: shorter than the final {FINAL_SPAN * 1e9:g} ns")
    return amplitude[last].mean()


def enable_time(time, enable):
    rises = crossings(time, enable, enable[-1] / 2, rising=True)
    if enable[-1] <= 0 or len(rises) == 0:
        raise MeasureError("wakeup.dat: EN never rises")
    return rises[0]


def settle_time(centres, amplitude, final, start):
    # Last time after start at which the envelope is outside the band around
    # final, interpolated to the crossing of the band edge.
    error = np.abs(20 * np.log10(np.maximum(amplitude, 1e-30) / final))
    after = centres >= start
    outside = np.nonzero(after & (error > SETTLE_DB))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 == len(centres):
        raise MeasureError("wakeup.dat: the envelope never settles")
    e0, e1 = error[last], error[last + 1]
    t0, t1 = centres[last], centres[last + 1]
    crossing = t0 + (e0 - SETTLE_DB) / (e0 - e1) * (t1 - t0)
    return max(crossing - start, 0.0)


def measure(folder):
    table = read(Path(folder) / "wakeup.dat", "time")
    time = table.scale
    output = table.real("v(rfout)")
    source = table.real("v(src)")
    enable = table.real("v(en)")

    t_en = enable_time(time, enable)
    centres, amplitude = envelope(time, output, "wakeup.dat v(rfout)")
    final = final_amplitude(centres, amplitude, "wakeup.dat")
    source_centres, source_amplitude = envelope(time, source, "wakeup.dat v(src)")
    emf = final_amplitude(source_centres, source_amplitude, "wakeup.dat")
    if final <= 0 or emf <= 0:
        raise MeasureError("wakeup.dat: no 8 GHz tone at the end of the run")

    figures = {
        "settle_ns": settle_time(centres, amplitude, final, t_en) * 1e9,
        "gain_db": 20 * np.log10(final / (emf / 2)),
    }
    return figures, []
