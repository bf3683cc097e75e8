"""Switched-tank LC VCO sizing for IHP SG13G2."""

__version__ = "0.1.0"
