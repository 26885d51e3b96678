"""Measurement and model scripts of the delta-sigma modulator."""
