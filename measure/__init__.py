"""Waveform measurements shared by the benches: raw files, PRBS7, bit comparison, eye, energy, clock phase."""
