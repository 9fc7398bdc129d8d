"""Delay calculators behind one interface, registered by name."""
