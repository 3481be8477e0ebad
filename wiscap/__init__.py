"""Layout primitives for matched analog devices."""

__version__ = "0.1.0"
