"""Akapam lane measurements, channel and model."""
