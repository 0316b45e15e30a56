"""Measurements of hoimux waveforms."""
