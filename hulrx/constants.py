import math

# physics
BOLTZMANN = 1.380649e-23
T0 = 290.0

# source and band
Z0 = 50.0
AC_EMF = 1.0
BAND = (2.40e9, 2.48e9)
GAIN_FREQUENCY = 2.45e9

# wake-up tone, -40 dBm available from the 50 ohm source
TONE_FREQUENCY = 2.45e9
TONE_AVAILABLE_W = 1e-7
TONE_EMF = 2.0 * math.sqrt(2.0 * Z0 * TONE_AVAILABLE_W)

# gain windows, 49 whole cycles of the tone
WINDOW = 20e-9
SAMPLES_PER_CYCLE = 64
SETTLED_TOLERANCE_DB = 0.05

# Differences between window pairs below this are taken as simulator noise
# when the tail is extrapolated, so a settled trace does not read as drifting.
DRIFT_FLOOR_DB = 0.005

# Cubic resampling of the tone stays within 0.001 dB only while the
# transient's steps are at most T/16 (25 ps at 2.45 GHz).
MAX_STEP_PER_PERIOD = 1.0 / 16.0

# tone gain bench: windows from 20 ns on, at the wake-up transient's step
TONE_FIRST_WINDOW_END = 40e-9
TRANSIENT_STEP = 5e-12

# data files and vectors written by the benches
SPARAM_FILE = "sparam.dat"
NOISE_FILE = "noise.dat"
WAKEUP_FILE = "wakeup.dat"
TONE_FILE = "tone_gain.dat"
TONE_AC_FILE = "tone_gain_ac.dat"
PLANE = "v(plane)"
RFOUT = "v(rfout)"
INOISE = "inoise_spectrum"
EN = "v(en)"
READY = "v(ready)"

# two-port stability, over the whole sweep of the bench
STABILITY_BAND = (0.1e9, 10e9)
STABILITY_PORT1_FILE = "stability_port1.dat"
STABILITY_PORT2_FILE = "stability_port2.dat"
