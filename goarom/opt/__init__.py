"""Optimiser of the macro geometry and its deck templates."""
