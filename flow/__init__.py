"""OpenROAD flow of the test-mode logic."""
