"""Waveform extraction and phase-domain prediction for the apus-weave DLL."""
