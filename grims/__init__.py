"""Grims 12-track library tools."""
