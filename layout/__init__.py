"""Hemla layout scripts."""
