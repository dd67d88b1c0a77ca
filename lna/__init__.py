"""LNA measurement package."""
