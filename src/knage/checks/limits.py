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

# Pin capacitance, the Liberty's charge figure against small-signal runs. The two
# methods differ by under 0.1 % at typ on the Output pads' c2p and on every pad pin,
# and a charge off by 1.3 misses by 23 % or more. On c2p and c2p_en of the pads with
# an enable they differ by about 1 %, because the node between the enable NAND's two
# nMOS sits a threshold below vdd in a transient and settles only in DC.
CAPACITANCE_METHODS_PCT = 2.0
