"""Sizing, layout and characterisation of a resistor-feedback Schmitt trigger."""

__version__ = "0.1.0"
