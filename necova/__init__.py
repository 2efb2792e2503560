"""Sizing tool and layout generator for nanowatt transconductors."""

__version__ = "0.1.0"
