"""Hemla measurement code."""
