"""Ixlo benches."""
