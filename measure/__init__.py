"""Waveform measurements of the piatrim benches."""
