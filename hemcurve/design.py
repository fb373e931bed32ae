# reference
TARGET_V = 1.000

# trim dac
LSB_V = 0.0017
PTAT_V = 0.50
CODE_MIN = -16
CODE_MAX = 15

# plausible readings of vbg
READING_MIN_V = 0.5
READING_MAX_V = 1.5
