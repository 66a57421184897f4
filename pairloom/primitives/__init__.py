"""Devices and device groups, each drawn from its own description."""
