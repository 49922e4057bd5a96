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

# two-port stability: the locked figure over 0.1 to 10 GHz, and the wide one
# over the bench's whole sweep
STABILITY_BAND = (0.1e9, 10e9)
STABILITY_WIDE_BAND = (0.1e9, 40e9)
STABILITY_PORT1_FILE = "stability_port1.dat"
STABILITY_PORT2_FILE = "stability_port2.dat"

# two-tone intercept: tones 10 MHz apart about 2.45 GHz, so that the tones
# and both third-order products are whole multiples of 5 MHz and a 200 ns
# window holds a whole number of periods of each
TWO_TONE_LOW = 2.445e9
TWO_TONE_HIGH = 2.455e9
TWO_TONE_WINDOW = 200e-9
TWO_TONE_SAMPLE = 5e-12
TWO_TONE_SETTLED_DB = 0.1
TWO_TONE_SOURCE_IMPURITY = 1e-3
TWO_TONE_BALANCE_DB = 0.01
TWO_TONE_OUTPUT_SHARE = 0.99
TWO_TONE_MIN_SPAN_DB = 3.0
FUND_SLOPE_TOLERANCE = 0.05
IM3_SLOPE_TOLERANCE = 0.2
IIP3_LEVEL_FILES = ("iip3_level1.dat", "iip3_level2.dat", "iip3_level3.dat")
EMF = "v(emf)"
