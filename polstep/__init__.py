"""Measurement, post-processing and sizing tools for the Polstep ADC."""
