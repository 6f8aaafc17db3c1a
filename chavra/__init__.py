"""Chavra: sizing tool for low-offset continuous-time comparators on sky130A."""
