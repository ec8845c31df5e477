"""Measurement and simulation code of the coquina channel benches."""
