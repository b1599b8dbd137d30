"""Measurement code for the dash-thermo benches."""
