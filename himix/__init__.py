"""Himix measurements: spectra, static linearity and loop stability from ngspice runs."""
