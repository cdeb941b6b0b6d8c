"""Wento: measurement, the trim procedure and the whole-circuit command benches."""
