"""Electromigration and load limits for the sky130 lpflow cells."""
