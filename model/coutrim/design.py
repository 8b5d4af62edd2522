"""Component values chosen for the loop filter, per side."""

CLOCK_HZ = 20.48e6
PERIOD = 1.0 / CLOCK_HZ
OSR = 32

VREFP = 1.2
VREFN = 0.6
VCM = 0.9
QUANTIZER_UNIT = 0.1                          # V differential
FULL_SCALE_PEAK = 0.8                         # V differential
UNITS = 7

R_IN = 30e3
R_U1 = 5.25 * R_IN
C_1 = 2.657e-12
R_2 = 34.79e3
C_2 = 1.000e-12
R_Z = 35.99e3
R_U2 = 290.5e3

NTF_POLE_RADIUS = 0.5
NTF_POLE_ANGLE = 1.3                          # rad

# OTAs under their loads at tt, from the model's block simulations (signoff sim of the model bench
# at tt without mismatch); they set the calibration's response g and its scale
OTA1_GAIN = 879.3
OTA1_GBW_HZ = 65.06e6
OTA2_GAIN = 1321.4
OTA2_GBW_HZ = 133.9e6
