"""Ageing characteriser for the constraint arcs of sky130 sequential cells."""
