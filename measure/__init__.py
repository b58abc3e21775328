"""Lecquen's measurements: delay, hold-off and retriggers read from the benches' waveforms."""
