"""Measurements for the transmitter lane."""
