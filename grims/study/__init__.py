"""Benches and studies."""
