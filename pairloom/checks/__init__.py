"""Our own checks of layouts, models and benches, and the extraction for sign-off."""
