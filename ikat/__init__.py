"""IKAT brown-out monitor: measurement and model code."""
