"""Measurements of badger-trim's benches."""
