"""Measuring: the characterisation job and its searches, delays, energy and leakage."""
