# reference
TARGET_V = 1.000

# trim dac
LSB_V = 0.001714
# vbg per unit of ln(i_p), from the schematic with r2 1.5 % long: -3.9 mV and a 1.46 % smaller lsb
PTAT_V = 0.26
CODE_MIN = -16
CODE_MAX = 15

# plausible readings of vbg
READING_MIN_V = 0.5
READING_MAX_V = 1.5
