"""Measurement and test-pattern code for the ALTCOR read-out channel."""
