"""Measurement helpers for the PAM4 die-to-die lane."""
