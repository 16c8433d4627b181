"""Ixlo: long-route delay and risk screens on sky130 blocks."""
