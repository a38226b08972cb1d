"""Simulation runs and waveform measurements for the transmit clock benches."""
