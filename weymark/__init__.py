"""Measurement and model code for the weymark-pll benches."""
