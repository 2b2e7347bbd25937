"""Pyrstep measurements, bench runs and fits."""
