"""Yosys mapping with an emitted Liberty, checked by simulation."""
