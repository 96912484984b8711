"""NBTI ageing of the pad pMOS"""


class AgeingError(Exception):
    """A mission profile, device or stress that can't be aged."""
