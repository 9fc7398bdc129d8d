"""Ifstac: current-source delay models for IHP SG13G2 sequential cells, from ngspice."""

__version__ = "0.1.0"
