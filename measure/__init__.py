"""Figures of the Cobafer receiver benches from their ngspice waveforms."""
