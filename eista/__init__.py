"""Measurements and trim procedure of the EISTA filter."""
