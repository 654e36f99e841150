"""Ondalo Through-Load element: measurement code and error model."""
