"""Measurements taken from the Luzsh benches' waveforms."""
