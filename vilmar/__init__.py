"""Vilmar, a sizing tool for RF blocks on IHP SG13G2."""

__version__ = "0.1.0"
