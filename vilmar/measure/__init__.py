"""Measurements that the bench post scripts print"""


class MeasureError(ValueError):
    """A bench's output is missing, garbled or cannot give the figure asked for."""
