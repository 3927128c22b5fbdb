"""Benches and measurements of the gm-C channel filter."""
