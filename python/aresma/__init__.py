"""ARESMA measurement code."""
