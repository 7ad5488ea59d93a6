"""Measurements for the indfold testbenches"""


class MeasurementError(ValueError):
    """A measurement could not be made from the given data."""
