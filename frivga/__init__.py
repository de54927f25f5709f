"""Measurement reads of frivga's simulation results."""
