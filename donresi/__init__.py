"""Measurement code for the Donresi benches."""
