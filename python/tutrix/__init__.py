"""Measurement and model drivers for the Tutrix flash ADC."""
