BAND_LOW = 6.2e9          # Hz
BAND_HIGH = 9.7e9         # Hz
TONE = 8.0e9              # Hz, wake-up and self-test tone
STABILITY_LOW = 0.1e9     # Hz
STABILITY_HIGH = 30e9     # Hz
Z0 = 50.0                 # ohm
T0 = 290.0                # K, noise reference temperature
