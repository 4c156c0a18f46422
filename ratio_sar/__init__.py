"""Measurement and model code of the ratio-sar macro."""
