"""Measurement code for the gruref bandgap reference testbenches."""
