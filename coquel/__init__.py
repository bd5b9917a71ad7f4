"""Coquel: measurement and bench code for the forwarded-clock PLL IP."""
