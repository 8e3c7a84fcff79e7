"""Sizing and view generation for the RCCM pixel amplifier."""

__version__ = "0.1.0"
