"""Accuracy bounds"""

# Unseen points, calculator, playback: worst error, whichever is larger
UNSEEN_PCT = 5.0
UNSEEN_PS = 2.0

# Median error against the kit's shipped tables, plain netlists
KIT_MEDIAN_PLAIN_PCT = 25.0
KIT_MEDIAN_EXTRACTED_PCT = 10.0

# Whole timed paths
TIMED_PATH_PCT = 10.0

# Unseen-point sample per arc, fixed seed
UNSEEN_POINTS = 6
UNSEEN_SEED = 2

# c2p capacitance, the Liberty's charge figure against small-signal runs. The two
# methods differ by under 0.1 % at typ, and a charge off by 1.3 misses by 23 % or more.
CAPACITANCE_METHODS_PCT = 2.0
