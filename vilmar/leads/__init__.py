"""Inductance and resistance of the LNA's drawn leads."""
