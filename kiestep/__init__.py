"""Kiestep: benches, trim procedure and model of the Kiestep charge-to-digital converter."""
