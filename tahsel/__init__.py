"""Tahsel mask ROM macro: contents, netlist generation and bench measurements."""
