"""Cells for sign-off: primitives in their guard rings, and their PCell twins."""
