"""Delay calculator"""


class CalcError(ValueError):
    """A calculator input or run that can't give an answer."""
