"""Measurement and model code of the wharf-taps delay line."""
