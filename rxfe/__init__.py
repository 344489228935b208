"""Measurement code for the rxfe benches."""
